"""The feedback amplifier of one bank side, drawn from the kit's PCells."""

import rows

TAP = ("tap", "ntap1", "vdd")
TAIL_TAP = ("tap", "ntap1", "tail")
SUB = ("tap", "ptap1", "vss")

# rows from the top: (name, kind, w, l, fingers, "drain gate source"), taps, resistors (name, kind, l, bends,
# nets) and capacitors (name, "cmim", side, nets); the halves of a common-centroid device share its name
ROWS = [
    [("xinvp", "pmos", 1, 0.13, 1, "enb en vdd"), ("xoffib", "pmos", 1, 0.13, 1, "ib en vdd"),
     ("xoffcp", "pmos", 0.5, 0.13, 1, "cascp en vdd"), ("xoffabp", "pmos", 0.5, 0.13, 1, "abp en vdd"), TAP,
     ("xbias", "pmos", 15, 1, 5, "ib ib vdd"), ("xtail", "pmos", 24, 1, 8, "tail ib vdd"),
     ("xsrcbn", "pmos", 3, 1, 1, "biasn ib vdd"), ("xsrccn", "pmos", 3, 1, 1, "cascn ib vdd"),
     ("xsrcabn", "pmos", 3, 1, 1, "abn ib vdd"), ("xdiocp", "pmos", 0.5, 4, 1, "cascp cascp vdd"), TAP],
    [TAP, ("xtop1", "pmos", 3, 3, 1, "top1 mirror vdd"), ("xtop2", "pmos", 3, 3, 1, "top2 mirror vdd"),
     TAP, ("xtop2", "pmos", 3, 3, 1, "top2 mirror vdd"), ("xtop1", "pmos", 3, 3, 1, "top1 mirror vdd"),
     ("xcasp1", "pmos", 8, 1, 2, "drvp cascp top1"), ("xcasp2", "pmos", 8, 1, 2, "mirror cascp top2"),
     ("xoutp", "pmos", 2, 0.5, 2, "gate drvp vdd"), ("xrepp", "pmos", 0.5, 0.5, 1, "stackp stackp vdd"),
     ("xabpr", "pmos", 1, 0.5, 1, "abp abp stackp"), ("xabp", "pmos", 1, 0.5, 1, "drvn abp drvp"),
     ("xoffdp", "pmos", 0.5, 0.13, 1, "drvp en vdd"), TAP],
    [SUB, ("xoutn", "nmos", 0.5, 2, 1, "gate drvn vss"), SUB, ("xcas1", "nmos", 8, 1, 2, "drvn cascn fold1"),
     ("xcas2", "nmos", 8, 1, 2, "mirror cascn fold2"), ("xabn", "nmos", 1, 0.5, 1, "drvp abn drvn"),
     ("xabnr", "nmos", 1, 0.5, 1, "abn abn stackn"), ("xoffdn", "nmos", 0.5, 0.13, 1, "drvn enb vss"), SUB],
    [TAIL_TAP, ("xin1", "pmos", 8, 1.5, 2, "fold1 sense tail"), ("xin2", "pmos", 8, 1.5, 2, "fold2 ingate tail"),
     ("xin2", "pmos", 8, 1.5, 2, "fold2 ingate tail"), ("xin1", "pmos", 8, 1.5, 2, "fold1 sense tail"), TAIL_TAP,
     ("xrbreak", "rppd", 3.9, 0, "minus ingate"), SUB, ("xoffbn", "nmos", 0.5, 0.13, 1, "biasn enb vss"),
     ("xoffcn", "nmos", 0.5, 0.13, 1, "cascn enb vss"), ("xoffabn", "nmos", 0.5, 0.13, 1, "abn enb vss"),
     ("xoffgt", "nmos", 1, 0.13, 1, "gate enb vss"), ("xinvn", "nmos", 0.5, 0.13, 1, "enb en vss"),
     ("xswctl", "nmos", 2, 0.3, 1, "vctl en ctl"), SUB],
    [SUB, ("xsink1", "nmos", 6, 10, 1, "fold1 biasn vss"), ("xsink2", "nmos", 6, 10, 1, "fold2 biasn vss"), SUB,
     ("xsink2", "nmos", 6, 10, 1, "fold2 biasn vss"), ("xsink1", "nmos", 6, 10, 1, "fold1 biasn vss"), SUB],
    [SUB, ("xdiobn", "nmos", 2, 10, 1, "biasn biasn vss"), ("xsnkcp", "nmos", 2, 10, 1, "cascp biasn vss"),
     ("xsnkabp", "nmos", 2, 10, 1, "abp biasn vss"), SUB, ("xrepn", "nmos", 0.5, 8, 1, "stackn stackn vss"), SUB],
    [SUB, ("xdiocn", "nmos", 0.5, 10, 1, "cascn cascn vss"), SUB,
     ("xrfb", "rhigh", 12.24, 11, "minus gate"), ("xrfa", "rhigh", 12.285, 5, "ctl minus"),
     ("xrzp", "rppd", 16.5, 5, "zp gate"), ("xrzn", "rppd", 16.5, 5, "zn gate")],
    [("xcfa", "cmim", 15, "ctl minus"), ("xccp", "cmim", 10, "top1 zp"), ("xccn", "cmim", 10, "fold1 zn"),
     ("xcfb", "cmim", 10, "gate minus")],
]
# nets without signal swing, placed between signal tracks to keep these apart
QUIET = {None, "vdd", "vss", "ib", "en", "enb", "vctl", "biasn", "cascn", "cascp", "abp", "abn", "stackp", "stackn"}
PORTS = ("sense", "vctl", "gate", "ib", "en", "vdd", "vss")


def well(item):
    if item[1] == "ntap1":
        return item[2]
    if item[1] == "pmos":
        return "tail" if item[0] in ("xin1", "xin2") else "vdd"
    return None


def draw(layout):
    top_cell = layout.create_cell("fbamp")
    drawn = [rows.draw_row(layout, f"fbamp_row{index}", items, well) for index, items in enumerate(ROWS)]
    rows.route(top_cell, drawn, QUIET, PORTS)
    return top_cell
