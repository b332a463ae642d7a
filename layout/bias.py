"""The bias block, drawn from the kit's PCells in rows wired on Metal3 tracks."""

import kit
import rows

NTAP = ("tap", "ntap1", "vdd")
PTAP = ("tap", "ptap1", "vss")

# dummies are shorted to their rail, so LVS drops them
PMOS_DUMMY = ("dummy", "pmos", 4, 0.5, 1, "vdd vdd vdd")
PAIR_DUMMY = ("dummy", "pmos", 10, 2, 1, "vdd vdd vdd")
MIRROR_DUMMY = ("dummy", "nmos", 2, 8, 1, "vss vss vss")


def unit(name, drain, gate):
    return (name, "nmos", 2, 8, 1, f"{drain} {gate} vss")


# nMOS mirror units of 2u/8u from the top row down
# A: reference diode, F: fbamp outputs, O: ota outputs, G: constant-gm mirror (G2 its diode)
# every device and every pair of fbamp outputs has its centroid at the array's centre
MIRROR_PLAN = [
    ["F1", "O1", "G2", "O2", "F3"],
    ["F5", "O2", "A", "O1", "F7"],
    ["F8", "O1", "A", "O2", "F6"],
    ["F4", "O2", "G1", "O1", "F2"],
]
MIRROR_UNITS = {
    "A": unit("xref", "nb", "nb"),
    "O1": unit("xota1", "iota1", "ng"),
    "O2": unit("xota2", "iota2", "ng"),
    "G1": unit("xgm_n1", "pg", "ng"),
    "G2": unit("xgm_n2", "ng", "ng"),
    "F1": unit("xfb1", "ifb1", "nb"),
    "F2": unit("xfb2", "ifb2", "nb"),
    "F3": unit("xfb3", "ifb3", "nb"),
    "F4": unit("xfb4", "ifb4", "nb"),
    "F5": unit("xfb5", "ifb5", "nb"),
    "F6": unit("xfb6", "ifb6", "nb"),
    "F7": unit("xfb7", "ifb7", "nb"),
    "F8": unit("xfb8", "ifb8", "nb"),
}

# constant-gm pMOS in 4u/0.5u units, K = 4 about the diode, then the pg mirrors
CORE = [PMOS_DUMMY] + [("xgm_p2", "pmos", 4, 0.5, 1, "ng pg gm_s")] * 2 + [("xgm_p1", "pmos", 4, 0.5, 1, "pg pg vdd")] \
    + [("xgm_p2", "pmos", 4, 0.5, 1, "ng pg gm_s")] * 2 \
    + [("xcb_tail", "pmos", 4, 0.5, 1, "cb_t pg vdd"), ("xvb_tail", "pmos", 4, 0.5, 1, "vb_t pg vdd"),
       ("xcb_load", "pmos", 4, 0.5, 1, "vcm pg vdd"), ("xvb_load", "pmos", 8, 0.5, 2, "vctlb pg vdd"), PMOS_DUMMY]


def pair(prefix, first, second):
    """Input pair halves in ABBA between dummies."""
    a = (f"{prefix}_in1", "pmos", 20, 2, 2, first)
    b = (f"{prefix}_in2", "pmos", 20, 2, 2, second)
    return [PAIR_DUMMY, a, b, b, a, PAIR_DUMMY]


def load_mirror(prefix):
    a = (f"{prefix}_m1", "nmos", 10, 2, 1, f"{prefix}_d {prefix}_d vss")
    b = (f"{prefix}_m2", "nmos", 10, 2, 1, f"{prefix}_o {prefix}_d vss")
    return [a, b, b, a]


# rhigh sense pair and its end stripes; bent lengths keep the model's 368 um
SENSE_L, SENSE_B = 14.685, 23
SENSE_DUMMY = ("dummy", "rhigh", SENSE_L, 0, "vss vss")

ROWS = [
    [NTAP, ("xinv_p", "pmos", 0.5, 0.13, 1, "enb en vdd"), ("xgm_clamp_p", "pmos", 0.5, 0.13, 1, "pg en vdd"), NTAP]
    + CORE + [NTAP, ("xsu_pull", "pmos", 0.5, 40, 1, "kick enb vdd"), NTAP],
    [NTAP] + pair("xcb", "cb_d vcm cb_t", "cb_o cm cb_t") + [NTAP]
    + pair("xvb", "vb_d vctlb vb_t", "vb_o vctl vb_t") + [NTAP],
    [PTAP] + load_mirror("cb") + [("xcb_out", "nmos", 40, 2, 4, "vcm cb_o vss"), PTAP,
                                  ("xvb_out", "nmos", 80, 2, 8, "vctlb vb_o vss"), PTAP] + load_mirror("vb") + [PTAP],
    [PTAP, ("xinv_n", "nmos", 0.3, 0.13, 1, "enb en vss"), ("xref_clamp", "nmos", 0.5, 0.13, 1, "nb enb vss"),
     ("xgm_clamp_n", "nmos", 0.5, 0.13, 1, "ng enb vss"), ("xsu_clamp", "nmos", 0.5, 0.13, 1, "kick enb vss"),
     ("xcb_clamp_d", "nmos", 0.5, 0.13, 1, "cb_d enb vss"), ("xcb_clamp_o", "nmos", 0.5, 0.13, 1, "cb_o enb vss"),
     ("xvb_clamp_d", "nmos", 0.5, 0.13, 1, "vb_d enb vss"), ("xvb_clamp_o", "nmos", 0.5, 0.13, 1, "vb_o enb vss"),
     PTAP, ("xref_sw1", "nmos", 8, 0.5, 2, "ibias en ref_mid"), ("xref_sw2", "nmos", 8, 0.5, 2, "ref_mid en nb"),
     ("xsu_kick", "nmos", 1, 0.5, 1, "pg kick ng"), ("xsu_detect", "nmos", 2, 8, 1, "kick ng vss"), PTAP,
     SENSE_DUMMY, ("xcm_rp", "rhigh", SENSE_L, SENSE_B, "inp cm"), ("xcm_rn", "rhigh", SENSE_L, SENSE_B, "inn cm"),
     SENSE_DUMMY],
    *[[PTAP, MIRROR_DUMMY] + [MIRROR_UNITS[key] for key in plan[:2]] + [PTAP, MIRROR_UNITS[plan[2]], PTAP]
      + [MIRROR_UNITS[key] for key in plan[3:]] + [MIRROR_DUMMY, PTAP] for plan in MIRROR_PLAN],
    [("xcb_cc", "cmim", 25.8, "cb_z vcm"), ("xvb_cc", "cmim", 25.8, "vb_z vctlb")],
]

# rppd of 1 um width after the capacitors: (name, l, bends, nets), bent lengths keep the model's length
WIDE_RESISTORS = [("xgm_r", 13.05, 3, "vdd gm_s"), ("xcb_rz", 18.3, 3, "cb_o cb_z"), ("xvb_rz", 8.55, 3, "vb_o vb_z")]

QUIET = {None, "vdd", "vss", "en", "enb", "nb", "ng", "pg", "gm_s", "cb_t", "vb_t", "ref_mid"}
PORTS = ("ibias", "en", "inp", "inn", "vctl", "vcm", "vctlb", "iota1", "iota2",
         *[f"ifb{k}" for k in range(1, 9)], "vdd", "vss")


def well(item):
    if item[1] == "ntap1":
        return item[2]
    return "vdd" if item[1] == "pmos" else None


def with_resistors(row, items):
    cell, pins, bottom, top, stacks = row
    x = cell.dbbox().right + 1.5
    for _, l, bends, nets in items:
        box, found = rows.resistor(cell, x, "rppd", l, bends, nets, width=1)
        pins += found
        bottom = min([bottom, box.bottom] + [y for _, y, _, _ in found])
        top = max([top, box.top] + [y for _, y, _, _ in found])
        x = box.right + rows.GAP
    return cell, pins, bottom, top, stacks


def pull_tap(row):
    """An extra well tie above the middle of the 40 um pull-up, whose ends alone lie beyond LU.a's 20 um."""
    cell, pins = row[0], row[1]
    gate = next(px for px, py, net, side in pins if net == "enb" and side > 0)
    tap = kit.device(cell.layout(), "ntap1", w="1u", l="1u")
    kit.place(cell, tap, gate - 6.0, 1.7)


def draw(layout):
    top_cell = layout.create_cell("bias")
    drawn = [rows.draw_row(layout, f"bias_row{index}", items, well) for index, items in enumerate(ROWS)]
    pull_tap(drawn[0])
    drawn[-1] = with_resistors(drawn[-1], WIDE_RESISTORS)
    rows.route(top_cell, drawn, QUIET, PORTS)
    return top_cell
