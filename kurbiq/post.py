"""Figures of the deck benches, from the tables that their control blocks wrote in the run folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, cutoff_and_q, fit_tones, settling_time, window_mean

Q_TARGET = 1 / 2**0.5
LOW_TONE, HIGH_TONE = 100e3, 5e6


def table(name, vectors):
    """Columns of a wrdata file: the shared x, then one column a vector (two for complex data)."""
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    if not path.exists():
        raise MeasureError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    width = data.shape[1] // vectors
    if data.shape[0] < 3 or data.shape[1] != width * vectors or width not in (2, 3):
        raise MeasureError(f"{path} does not hold {vectors} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    x = data[:, 0]
    if width == 2:
        return x, [data[:, 2 * k + 1] for k in range(vectors)]
    return x, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]


def first_rise(time, signal, threshold):
    above = np.nonzero(signal > threshold)[0]
    if above.size == 0:
        raise MeasureError("the signal never rises")
    return float(time[above[0]])


def main_bench(args):
    time, (output, source, ready) = table("main.txt", 3)
    t_ready = first_rise(time, ready, 0.5 * ready.max())
    if ready.max() < 0.5 or t_ready > args.window[0]:
        raise MeasureError(f"ready is not high before the measurement window ({t_ready * 1e6:.2f} us)")
    tones = [LOW_TONE, HIGH_TONE]
    out_low, out_high = fit_tones(time, output, tones, *args.window)
    in_low, in_high = fit_tones(time, source, tones, *args.window)
    gain_low, gain_high = out_low / in_low, out_high / in_high
    return {"ready_us": t_ready * 1e6, "gain_db": 20 * np.log10(gain_low),
            "rejection_db": 20 * np.log10(gain_low / gain_high)}


def wake_bench(args):
    time, (output, supply, feed, control, ready) = table("wake.txt", 5)

    def mean(signal, window):
        return window_mean(time, signal, *window)

    settle, final = settling_time(time, output, args.wake)
    return {"t_settle_us": settle * 1e6, "out_final_mv": final * 1e3,
            "ready_us": (first_rise(time, ready, 0.5 * ready.max()) - args.wake) * 1e6,
            "idd_pd_ua": -1e6 * mean(supply, args.sleep), "idd_on_ma": -1e3 * mean(supply, args.awake),
            "ibias_pd_ua": 1e6 * mean(feed, args.sleep), "ictl_pd_ua": -1e6 * mean(control, args.sleep),
            "ictl_on_ua": -1e6 * mean(control, args.awake)}


def ac_bench(args):
    freq, (response,) = table("ac.txt", 1)
    cutoff, q = cutoff_and_q(freq, response)
    return {"fc_mhz": cutoff / 1e6, "q": q, "q_err_pct": 100 * abs(q / Q_TARGET - 1)}


BENCHES = {"main": main_bench, "wake": wake_bench, "ac": ac_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    # half a period of 100 kHz after ready, since the tones are fitted together with the offset; a whole
    # period gave the gain within 0.003 dB on the same records
    parser.add_argument("--window", type=float, nargs=2, default=(8.5e-6, 13.5e-6))
    parser.add_argument("--wake", type=float, default=1.5e-6)
    parser.add_argument("--sleep", type=float, nargs=2, default=(0.5e-6, 1.5e-6))
    parser.add_argument("--awake", type=float, nargs=2, default=(11.5e-6, 13.5e-6))
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](args)
    except (MeasureError, OSError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
