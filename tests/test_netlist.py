import copy
import json
from pathlib import Path

import pytest

from kurbiq.netlist import NetlistError, cell_ports, port_order, write_subckt

LIBRARY = """\
.subckt cell_inv Y A VDD VSS
.ends
.subckt cell_nand Y A
+ B VDD VSS
.ends
"""
CASE = json.loads(Path(__file__).with_name("cases").joinpath("inverter_pair.json").read_text())


def test_pins_follow_the_library_order_not_the_netlist_order():
    text = write_subckt(CASE, "pair", cell_ports(LIBRARY))
    lines = text.splitlines()
    assert lines[1] == ".subckt pair a y vdd vss"
    assert "Xu1 n4 a vdd vss cell_inv" in lines
    assert "Xu2 y a n4 vdd vss cell_nand" in lines
    assert lines[-1] == ".ends pair"


@pytest.mark.parametrize("damage", ["unknown_cell", "constant", "missing_pin", "extra_pin", "top"])
def test_damaged_netlists_fail(damage):
    case = copy.deepcopy(CASE)
    cells = case["modules"]["pair"]["cells"]
    top = "pair"
    if damage == "unknown_cell":
        cells["$abc$1"]["type"] = "cell_buf"
    elif damage == "constant":
        cells["$abc$2"]["connections"]["B"] = ["1"]
    elif damage == "missing_pin":
        del cells["$abc$2"]["connections"]["B"]
    elif damage == "extra_pin":
        cells["$abc$1"]["connections"]["C"] = [2]
    else:
        top = "other"
    with pytest.raises(NetlistError):
        write_subckt(case, top, cell_ports(LIBRARY))


def test_an_empty_library_fails():
    with pytest.raises(NetlistError):
        cell_ports("* nothing here\n")


def test_wire_loads_on_signal_nets_only():
    lines = write_subckt(CASE, "pair", cell_ports(LIBRARY), wire_ff=1.5).splitlines()
    loads = [line for line in lines if "cparasitic" in line]
    assert sorted(line.split()[1] for line in loads) == ["a", "n4", "y"]
    assert all(line.endswith("vss cparasitic c=1.5f") for line in loads)


def test_port_order_is_kept_from_another_netlist():
    text = write_subckt(CASE, "pair", cell_ports(LIBRARY), ports=["y", "a"])
    assert text.splitlines()[1] == ".subckt pair y a vdd vss"
    assert port_order(CASE, "pair") == ["a", "y"]
    with pytest.raises(NetlistError):
        write_subckt(CASE, "pair", cell_ports(LIBRARY), ports=["y", "b"])
    with pytest.raises(NetlistError):
        port_order(CASE, "other")


def routed_case():
    """The pair after a flow: a dummy clock load whose output is open, and a net named like _07_."""
    case = copy.deepcopy(CASE)
    case["modules"]["cell_inv"] = {"ports": {"A": {"direction": "input", "bits": [2]},
                                             "Y": {"direction": "output", "bits": [3]}}}
    case["modules"]["pair"]["cells"]["clkload0"] = {"type": "cell_inv", "connections": {"A": [3]}}
    case["modules"]["pair"]["netnames"]["_07_"] = {"bits": [4]}
    del case["modules"]["pair"]["netnames"]["$auto$4"]
    return case


def test_only_an_output_may_stay_open():
    lines = write_subckt(routed_case(), "pair", cell_ports(LIBRARY)).splitlines()
    assert "Xu3 open_clkload0_Y y vdd vss cell_inv" in lines
    assert "Xu1 n07 a vdd vss cell_inv" in lines
    case = routed_case()
    case["modules"]["pair"]["cells"]["clkload0"]["connections"] = {"Y": [3]}
    with pytest.raises(NetlistError):
        write_subckt(case, "pair", cell_ports(LIBRARY))
