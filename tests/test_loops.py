import pytest

from kurbiq.loops import broken_fbamp, cut_output, probed_cell, probed_pins
from kurbiq.probe import ProbeError

AMPLIFIER = """\
.subckt fbamp sense gate vdd vss
xoutp gate drvp vdd vdd sg13_lv_pmos w=2u l=0.5u
xoutn gate drvn vss vss sg13_lv_nmos w=2u l=8u
xrz zp gate vss rppd w=0.5u l=80u
xrfb minus gate vss rhigh w=0.5u l=154.3u
cwire gate vss 10f
.ends
"""

LEVEL = """\
.subckt level a b vdd vss
xamp a b vdd vss amp
xload b vss vss rppd w=1u l=10u
.ends
"""


def test_stage_break_moves_the_drains_only():
    body = cut_output(AMPLIFIER, "gate", "gate_drive")
    assert "xoutp gate_drive drvp vdd vdd" in body and "xoutn gate_drive drvn vss vss" in body
    assert "xrz zp gate vss" in body and "xrfb minus gate vss" in body and "cwire gate vss" in body


def test_pin_break_takes_the_miller_branch_along():
    body = cut_output(AMPLIFIER, "gate", "gate_drive", amplifier_nets=("zp",))
    assert "xrz zp gate_drive vss" in body
    assert "xrfb minus gate vss" in body and "cwire gate vss" in body


def test_probed_copy_has_both_probes_in_phase_order():
    body = probed_cell(AMPLIFIER, "fbamp", "s1", ["gate"])
    assert body.splitlines()[0] == ".subckt fbamp_s1 sense gate vdd vss"
    assert "vtian_s1_0 gate gate_s1 dc 0 ac {vinj_s1} 0" in body
    assert "itian_s1_0 0 gate dc 0 ac {iinj_s1} 0" in body


def test_pin_probe_at_the_level_above():
    body = probed_pins(LEVEL, "level", "xamp", "p1", ["b"])
    assert "xamp a b_p1 vdd vss amp" in body
    assert "xload b vss vss" in body
    assert "vtian_p1_0 b b_p1 dc 0 ac {vinj_p1} 0" in body


def test_nothing_to_cut_fails():
    with pytest.raises(ProbeError):
        cut_output(AMPLIFIER, "nowhere", "x")
    with pytest.raises(ProbeError):
        probed_pins(LEVEL, "level", "xamp", "p1", ["vdd_missing"])


def test_fbamp_broken_twice():
    body = broken_fbamp(AMPLIFIER, "a")
    assert "xoutp gate_stage drvp vdd vdd" in body and "xoutn gate_stage drvn vss vss" in body
    assert "xrz zp gate_amp vss" in body
    assert "xrfb minus gate vss" in body and "cwire gate vss" in body
    assert "vtian_outa_0 gate gate_amp dc 0 ac {vinj_outa} 0" in body
    assert "vtian_stagea_0 gate_amp gate_stage dc 0 ac {vinj_stagea} 0" in body
