"""Plots and generated tables of the kurbiq datasheet, from one signoff run folder."""

import argparse
import csv
import datetime
import io
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kurbiq import figures, fixture, trim  # noqa: E402
from kurbiq.measure import MeasureError, window_mean  # noqa: E402

DOC = ROOT / "doc"
DEFAULT_RUN = Path("build/signoff/kurbiq")
DEFAULT_CONFIG = Path("signoff/kurbiq.toml")
CI_LABEL = "signoff run signoff/kurbiq.toml"

FIGURE_INCHES = (6.4, 4.2)
DPI = 100
MAX_PIXELS = (640, 420)
MAX_BYTES = 60_000
CLOCK_PERIOD = 250e-9
CODES_SHOWN = 5
PROJECT_CELLS = ("ota", "fbamp", "rbank", "capbank", "bias", "wakeseq")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class PlotError(RuntimeError):
    pass


class InputError(PlotError):
    """An input file of the plots is missing or does not hold what it should."""


# readers

def read_rows(path, columns, names=None, least=2, extra=()):
    """Numeric rows of a whitespace table with the given column count, or one of the extra counts.

    Lines starting with '#' are skipped, and so is a first line equal to the column names."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if not rows and names is not None and fields == list(names):
            continue
        expected = (len(rows[0]),) if rows else (columns, *extra)
        if len(fields) not in expected:
            raise InputError(f"{path}: line {number} has {len(fields)} columns, "
                             f"{' or '.join(map(str, expected))} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows, dtype=float) if rows else np.zeros((0, columns))
    if len(data) < least:
        raise InputError(f"{path}: {len(data)} rows, at least {least} expected")
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: holds a value that is not finite")
    return data


def rising(path, x, name):
    if np.any(np.diff(x) <= 0):
        raise InputError(f"{path}: {name} does not rise strictly")


def read_response(path):
    """(frequency, complex response) from wrdata of one AC vector."""
    data = read_rows(path, 3, least=10)
    rising(path, data[:, 0], "frequency")
    if data[0, 0] <= 0:
        raise InputError(f"{path}: frequency is not positive")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_noise(path):
    """(frequency, V/rtHz) from wrdata of inoise_spectrum."""
    data = read_rows(path, 2, least=10)
    rising(path, data[:, 0], "frequency")
    if data[0, 0] <= 0 or np.any(data[:, 1] <= 0):
        raise InputError(f"{path}: frequency or density is not positive")
    return data[:, 0], data[:, 1]


def read_pairs(path, vectors):
    """(time, [values]) from wrdata of several real vectors, which writes the scale before each one."""
    data = read_rows(path, 2 * vectors, least=10)
    time = data[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(data[:, 2 * k], time):
            raise InputError(f"{path}: the scale of vector {k + 1} differs from the first")
    rising(path, time, "time")
    return time, [data[:, 2 * k + 1] for k in range(vectors)]


def read_figures(path, names):
    """The 'name = number' lines of a bench's output; every name asked for must be there."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    try:
        return figures.named(path.read_text(errors="replace"), names)
    except figures.FigureError as error:
        raise InputError(f"{path}: {error}") from None


def read_sweep(path):
    """(vctl, model cutoff, transistor cutoff) of the model bench; two more columns of Q may follow."""
    data = read_rows(path, 3, names=("vctl", "fc_model_hz", "fc_transistor_hz"), least=3, extra=(5,))
    rising(path, data[:, 0], "vctl")
    return data[:, 0], data[:, 1], data[:, 2]


def read_codes(path):
    """{code: (vctl, model cutoff)} of the model bench."""
    data = read_rows(path, 3, names=("code", "vctl", "fc_model_hz"), least=3)
    curves = {}
    for code in np.unique(data[:, 0]):
        if code != round(code):
            raise InputError(f"{path}: code {code:g} is not an integer")
        rows = data[data[:, 0] == code]
        rising(path, rows[:, 1], f"vctl of code {code:g}")
        curves[int(code)] = (rows[:, 1], rows[:, 2])
    return curves


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(text)
    suffix = match[2][:1].lower()
    return float(match[1]) * SUFFIXES.get(suffix, 1.0)


def deck_parameter(path, name):
    """A .param value from a deck that a run wrote."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    for line in path.read_text(errors="replace").splitlines():
        if line.lower().startswith(".param"):
            match = re.search(rf"\b{name}=(\S+)", line)
            if match:
                try:
                    return spice_number(match[1])
                except ValueError:
                    break
    raise InputError(f"{path}: no numeric .param {name}")


def netlist_kind(folder):
    """How the project's blocks were simulated in one run, from the comments of its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise InputError(f"{path}: missing")
    extracted, schematic = [], []
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\* (\w+)(, extracted by .*)?", line.strip())
        if match and match[1] in PROJECT_CELLS:
            (extracted if match[2] else schematic).append(match[1])
    if not extracted and not schematic:
        raise InputError(f"{path}: names none of the project's cells")
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted layout"
    return f"{', '.join(sorted(extracted))} extracted, other blocks schematic"


# run folder

class Run:
    def __init__(self, folder, label=None):
        self.folder = Path(folder)
        try:
            self.shown = self.folder.resolve().relative_to(ROOT)
        except ValueError:
            self.shown = self.folder
        report = self.folder / "report.json"
        if not report.is_file():
            raise InputError(f"{report}: missing")
        stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
        name = label or (CI_LABEL if self.folder.resolve() == (ROOT / DEFAULT_RUN).resolve() else f"run {self.shown}")
        self.label = f"{name}, {stamp:%Y-%m-%d %H:%M} UTC"

    def bench(self, bench, corner):
        return self.folder / "spec" / bench / corner

    def source(self, bench, corner):
        return netlist_kind(self.bench(bench, corner))

    def title(self, what, source):
        return f"{what}\n{self.label}\n{source}"


def save(figure, path, run, origin=None):
    """Writes the figure as a PNG of at most 256 colours, which keeps the layout pictures small."""
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(256, dither=Image.Dither.NONE)
    if image.width > MAX_PIXELS[0] or image.height > MAX_PIXELS[1]:
        raise PlotError(f"{path}: {image.width} x {image.height} pixels is too large")
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"generated by doc/plots.py from {origin or run.shown}")
    encoded = io.BytesIO()
    image.save(encoded, format="png", optimize=True, pnginfo=info)
    if encoded.tell() > MAX_BYTES:
        raise PlotError(f"{path}: {encoded.tell()} bytes is too large")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(encoded.getvalue())
    return path


def new_figure(rows=1, **options):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_INCHES, dpi=DPI, **options)
    return figure, axes


def finish(figure, axes, title):
    axes.set_title(title, fontsize=8)
    figure.tight_layout()


def common_source(run, bench, corners):
    sources = {run.source(bench, corner) for corner in corners}
    return "; ".join(sorted(sources))


# figures

def plot_response(run, out, corners):
    curves = {}
    for corner in corners:
        folder = run.bench("tune", corner)
        setting = read_figures(folder / "command.log", ("code", "vctl_v", "fc_mhz", "q"))
        curves[corner] = (read_response(folder / "trimmed.txt"), setting)
    figure, axes = new_figure()
    for corner, ((freq, response), setting) in curves.items():
        gain = 20 * np.log10(np.abs(response))
        axes.semilogx(freq, gain, label=f"{corner}: cc {setting['code']:.0f}, vctl {setting['vctl_v']:.3f} V, "
                                        f"fc {setting['fc_mhz']:.3f} MHz, Q {setting['q']:.3f}")
    axes.axhline(-3, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("v(outp,outn) / v(inp,inn) (dB)")
    axes.set_ylim(-60, 6)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    finish(figure, axes, run.title("Magnitude response at the trimmed setting, rc = 2",
                                   f"transistors: {common_source(run, 'tune', corners)}"))
    return save(figure, out / "response.png", run)


def plot_noise(run, out, corners):
    curves = {}
    for corner in corners:
        folder = run.bench("noise", corner)
        total = read_figures(folder / "command.log", ("vn_in_uv",))["vn_in_uv"]
        curves[corner] = (read_noise(folder / "noise_density.txt"), total)
    figure, axes = new_figure()
    for corner, ((freq, density), total) in curves.items():
        axes.loglog(freq, 1e9 * density, label=f"{corner}: {total:.1f} uV rms, 10 kHz to 1 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    finish(figure, axes, run.title("Input-referred noise density at the trimmed setting, from .noise",
                                   f"transistors: {common_source(run, 'noise', corners)}"))
    return save(figure, out / "noise.png", run)


def plot_hd3(run, out, corners, limit):
    low, high = fixture.VCTL_RANGE
    points = {}
    for corner in corners:
        found = read_figures(run.bench("hd3", corner) / "command.log",
                             ("vctl_v", "hd3_low_dbc", "hd3_tuned_dbc", "hd3_high_dbc"))
        points[corner] = ([low, found["vctl_v"], high],
                          [found["hd3_low_dbc"], found["hd3_tuned_dbc"], found["hd3_high_dbc"]])
    figure, axes = new_figure()
    for corner, (vctl, hd3) in points.items():
        axes.plot(vctl, hd3, marker="o", label=corner)
    axes.axhline(limit, color="red", linestyle="--", linewidth=0.8, label=f"limit {limit:g} dBc")
    axes.set_xlabel("vctl (V); the middle point is the trimmed setting")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_xlim(low - 0.02, high + 0.02)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    finish(figure, axes, run.title("HD3 at 200 kHz, 600 mVpp differential output",
                                   f"transistors: {common_source(run, 'hd3', corners)}"))
    return save(figure, out / "hd3.png", run)


def period_average(time, signal, period):
    """The signal averaged over consecutive windows of one period, at the windows' middles."""
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    edges = np.arange(time[0], time[-1] + period / 2, period)
    edges = edges[edges <= time[-1]]
    if len(edges) < 2:
        raise InputError("the waveform is shorter than one averaging period")
    return (edges[1:] + edges[:-1]) / 2, np.diff(np.interp(edges, time, charge)) / period


def wake_waveform(run, corner):
    folder = run.bench("wake", corner)
    time, (output, supply, _, _, ready) = read_pairs(folder / "wake.txt", 5)
    t_wake = deck_parameter(folder / "run.sp", "t_wake")
    if not time[0] < t_wake < time[-1]:
        raise InputError(f"{folder / 'run.sp'}: t_wake lies outside the waveform")
    return folder, time, output, -supply, ready, t_wake


def mean_over(time, signal, start, stop):
    try:
        return window_mean(time, signal, start, stop, least=3)
    except MeasureError as error:
        raise InputError(str(error)) from None


def plot_wake(run, out, corner):
    folder, time, output, supply, ready, t_wake = wake_waveform(run, corner)
    figures = read_figures(folder / "post.log", ("ready_us", "t_settle_us"))
    figure, (top, bottom) = new_figure(2, sharex=True)
    top.plot(1e6 * time, 1e3 * output, linewidth=0.8)
    top.set_ylabel("v(outp,outn) (mV)")
    ready_axes = top.twinx()
    ready_axes.plot(1e6 * time, ready, color="green", linewidth=0.8)
    ready_axes.set_ylabel("ready (V)", fontsize=8)
    markers = ((t_wake, "wake"), (t_wake + 1e-6 * figures["t_settle_us"], "settled to 1%"),
               (t_wake + 1e-6 * figures["ready_us"], "ready"))
    for instant, text in markers:
        for axes in (top, bottom):
            axes.axvline(1e6 * instant, color="grey", linestyle=":", linewidth=0.8)
        top.annotate(text, (1e6 * instant, 0.02), xycoords=("data", "axes fraction"), fontsize=7,
                     rotation=90, ha="right", va="bottom")
    top.grid(True, linewidth=0.3)
    middle, current = period_average(time, supply, CLOCK_PERIOD)
    bottom.semilogy(1e6 * middle, 1e6 * np.clip(current, 1e-9, None), linewidth=0.8)
    bottom.set_ylabel("supply (uA), mean\nof each clock period", fontsize=8)
    bottom.set_xlabel("time (us)")
    bottom.grid(True, which="both", linewidth=0.3)
    vin = deck_parameter(folder / "run.sp", "vin_dc")
    top.set_title(run.title(f"Wake-up at {corner}, {1e3 * vin:.0f} mV dc differential input",
                            f"transistors, sequencer included: {run.source('wake', corner)}"), fontsize=8)
    figure.tight_layout()
    return save(figure, out / "wake.png", run)


def plot_core(run, out, pictures):
    images = []
    for path in pictures:
        if not Path(path).is_file():
            raise InputError(f"{path}: missing")
        try:
            images.append(plt.imread(path))
        except (OSError, ValueError, SyntaxError) as error:
            raise InputError(f"{path}: not a readable PNG ({error})") from None
    widths = [image.shape[1] / image.shape[0] for image in images]
    height = min(FIGURE_INCHES[1], FIGURE_INCHES[0] / sum(widths) + 0.5)
    figure, axes = plt.subplots(1, len(images), figsize=(FIGURE_INCHES[0], height), dpi=DPI, width_ratios=widths)
    for panel, path, image in zip(np.atleast_1d(axes), pictures, images):
        panel.imshow(image, interpolation="antialiased")
        panel.set_title(Path(path).stem.replace("_layout", ""), fontsize=8)
        panel.axis("off")
    figure.suptitle("Drawn layout from layout/core.py (pictures by layout/picture.py)", fontsize=8)
    figure.tight_layout()
    origin = " and ".join(str(Path(path).relative_to(ROOT)) if Path(path).is_relative_to(ROOT) else str(path)
                          for path in pictures)
    return save(figure, out / "core.png", run, origin)


def plot_model(run, out, corner):
    """Cutoff against vctl for several codes, model and transistors, from the model bench."""
    folder = run.bench("model", corner)
    vctl, model, transistors = read_sweep(folder / "sweep.txt")
    codes = read_codes(folder / "codes.txt")
    shown = sorted(codes)
    if len(shown) > CODES_SHOWN:
        shown = [shown[round(k * (len(shown) - 1) / (CODES_SHOWN - 1))] for k in range(CODES_SHOWN)]
    figure, axes = new_figure()
    for code in shown:
        code_vctl, code_model = codes[code]
        axes.plot(code_vctl, code_model / 1e6, linewidth=0.8, label=f"cc {code}, model")
    axes.plot(vctl, model / 1e6, color="black", linewidth=1.2, label="trimmed code, model")
    axes.plot(vctl, transistors / 1e6, "o", color="black", markersize=3, label="trimmed code, transistors")
    axes.axhline(fixture.TARGET_HZ / 1e6, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vctl (V)")
    axes.set_ylabel("cutoff (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    finish(figure, axes, run.title(f"Cutoff against vctl at {corner}, rc = 2, model and transistors",
                                   f"transistors: {run.source('model', corner)}"))
    return save(figure, out / "model.png", run)


# generated tables

def read_config(path):
    """Corners and rows of a signoff configuration, its include first."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    try:
        config = tomllib.loads(path.read_text())
        included = tomllib.loads((ROOT / config["include"]).read_text()) if "include" in config else {}
    except (tomllib.TOMLDecodeError, OSError) as error:
        raise InputError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in included.get("corner", []) + config.get("corner", [])]
    rows = included.get("spec", []) + config.get("spec", [])
    if not corners or not rows:
        raise InputError(f"{path}: no corners or no rows")
    return corners, rows


def read_values(path):
    """{row: [(where, value)]} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise InputError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise InputError(f"{path}: row {line['row']} at {line['where']} is not a number") from None
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def worst(values, row):
    """The worst of several values against the row's limit: the highest for a maximum, else the lowest."""
    return max(values) if "max" in row and "min" not in row else min(values)


def number(value):
    if value == 0 or 0.01 <= abs(value) < 1000:
        return f"{value:.4g}"
    return f"{value:.2g}"


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}"
    elif "max" in row:
        text = f"at most {number(row['max'])}"
    elif "min" in row:
        text = f"at least {number(row['min'])}"
    else:
        text = "quoted"
    return f"{text} (stretch)" if row.get("stretch") else text


def printed_figure(folder, name):
    """A figure that a bench printed in its run folder, or None."""
    for log in ("command.log", "post.log"):
        path = Path(folder) / log
        if path.is_file():
            match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.M)
            if match:
                try:
                    return float(match[1])
                except ValueError:
                    return None
    return None


def corner_cells(row, found, corners, printed=lambda corner: None):
    """The row's figure at each corner: one value, the worst of its samples, or a statistic's range.

    Where signoff recorded nothing, a figure that the bench printed is shown and marked."""
    if "corners" in row:
        applies = row["corners"]
    elif "samples" in row:
        applies = ["tt"]
    else:
        applies = corners
    cells = {}
    for corner in corners:
        here = [(where, value) for where, value in found if where == corner or where.startswith(f"{corner} ")
                or where.startswith(f"{corner},")]
        if corner not in applies:
            cells[corner] = ""
        elif not here:
            value = printed(corner)
            cells[corner] = "no value" if value is None else f"{number(value)} (printed)"
        elif len(here) == 1:
            cells[corner] = number(here[0][1])
        elif row.get("statistic"):
            values = sorted(value for _, value in here)
            detail = here[0][0][len(corner):].lstrip(", ") or row["statistic"]
            cells[corner] = f"{number(values[0])} to {number(values[-1])} ({detail})"
        else:
            cells[corner] = f"{number(worst([value for _, value in here], row))} (worst of {len(here)})"
    return cells


def bench_source(run, bench, corners):
    if bench == "seq_tb":
        return "RTL in Icarus"
    if bench == "seq_flow":
        return "routed layout, the flow's own extraction"
    sources = set()
    for corner in corners:
        folders = sorted(run.folder.glob(f"spec/{bench}/{corner}*"))
        for folder in folders:
            if (folder / "cells.spice").is_file():
                sources.add(netlist_kind(folder))
    if not sources:
        return "not run"
    found = "; ".join(sorted(sources))
    return f"model against transistors ({found})" if bench == "model" else found


def row_status(name, row, report):
    spec = report.get("checks", {}).get("spec", {})
    for item in spec.get("items", []):
        if item.get("name") == name:
            words = {"pass": "met", "fail": "failed", "error": "incomplete"}
            return words.get(item.get("status"), item.get("status", "")), item
    if row.get("stretch"):
        for note in spec.get("notes", []):
            match = re.match(rf"stretch row {re.escape(name)}, ([^:]+):", note)
            if match:
                return match[1].split()[0], None
    return "not in the report", None


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        for k, cell in enumerate(cells):
            lead = "   * - " if k == 0 else "     - "
            lines.append((lead + cell).rstrip())
    return lines


def clean(text):
    return re.sub(r";? see build/\S+", "", text).strip().rstrip(";")


def specification_table(run, config):
    corners, rows = read_config(config)
    values = read_values(run.folder / "spec" / "values.csv")
    report_path = run.folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise InputError(f"{report_path}: {error}") from None
    table, notes = [], []
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        cells = corner_cells(row, values.get(row["name"], []), corners,
                             lambda corner: printed_figure(run.bench(bench, corner), figure))
        status, item = row_status(row["name"], row, report)
        about = row.get("about", row["name"])
        table.append([f"{about[0].upper()}{about[1:]} (``{row['name']}``)", limit_text(row), row.get("unit", "")]
                     + [cells[corner] for corner in corners] + [bench_source(run, bench, corners), status])
        if item is not None and item.get("status") != "pass":
            notes.append(f"``{row['name']}``: {clean(item.get('text', ''))}.")
    lines = [f"Every figure is from the {run.label} (``{run.shown}``). The Netlist column says how the "
             "project's blocks were simulated, and the Status column gives the verdict of signoff on the row. "
             "A value marked (printed) was printed by its bench but is not in the run's values.csv, so signoff "
             "did not judge it.", ""]
    lines += list_table(["Row", "Limit", "Unit"] + corners + ["Netlist", "Status"], table,
                        [30, 10, 5] + [8] * len(corners) + [14, 10])
    if notes:
        lines += ["", "Rows that signoff did not pass, with its message:", ""]
        lines += [f"- {note}" for note in notes]
    return lines


def trim_table(run, corners):
    names = ("code", "vctl_v", "fc_mhz", "q", "vctl_pin_v", "out_cm_v")
    table, sources = [], set()
    for corner in corners:
        found = read_figures(run.bench("tune", corner) / "command.log", names)
        sources.add(run.source("tune", corner))
        table.append([corner, f"{found['code']:.0f}", f"{found['vctl_v']:.3f}", f"{found['fc_mhz']:.4f}",
                      f"{found['q']:.4f}", f"{1e3 * found['out_cm_v']:.1f}"])
    lines = [f"Trimmed settings at ``rc`` = 2 from the ``tune`` bench of the {run.label}, on transistors "
             f"({'; '.join(sorted(sources))}).", ""]
    lines += list_table(["Corner", "cc", "vctl (V)", "Cutoff (MHz)", "Q", "Output CM (mV)"], table,
                        [14, 8, 12, 14, 10, 14])
    return lines


def wake_figures(run, corners):
    """Substitutions for the wake-up prose: the output asleep and the times after wake."""
    lines = []
    for corner in corners:
        folder, time, output, supply, ready, t_wake = wake_waveform(run, corner)
        found = read_figures(folder / "post.log", ("t_settle_us", "ready_us", "idd_on_ma"))
        vin = deck_parameter(folder / "run.sp", "vin_dc")
        asleep = mean_over(time, output, t_wake / 2, t_wake)
        lines += [f".. |asleep_{corner}| replace:: {1e3 * asleep:.0f} mV",
                  f".. |asleep_ratio_{corner}| replace:: {asleep / vin:.2f}",
                  f".. |settle_{corner}| replace:: {found['t_settle_us']:.2f} us",
                  f".. |ready_{corner}| replace:: {found['ready_us']:.2f} us",
                  f".. |idd_on_{corner}| replace:: {found['idd_on_ma']:.3f} mA"]
        if corner == corners[0]:
            lines += [f".. |wake_input| replace:: {1e3 * vin:.0f} mV",
                      f".. |wake_at| replace:: {1e6 * t_wake:g} us"]
    lines += [f".. |run| replace:: {run.label}", f".. |wake_source| replace:: {run.source('wake', corners[0])}"]
    return lines


def drift_figures(run, corner="tt"):
    """Substitutions for the trim's drift: the cutoff of the trim at this corner, moved in temperature."""
    names = ("fc_mhz", "fc_m20c_mhz", "fc_85c_mhz", "fc_drift_m20c_pct", "fc_drift_85c_pct")
    found = read_figures(run.bench("tune", corner) / "command.log", names)
    return [f".. |drift_corner| replace:: {corner}",
            f".. |drift_fc| replace:: {found['fc_mhz']:.4f} MHz",
            f".. |drift_fc_cold| replace:: {found['fc_m20c_mhz']:.4f} MHz",
            f".. |drift_fc_hot| replace:: {found['fc_85c_mhz']:.4f} MHz",
            f".. |drift_cold| replace:: {found['fc_drift_m20c_pct']:+.2f}%",
            f".. |drift_hot| replace:: {found['fc_drift_85c_pct']:+.2f}%"]


def search_figures():
    """Substitutions for the description of the trim search, from its own constants."""
    low, high = fixture.VCTL_RANGE
    return [f".. |vctl_low| replace:: {low:.2f} V", f".. |vctl_high| replace:: {high:.2f} V",
            f".. |vctl_mid| replace:: {fixture.VCTL_MID:.2f} V",
            f".. |target| replace:: {fixture.TARGET_HZ / 1e6:.2f} MHz",
            f".. |start_code| replace:: {trim.NOMINAL_CODE}", f".. |fixed_units| replace:: {trim.FIXED_UNITS}",
            f".. |code_moves| replace:: {trim.CODE_MOVES}", f".. |iterations| replace:: {trim.ITERATIONS}",
            f".. |tolerance| replace:: {100 * trim.TOLERANCE:.2g}%",
            f".. |input_cm| replace:: {fixture.INPUT_CM:.2f} V",
            f".. |input_cm_tolerance| replace:: {1e3 * fixture.INPUT_CM_TOLERANCE:.0f} mV"]


def write_tables(run, out, config, wake_corners):
    corners, _ = read_config(config)
    lines = [f".. generated by doc/plots.py from {run.shown} and {config}; regenerate with make datasheet", ""]
    lines += search_figures() + wake_figures(run, wake_corners) + drift_figures(run)
    lines += ["", ".. trim table", ""] + trim_table(run, corners)
    lines += ["", ".. specification table", ""] + specification_table(run, config)
    path = Path(out) / "datasheet_table.rst"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# command line

FIGURES = ("table", "response", "noise", "hd3", "wake", "core", "model")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=DEFAULT_RUN, help="signoff run folder")
    parser.add_argument("--config", type=Path, default=DEFAULT_CONFIG)
    parser.add_argument("--out", type=Path, default=DOC)
    parser.add_argument("--label", help="the run's name in titles; the CI run of the default folder by default")
    parser.add_argument("--figures", nargs="+", choices=FIGURES, default=list(FIGURES))
    parser.add_argument("--corners", nargs="+", help="corners of the response, noise and hd3 plots")
    parser.add_argument("--wake-corners", nargs="+", default=["ss_cold", "tt"],
                        help="corners of the wake figures; the plot is of the first")
    parser.add_argument("--model-corner", default="tt")
    args = parser.parse_args(argv)

    failures = []
    try:
        run = Run(args.run, args.label)
        corners, rows = read_config(args.config)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    hd3_limit = next(row["max"] for row in rows if row["name"] == "hd3")
    pictures = [DOC / f"{cell}_layout.png" for cell in ("rbank", "fbamp", "capbank", "ota", "bias")]
    jobs = {
        "table": lambda: write_tables(run, args.out, args.config, args.wake_corners),
        "response": lambda: plot_response(run, args.out, args.corners or ["tt", "ss_cold", "ff_hot"]),
        "noise": lambda: plot_noise(run, args.out, args.corners or corners),
        "hd3": lambda: plot_hd3(run, args.out, args.corners or corners, hd3_limit),
        "wake": lambda: plot_wake(run, args.out, args.wake_corners[0]),
        "core": lambda: plot_core(run, args.out, pictures),
        "model": lambda: plot_model(run, args.out, args.model_corner),
    }
    for name in args.figures:
        try:
            path = jobs[name]()
        except PlotError as error:
            failures.append(name)
            print(f"plots: {name} not written: {error}", file=sys.stderr)
            continue
        print(f"wrote {path}")
    if failures:
        print(f"plots: {len(failures)} of {len(args.figures)} not written: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
