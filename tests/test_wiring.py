import pytest

from kurbiq.wiring import WiringError, added, net_capacitance, main

NETLIST = """\
* two nets and their coupling
.subckt top a b vss
C1 a vss 10f
C2 a b 2.5e-15
c3 b vss
+ 0.04p
R1 a b 1k
.ends top
"""


def test_known_capacitances_with_coupling_on_both_nets():
    total = net_capacitance(NETLIST)
    assert total["a"] == pytest.approx(12.5e-15)
    assert total["b"] == pytest.approx(42.5e-15)
    assert total["vss"] == pytest.approx(50e-15)


def test_the_level_above_is_the_whole_less_the_leaf_ports():
    whole = {"vg": 50e-15}
    leaf_one, leaf_two = {"bp": 20e-15}, {"vg": 12e-15}
    assert added(whole, "vg", [(leaf_one, "bp"), (leaf_two, "vg")]) == pytest.approx(18e-15)
    assert added(whole, "vg", [(leaf_two, "vg"), (leaf_one, "bp")]) == pytest.approx(18e-15)
    assert added(whole, "vg", []) == pytest.approx(50e-15)


@pytest.mark.parametrize("text", ["C1 a vss ten\n", "C1 a vss\n", "R1 a b 1k\n", ""])
def test_garbled_or_empty_netlists_fail(text):
    with pytest.raises(WiringError):
        net_capacitance(text)


def test_a_missing_net_fails():
    with pytest.raises(WiringError):
        added({"vg": 1e-15}, "vg", [({"bn": 1e-15}, "bp")])
    with pytest.raises(WiringError):
        added({"vg": 1e-15}, "out", [])


def test_missing_files_fail(tmp_path):
    assert main(["--macro", str(tmp_path / "none.spice"), "--leaves", str(tmp_path)]) == 1
