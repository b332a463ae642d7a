import re
from pathlib import Path

import numpy as np
import pytest

from kurbiq import post

BENCHES = Path(__file__).parent.parent / "benches"
STEP = 5e-9


def write_table(folder, name, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(folder / name, np.column_stack(columns))


def figures(capsys, bench):
    assert post.main([bench]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {name: float(value) for name, value in printed.items()}


def deck_settings(name):
    text = (BENCHES / name).read_text()
    # with the bench files that the deck includes, where the main decks set t_wake
    included = re.findall(r"^\.include (benches/\S+)", text, re.M)
    text += "".join((BENCHES.parent / path).read_text() for path in included)
    wake = float(re.search(r"t_wake=([\d.]+)u", text).group(1)) * 1e-6
    stop = float(re.search(r"^tran \S+ ([\d.]+)u", text, re.M).group(1)) * 1e-6
    return wake, stop


def defaults(monkeypatch):
    seen = {}
    monkeypatch.setitem(post.BENCHES, "wake", lambda args: seen.update(vars(args)) or {})
    post.main(["wake"])
    return seen


def test_windows_fit_the_decks(monkeypatch):
    settings = defaults(monkeypatch)
    wake, stop = deck_settings("wake.sp")
    assert settings["wake"] == pytest.approx(wake)
    assert 0.3e-6 < settings["sleep"][0] < settings["sleep"][1] <= wake
    assert wake < settings["awake"][0] < settings["awake"][1] <= stop + 1e-12

    # ready rises within 32 clocks of 250 ns after wake, in the main deck and in the macro's
    start, end = settings["window"]
    for deck in ("main.sp", "macro_main.sp"):
        wake, stop = deck_settings(deck)
        assert wake + 32 * 250e-9 <= start < end <= stop + 1e-12
    # half a period of the 100 kHz tone and 25 whole periods of the 5 MHz one
    assert end - start == pytest.approx(0.5 / post.LOW_TONE)


def test_main_reads_gain_and_rejection(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    _, stop = deck_settings("main.sp")
    time = np.arange(0, stop + STEP / 2, STEP)
    source = 0.2 * np.sin(2 * np.pi * post.LOW_TONE * time) + 0.2 * np.sin(2 * np.pi * post.HIGH_TONE * time)
    output = (0.98 * 0.2 * np.sin(2 * np.pi * post.LOW_TONE * time - 0.3)
              + 0.04 * 0.2 * np.sin(2 * np.pi * post.HIGH_TONE * time - 2.0) + 1e-3)
    ready = np.where(time > 8.35e-6, 1.2, 0.0)
    write_table(tmp_path, "main.txt", time, output, source, ready)

    result = figures(capsys, "main")
    assert result["gain_db"] == pytest.approx(20 * np.log10(0.98), abs=1e-3)
    assert result["rejection_db"] == pytest.approx(20 * np.log10(0.98 / 0.04), abs=1e-2)
    assert result["ready_us"] == pytest.approx(8.35, abs=0.01)


def test_main_refuses_a_late_ready(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    _, stop = deck_settings("main.sp")
    time = np.arange(0, stop + STEP / 2, STEP)
    tone = np.sin(2 * np.pi * post.LOW_TONE * time)
    write_table(tmp_path, "main.txt", time, tone, tone, np.where(time > 9e-6, 1.2, 0.0))
    assert post.main(["main"]) == 1


def test_wake_reads_settling_and_currents(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    wake, stop = deck_settings("wake.sp")
    time = np.arange(0, stop + STEP / 2, STEP)
    delay, tau, final = 0.5e-6, 0.3e-6, 0.2
    after = np.clip(time - wake - delay, 0, None)
    output = np.where(time > wake + delay, final * (1 - np.exp(-after / tau)), 0.0)
    awake = time > wake + 1e-6
    supply = np.where(awake, -1.05e-3, -2e-6)
    feed = np.where(awake, 10e-6, 0.1e-6)
    control = np.where(awake, -0.5e-6, -0.01e-6)
    ready = np.where(time > wake + 7.85e-6, 1.2, 0.0)
    write_table(tmp_path, "wake.txt", time, output, supply, feed, control, ready)

    result = figures(capsys, "wake")
    assert result["t_settle_us"] == pytest.approx((delay + tau * np.log(100)) * 1e6, abs=0.01)
    assert result["out_final_mv"] == pytest.approx(200, abs=0.01)
    assert result["idd_pd_ua"] == pytest.approx(2.0, rel=1e-3)
    assert result["idd_on_ma"] == pytest.approx(1.05, rel=1e-3)
    assert result["ibias_pd_ua"] == pytest.approx(0.1, rel=1e-3)
    assert result["ictl_pd_ua"] == pytest.approx(0.01, rel=1e-3)
    assert result["ictl_on_ua"] == pytest.approx(0.5, rel=1e-3)
    assert result["ready_us"] == pytest.approx(7.85, abs=0.01)
