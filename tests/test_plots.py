import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

FREQ = np.logspace(4, 7, 61)
CELLS = "* The cells of bench x\n* fbamp, extracted by Magic\n.subckt fbamp a b\n.ends\n* ota\n.subckt ota a b\n.ends\n"


def butterworth(freq, f0=1e6):
    s = 1j * freq / f0
    return 1 / (s**2 + np.sqrt(2) * s + 1)


def write(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


def trimmed_file(path, f0=1e6):
    response = butterworth(FREQ, f0)
    return write(path, np.column_stack([FREQ, response.real, response.imag]))


# readers

def test_response_reads_back_a_known_biquad(tmp_path):
    freq, response = plots.read_response(trimmed_file(tmp_path / "trimmed.txt"))
    assert np.allclose(freq, FREQ, rtol=1e-9)
    assert abs(response[40]) == pytest.approx(1 / np.sqrt(2), rel=1e-6)
    assert np.angle(response[40], deg=True) == pytest.approx(-90, abs=1e-4)


def test_noise_reads_back_its_density(tmp_path):
    density = 20e-9 * (1 + 1e5 / FREQ)
    freq, read = plots.read_noise(write(tmp_path / "noise_density.txt", np.column_stack([FREQ, density])))
    assert np.allclose(read, density, rtol=1e-9)
    assert read[0] > read[-1]


def test_pairs_keep_the_order_of_the_vectors(tmp_path):
    time = np.linspace(0, 20e-6, 50)
    columns = [time, -0.17 + 0 * time, time, -1e-3 + 0 * time, time, 1.2 * (time > 12e-6)]
    read_time, (output, supply, ready) = plots.read_pairs(write(tmp_path / "wake.txt", np.column_stack(columns)), 3)
    assert np.all(output == pytest.approx(-0.17)) and np.all(supply == pytest.approx(-1e-3))
    assert ready[0] == 0 and ready[-1] == pytest.approx(1.2)


def test_figures_are_read_by_name(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("mid-control cutoffs: 6:1.0262 7:0.9940\ncode = 7\nvctl_v = 0.166251\nhd3_low_dbc = -83.78\n")
    assert plots.read_figures(path, ("vctl_v", "code")) == {"vctl_v": 0.166251, "code": 7.0}
    with pytest.raises(plots.InputError, match="command.log: no hd3_high_dbc"):
        plots.read_figures(path, ("hd3_low_dbc", "hd3_high_dbc"))
    path.write_text("code = 7\nvctl_v = 0.17V\n")
    with pytest.raises(plots.InputError, match="command.log: vctl_v is not a number"):
        plots.read_figures(path, ("code", "vctl_v"))


def test_model_files_read_back(tmp_path):
    vctl = np.linspace(0.1, 0.5, 9)
    sweep = write(tmp_path / "sweep.txt", np.column_stack([vctl, 1.2e6 - 5e5 * vctl, 1.21e6 - 5e5 * vctl]))
    codes = write(tmp_path / "codes.txt", [(code, v, 1e6 * 31 / (24 + code)) for code in (0, 15) for v in vctl])
    read_vctl, model, transistors = plots.read_sweep(sweep)
    assert transistors[0] - model[0] == pytest.approx(1e4)
    assert model[-1] == pytest.approx(1.2e6 - 5e5 * 0.5)
    curves = plots.read_codes(codes)
    assert sorted(curves) == [0, 15]
    assert curves[15][1][0] == pytest.approx(1e6 * 31 / 39)


@pytest.mark.parametrize("reader", [plots.read_response, plots.read_noise, plots.read_sweep, plots.read_codes,
                                    lambda path: plots.read_pairs(path, 5),
                                    lambda path: plots.read_figures(path, ("code",))])
def test_a_missing_file_fails_by_name(tmp_path, reader):
    with pytest.raises(plots.InputError, match="absent.txt: missing"):
        reader(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("1e4 1.0 0.0\n2e4 1.0\n", "line 2 has 2 columns"),
    ("1e4 1.0 0.0\n2e4 one 0.0\n", "line 2 is not numeric"),
    ("1e4 1.0 0.0\n2e4 nan 0.0\n", "not finite"),
    ("2e4 1.0 0.0\n1e4 1.0 0.0\n", "does not rise"),
    ("", "0 rows"),
])
def test_a_garbled_file_fails_by_name(tmp_path, text, message):
    path = tmp_path / "trimmed.txt"
    padding = "".join(f"{3e4 + k} 1.0 0.0\n" for k in range(20)) if text else ""
    path.write_text(text + padding)
    with pytest.raises(plots.InputError, match=f"trimmed.txt: .*{message}"):
        plots.read_response(path)


def test_wrdata_pairs_with_different_scales_fail(tmp_path):
    time = np.linspace(0, 1e-6, 20)
    path = write(tmp_path / "wake.txt", np.column_stack([time, time, time * 1.01, time]))
    with pytest.raises(plots.InputError, match="scale of vector 2"):
        plots.read_pairs(path, 2)


# plots on a synthetic run folder

def synthetic_run(tmp_path, corners=("tt", "ss_cold", "ff_hot")):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"checks": {}}))
    for k, corner in enumerate(corners):
        folder = run / "spec" / "tune" / corner
        trimmed_file(folder / "trimmed.txt", 1e6 * (1 + 0.01 * k))
        (folder / "command.log").write_text(f"code = {k}\nvctl_v = 0.17\nfc_mhz = 1.0\nq = 0.707\n")
        (folder / "cells.spice").write_text(CELLS)
    return run


def test_response_plot_is_small_and_names_its_run(tmp_path):
    run = plots.Run(synthetic_run(tmp_path), label="synthetic run")
    path = plots.plot_response(run, tmp_path / "out", ["tt", "ss_cold", "ff_hot"])
    image = Image.open(path)
    assert image.width <= 640 and image.height <= 420
    assert path.stat().st_size < 60_000
    assert "fbamp extracted, other blocks schematic" in run.title("", run.source("tune", "tt"))


def test_a_garbled_corner_draws_no_plot(tmp_path):
    folder = synthetic_run(tmp_path)
    (folder / "spec" / "tune" / "ss_cold" / "trimmed.txt").write_text("1e4 1.0\n")
    run = plots.Run(folder, label="synthetic run")
    with pytest.raises(plots.InputError, match="ss_cold/trimmed.txt"):
        plots.plot_response(run, tmp_path / "out", ["tt", "ss_cold", "ff_hot"])
    assert not (tmp_path / "out" / "response.png").exists()


def test_model_plot_on_synthetic_files(tmp_path):
    folder = synthetic_run(tmp_path)
    model = folder / "spec" / "model" / "tt"
    vctl = np.linspace(0.1, 0.5, 9)
    q = 0.707 + 0 * vctl
    write(model / "sweep.txt", np.column_stack([vctl, 1.2e6 - 5e5 * vctl, 1.21e6 - 5e5 * vctl, q, q]))
    write(model / "codes.txt", [(code, v, 1.2e6 * 31 / (24 + code) - 5e5 * v) for code in range(16) for v in vctl])
    (model / "cells.spice").write_text(CELLS)
    path = plots.plot_model(plots.Run(folder, label="synthetic run"), tmp_path / "out", "tt")
    assert path.stat().st_size < 60_000


# table

@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_either_order(order):
    samples = [("tt sample 1", 0.2), ("tt sample 2", 0.9), ("tt sample 3", 0.4)][::order]
    cells = plots.corner_cells({"max": 5, "samples": 3}, samples, ["tt", "ss_cold"])
    assert cells == {"tt": "0.9 (worst of 3)", "ss_cold": ""}
    cells = plots.corner_cells({"min": 55}, [("tt", 62.0), ("tt", 58.0)][::order], ["tt"])
    assert cells["tt"] == "58 (worst of 2)"


def test_a_corner_without_a_value_says_so():
    cells = plots.corner_cells({"max": -55}, [("tt", -83.8)], ["tt", "ss_cold", "ff_hot"],
                               printed=lambda corner: -90.0 if corner == "ff_hot" else None)
    assert cells == {"tt": "-83.8", "ss_cold": "no value", "ff_hot": "-90 (printed)"}


def test_drift_figures_keep_their_signs(tmp_path):
    folder = synthetic_run(tmp_path)
    (folder / "spec" / "tune" / "tt" / "command.log").write_text(
        "fc_mhz = 1.0001\nfc_m20c_mhz = 1.0163\nfc_85c_mhz = 0.9757\nfc_drift_m20c_pct = 1.62\nfc_drift_85c_pct = -2.44\n")
    lines = plots.drift_figures(plots.Run(folder, label="synthetic run"))
    assert ".. |drift_fc_cold| replace:: 1.0163 MHz" in lines
    assert ".. |drift_fc_hot| replace:: 0.9757 MHz" in lines
    assert ".. |drift_cold| replace:: +1.62%" in lines
    assert ".. |drift_hot| replace:: -2.44%" in lines


def test_drift_figures_need_both_temperatures(tmp_path):
    folder = synthetic_run(tmp_path)
    (folder / "spec" / "tune" / "tt" / "command.log").write_text("fc_mhz = 1.0\nfc_m20c_mhz = 1.01\n")
    with pytest.raises(plots.InputError):
        plots.drift_figures(plots.Run(folder, label="synthetic run"))
