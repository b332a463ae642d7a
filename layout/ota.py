"""The integrator OTA, drawn from the kit's PCells in rows wired on Metal3 tracks."""

import math

import kit
import rows
from kit import rect

TAP = ("tap", "ntap1", "vdd")
CM_TAP = ("tap", "ntap1", "ctail")
PAIR_TAP = ("tap", "ntap1", "tail")
SUB = ("tap", "ptap1", "vss")

# input pair in units of four 10 um fingers
A = ("xm1", "pmos", 40, 0.45, 4, "x1 inp tail")
B = ("xm2", "pmos", 40, 0.45, 4, "x2 inn tail")
DUMMY = ("xdummy", "pmos", 20, 0.45, 2, "vss vss vss")
PAIR_ROWS = 4
GROUPS = 5

# first-stage loads in units of three 4 um fingers
LOAD_1 = ("xm3a1", "nmos", 12, 6, 3, "x1 na vss")
LOAD_2 = ("xm3a2", "nmos", 12, 6, 3, "x2 na vss")

# Miller branch of the left side: zero resistor (w, l, "bottom top") and capacitor; the right side is its mirror
ZERO = (2, 10, "z1 x1")
MILLER = ("xcc1", "cmim", 62, "z1 outp")
MIRROR_NETS = {"z1": "z2", "x1": "x2", "outp": "outn"}
AXIS_GAP = 1.4

# rows from the top, as in the feedback amplifier: mos (name, kind, w, l, fingers, "drain gate source"), taps,
# resistors (name, kind, l, bends, nets) and capacitors (name, "cmim", side, "top bottom")
ABOVE = [
    [TAP, ("xinv_p", "pmos", 1, 0.13, 1, "enb en vdd"), ("xpupb", "pmos", 2, 0.13, 1, "ib en vdd"),
     ("xdinv_p", "pmos", 0.5, 1, 1, "end dly vdd"), ("xclg1", "pmos", 0.5, 0.13, 1, "g1 en vdd"),
     ("xpre1a", "pmos", 2, 0.13, 1, "pr1 end ib"), ("xpre1b", "pmos", 2, 0.13, 1, "g1 enb pr1"),
     ("xpre2b", "pmos", 2, 0.13, 1, "g2 enb pr2"), ("xpre2a", "pmos", 2, 0.13, 1, "pr2 end ib"),
     ("xclg2", "pmos", 0.5, 0.13, 1, "g2 en vdd"), TAP, SUB, ("xinv_n", "nmos", 0.5, 0.13, 1, "enb en vss"),
     ("xdinv_n", "nmos", 0.5, 1, 1, "end dly vss"), SUB, ("xrd", "rhigh", 13.545, 11, "enb dly"),
     ("xcd", "cmim", 26, "dly vss")],
    [TAP, ("xm7p", "pmos", 70, 0.5, 7, "outp g1 vdd"), ("xmt", "pmos", 100, 0.5, 10, "tail ib vdd"), TAP,
     ("xmnr", "pmos", 10, 0.5, 1, "na ib vdd"), ("xmb0", "pmos", 20, 0.5, 2, "ib ib vdd"),
     ("xmct", "pmos", 10, 0.5, 1, "ctail ib vdd"), TAP, ("xmt", "pmos", 100, 0.5, 10, "tail ib vdd"),
     ("xm7n", "pmos", 70, 0.5, 7, "outn g2 vdd"), TAP],
]
BELOW = [
    [CM_TAP, ("xmc1", "pmos", 20, 0.5, 2, "nc cms ctail"), ("xmc2", "pmos", 20, 0.5, 2, "nd vcm ctail"),
     ("xmc2", "pmos", 20, 0.5, 2, "nd vcm ctail"), ("xmc1", "pmos", 20, 0.5, 2, "nc cms ctail"), CM_TAP,
     SUB, ("xmcd1", "nmos", 1, 1.5, 1, "nc nc vss"), ("xmcd2", "nmos", 1, 1.5, 1, "nd nd vss"),
     ("xmnd", "nmos", 8, 6, 2, "na na vss"), ("xclna", "nmos", 0.5, 0.13, 1, "na enb vss"),
     ("xclnc", "nmos", 0.5, 0.13, 1, "nc enb vss"), ("xclnd", "nmos", 0.5, 0.13, 1, "nd enb vss"), SUB],
    [SUB, LOAD_1, SUB, LOAD_2, SUB, LOAD_2, SUB, LOAD_1, SUB],
    [SUB, LOAD_2, SUB, LOAD_1, SUB, LOAD_1, SUB, LOAD_2, SUB],
    [SUB, ("xm6p", "nmos", 20, 0.2, 2, "outp x1 vss"), SUB, ("xclx1", "nmos", 0.5, 0.13, 1, "x1 enb vss"),
     ("xm3b1", "nmos", 4, 1.5, 4, "x1 nc vss"), ("xm3b2", "nmos", 4, 1.5, 4, "x2 nc vss"),
     ("xm3b2", "nmos", 4, 1.5, 4, "x2 nc vss"), ("xm3b1", "nmos", 4, 1.5, 4, "x1 nc vss"),
     ("xclx2", "nmos", 0.5, 0.13, 1, "x2 enb vss"), SUB, ("xm6n", "nmos", 20, 0.2, 2, "outn x2 vss"), SUB],
    [("xrb1", "rhigh", 14.715, 21, "ib g1"), ("xrs1", "rhigh", 10.77, 5, "outp cms"),
     ("xrs2", "rhigh", 10.77, 5, "outn cms"), ("xrb2", "rhigh", 14.715, 21, "ib g2")],
    [("xcb1", "cmim", 26, "g1 x1"), ("xcs1", "cmim", 8, "outp cms"), ("xcs2", "cmim", 8, "outn cms"),
     ("xcb2", "cmim", 26, "g2 x2")],
]

# nets without signal swing, placed between signal tracks to keep these apart
QUIET = {None, "vdd", "vss", "ib", "en", "enb", "end", "dly", "na", "ctail", "vcm", "pr1", "pr2"}
PORTS = ("inp", "inn", "outp", "outn", "vcm", "ib", "en", "vdd", "vss")

# guard ring of substrate ties around the pair's well
RING = 1.0
RING_SPACE = 1.2
MARGIN = 5.0


def well(item):
    if item[1] == "ntap1":
        return item[2]
    if item[1] == "pmos":
        return {"xm1": "tail", "xm2": "tail", "xdummy": "tail", "xmc1": "ctail", "xmc2": "ctail"}.get(item[0], "vdd")
    return None


def snap(value):
    return round(value, 2)


def pair_row(first, second):
    """ABBA groups with a well tie between groups and a dummy at each end."""
    items = [PAIR_TAP, DUMMY]
    for group in range(GROUPS):
        items += [first, second, second, first] + ([PAIR_TAP] if group < GROUPS - 1 else [])
    return items + [DUMMY, PAIR_TAP]


def shifted(row, dx):
    """A row moved by dx, its extent rounded out to the grid so that the rows stack on it."""
    cell, pins, bottom, top, stacks = row
    cell.transform(kit.db.DTrans(dx, 0))
    bottom, top = math.floor(round(bottom * 100, 6)) / 100, math.ceil(round(top * 100, 6)) / 100
    return cell, [(x + dx, y, net, side) for x, y, net, side in pins], bottom, top, [x + dx for x in stacks]


def miller_row(layout):
    """Both Miller branches, the right one the mirror image of the left about x = 0."""
    half, pins, bottom, top, stacks = rows.draw_row(layout, "ota_miller_half", [MILLER], well)
    width, length, nets = ZERO
    box, found = rows.resistor(half, -(width + 0.4 + rows.GAP), "rppd", length, 0, nets, width=width)
    pins += found
    bottom, top = min(bottom, box.bottom, *(y for _, y, _, _ in found)), max(top, box.top, *(y for _, y, _, _ in found))

    cell = layout.create_cell("ota_miller")
    dx = -snap(half.dbbox().right + AXIS_GAP / 2)
    kit.place(cell, half, dx, 0)
    kit.place(cell, half, -dx, 0, rotation=180, mirror=True)
    both = [(x + dx, y, net, side) for x, y, net, side in pins]
    both += [(-x - dx, y, MIRROR_NETS.get(net, net), side) for x, y, net, side in pins]
    return cell, both, bottom, top, [x + dx for x in stacks] + [-x - dx for x in stacks]


def ring_row(layout, name, width):
    """One side of the guard ring, a substrate tie as wide as the ring, tied to vss at both ends and midway."""
    cell = layout.create_cell(name)
    kit.place(cell, kit.device(layout, "ptap1", w=f"{width}u", l=f"{RING}u"), 0, 0)
    pins = []
    for x in (RING / 2, snap(width / 2), snap(width - RING / 2)):
        rows.stack(cell, x, RING / 2, 1, 2)
        pins.append((x, RING / 2, "vss", -1))
    return cell, pins, 0.0, RING, []


def ring_sides(top_cell, layout, top_y, bottom_y, left, right):
    """The ring's vertical sides, from the bottom side's top edge to the top side's bottom edge."""
    height = snap(top_y - bottom_y - RING)
    side = kit.device(layout, "ptap1", w=f"{RING}u", l=f"{height}u")
    for x in (left, snap(right - RING)):
        kit.place(top_cell, side, x, bottom_y + RING)
        for y in (bottom_y + RING, top_y):
            rect(top_cell, "Metal1", x + 0.08, y - 0.3, x + RING - 0.08, y + 0.3)


def placed_y(top_cell, name):
    for instance in top_cell.each_inst():
        if instance.cell.name == name:
            return instance.dcplx_trans.disp.y
    raise KeyError(name)


def draw(layout):
    top_cell = layout.create_cell("ota")
    above = [rows.draw_row(layout, f"ota_row{index}", items, well) for index, items in enumerate(ABOVE)]
    pair = [rows.draw_row(layout, f"ota_pair{index}", pair_row(*((A, B) if index % 2 == 0 else (B, A))), well)
            for index in range(PAIR_ROWS)]
    below = [rows.draw_row(layout, f"ota_row{len(ABOVE) + index}", items, well) for index, items in enumerate(BELOW)]
    miller = miller_row(layout)

    # every row centred on one axis, the pair inside its ring
    pair_width = max(row[0].dbbox().width() for row in pair)
    ring_width = snap(pair_width + 2 * (rows.WELL + RING_SPACE + RING))
    half = max([row[0].dbbox().width() / 2 for row in above + pair + below] + [ring_width / 2, miller[0].dbbox().right])
    axis = snap(half + MARGIN)
    centred = []
    for row in above + pair + below:
        centred.append(shifted(row, snap(axis - row[0].dbbox().center().x)))
    ring_left = snap(axis - ring_width / 2)
    top_ring = shifted(ring_row(layout, "ota_ring_top", ring_width), ring_left)
    bottom_ring = shifted(ring_row(layout, "ota_ring_bottom", ring_width), ring_left)
    miller = shifted(miller, axis)
    count = len(ABOVE)
    ordered = centred[:count] + [top_ring] + centred[count:count + PAIR_ROWS] + [bottom_ring]
    ordered += centred[count + PAIR_ROWS:] + [miller]
    rows.route(top_cell, ordered, QUIET, PORTS)

    # ring sides, and one well over the whole pair
    top_y, bottom_y = placed_y(top_cell, "ota_ring_top"), placed_y(top_cell, "ota_ring_bottom")
    ring_sides(top_cell, layout, top_y, bottom_y, ring_left, ring_left + ring_width)
    inset = RING + RING_SPACE
    rect(top_cell, "NWell", ring_left + inset, bottom_y + inset, ring_left + ring_width - inset, top_y - RING_SPACE)
    return top_cell
