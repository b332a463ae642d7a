"""Assembles the kurbiq macro from the drawn leaf cells, the routed sequencer and four kit gates."""

import os
import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402
from kit import db  # noqa: E402
from lef import write_lef  # noqa: E402

BUILD = Path("build/layout")
SEQUENCER = Path("build/wakeseq/wakeseq.gds")
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

LAYERS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut layer, cut, pad below, pad above
CUTS = [((19, 0), 0.19, 0.4, 0.4), ((29, 0), 0.19, 0.4, 0.4), ((49, 0), 0.19, 0.4, 0.4),
        ((66, 0), 0.19, 0.4, 0.62), ((125, 0), 0.42, 0.62, 1.8), ((133, 0), 0.9, 1.9, 2.0)]
WIDTH = {"Metal1": 0.4, "Metal2": 0.4, "Metal3": 0.2, "Metal4": 0.4, "Metal5": 0.4, "TopMetal1": 5.0,
         "TopMetal2": 8.0}

# floorplan in um
WIDTH_MACRO, HEIGHT_MACRO = 1486.0, 734.0
AXIS = 455.0
VDD_RING, VSS_RING = (2.0, 10.0), (16.0, 24.0)
# empty 1150 x 150 um strip kept for the tuning loop's blocks, below the bottom bus that carries vctlb and vcm
RESERVED = (30.0, 30.0, 1180.0, 180.0)
LEFT = 34.0
RIN, RQ, C1, OTA1, R3, R2, C2A, C2B, OTA2 = 198.0, 314.0, 430.0, 598.0, 756.0, 872.0, 988.0, 1156.0, 1324.0
BANKS = {"rin": RIN, "rq": RQ, "r3": R3, "r2": R2}
TOP_BUS = {name: AXIS + 238.0 + 2.0 * index for index, name in
           enumerate(["amp_en", "vctlb", "iota1", "iota2", "ifb1", "ifb3", "ifb5", "ifb7"])}
BOTTOM_BUS = {name: AXIS - 252.0 - 2.0 * index for index, name in
              enumerate(["amp_en", "vctlb", "vcm", "ifb2", "ifb4", "ifb6", "ifb8"])}

# bias outputs and their channel tracks
CHANNEL = {"amp_en": 166.0, "ready": 168.0, "vctlb": 170.0, "vcm": 172.0, "iota1": 174.0, "iota2": 176.0,
           "ifb1": 178.0, "ifb3": 180.0, "ifb5": 182.0, "ifb7": 184.0, "ifb2": 186.0, "ifb4": 188.0,
           "ifb6": 190.0, "ifb8": 192.0}
BIAS_OUTPUTS = {"vctlb": 33.5, "vcm": 25.0, "iota1": 35.5, "iota2": 45.0, "ifb1": 19.98, "ifb4": 19.98,
                "ifb5": 19.98, "ifb8": 19.98, "ifb2": 61.45, "ifb3": 61.45, "ifb6": 61.45, "ifb7": 61.45}
FBAMP_CURRENT = {"xfrinp": "ifb1", "xfrinn": "ifb2", "xfrqp": "ifb3", "xfrqn": "ifb4", "xfr2p": "ifb5",
                 "xfr2n": "ifb6", "xfr3p": "ifb7", "xfr3n": "ifb8"}
CAPACITOR_STRAPS = {"xc1": C1 - 13.5, "xc2a": C2A - 13.5, "xc2b": C2B - 12.5}

# Metal5 tracks about the axis
VG, O1, OUT, CC = 8.0, 16.0, 24.0, {"cc0": 3.0, "cc1": 1.0, "cc2": -1.0, "cc3": -3.0}
RSEL = {"rsel0": -40.0, "rsel1": -42.5, "rsel2": -45.0, "rsel3": -47.5}
DECODER_ROW = AXIS - 100.0

# loop inversion: each output drives the other side's a end of R3
R3_CROSSING = {"outp": "an", "outn": "ap"}


def load(layout, path, name=None):
    source = db.Layout()
    source.read(str(path))
    top = source.cell(name) if name else source.top_cell()
    cell = layout.create_cell(top.name)
    cell.copy_tree(top)
    return cell


def ports(cell):
    found = {}
    for index in cell.layout().layer_indexes():
        info = cell.layout().get_info(index)
        if info.datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                layer = next(name for name, key in LAYERS.items() if key[0] == info.layer)
                found[shape.text.string] = (layer, shape.dtext.x, shape.dtext.y)
    return found


ORIENT = {"R0": (0, False), "MX": (0, True), "R270": (270, False)}


class Macro:
    def __init__(self):
        self.layout = kit.new_layout()
        self.top = self.layout.create_cell("kurbiq")
        self.instances = {}
        self.leaves = {}
        self.pins = {}
        self.decoder = {}

    def shape(self, layer, x1, y1, x2, y2, purpose=None):
        number, datatype = LAYERS[layer] if isinstance(layer, str) else layer
        if purpose is not None:
            datatype = purpose
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(number, datatype)).insert(box)

    def square(self, layer, x, y, size):
        self.shape(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, name, leaf, x, y, orient="R0"):
        """Places leaf with the lower-left corner of its outline at (x, y)."""
        cell = self.leaves[leaf]
        rotation, mirror = ORIENT[orient]
        turn = db.DCplxTrans(1.0, rotation, mirror, 0, 0)
        box = turn * cell.dbbox()
        trans = db.DCplxTrans(1.0, rotation, mirror, x - box.left, y - box.bottom)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.instances[name] = (leaf, trans)

    def tap(self, name, port, x=None, y=None):
        """A point on a leaf port, at the label or moved along the port's wire to macro x or y."""
        leaf, trans = self.instances[name]
        layer, px, py = ports(self.leaves[leaf])[port]
        point = trans * db.DPoint(px, py)
        return Tap(layer, round(point.x if x is None else x, 3), round(point.y if y is None else y, 3))

    def stack(self, x, y, low, high, bare=None):
        """Cuts and pads from layer low to layer high.

        A leaf's own metal (bare) gets no pad, because its tracks sit at minimum space."""
        first, last = STACK.index(low), STACK.index(high)
        if first > last:
            first, last = last, first
        for level in range(first, last):
            layer, cut, below, above = CUTS[level]
            self.square(layer, x, y, cut)
            if STACK[level] != bare:
                self.square(STACK[level], x, y, below)
            if STACK[level + 1] != bare:
                self.square(STACK[level + 1], x, y, above)

    def wire(self, net, start, *steps):
        """Straight segments from start, each (layer, x or y or a tap), with the cuts at every joint."""
        point, layer_before = (start.x, start.y), start.layer if isinstance(start, Tap) else None
        bare = start.layer if isinstance(start, Tap) else None
        for layer, target in steps:
            if isinstance(target, Tap):
                end = (target.x, target.y)
            elif isinstance(target, X):
                end = (target.value, point[1])
            else:
                end = (point[0], target.value)
            if abs(end[0] - point[0]) > 1e-6 and abs(end[1] - point[1]) > 1e-6:
                raise ValueError(f"{net}: {point} to {end} is not straight")
            if layer_before and layer_before != layer:
                self.stack(*point, layer_before, layer, bare)
            bare = None
            half = WIDTH[layer] / 2
            self.shape(layer, min(point[0], end[0]) - half, min(point[1], end[1]) - half,
                       max(point[0], end[0]) + half, max(point[1], end[1]) + half)
            point, layer_before = end, layer
            if isinstance(target, Tap) and target.layer != layer:
                self.stack(*point, layer, target.layer, target.layer)

    def pin(self, name, layer, x1, y1, x2, y2, edge):
        self.shape(layer, x1, y1, x2, y2)
        self.shape(layer, x1, y1, x2, y2, purpose=2)
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))
        self.pins[name] = (edge, layer, round((x1 + x2) / 2, 3), round((y1 + y2) / 2, 3))


class Tap:
    def __init__(self, layer, x, y):
        self.layer, self.x, self.y = layer, x, y


class X:
    def __init__(self, value):
        self.value = value


class Y:
    def __init__(self, value):
        self.value = value


def point(x, y, layer=None):
    return Tap(layer, x, y)


def floorplan(macro):
    for leaf in ("rbank", "fbamp", "capbank", "ota", "bias"):
        macro.leaves[leaf] = load(macro.layout, BUILD / f"{leaf}.gds")
    macro.leaves["wakeseq"] = load(macro.layout, SEQUENCER)
    for gate in ("sg13g2_nor2_1", "sg13g2_nor2b_1", "sg13g2_and2_1", "sg13g2_fill_8"):
        macro.leaves[gate] = load(macro.layout, STDCELL, gate)

    # sequencer and bias block
    macro.place("xsequencer", "wakeseq", LEFT, AXIS + 88.0)
    macro.place("xbias", "bias", LEFT, AXIS + 79.02 - 153.98)

    # banks and their fbamps
    for name, x in BANKS.items():
        macro.place(f"x{name}", "rbank", x, AXIS - 86.715, "R270")
        macro.place(f"xf{name}p", "fbamp", x + 38.0, AXIS + 90.0)
        macro.place(f"xf{name}n", "fbamp", x + 38.0, AXIS - 211.385, "MX")

    # capacitor banks, n side mirrored
    for name, x in (("xc1", C1), ("xc2a", C2A), ("xc2b", C2B)):
        macro.place(f"{name}p", "capbank", x, AXIS + 5.15)
        macro.place(f"{name}n", "capbank", x, AXIS - 5.15 - 227.45, "MX")

    # OTAs, inputs on the axis
    for name, x in (("xota1", OTA1), ("xota2", OTA2)):
        macro.place(name, "ota", x, AXIS + 57.08 - 305.715)

    # decoder row, wells tapped by the fill cells
    x = LEFT + 96.0
    for name, gate in (("fill0", "sg13g2_fill_8"), ("xdec0", "sg13g2_nor2_1"), ("fill1", "sg13g2_fill_8"),
                       ("xdec1", "sg13g2_nor2b_1"), ("fill2", "sg13g2_fill_8"), ("xdec2", "sg13g2_nor2b_1"),
                       ("fill3", "sg13g2_fill_8"), ("xdec3", "sg13g2_and2_1"), ("fill4", "sg13g2_fill_8")):
        cell = macro.leaves[gate]
        macro.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, 0, False, x, DECODER_ROW)))
        macro.decoder[name] = x
        width = {"sg13g2_fill_8": 3.84, "sg13g2_nor2_1": 1.92}.get(gate, 2.4)
        x += width
    macro.decoder_end = x


class Run(NamedTuple):
    """One straight wire through every tap, with the cuts down to each leaf port on it."""
    net: str
    layer: str
    taps: list
    width: float = None


class Walk(NamedTuple):
    """Segments from start, each (layer, X, Y or a tap), with the cuts at every joint."""
    net: str
    start: Tap
    steps: tuple


class Cut(NamedTuple):
    """A stack of cuts with its pads, where a wire meets a strap or a gate pin."""
    net: str
    x: float
    y: float
    low: str
    high: str
    bare: str = None


def draw(macro, table):
    for entry in table:
        if isinstance(entry, Run):
            xs, ys = [tap.x for tap in entry.taps], [tap.y for tap in entry.taps]
            if max(xs) - min(xs) > 1e-6 and max(ys) - min(ys) > 1e-6:
                raise ValueError(f"{entry.net}: taps not in line")
            half = (entry.width or WIDTH[entry.layer]) / 2
            macro.shape(entry.layer, min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half)
            for tap in entry.taps:
                if tap.layer and tap.layer != entry.layer:
                    macro.stack(tap.x, tap.y, entry.layer, tap.layer, tap.layer)
        elif isinstance(entry, Walk):
            macro.wire(entry.net, entry.start, *entry.steps)
        else:
            macro.stack(entry.x, entry.y, entry.low, entry.high, entry.bare)


def power(net, start, x):
    """A leaf's supply port out on Metal5 and up onto the strap at x."""
    return [Walk(net, start, (("Metal5", X(x)),)), Cut(net, x, start.y, "Metal5", "TopMetal1")]


def strap(macro, x, net, bottom):
    """A TopMetal1 strap from bottom up into its ring's top side."""
    ring = VDD_RING if net == "vdd" else VSS_RING
    top = HEIGHT_MACRO - ring[0]
    macro.shape("TopMetal1", x - 2.5, bottom, x + 2.5, top)
    for dx in (-0.98, 0.98):
        for dy in (-1.96, 0.0, 1.96):
            macro.square((133, 0), x + dx, HEIGHT_MACRO - (ring[0] + ring[1]) / 2 + dy, 0.9)


def rings(macro):
    width, height = WIDTH_MACRO, HEIGHT_MACRO
    for (low, high) in (VDD_RING, VSS_RING):
        macro.shape("TopMetal2", low, low, width - low, high)
        macro.shape("TopMetal2", low, height - high, width - low, height - low)
        macro.shape("TopMetal1", low, low, high, height - low)
        macro.shape("TopMetal1", width - high, low, width - low, height - low)
        centre = (low + high) / 2
        for cx in (centre, width - centre):
            for cy in (centre, height - centre):
                for dx in (-1.96, 0.0, 1.96):
                    for dy in (-1.96, 0.0, 1.96):
                        macro.square((133, 0), cx + dx, cy + dy, 0.9)
    macro.shape((189, 4), 0, 0, width, height)


def filter_nets(macro):
    t, a = macro.tap, AXIS
    table = []

    # input pair
    for net, side, y, x in (("inp", "ap", a - 0.5, 72.23), ("inn", "an", a + 0.5, 89.46)):
        table.append(Run(net, "Metal5", [point(0.2, y), t("xbias", net, x=x, y=y), t("xrin", side, y=y)]))

    # virtual grounds
    for side, sign, bank, amplifier, drop in (("m", 1, "bp", "inn", 25.0), ("p", -1, "bn", "inp", 35.0)):
        y, cap = a + sign * VG, "p" if side == "m" else "n"
        table += [
            Run(f"vg1{side}", "Metal5", [t("xrin", bank, y=y), t("xrq", bank, y=y), t(f"xc1{cap}", "vg", x=C1 + 59.6),
                                         point(OTA1 + drop, y), t("xr3", bank, y=y)]),
            Walk(f"vg1{side}", point(OTA1 + drop, y, "Metal5"), (("Metal4", t("xota1", amplifier, x=OTA1 + drop)),)),
            Run(f"vg2{side}", "Metal5", [t("xr2", bank, y=y), t(f"xc2a{cap}", "vg", x=C2A + 59.6),
                                         t(f"xc2b{cap}", "vg", x=C2B + 59.6), point(OTA2 + drop, y)]),
            Walk(f"vg2{side}", point(OTA2 + drop, y, "Metal5"), (("Metal4", t("xota2", amplifier, x=OTA2 + drop)),)),
        ]

    # first integrator outputs
    for net, sign, bank, cap, output, drop in (("o1p", 1, "ap", "xc1p", "outp", OTA1 + 47.2),
                                               ("o1n", -1, "an", "xc1n", "outn", OTA1 + 87.0)):
        y, plate = a + sign * O1, C1 + 15.1
        table += [
            Run(net, "Metal5", [t("xrq", bank, y=y), point(plate, y), point(drop, y), t("xr2", bank, y=y)]),
            Walk(net, point(plate, y, "Metal5"), (("Metal4", t(cap, "out", x=plate)),)),
            Walk(net, point(drop, y, "Metal5"), (("Metal4", t("xota1", output, x=drop)),)),
        ]

    # filter outputs
    for net, sign, side, drop in (("outp", 1, "p", OTA2 + 47.2), ("outn", -1, "n", OTA2 + 87.0)):
        y, plates = a + sign * OUT, [C2A + 15.1, C2B + 15.1]
        table.append(Run(net, "Metal5", [t("xr3", R3_CROSSING[net], y=y)] + [point(x, y) for x in plates + [drop]]
                         + [point(WIDTH_MACRO - 0.2, y)]))
        table += [Walk(net, point(x, y, "Metal5"), (("Metal4", t(cap, "out", x=x)),))
                  for cap, x in zip((f"xc2a{side}", f"xc2b{side}"), plates)]
        table.append(Walk(net, point(drop, y, "Metal5"), (("Metal4", t("xota2", net, x=drop)),)))
        macro.pin(net, "Metal5", WIDTH_MACRO - 1.0, y - 0.2, WIDTH_MACRO, y + 0.2, "right")

    # capacitor codes
    for index, (net, offset) in enumerate(CC.items()):
        entry, y = C1 + 5.6 + 2.0 * index, a + offset
        stub = t("xc1p", net).x - C1
        risers = [point(x + stub, y, "Metal4") for x in (C1, C2A, C2B)]
        table += [Walk(net, point(entry, HEIGHT_MACRO - 0.2), (("Metal4", Y(y)),)),
                  Run(net, "Metal5", [point(entry, y, "Metal4")] + risers)]
        table += [Walk(net, t(f"{bank}p", net, y=a + 5.6), (("Metal4", t(f"{bank}n", net, y=a - 5.6)),))
                  for bank in ("xc1", "xc2a", "xc2b")]
        macro.pin(net, "Metal4", entry - 0.2, HEIGHT_MACRO - 1.0, entry + 0.2, HEIGHT_MACRO, "top")
    return table


def control_nets(macro):
    t, a = macro.tap, AXIS
    table = []

    # bandwidth decoder
    row = DECODER_ROW
    gates = {"xdec0": ({"rc0": (0.515, 1.685), "rc1": (1.41, 1.685)}, (1.41, 2.7)),
             "xdec1": ({"rc1": (1.895, 1.685), "rc0": (0.445, 1.685)}, (1.895, 2.7)),
             "xdec2": ({"rc0": (1.895, 1.685), "rc1": (0.445, 1.685)}, (1.895, 2.7)),
             "xdec3": ({"rc0": (0.44, 0.68), "rc1": (0.975, 1.65)}, (2.025, 2.65))}
    code_y = {"rc0": row - 1.5, "rc1": row - 2.5}
    reach = {}
    for index, (gate, (inputs, output)) in enumerate(gates.items()):
        x0, select = macro.decoder[gate], f"rsel{index}"
        for net, (px, py) in inputs.items():
            table += [Cut(net, x0 + px, row + py, "Metal1", "Metal2", "Metal1"),
                      Run(net, "Metal2", [point(x0 + px, row + py), point(x0 + px, code_y[net])], 0.2),
                      Cut(net, x0 + px, code_y[net], "Metal2", "Metal3")]
            reach[net] = max(reach.get(net, 0.0), x0 + px)
        track = a + RSEL[select]
        table += [Walk(select, point(x0 + output[0], row + output[1], "Metal1"), (("Metal4", Y(track)),)),
                  Run(select, "Metal5", [point(x0 + output[0], track, "Metal4")]
                      + [point(x + 27.0 - 2.0 * index, track, "Metal4") for x in BANKS.values()])]
        table += [Walk(select, t(f"x{bank}", select), (("Metal4", X(x + 27.0 - 2.0 * index)), ("Metal4", Y(track))))
                  for bank, x in BANKS.items()]
    for net, y in code_y.items():
        table.append(Run(net, "Metal3", [point(0.1, y), point(reach[net] + 0.1, y)]))
        macro.pin(net, "Metal3", 0, y - 0.1, 1.0, y + 0.1, "left")

    # sequencer inputs
    for net in ("clk", "rst_n", "wake"):
        y = t("xsequencer", net).y
        table.append(Run(net, "Metal3", [point(0.1, y), point(LEFT + 0.4, y)]))
        macro.pin(net, "Metal3", 0, y - 0.1, 1.0, y + 0.1, "left")

    # the sequencer's pin stubs are narrower than a cut's endcap, so each cut gets a Metal3 pad
    enable, ready, amp = (t("xsequencer", net) for net in ("bias_en", "ready", "amp_en"))
    table += [
        Run("bias_en", "Metal3", [point(LEFT - 3.0, enable.y), point(LEFT + 0.4, enable.y)]),
        Cut("bias_en", LEFT - 3.0, enable.y, "Metal3", "Metal4"),
        Walk("bias_en", point(LEFT - 3.0, enable.y, "Metal4"),
             (("Metal4", Y(a + 81.0)), ("Metal5", X(LEFT + 6.8)), ("Metal4", t("xbias", "en", x=LEFT + 6.8)))),
        Run("ready", "Metal3", [point(ready.x - 0.4, ready.y), point(CHANNEL["ready"], ready.y)]),
        Cut("ready", CHANNEL["ready"], ready.y, "Metal3", "Metal4"),
        Run("ready", "Metal4", [point(CHANNEL["ready"], ready.y), point(CHANNEL["ready"], HEIGHT_MACRO - 0.2)]),
        Run("amp_en", "Metal3", [point(amp.x - 0.4, amp.y), point(CHANNEL["amp_en"], amp.y)]),
        Cut("amp_en", CHANNEL["amp_en"], amp.y, "Metal3", "Metal4"),
    ]
    macro.pin("ready", "Metal4", CHANNEL["ready"] - 0.2, HEIGHT_MACRO - 1.0, CHANNEL["ready"] + 0.2, HEIGHT_MACRO,
              "top")

    # bias block
    for net, x in (("vctl", 53.0), ("ibias", 17.16)):
        start = t("xbias", net, x=LEFT + 1.3 + x)
        table.append(Walk(net, start, (("Metal5", X(0.2)),)))
        macro.pin(net, "Metal5", 0, start.y - 0.2, 1.0, start.y + 0.2, "left")
    for net in ("inp", "inn"):
        y = a - 0.5 if net == "inp" else a + 0.5
        macro.pin(net, "Metal5", 0, y - 0.2, 1.0, y + 0.2, "left")
    for net, x in BIAS_OUTPUTS.items():
        start = t("xbias", net, x=LEFT + 1.3 + x)
        table.append(Walk(net, start, (("Metal5", X(CHANNEL[net])),)))
    for net, x in CHANNEL.items():
        if net == "ready":
            continue
        joints = [point(x, bus[net], "Metal5") for bus in (TOP_BUS, BOTTOM_BUS) if net in bus]
        if net in BIAS_OUTPUTS:
            joints.append(point(x, t("xbias", net).y, "Metal5"))
        if net == "amp_en":
            joints.append(point(x, amp.y))
        table.append(Run(net, "Metal4", joints))
    return table


def amplifier_nets(macro):
    t, a = macro.tap, AXIS
    table, drops = [], {}

    # feedback amplifiers
    for bank, c in BANKS.items():
        for side, sign in (("p", 1), ("n", -1)):
            name, bus = f"xf{bank}{side}", TOP_BUS if side == "p" else BOTTOM_BUS
            for port, net, x in (("en", "amp_en", c + 44.3), ("ib", FBAMP_CURRENT[name], c + 55.3),
                                 ("vctl", "vctlb", c + 79.53)):
                table.append(Walk(net, t(name, port, x=x), (("Metal4", Y(bus[net])),)))
                drops.setdefault((net, side), []).append(point(x, bus[net], "Metal4"))
            sense, gate = (a + 70.0, a + 55.0) if side == "p" else (a - 50.0, a - 55.0)
            table += [
                Walk(f"s{bank}{side}", t(name, "sense", x=c + 43.8),
                     (("Metal5", X(c + 34.0)), ("Metal4", Y(sense)), ("Metal5", t(f"x{bank}", f"s{side}", y=sense)))),
                # the gate label lies under the fbamp's own Metal4 spine, so the spine is tapped instead
                Walk(f"g{bank}{side}", Tap("Metal4", c + 73.5, a + sign * 94.5),
                     (("Metal5", X(c + 32.0)), ("Metal4", Y(gate)), ("Metal5", t(f"x{bank}", f"g{side}", y=gate)))),
            ]
            table += power("vdd", t(name, "vdd", x=c + 42.3), c + 14.0) + power("vss", t(name, "vss", x=c + 42.3), c + 6.0)
        table += power("vss", t(f"x{bank}", "vss"), c + 6.0)

    # OTAs
    for name, x, current in (("xota1", OTA1 - 5.0, "iota1"), ("xota2", OTA2 - 5.0, "iota2")):
        for port, net, offset, side in (("en", "amp_en", 60.0, "p"), ("ib", current, 48.0, "p"),
                                        ("vcm", "vcm", 57.6, "n")):
            bus = TOP_BUS if side == "p" else BOTTOM_BUS
            table.append(Walk(net, t(name, port, x=x + offset), (("Metal4", Y(bus[net])),)))
            drops.setdefault((net, side), []).append(point(x + offset, bus[net], "Metal4"))
        table += [
            Walk("vdd", t(name, "vdd", x=x + 45.0), (("Metal4", Y(a + 62.0)), ("Metal5", X(x + 17.5)))),
            Cut("vdd", x + 17.5, a + 62.0, "Metal5", "TopMetal1"),
            Walk("vss", t(name, "vss", x=x + 68.0), (("Metal4", Y(a + 66.0)), ("Metal5", X(x + 82.5)))),
            Cut("vss", x + 82.5, a + 66.0, "Metal5", "TopMetal1"),
        ]

    # bus tracks
    for (net, side), taps in drops.items():
        y = (TOP_BUS if side == "p" else BOTTOM_BUS)[net]
        table.append(Run(net, "Metal5", [point(CHANNEL[net], y)] + taps))

    # remaining supply taps
    for bank, strap_x in CAPACITOR_STRAPS.items():
        table += power("vss", t(f"{bank}p", "vss"), strap_x) + power("vss", t(f"{bank}n", "vss"), strap_x)
    end = macro.decoder_end - 1.9
    table += power("vdd", t("xbias", "vdd", x=LEFT + 16.3), RIN + 14.0)
    table += power("vss", t("xbias", "vss", x=LEFT + 6.3), RIN + 6.0)
    table += power("vss", point(end, DECODER_ROW, "Metal1"), RIN + 6.0)
    table += power("vdd", point(end, DECODER_ROW + 3.78, "Metal1"), RIN + 14.0)
    return table


def supplies(macro):
    """Straps above the reserved strip, the sequencer's ring joined, supply pins."""
    for x in BANKS.values():
        strap(macro, x + 6.0, "vss", RESERVED[3] + 6.0)
        strap(macro, x + 14.0, "vdd", RESERVED[3] + 6.0)
    for x in CAPACITOR_STRAPS.values():
        strap(macro, x, "vss", RESERVED[3] + 6.0)
    for x in (OTA1 - 5.0, OTA2 - 5.0):
        strap(macro, x + 17.5, "vdd", AXIS + 59.0)
        strap(macro, x + 82.5, "vss", AXIS + 59.0)

    # sequencer ring onto Rin's straps
    base = AXIS + 88.0
    macro.shape("TopMetal2", LEFT + 126.0, base + 121.12, RIN + 16.5, base + 126.12)
    macro.shape("TopMetal2", LEFT + 120.0, base + 114.12, RIN + 8.5, base + 119.12)
    for x, y in ((RIN + 14.0, base + 123.62), (RIN + 6.0, base + 116.62)):
        for dx in (-0.98, 0.98):
            for dy in (-0.98, 0.98):
                macro.square((133, 0), x + dx, y + dy, 0.9)

    # supply pins
    macro.pin("vdd", "TopMetal2", 250.0, HEIGHT_MACRO - VDD_RING[0], 260.0, HEIGHT_MACRO, "top")
    macro.shape("TopMetal1", 280.0, HEIGHT_MACRO - VSS_RING[1], 290.0, HEIGHT_MACRO - 1.0)
    for dx in (-2.94, -0.98, 0.98, 2.94):
        for dy in (-1.96, 0.0, 1.96):
            macro.square((133, 0), 285.0 + dx, HEIGHT_MACRO - 20.0 + dy, 0.9)
    macro.pin("vss", "TopMetal1", 280.0, HEIGHT_MACRO - 1.0, 290.0, HEIGHT_MACRO, "top")


DIRECTIONS = {"inp": "INPUT", "inn": "INPUT", "outp": "OUTPUT", "outn": "OUTPUT", "vctl": "INPUT",
              "cc0": "INPUT", "cc1": "INPUT", "cc2": "INPUT", "cc3": "INPUT", "rc0": "INPUT", "rc1": "INPUT",
              "ibias": "INPUT", "clk": "INPUT", "rst_n": "INPUT", "wake": "INPUT", "ready": "OUTPUT",
              "vdd": "INOUT", "vss": "INOUT"}


def main():
    macro = Macro()
    floorplan(macro)
    draw(macro, filter_nets(macro) + control_nets(macro) + amplifier_nets(macro))
    supplies(macro)
    rings(macro)
    path = kit.write(macro.layout, macro.top, BUILD)
    write_lef(macro.layout, macro.top, BUILD / "kurbiq.lef", DIRECTIONS)
    print(path)
    print(f"size {WIDTH_MACRO:.1f} x {HEIGHT_MACRO:.1f} um, {WIDTH_MACRO * HEIGHT_MACRO / 1e6:.3f} mm2")
    for name in DIRECTIONS:
        edge, layer, x, y = macro.pins[name]
        print(f"{name:6s} {edge:5s} {layer:9s} {x:9.3f} {y:9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
