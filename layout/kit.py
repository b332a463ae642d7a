"""The kit's PCells and layers in a plain klayout.db script."""

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT))
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402,F401  (the PCell library registers through pya)
import klayout.db as db  # noqa: E402

# the kit's PCell library writes each module it preprocesses to one fixed name in the temp folder and deletes
# it after loading, so layout runs side by side (the configurations' faults) delete each other's copy; a
# folder of this run's own keeps them apart
tempfile.tempdir = tempfile.mkdtemp(prefix="kurbiq-pycell-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401

LIBRARY = "SG13_dev"

# layer, datatype
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "EXTBlock": (111, 0),
}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    return layout


def device(layout, kind, **parameters):
    """A variant cell of one of the kit's PCells; values are strings such as '2u'."""
    cell = layout.create_cell(kind, LIBRARY, {name: str(value) for name, value in parameters.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {kind}")
    return cell


def layer(layout, name, purpose=None):
    number, datatype = (purpose or LAYERS)[name]
    return layout.layer(number, datatype)


def place(parent, child, x, y, rotation=0, mirror=False):
    """An instance of child with its origin at (x, y) um."""
    transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
    return parent.insert(db.DCellInstArray(child.cell_index(), transform))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, x, y, bottom, top):
    """One cut a level from bottom to top metal, centred at (x, y), on 0.4 um square pads."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        rect(cell, METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for level in range(low, high):
        rect(cell, f"Via{level + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def port(cell, metal, x, y, text, half=0.2):
    """A port label with its pin shape, in the top cell."""
    layout = cell.layout()
    cell.shapes(layout.layer(*PIN[metal])).insert(db.DBox(x - half, y - half, x + half, y + half))
    cell.shapes(layout.layer(*LABEL[metal])).insert(db.DText(text, x, y))


def write(layout, cell, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    layout.write(str(path))
    return path
