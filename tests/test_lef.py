import os
import re
import subprocess
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# a 20 x 10 um block: input a on Metal2 at the west edge, output y on Metal3 at the east edge, and an
# inner Metal2 wire; EXTRA adds shapes for the cases that must raise
DRAW = """
import sys
sys.path.insert(0, {layout!r})
import klayout.db as db
import lef

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("demo")

def box(number, datatype, x1, y1, x2, y2):
    cell.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))

def label(number, datatype, text, x, y):
    cell.shapes(layout.layer(number, datatype)).insert(db.DText(text, x, y))

box(189, 4, 0, 0, 20, 10)
box(10, 0, 0, 4, 3, 4.4)
box(10, 2, 0, 4, 0.4, 4.4)
label(10, 25, "a", 0.2, 4.2)
box(30, 0, 16, 5, 20, 5.4)
box(30, 2, 19.6, 5, 20, 5.4)
label(30, 25, "y", 19.8, 5.2)
box(10, 0, 5, 1, 15, 1.3)
{extra}
try:
    lef.write_lef(layout, cell, {path!r}, {directions!r})
except lef.LefError as error:
    print("LefError:", error)
    sys.exit(3)
"""


def write(tmp_path, extra="", directions=None):
    path = tmp_path / "demo.lef"
    script = DRAW.format(layout=str(ROOT / "layout"), path=str(path), extra=textwrap.dedent(extra),
                         directions=directions or {"a": "INPUT", "y": "OUTPUT"})
    result = subprocess.run([PYTHON_EXE, "-c", script], capture_output=True, text=True, cwd=ROOT, timeout=120)
    return result, path


def pins(text):
    found = {}
    for name, body in re.findall(r"(?ms)^\s*PIN (\S+)$(.*?)^\s*END \1$", text):
        found[name] = (re.search(r"DIRECTION (\S+) ;", body)[1], re.search(r"USE (\S+) ;", body)[1],
                       re.findall(r"LAYER (\S+) ;", body), rectangles(body))
    return found


def rectangles(text, metal=None):
    found, layer = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and metal in (None, layer):
            found.append(tuple(float(word) for word in words[1:5]))
    return found


def covered(boxes, x, y):
    return any(x1 <= x <= x2 and y1 <= y <= y2 for x1, y1, x2, y2 in boxes)


def test_block_with_two_edge_pins_and_an_inner_wire(tmp_path):
    result, path = write(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    text = path.read_text()
    assert text.startswith("VERSION 5.8 ;")
    assert re.search(r"^\s*CLASS BLOCK ;$", text, re.M)
    assert re.search(r"^\s*SIZE 20 BY 10 ;$", text, re.M)
    assert re.search(r"^\s*ORIGIN 0 0 ;$", text, re.M)

    found = pins(text)
    assert list(found) == ["a", "y"]
    assert found["a"] == ("INPUT", "SIGNAL", ["Metal2"], [(0, 4, 0.4, 4.4)])
    assert found["y"] == ("OUTPUT", "SIGNAL", ["Metal3"], [(19.6, 5, 20, 5.4)])

    # the inner wire lies under OBS, and the pins stay clear of it
    blocked = text.split("  OBS", 1)[1]
    metal2 = rectangles(blocked, "Metal2")
    assert all(covered(metal2, 5 + 0.05 * step, 1 + 0.05 * rise) for step in range(201) for rise in range(7))
    assert not covered(metal2, 0.2, 4.2) and not covered(metal2, 0.0, 4.2)
    assert not covered(rectangles(blocked, "Metal3"), 19.8, 5.2)
    assert not rectangles(blocked, "Metal1")


def test_supplies_are_power_and_ground(tmp_path):
    extra = """
    box(8, 0, 0, 8, 20, 8.5)
    label(8, 25, "vdd", 10, 8.25)
    box(8, 0, 0, 0.5, 20, 0.9)
    label(8, 25, "vss", 10, 0.7)
    """
    directions = {"a": "INPUT", "y": "OUTPUT", "vdd": "INOUT", "vss": "INOUT"}
    result, path = write(tmp_path, extra, directions)
    assert result.returncode == 0, result.stdout + result.stderr
    found = pins(path.read_text())
    assert found["vdd"] == ("INOUT", "POWER", ["Metal1"], [(0, 8, 20, 8.5)])
    assert found["vss"] == ("INOUT", "GROUND", ["Metal1"], [(0, 0.5, 20, 0.9)])


def test_label_without_direction_raises(tmp_path):
    result, _ = write(tmp_path, 'label(10, 25, "b", 10, 1.15)')
    assert result.returncode == 3, result.stdout + result.stderr
    assert "label b" in result.stdout and "no direction" in result.stdout


def test_pin_label_without_metal_raises(tmp_path):
    result, _ = write(tmp_path, 'label(30, 25, "b", 10, 8)', {"a": "INPUT", "y": "OUTPUT", "b": "INPUT"})
    assert result.returncode == 3, result.stdout + result.stderr
    assert "label b" in result.stdout and "no Metal3" in result.stdout


def test_one_name_on_two_nets_raises(tmp_path):
    extra = """
    box(30, 0, 0, 7, 3, 7.4)
    label(30, 25, "y", 0.2, 7.2)
    """
    result, _ = write(tmp_path, extra)
    assert result.returncode == 3, result.stdout + result.stderr
    assert "two nets" in result.stdout


def test_table_lists_edges_and_centres(tmp_path):
    result, path = write(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    shown = subprocess.run([PYTHON_EXE, str(ROOT / "layout" / "lef.py"), "--table", str(path)],
                           capture_output=True, text=True, timeout=120)
    assert shown.returncode == 0, shown.stderr
    rows = [line for line in shown.stdout.splitlines() if line.startswith("| a ") or line.startswith("| y ")]
    assert rows == ["| a | input | west | Metal2 | 0.200 | 4.200 |", "| y | output | east | Metal3 | 19.800 | 5.200 |"]
