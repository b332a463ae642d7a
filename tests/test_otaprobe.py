import pytest

from kurbiq import loops, otaprobe
from kurbiq.probe import ProbeError

OTA = """\
.subckt ota inp inn outp outn vcm ib en vdd vss
xm6p outp x1 vss vss sg13_lv_nmos w=20u l=0.2u
xm6n outn x2 vss vss sg13_lv_nmos w=20u l=0.2u
xcc1 z1 outp cap_cmim w=62u l=62u
xcc2 z2 outn cap_cmim w=62u l=62u
xrs1 outp cms vss rhigh w=0.5u l=10.77u b=5
xrs2 outn cms vss rhigh w=0.5u l=10.77u b=5
.ends ota
"""


def deck(tmp_path, text=OTA, **options):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return otaprobe.deck("kurbiq test bench", tmp_path / "header.sp", netlist, **options)


def test_pin_probes_without_copies(tmp_path):
    text = deck(tmp_path)
    assert text.startswith("* kurbiq test bench\n")
    assert "xota1 vg1p vg1m o1p_pin1 o1n_pin1 vcm iota1 amp_en vdd vss ota" in text
    assert "xota2 vg2p vg2m outp_pin2 outn_pin2 vcm iota2 amp_en vdd vss ota" in text
    assert "vtian_pin1_0 o1p o1p_pin1 dc 0 ac {vinj_pin1} 0" in text
    assert "vtian_pin2_1 outn outn_pin2 dc 0 ac {vinj_pin2} {phase_pin2}" in text
    assert ".subckt ota_1" not in text and "vinj_out1" not in text


def test_broken_copies_keep_miller_with_the_amplifier(tmp_path):
    text = deck(tmp_path, broken=True)
    assert "xota1 vg1p vg1m o1p_pin1 o1n_pin1 vcm iota1 amp_en vdd vss ota_1" in text
    assert "xota2 vg2p vg2m outp_pin2 outn_pin2 vcm iota2 amp_en vdd vss ota_2" in text
    copy = text[text.index(".subckt ota_1 "):]
    assert "xcc1 z1 outp_amp cap_cmim" in copy and "xm6p outp_stage x1 vss vss" in copy
    assert "xrs1 outp cms vss rhigh" in copy
    for label in ("pin1", "out1", "stage1", "pin2", "out2", "stage2"):
        assert f"vinj_{label}=0" in text


def test_missing_ota_fails(tmp_path):
    with pytest.raises(ProbeError):
        deck(tmp_path, OTA.replace("ota", "other"), broken=True)
    with pytest.raises(FileNotFoundError):
        otaprobe.deck("kurbiq test bench", tmp_path / "header.sp", tmp_path / "missing.spice")


def test_pin_margin_reads_the_right_probe(monkeypatch):
    calls = []
    monkeypatch.setattr(loops, "loop_gain", lambda *args: calls.append(args) or (1e7, 60.0))
    assert otaprobe.pin_margin("session", "2") == (1e7, 60.0)
    assert otaprobe.pin_margin("session", "1") == (1e7, 60.0)
    assert calls == [("session", "pin2", "xdut", ["outp", "outn"], True),
                     ("session", "pin1", "xdut", ["xdut.o1p", "xdut.o1n"], True)]
    with pytest.raises(KeyError):
        otaprobe.pin_margin("session", "3")
