import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kurbiq.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bias_block", ROOT / "benches" / "bias_block.py")
bias_block = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_block)

TIME = np.linspace(0, 10e-6, 10001)


def rising(final, tau, start):
    """A current that rises exponentially from start, within 5% after tau ln 20."""
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


def test_exponential_settles_after_three_time_constants():
    time, finals = bias_block.startup_time(TIME, [rising(20e-6, 0.2e-6, 1e-6)], 1e-6, 9e-6, [10e-6])
    assert time == pytest.approx(0.2e-6 * np.log(20), rel=0.01)
    assert finals[0] == pytest.approx(20e-6, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_the_slower_current_counts_in_either_order(order):
    currents = [rising(20e-6, 0.1e-6, 0.0), rising(5e-6, 0.3e-6, 0.0)][::order]
    least = [10e-6, 2.5e-6][::order]
    time, _ = bias_block.startup_time(TIME, currents, 0.0, 9e-6, least)
    assert time == pytest.approx(0.3e-6 * np.log(20), rel=0.01)


def test_window_ends_before_stop():
    current = rising(5e-6, 0.1e-6, 0.0) + np.where(TIME >= 5e-6, 5e-6, 0.0)
    time, finals = bias_block.startup_time(TIME, [current], 0.0, 5e-6, [2.5e-6])
    assert finals[0] == pytest.approx(5e-6, rel=1e-3)
    assert time == pytest.approx(0.1e-6 * np.log(20), rel=0.01)


def test_a_dead_core_is_refused():
    with pytest.raises(MeasureError, match="did not start"):
        bias_block.startup_time(TIME, [rising(1e-9, 0.1e-6, 0.0)], 0.0, 9e-6, [2.5e-6])


def test_a_sinking_output_is_refused():
    with pytest.raises(MeasureError):
        bias_block.startup_time(TIME, [-rising(5e-6, 0.1e-6, 0.0)], 0.0, 9e-6, [2.5e-6])


def test_garbled_input_fails():
    current = rising(5e-6, 0.1e-6, 0.0)
    current[500] = np.nan
    with pytest.raises(MeasureError):
        bias_block.startup_time(TIME, [current], 0.0, 9e-6, [2.5e-6])
    with pytest.raises(MeasureError):
        bias_block.startup_time(TIME, [], 0.0, 9e-6, [])
    with pytest.raises(ValueError):
        bias_block.startup_time(TIME, [current, current], 0.0, 9e-6, [2.5e-6])
