"""LEF abstract of a drawn block, and a table of its pins."""

import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

# LEF name: GDS layer, the cut to the metal above and the least spacing in um
METALS = {
    "Metal1": (8, 19, 0.18), "Metal2": (10, 29, 0.21), "Metal3": (30, 49, 0.21), "Metal4": (50, 66, 0.21),
    "Metal5": (67, 125, 0.21), "TopMetal1": (126, 133, 1.64), "TopMetal2": (134, None, 2.0),
}
DRAWING, PIN, LABEL, METAL_RESISTOR = 0, 2, 25, 29
BOUNDARY = (189, 4)
MIM = (36, 0)
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = {"vdd": "POWER", "vss": "GROUND"}


class LefError(ValueError):
    pass


def region(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    found = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return found.merged()


def tracer(layout, cell, wires):
    """Nets of the metal stack joined through its vias, flat."""
    netlist, held = db.LayoutToNetlist(cell.name, layout.dbu), []
    below = None
    for name, (number, cut, _) in METALS.items():
        netlist.register(wires[name], name)
        netlist.connect(wires[name])
        if below is not None:
            netlist.connect(below, wires[name])
        below = None
        if cut is not None:
            below = region(layout, cell, cut, 0)
            if number == 67:
                below -= region(layout, cell, *MIM)
            # the netlist refers to the cut regions, so they are kept alive with it
            held.append(below)
            netlist.register(below, f"{name}_cut")
            netlist.connect(below)
            netlist.connect(below, wires[name])
    netlist.extract_netlist()
    return netlist, held


def labels(layout, cell):
    """(text, metal, point) for every label of the cell itself on a metal's label or pin purpose."""
    found = []
    for name, (number, _, _) in METALS.items():
        for purpose in (LABEL, PIN):
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                found.append((shape.text.string, name, shape.text.position()))
    return found


def outline(layout, cell):
    index = layout.find_layer(*BOUNDARY)
    if index is not None:
        drawn = db.Region(cell.begin_shapes_rec(index))
        if not drawn.is_empty():
            return drawn.bbox()
    return cell.bbox()


def rectangles(shapes):
    """Boxes that tile the region."""
    found = []
    for polygon in shapes.merged().each():
        if polygon.is_box():
            found.append(polygon.bbox())
        else:
            found += [piece.bbox() for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
    return sorted(found, key=lambda box: (box.bottom, box.left))


def pins_of(layout, cell, directions, wires):
    """{name: {metal: region}} in the order of directions; raises on a port that cannot be told apart."""
    found, nets, traced = {}, {}, None
    marked = {name: region(layout, cell, number, PIN) for name, (number, _, _) in METALS.items()}
    for text, metal, point in labels(layout, cell):
        if text not in directions:
            raise LefError(f"the label {text} on {metal} at {point.to_dtype(layout.dbu)} has no direction")
        probe = db.Region(db.Box(point, point).enlarged(1, 1))
        drawn = wires[metal].interacting(probe)
        pin_shapes = marked[metal].interacting(probe)
        if drawn.is_empty():
            raise LefError(f"the label {text} on {metal} at {point.to_dtype(layout.dbu)} has no {metal} under it")
        if not (pin_shapes - wires[metal]).is_empty():
            raise LefError(f"the pin shape of {text} on {metal} at {point.to_dtype(layout.dbu)} overhangs its metal")
        shapes = drawn if pin_shapes.is_empty() else pin_shapes

        # one name must stay on one net
        if traced is None:
            traced = tracer(layout, cell, wires)
        inside = next(drawn.each()).decompose_trapezoids()[0].bbox().center()
        key = traced[0].probe_net(wires[metal], inside).cluster_id
        if nets.setdefault(text, key) != key:
            place = point.to_dtype(layout.dbu)
            raise LefError(f"the labels {text} lie on two nets that no metal joins, one at {place}")
        found.setdefault(text, {}).setdefault(metal, db.Region())
        found[text][metal] += shapes

    if missing := [name for name in directions if name not in found]:
        raise LefError(f"no label names the ports {', '.join(missing)}")
    return {name: {metal: shapes.merged() for metal, shapes in found[name].items()} for name in directions}


def obstructions(wires, pins, dbu):
    """{metal: boxes}: one box over the layer's metal, cut back around the pins except where other metal lies."""
    found = {}
    for name, (_, _, space) in METALS.items():
        metal = wires[name]
        if metal.is_empty():
            continue
        own = db.Region()
        for shapes in pins.values():
            own += shapes.get(name, db.Region())
        extent = db.Region(metal.bbox())
        if own.is_empty():
            found[name] = rectangles(extent)
            continue
        clear = own.sized(round(space / dbu))
        other = metal.not_interacting(own)
        found[name] = rectangles(extent - clear + (other & clear))
    return found


def decimal(value, digits):
    text = f"{value:.{digits}f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def write_lef(layout, cell, path, directions):
    """Writes a LEF 5.8 abstract of cell as a block; directions maps each port to INPUT, OUTPUT or INOUT."""
    for name, direction in directions.items():
        if direction not in DIRECTIONS:
            raise LefError(f"the direction of {name} is {direction}, not one of {', '.join(DIRECTIONS)}")
    dbu = layout.dbu
    digits = max(0, math.ceil(-math.log10(dbu) - 1e-9))
    wires = {name: region(layout, cell, number, DRAWING) - region(layout, cell, number, METAL_RESISTOR)
             for name, (number, _, _) in METALS.items()}
    pins = pins_of(layout, cell, directions, wires)
    blocked = obstructions(wires, pins, dbu)
    box = outline(layout, cell)

    def um(value):
        return decimal(value * dbu, digits)

    def rect(found):
        return f"RECT {um(found.left)} {um(found.bottom)} {um(found.right)} {um(found.top)} ;"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS",
             f"  DATABASE MICRONS {round(1 / dbu)} ;", "END UNITS", "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;", f"  SIZE {um(box.width())} BY {um(box.height())} ;",
             "  SYMMETRY X Y ;"]
    for name, shapes in pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {directions[name]} ;", f"    USE {USES.get(name, 'SIGNAL')} ;",
                  "    PORT"]
        for metal, found in shapes.items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {rect(piece)}" for piece in rectangles(found)]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for metal, boxes in blocked.items():
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {rect(piece)}" for piece in boxes]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def read_pins(text):
    """(width, height, origin, [(name, direction, {metal: [boxes in um]})]) of the first MACRO."""
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.M)
    found = []
    for name, body in re.findall(r"(?ms)^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text):
        direction = re.search(r"DIRECTION\s+(\S+)\s*;", body)
        shapes, metal = {}, None
        for line in body.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                metal = words[1]
            elif words[:1] == ["RECT"]:
                shapes.setdefault(metal, []).append(tuple(map(float, words[1:5])))
        found.append((name, direction[1] if direction else "", shapes))
    return (float(size[1]), float(size[2]), (float(origin[1]), float(origin[2])) if origin else (0.0, 0.0), found)


def table(text):
    """A markdown table of the pins: name, direction, edges touched, layer and centre in um from the lower-left."""
    width, height, origin, pins = read_pins(text)
    rows = ["| pin | direction | edge | layer | x (um) | y (um) |", "| --- | --- | --- | --- | ---: | ---: |"]
    for name, direction, shapes in pins:
        boxes = [(x1 + origin[0], y1 + origin[1], x2 + origin[0], y2 + origin[1])
                 for metal in shapes for x1, y1, x2, y2 in shapes[metal]]
        left, bottom = min(b[0] for b in boxes), min(b[1] for b in boxes)
        right, top = max(b[2] for b in boxes), max(b[3] for b in boxes)
        edges = [side for side, touches in (("north", top >= height - 1e-4), ("south", bottom <= 1e-4),
                                            ("east", right >= width - 1e-4), ("west", left <= 1e-4)) if touches]
        rows.append(f"| {name} | {direction.lower()} | {', '.join(edges) or 'inside'} | {', '.join(shapes)} "
                    f"| {(left + right) / 2:.3f} | {(bottom + top) / 2:.3f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", metavar="LEF", required=True, help="print the pins of this LEF as a markdown table")
    args = parser.parse_args(argv)
    print(table(Path(args.table).read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
