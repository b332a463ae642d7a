import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

SS_BCS_COLD = {"name": "ss_bcs_cold", "process": "ss", "vdd": 1.08, "temp": -20, "res": "bcs", "cap": "bcs"}
TT_HIGH = {"name": "tt_high", "process": "tt", "vdd": 1.32, "temp": 27}

DECK = """bank testbench
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param vctl_dc=0.19
.include ../../spice/rbank.sp
.include /opt/other/cells.sp
.control
set num_threads=1
op
echo "gate_v = $&gate_v"
.endc
.end
"""


def test_deck_takes_the_corner(tmp_path):
    folder = ROOT / "benches" / "blocks"
    lines = crossings.corner_deck(DECK, SS_BCS_COLD, folder, tmp_path).splitlines()
    assert lines[1] == ".lib cornerMOSlv.lib mos_ss_mismatch"
    assert lines[2] == ".lib cornerRES.lib res_bcs"
    assert lines[3] == ".lib cornerCAP.lib cap_bcs"
    assert lines[4] == ".temp -20"
    assert lines[5] == ".param vdd=1.08"
    assert lines[6] == ".param vctl_dc=0.19"
    assert lines[7] == f".include {tmp_path / 'rbank.sp'}"
    assert lines[8] == ".include /opt/other/cells.sp"


def test_typical_passives_where_the_corner_names_none():
    lines = crossings.corner_deck(DECK, TT_HIGH, ROOT / "benches" / "blocks").splitlines()
    assert lines[1:6] == [".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerRES.lib res_typ",
                          ".lib cornerCAP.lib cap_typ", ".temp 27", ".param vdd=1.32"]
    assert lines[7] == f".include {ROOT / 'spice' / 'rbank.sp'}"


def test_every_node_gets_its_shunt_before_the_end():
    lines = crossings.corner_deck(DECK, TT_HIGH, ROOT / "benches" / "blocks").splitlines()
    assert lines[-2:] == [".options rshunt=1e12", ".end"]


def test_a_missing_extraction_stops_the_copy(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "MERGED", tmp_path / "merged")
    monkeypatch.setattr(crossings, "OUT", tmp_path / "out")
    (tmp_path / "merged").mkdir()
    for cell in crossings.DRAWN[1:]:
        (tmp_path / "merged" / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    with pytest.raises(crossings.CrossingError, match=crossings.DRAWN[0]):
        crossings.snapshot("test")
    assert not (tmp_path / "out").exists()


def test_resistor_and_capacitor_sections_are_not_swapped():
    corner = {"name": "mixed", "process": "ff", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "bcs"}
    lines = crossings.corner_deck(DECK, corner, ROOT / "benches" / "blocks").splitlines()
    assert lines[1:4] == [".lib cornerMOSlv.lib mos_ff_mismatch", ".lib cornerRES.lib res_wcs",
                          ".lib cornerCAP.lib cap_bcs"]


@pytest.mark.parametrize("garble", [
    lambda deck: deck.replace(".temp 27\n", ""),
    lambda deck: deck.replace(".param vdd=1.2\n", ".param vdd=1.2\n.param vdd=1.2\n"),
    lambda deck: deck.replace(".lib cornerCAP.lib cap_typ\n", ""),
    lambda deck: deck.replace("set num_threads=1\n", ""),
])
def test_deck_without_exactly_one_corner_line_fails(garble):
    with pytest.raises(crossings.CrossingError):
        crossings.corner_deck(garble(DECK), SS_BCS_COLD, ROOT / "benches" / "blocks")


LOG = """Circuit: fbamp testbench
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
No. of Data Rows : 1
idd_ua = 2.95e+01
f_unity             =  1.234e+07 at=  1.0e+03
gate_v = -1.5e-01
phase_margin_deg = 6.1e+01
pm_vctlb_deg_0.10 = 82.5873
"""


def test_figures_in_printed_order():
    assert crossings.printed_figures(LOG) == [("idd_ua", 29.5), ("gate_v", -0.15), ("phase_margin_deg", 61.0),
                                                ("pm_vctlb_deg_0.10", 82.5873)]


@pytest.mark.parametrize("line", ["gate_v = ", "gate_v = nan", "gate_v = 1.2.3", "gate_v = inf", "gate_v = 0.4V"])
def test_garbled_figure_fails(line):
    with pytest.raises(crossings.CrossingError):
        crossings.printed_figures(LOG + line + "\n")
    assert crossings.printed_figures(LOG + line + "\n", strict=False)[-1] == ("pm_vctlb_deg_0.10", 82.5873)


def test_log_without_figures_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.printed_figures("Circuit: fbamp testbench\nError: no such vector gate_v\n")


def test_run_with_an_error_line_is_not_ok():
    assert crossings.verdict(0, LOG, LOG) == "ok"
    failed = LOG + "\n\nError: measure  f_closed  when(WHEN) : out of interval\n"
    assert crossings.verdict(0, failed, LOG) == "Error: measure  f_closed  when(WHEN) : out of interval"
    assert crossings.verdict(1, LOG, LOG) == "exit 1"
    assert crossings.verdict(0, LOG, "gate_v = nan\n") == "gate_v is printed as 'nan'"


mismatch_spec = importlib.util.spec_from_file_location("mismatch", ROOT / "benches" / "mismatch.py")
mismatch = importlib.util.module_from_spec(mismatch_spec)
mismatch_spec.loader.exec_module(mismatch)

SAMPLE_LOG = """Circuit: * kurbiq ac response and output offset at the nominal setting
offset_mv = -1.250000e+00
vg_cm_diff_mv = 3.0e-02
No. of Data Rows : 133
fc_mhz = 1.02
q = 0.72
q_err_pct = 1.8
"""


def test_sample_figures_known_answer():
    assert mismatch.sample_figures(SAMPLE_LOG) == {"offset_mv": -1.25, "fc_mhz": 1.02, "q": 0.72, "q_err_pct": 1.8}


@pytest.mark.parametrize("garble", [
    lambda log: log.replace("q = 0.72\n", ""),
    lambda log: log.replace("fc_mhz = 1.02", "fc_mhz = nan"),
    lambda log: log.replace("offset_mv = -1.250000e+00", "offset_mv = -1.25mV"),
    lambda log: log + "q = 0.70\n",
])
def test_garbled_sample_fails(garble):
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_figures(garble(SAMPLE_LOG))


def sample(q, cutoff, offset):
    return {"q": q, "fc_mhz": cutoff, "offset_mv": offset, "q_err_pct": 0.0}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_known_answer_in_either_order(order):
    q0 = mismatch.Q_TARGET
    samples = [sample(q0 * 1.02, 0.9, -2.0), sample(q0 * 0.96, 1.1, 1.0), sample(q0 * 1.01, 1.0, 4.0)][::order]
    found = mismatch.summary(samples)
    assert found["samples"] == 3
    assert found["q_err_worst_pct"] == pytest.approx(4.0)
    assert found["q_err_mean_pct"] == pytest.approx(-1 / 3)
    assert found["q_err_sigma_pct"] == pytest.approx(((7 / 3) ** 2 + (11 / 3) ** 2 + (4 / 3) ** 2) ** 0.5 / 2 ** 0.5)
    assert (found["fc_min_mhz"], found["fc_max_mhz"]) == (0.9, 1.1)
    assert found["fc_mean_mhz"] == pytest.approx(1.0)
    assert found["fc_sigma_mhz"] == pytest.approx(0.1)
    assert found["offset_mean_mv"] == pytest.approx(1.0)
    assert found["offset_sigma_mv"] == pytest.approx(3.0)
    assert found["offset_worst_mv"] == pytest.approx(4.0)


def test_summary_of_one_sample_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.summary([sample(0.7, 1.0, 0.0)])
