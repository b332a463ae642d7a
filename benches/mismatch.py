"""The ac bench over fixed mismatch seeds at chosen corners, outside CI."""

import argparse
import csv
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kurbiq import figures  # noqa: E402
from kurbiq.post import Q_TARGET  # noqa: E402

CONFIG = "signoff/kurbiq.toml"
OUT = ROOT / "build" / "mismatch"
FIGURES = ("fc_mhz", "q", "q_err_pct", "offset_mv")


class MismatchError(ValueError):
    pass


def sample_figures(text):
    """fc_mhz, q, q_err_pct and offset_mv of one sample's log; each must be printed once, as a finite number."""
    try:
        return figures.named(text, FIGURES)
    except figures.FigureError as error:
        raise MismatchError(str(error)) from None


def summary(samples):
    """Spread of Q, cutoff and offset over the samples; sigma is the sample standard deviation."""
    if len(samples) < 2:
        raise MismatchError("fewer than two samples")
    q_error = [100 * (sample["q"] / Q_TARGET - 1) for sample in samples]
    cutoff = [sample["fc_mhz"] for sample in samples]
    offset = [sample["offset_mv"] for sample in samples]
    return {"samples": len(samples),
            "q_err_worst_pct": max(abs(value) for value in q_error),
            "q_err_mean_pct": statistics.mean(q_error), "q_err_sigma_pct": statistics.stdev(q_error),
            "fc_mean_mhz": statistics.mean(cutoff), "fc_sigma_mhz": statistics.stdev(cutoff),
            "fc_min_mhz": min(cutoff), "fc_max_mhz": max(cutoff),
            "offset_mean_mv": statistics.mean(offset), "offset_sigma_mv": statistics.stdev(offset),
            "offset_worst_mv": max(abs(value) for value in offset)}


def run_corner(corner, samples, jobs):
    folder = OUT / corner
    command = ["signoff", "sim", CONFIG, "ac", "--corner", corner, "--samples", str(samples),
               "--out", str(folder.relative_to(ROOT)), "-j", str(jobs)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{corner}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    runs = sorted((folder / "spec" / "ac").glob(f"{corner}_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    found, failed = [], []
    for run in runs:
        # the deck prints the offset in run.log, the post script the cutoff and Q in post.log
        try:
            text = "".join((run / name).read_text() for name in ("run.log", "post.log"))
            found.append((run.name, sample_figures(text)))
        except (MismatchError, OSError) as problem:
            failed.append(f"{run.name}: {problem}")
    if len(runs) != samples:
        failed.append(f"{len(runs)} sample runs for {samples} samples")
    return result.returncode, found, failed


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    OUT.mkdir(parents=True, exist_ok=True)
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changes = subprocess.run(["git", "diff", "--stat"], cwd=ROOT, capture_output=True, text=True).stdout
    with open(OUT / "state.log", "a") as handle:
        handle.write(f"{stamp}  mismatch {' '.join(args.corners)}, {args.samples} samples\n"
                     f"commit {commit}\n{changes}\n")

    rows, status = [], 0
    with open(OUT / "samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "sample", *FIGURES])
        for corner in args.corners:
            returncode, found, failed = run_corner(corner, args.samples, min(args.jobs, 2))
            for name, figures in found:
                writer.writerow([corner, name, *(f"{figures[key]:.6g}" for key in FIGURES)])
            for problem in failed:
                print(f"{corner}: {problem}")
            try:
                figures = summary([figures for _, figures in found])
            except MismatchError as problem:
                print(f"{corner}: {problem}")
                status = 1
                continue
            status |= 1 if failed or returncode not in (0, 1) else 0
            rows.append({"corner": corner, "signoff_exit": returncode, **figures})
            print(f"{corner}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
    if rows:
        with open(OUT / "summary.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    return status


if __name__ == "__main__":
    sys.exit(main())
