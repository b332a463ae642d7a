"""Draws the analog leaf cells, rbank, fbamp, capbank, ota and bias, each into a GDS of its own under build/layout/."""

import argparse
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402

CELLS = ("rbank", "fbamp", "capbank", "ota", "bias")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS), choices=CELLS)
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args(argv)

    # one layout a cell, so each GDS holds its own PCell variants only
    for name in args.cells:
        layout = kit.new_layout()
        cell = importlib.import_module(name).draw(layout)
        print(kit.write(layout, cell, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
