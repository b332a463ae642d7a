"""Block testbenches and the trim bench at the crossing corners, outside CI."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kurbiq import figures  # noqa: E402
from kurbiq.ngspice import ERROR  # noqa: E402

CONFIG = "benches/crossings.toml"
LOCKED = "signoff/kurbiq.limits.toml"
BLOCKS = ROOT / "benches" / "blocks"
OUT = ROOT / "build" / "crossings"
MERGED = ROOT / "build" / "merged"
DRAWN = ("ota", "fbamp", "rbank", "capbank", "bias")

# shortest testbench of each block, timed at tt
# ota_tb reads currents and gm of named schematic devices, which the extracted OTA renumbers, so the OTA is
# run with its loop testbench
SHORTEST = {"ota": "ota_loop", "fbamp": "fbamp_mismatch", "rbank": "rbank_tb", "capbank": "capbank_leak",
            "bias": "bias_pm"}

LIBRARY = re.compile(r"^\.lib\s+(cornerMOSlv|cornerRES|cornerCAP)\.lib\s+(\w+?)(_mismatch)?\s*$", re.I)
TEMPERATURE = re.compile(r"^\.temp\s+\S+\s*$", re.I)
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*\S+\s*$", re.I)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.M)


class CrossingError(ValueError):
    pass


def corners():
    """Every corner of the crossing configuration and of the locked limits, by name."""
    found = {}
    for path in (LOCKED, CONFIG):
        with open(ROOT / path, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                found[corner["name"]] = corner
    return found


def sections(corner):
    """Library sections of the kit's MOS, resistor and capacitor models at one corner."""
    return {"cornermoslv": f"mos_{corner['process']}", "cornerres": f"res_{corner.get('res', 'typ')}",
            "cornercap": f"cap_{corner.get('cap', 'typ')}"}


def corner_deck(text, corner, folder, schematics=None):
    """The deck with its model sections, temperature and supply set to the corner's, includes made absolute.

    Includes of the project's schematics are taken from the copy in schematics, when given."""
    wanted = sections(corner)
    seen = {"cornermoslv": 0, "cornerres": 0, "cornercap": 0, "temp": 0, "vdd": 0}
    lines = []
    for line in text.splitlines():
        library = LIBRARY.match(line)
        if library:
            key = library.group(1).lower()
            seen[key] += 1
            line = f".lib {library.group(1)}.lib {wanted[key]}{library.group(3) or ''}"
        elif TEMPERATURE.match(line):
            seen["temp"] += 1
            line = f".temp {corner['temp']:g}"
        elif SUPPLY.match(line):
            seen["vdd"] += 1
            line = f".param vdd={corner['vdd']:g}"
        elif INCLUDE.match(line):
            target = Path(INCLUDE.match(line).group(1))
            if not target.is_absolute():
                target = (Path(folder) / target).resolve()
                if schematics is not None and target.parent == ROOT / "spice":
                    target = Path(schematics) / target.name
                line = f".include {target}"
        lines.append(line)
    wrong = [key for key, count in seen.items() if count != 1]
    if wrong:
        raise CrossingError(f"the deck sets {', '.join(wrong)} not exactly once")
    if not THREADS.search(text):
        raise CrossingError("the deck does not set num_threads=1")

    # the extracted cells hold resistor bodies tied to ground only through 1e15 Ohm, on which ngspice crawls
    end = next((k for k in range(len(lines) - 1, -1, -1) if re.match(r"^\.end\s*$", lines[k], re.I)), len(lines))
    lines.insert(end, ".options rshunt=1e12")
    return "\n".join(lines) + "\n"


def printed_figures(text, strict=True):
    """(name, value) of every 'name = number' line, in order; a value that is no finite number fails."""
    try:
        found = figures.printed(text, strict)
    except figures.FigureError as error:
        raise CrossingError(str(error)) from None
    if strict and not found:
        raise CrossingError("no figure was printed")
    return found


def spiceinit(kit):
    models = kit / "libs.tech" / "ngspice"
    osdi = "".join(f"osdi {models / 'osdi' / name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))
    return f"set num_threads=1\nset ng_nomodcheck\n{osdi}setcs sourcepath = ( $sourcepath '{models / 'models'}' )\n"


def verdict(returncode, log, output):
    """Status of one run: ok, or the first reason it failed."""
    if returncode != 0:
        return f"exit {returncode}"
    for line in log.splitlines():
        if ERROR.search(line):
            return line.strip()
    try:
        printed_figures(output)
    except CrossingError as problem:
        return str(problem)
    return "ok"


def run_deck(bench, name, corner, schematics):
    folder = OUT / name / bench
    folder.mkdir(parents=True, exist_ok=True)
    source = BLOCKS / f"{bench}.sp"
    (folder / ".spiceinit").write_text(spiceinit(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"))
    (folder / "run.sp").write_text(corner_deck(source.read_text(), corner, source.parent, schematics))
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return {"status": verdict(result.returncode, log, result.stdout), "seconds": seconds,
            "figures": printed_figures(result.stdout, strict=False), "log": folder / "run.log"}


def run_tune(name, corner, schematics):
    folder = OUT / name / "tune"
    command = ["signoff", "sim", CONFIG, "tune", "--corner", name, "--out", str(folder.relative_to(ROOT)), "-j", "1",
               "-D", f"schematics={schematics.relative_to(ROOT)}"]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    summary = result.stdout + result.stderr
    (OUT / name / "tune.log").write_text(" ".join(command) + "\n" + summary)
    bench_log = folder / "spec" / "tune" / name / "command.log"
    printed = bench_log.read_text() if bench_log.exists() else ""
    status = verdict(result.returncode, printed, printed)
    unmet = [line.strip() for line in summary.splitlines() if line.startswith("row ") and ", met " not in line]
    if status == "ok" and unmet:
        status = unmet[0]
    return {"status": status, "seconds": seconds, "figures": printed_figures(printed, strict=False),
            "log": bench_log if bench_log.exists() else OUT / name / "tune.log"}


def job(bench, name, corner, schematics):
    try:
        if bench == "tune":
            outcome = run_tune(name, corner, schematics)
        else:
            outcome = run_deck(bench, name, corner, schematics)
    except (CrossingError, OSError) as problem:
        outcome = {"status": str(problem), "seconds": 0.0, "figures": [], "log": None}
    print(f"{name:14s} {bench:16s} {outcome['seconds']:7.1f} s  {outcome['status']}", flush=True)
    outcome["schematics"] = schematics.name
    return bench, name, outcome


def merged(path, header, rows, rerun):
    """The rows of an earlier run that this one did not repeat, then this run's rows."""
    kept = []
    if path.exists():
        with open(path, newline="") as handle:
            kept = [row for row in csv.reader(handle)][1:]
        kept = [row for row in kept if (row[0], row[1]) not in rerun]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(kept + rows)


def write_results(results):
    OUT.mkdir(parents=True, exist_ok=True)
    rerun = {(name, bench) for bench, name, _ in results}
    figures = [[name, bench, figure, f"{value:.6g}"]
               for bench, name, outcome in results for figure, value in outcome["figures"]]
    merged(OUT / "figures.csv", ["corner", "bench", "figure", "value"], figures, rerun)
    runs = [[name, bench, f"{outcome['seconds']:.1f}", outcome["status"], outcome["schematics"],
             outcome["log"].relative_to(ROOT) if outcome["log"] else ""] for bench, name, outcome in results]
    merged(OUT / "runs.csv", ["corner", "bench", "seconds", "status", "schematics", "log"], runs, rerun)


def snapshot(command):
    """A copy of the cells as they stand, with the date, commit and uncommitted changes beside it.

    Every drawn cell is copied as its extracted netlist (make merged) under its schematic's name, the rest
    as schematics. Other work edits spice/ while these runs go on, so every run of one call reads the same
    copy."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout
    missing = [cell for cell in DRAWN if not (MERGED / f"{cell}.spice").exists()]
    if missing:
        raise CrossingError(f"no extracted netlist of {', '.join(missing)}: run make merged")
    now = time.gmtime()
    folder = OUT / "spice" / time.strftime("%Y%m%d-%H%M%S", now)
    folder.mkdir(parents=True)
    for path in (ROOT / "spice").glob("*.sp"):
        shutil.copy2(path, folder / path.name)
    for cell in DRAWN:
        shutil.copy2(MERGED / f"{cell}.spice", folder / f"{cell}.sp")
    (folder.parent / f"{folder.name}.diff").write_text(git("diff", "HEAD"))
    with open(OUT / "state.log", "a") as handle:
        handle.write(f"{time.strftime('%Y-%m-%d %H:%M UTC', now)}  {command}\nschematics {folder.relative_to(ROOT)}\n"
                     f"commit {git('rev-parse', 'HEAD')}{git('diff', '--stat')}\n")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", nargs="+", default=[*SHORTEST, "tune"],
                        help="block names, testbench names under benches/blocks, all of them, or tune")
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    known = corners()
    with open(ROOT / CONFIG, "rb") as handle:
        crossings = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    names = args.corners or crossings
    unknown = [name for name in names if name not in known]
    if unknown:
        parser.error(f"unknown corners: {', '.join(unknown)}")
    if "tune" in args.benches and any(name not in crossings for name in names):
        parser.error(f"tune runs only at the corners of {CONFIG}")
    every = sorted(path.stem for path in BLOCKS.glob("*.sp"))
    benches = []
    for bench in args.benches:
        benches += every if bench == "all" else [SHORTEST.get(bench, bench)]
    missing = [bench for bench in benches if bench != "tune" and not (BLOCKS / f"{bench}.sp").exists()]
    if missing:
        parser.error(f"no testbench: {', '.join(missing)}")

    try:
        schematics = snapshot(" ".join(["benches/crossings.py", *(argv if argv is not None else sys.argv[1:])]))
    except CrossingError as problem:
        parser.error(str(problem))
    jobs = [(bench, name, known[name], schematics) for name in names for bench in benches]
    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        results = list(pool.map(lambda item: job(*item), jobs))
    write_results(results)

    failed = [f"{name}/{bench}" for bench, name, outcome in results if outcome["status"] != "ok"]
    figures = (OUT / "figures.csv").relative_to(ROOT)
    print(f"{len(results) - len(failed)} of {len(results)} runs ok; figures in {figures}")
    if failed:
        print("failed: " + " ".join(failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
