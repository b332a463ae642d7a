import math

import pytest

from kurbiq import fixture, trim


def model(scale, slope=-0.3, calls=None):
    """Cutoff of an ideal bank: inverse to the capacitor units, linear in vctl."""
    def measure(code, vctl):
        if calls is not None:
            calls.append((code, vctl))
        return scale * 31 / (24 + code) * (1 + slope * (vctl - 0.1) / 0.4), 0.70
    return measure


@pytest.mark.parametrize("scale", [0.85e6, 1.0e6, 1.2e6])
def test_trim_reaches_the_target(scale):
    calls = []
    code, vctl, cutoff, q = trim.trim(model(scale, calls=calls), log=lambda text: None)
    assert cutoff == pytest.approx(1e6, rel=3e-4)
    assert 0.10 <= vctl <= 0.50
    mid = {c: model(scale)(c, fixture.VCTL_MID)[0] for c in range(16)}
    assert code == min(mid, key=lambda c: abs(math.log(mid[c] / 1e6)))
    assert len(calls) < 20


def test_trim_stops_at_the_end_of_the_range():
    code, vctl, cutoff, q = trim.trim(model(2.0e6), log=lambda text: None)
    assert (code, vctl) == (15, 0.50)
    assert cutoff > 1e6


def test_trim_refuses_a_cutoff_that_rises_with_vctl():
    with pytest.raises(trim.TrimError):
        trim.trim(model(1e6, slope=+0.3), log=lambda text: None)


@pytest.mark.parametrize("order", [1, -1])
def test_least_span_in_either_order(order):
    def measure(code, vctl):
        span = 0.25 + 0.01 * (code if order > 0 else 15 - code)
        return (1e6, 0.7) if vctl < 0.3 else (1e6 * (1 - span), 0.7)
    spans = trim.spans(trim.cutoffs(measure))
    assert min(spans.values()) == pytest.approx(25.0)
    assert min(spans, key=spans.get) == (0 if order > 0 else 15)


def test_span_refuses_a_control_that_works_backwards():
    with pytest.raises(trim.MeasureError):
        trim.spans(trim.cutoffs(model(1e6, slope=+0.3)))


def test_coverage_of_the_coarse_range():
    # fc = 1.2 MHz 31/(24 + code) (1 - 0.3 (vctl - 0.1) / 0.4): code 0 at 0.10 V gives 1.55 MHz,
    # code 15 at 0.50 V gives 0.668 MHz
    above, below = trim.coverage(trim.cutoffs(model(1.2e6)))
    assert above == pytest.approx(100 * (1.2 * 31 / 24 - 1))
    assert below == pytest.approx(100 * (1 - 1.2 * 31 / 39 * 0.7))
    above, below = trim.coverage(trim.cutoffs(model(0.7e6)))
    assert above < 0 < below


def test_steps_of_the_binary_bank():
    # fc = 31/(24 + code) MHz, so the largest step is the first, 25/24 - 1
    stepped = trim.steps({code: model(1e6)(code, 0.17)[0] for code in range(16)})
    assert max(stepped.values()) == pytest.approx(100 / 24)
    assert max(stepped, key=stepped.get) == 0
    assert min(stepped.values()) == pytest.approx(100 / 38)


@pytest.mark.parametrize("at", [3, 11])
def test_the_largest_step_wherever_it_lies(at):
    units = [24 + code + (2 if code > at else 0) for code in range(16)]
    stepped = trim.steps({code: 1e6 * 31 / unit for code, unit in enumerate(units)})
    assert max(stepped, key=stepped.get) == at
    assert max(stepped.values()) == pytest.approx(100 * 3 / units[at])


def test_steps_refuse_a_bank_that_steps_backwards():
    found = {code: 1e6 * 31 / (24 + code) for code in range(16)}
    found[8], found[7] = found[7], found[8]
    with pytest.raises(trim.MeasureError):
        trim.steps(found)


@pytest.mark.parametrize("found", [{}, {1: 1e6, 2: 0.9e6}, {0: 1e6, 1: float("nan")}, {0: 1e6, 1: 0.0}])
def test_steps_refuse_a_garbled_table(found):
    with pytest.raises(trim.MeasureError):
        trim.steps(found)
