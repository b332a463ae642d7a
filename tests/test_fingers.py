import pytest

from kurbiq.fingers import FingerError, merge, value

PAIR = """\
* pair, extracted by Magic
.subckt pair d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=6u as=1.5p ps=8u w=5u l=0.5u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=1.5p pd=8u as=1p ps=6u w=5u l=0.5u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=3p pd=10u as=1.5p ps=8u w=5u l=0.5u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=1p pd=6u as=1.5p ps=8u w=5u l=1u pre_layout=0
X4 d s g vss sg13_lv_nmos ad=1p pd=6u as=1.5p ps=8u w=5u l=0.5u pre_layout=0
X5 d g vss rppd l=10u w=1u b=0
C0 d g 1.5e-15
.ends pair
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "nmos" in line]


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_flipped_fingers_meet_with_mean_junctions():
    text, fingers, count = merge(PAIR)
    assert (fingers, count) == (5, 3)
    first = instances(text)[0]
    assert first[:6] == ["X0", "d", "g", "s", "vss", "sg13_lv_nmos"]
    sizes = parameters(first)
    # X0, X1 flipped and X2: drain areas 1, 1 and 3 pF, source areas 1.5 each
    assert value(sizes["ad"]) == pytest.approx(5e-12 / 3)
    assert value(sizes["as"]) == pytest.approx(1.5e-12)
    assert value(sizes["pd"]) == pytest.approx(22e-6 / 3)
    assert value(sizes["ps"]) == pytest.approx(8e-6)
    assert sizes["m"] == "3" and sizes["w"] == "5u" and sizes["l"] == "0.5u"


def test_other_lengths_and_gates_stay_apart():
    text, _, _ = merge(PAIR)
    rest = instances(text)[1:]
    assert [words[0] for words in rest] == ["X3", "X4"]
    assert parameters(rest[0])["m"] == "1"
    assert "X5 d g vss rppd l=10u w=1u b=0" in text
    assert "C0 d g 1.5e-15" in text


def test_an_existing_multiplier_counts_its_fingers():
    text, fingers, count = merge(PAIR.replace("l=1u pre_layout=0", "l=0.5u pre_layout=0 m=2"))
    assert (fingers, count) == (6, 2)
    assert parameters(instances(text)[0])["m"] == "5"


def test_values_keep_their_scale():
    assert value("2.5u") == pytest.approx(2.5e-6)
    assert value("1e-12") == pytest.approx(1e-12)
    assert value("3meg") == pytest.approx(3e6)


@pytest.mark.parametrize("damage", [
    ("w=5u l=0.5u pre_layout=0\nX1", "l=0.5u pre_layout=0\nX1"),
    ("X0 d g s vss sg13", "X0 d g s sg13"),
    ("ad=1p pd=6u as=1.5p ps=8u w=5u l=0.5u pre_layout=0\nX1", "ad=1p pd=6u as=1.5p ps=8u w=5u l=0.5u 0\nX1"),
    ("ad=1p pd=6u as=1.5p", "ad=1q pd=6u as=1.5p"),
])
def test_garbled_transistors_fail(damage):
    with pytest.raises(FingerError):
        merge(PAIR.replace(*damage, 1))


def test_a_netlist_without_transistors_fails():
    with pytest.raises(FingerError):
        merge(".subckt empty a b\nC0 a b 1f\n.ends empty\n")
