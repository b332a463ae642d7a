import json
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "kurbiq_blackbox.sv"
OUTPUTS = {"outp", "outn", "ready"}
SUPPLIES = {"vdd", "vss"}


def subckt_ports():
    for line in (ROOT / "spice" / "kurbiq.sp").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "kurbiq"]:
            return words[2:]
    raise AssertionError("spice/kurbiq.sp has no .subckt kurbiq line")


def direction(name):
    return "output" if name in OUTPUTS else "inout" if name in SUPPLIES else "input"


def read(source, reader, folder):
    folder.mkdir(exist_ok=True)
    found = folder / "kurbiq.json"
    script = f"{reader} {source}; hierarchy -top kurbiq; write_json {found}"
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=120)
    return result, found


def test_blackbox_ports_match_the_subckt(tmp_path):
    result, found = read(SOURCE, "read_slang", tmp_path / "slang")
    assert result.returncode == 0, result.stdout + result.stderr
    module = json.loads(found.read_text())["modules"]["kurbiq"]
    assert module["attributes"].get("blackbox") in (1, "1", "00000000000000000000000000000001")
    ports = {name: port["direction"] for name, port in module["ports"].items()}
    assert ports == {name: direction(name) for name in subckt_ports()}
    assert all(len(port["bits"]) == 1 for port in module["ports"].values())


def test_blackbox_port_order_matches_the_subckt(tmp_path):
    # read_slang numbers some ports out of their declared order (clk comes first), so the order is read
    # through yosys' own frontend
    result, found = read(SOURCE, "read_verilog -sv", tmp_path / "verilog")
    assert result.returncode == 0, result.stdout + result.stderr
    module = json.loads(found.read_text())["modules"]["kurbiq"]
    assert list(module["ports"]) == subckt_ports()


def test_garbled_blackbox_fails_to_read(tmp_path):
    garbled = tmp_path / "kurbiq_blackbox.sv"
    garbled.write_text(SOURCE.read_text().replace("output wire ready,", "output wire ready").replace(");", ""))
    result, _ = read(garbled, "read_slang", tmp_path / "slang")
    assert result.returncode != 0
