import kit
from kit import place, rect, via

# lead rppd of each section, by its top net: width and length in um
LEADS = {0: (12, 30.13), 1: (0.5, 30.06), 2: (1, 29.71), 4: (2, 29.54), 8: (4, 29.45)}

# section switches: gate net and 6 um fingers
SWITCHES = {1: ("cc0", 1), 2: ("cc1", 2), 4: ("cc2", 4), 8: ("cc3", 8)}

# unit array from the top row down, common centroid about its centre
# F is the fixed 24 Cu section, D a spare unit shorted to out, which LVS drops
PLAN = [
    "FFFFF",
    "FF8FF",
    "F828F",
    "F4D48",
    "8414F",
    "F828F",
    "FF8FF",
    "FFFFF",
]
SECTION = {"F": 0, "1": 1, "2": 2, "4": 4, "8": 8}

UNIT = 15.5
PITCH_X = 21.2
PITCH_Y = 17.5
LEFT = 1.0
ARRAY_Y = 54.0

# Metal4 slots in the gap right of each column, by net
# top4 shares its gaps with top0 and top8 only, so it sits midway between them to halve its coupling to either
SLOT_X = 16.8
SLOT_PITCH = 0.7
SLOTS = {0: 0, 2: 1, 1: 2, 4: 1.5, 8: 3, "vss": 0, "out": 2}

# lower rows: substrate tie, vg bus, switches, lead resistors, top-net channel
TIE_Y = 0.9
VG_Y = 3.0
SWITCH_Y = 5.0
LEAD_Y = 14.0
CHANNEL_Y = 46.0
CHANNEL = ["out", 1, 2, 4, 8, 0]
LEAD_GAP = 2.5
DUMMY_WIDTH = 1


def snap(value):
    return round(value * 100) / 100


def column_x(column):
    return LEFT + (column + 1) * PITCH_X


def row_y(row):
    return ARRAY_Y + (row + 1) * PITCH_Y


def slot_x(column, net):
    return column_x(column) + SLOT_X + SLOT_PITCH * SLOTS[net]


def track_y(net):
    return CHANNEL_Y + 1.2 * CHANNEL.index(net)


def top_via(cell, x, y):
    rect(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def unit_array(layout, cell):
    """Units with a dummy ring; returns the topmost drop of each (column, net) track."""
    unit = kit.device(layout, "cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    rows, columns = len(PLAN), len(PLAN[0])
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            place(cell, unit, column_x(column), row_y(row))

    # bottom plates on out: inner columns whole, joined across the gaps at each row boundary
    for column in range(columns):
        rect(cell, "Metal5", column_x(column) - 0.6, row_y(0) - 0.6, column_x(column) + 16.1, row_y(rows - 1) + 16.1)
    for row in range(rows - 1):
        for column in range(columns - 1):
            rect(cell, "Metal5", column_x(column) + 16.0, row_y(row) + 15.5, column_x(column + 1) - 0.5, row_y(row) + 17.5)

    # dummy ring on vss: plates joined around it, top plates to bottom plates in the top and bottom rows
    for row in (-1, rows):
        middle = row_y(row) + UNIT / 2
        for column in range(-1, columns):
            left, right = column_x(column), column_x(column + 1)
            rect(cell, "Metal5", left + 16.0, middle - 1.2, right - 0.5, middle + 1.2)
            rect(cell, "TopMetal1", left + 15.0, middle - 1.0, right + 0.5, middle + 1.0)
            top_via(cell, (left + 16.1 + right - 0.6) / 2, middle)
    for column in (-1, columns):
        middle = column_x(column) + UNIT / 2
        for row in range(-1, rows):
            bottom, top = row_y(row), row_y(row + 1)
            rect(cell, "Metal5", column_x(column) - 0.6, bottom + 16.0, column_x(column) + 16.1, top - 0.5)
            rect(cell, "TopMetal1", middle - 1.0, bottom + 15.0, middle + 1.0, top + 0.5)

    # top plates on a TopMetal1 tab to a Metal5 island over their own net's Metal4 track
    drops = {}
    for index, line in enumerate(PLAN):
        row = rows - 1 - index
        for column, letter in enumerate(line):
            x, middle = column_x(column), row_y(row) + UNIT / 2
            if letter == "D":
                rect(cell, "Metal5", x + 16.0, middle - 0.6, x + 17.4, middle + 0.6)
                rect(cell, "TopMetal1", x + 15.0, middle - 1.0, x + 17.45, middle + 1.0)
                top_via(cell, x + 16.8, middle)
                continue
            net = SECTION[letter]
            island = slot_x(column, net)
            rect(cell, "TopMetal1", x + 15.0, middle - 1.0, island + 0.65, middle + 1.0)
            rect(cell, "Metal5", island - 0.4, middle - 0.4, island + 0.4, middle + 0.4)
            top_via(cell, island, middle)
            rect(cell, "Via4", island - 0.095, middle - 0.095, island + 0.095, middle + 0.095)
            drops[column, net] = max(drops.get((column, net), middle), middle)
    return drops


def out_drop(cell):
    """The first column's bottom plate out to a track in the gap on its left."""
    x = slot_x(-1, "out")
    rows = len(PLAN)
    for row in range(rows - 1):
        y = row_y(row) + 16.5
        rect(cell, "Metal5", x - 0.4, y - 1.0, column_x(0) - 0.5, y + 1.0)
        rect(cell, "Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    return x, row_y(rows - 2) + 16.5


def lead(cell, x, y, width, length):
    """Vias along both heads of a resistor, each head bridged on Metal2; returns the head centres."""
    count = max(1, round(width / 1.5))
    points = [snap(x + width * (number + 0.5) / count) for number in range(count)]
    heads = (y - 0.28, y + length + 0.28)
    for head in heads:
        for point in points:
            via(cell, point, head, "Metal1", "Metal2")
        rect(cell, "Metal2", points[0] - 0.2, head - 0.2, points[-1] + 0.2, head + 0.2)
    return heads


def switch(layout, cell, centre, gate, fingers, drain_y):
    """Sources down to the vg bus, drains up to the lead, gate strap below with its contact on the left."""
    device = kit.device(layout, "nmos", w=f"{6 * fingers}u", l="0.13u", ng=fingers)
    start = snap(centre - (0.3 + 0.51 * fingers) / 2)
    y = SWITCH_Y
    place(cell, device, start, y)
    stripes = [start + 0.15 + 0.51 * column for column in range(fingers + 1)]
    sources, drains = stripes[0::2], stripes[1::2]

    for stripe in sources:
        rect(cell, "Metal1", stripe - 0.08, y - 0.9, stripe + 0.08, y + 0.1)
        via(cell, stripe, y - 0.9, "Metal1", "Metal2")
    rect(cell, "Metal2", sources[0] - 0.2, y - 1.1, sources[-1] + 0.2, y - 0.7)
    tap = sources[len(sources) // 2]
    rect(cell, "Metal2", tap - 0.2, VG_Y, tap + 0.2, y - 0.9)
    via(cell, tap, VG_Y, "Metal2", "Metal3")

    for stripe in drains:
        rect(cell, "Metal1", stripe - 0.08, y + 5.9, stripe + 0.08, y + 6.9)
        via(cell, stripe, y + 6.9, "Metal1", "Metal2")
    rect(cell, "Metal2", min(drains[0], centre) - 0.2, y + 6.7, max(drains[-1], centre) + 0.2, y + 7.1)
    rect(cell, "Metal2", centre - 0.2, y + 6.9, centre + 0.2, drain_y)

    # gate strap under the fingers, led down to the cell's lower edge
    last = start + 0.34 + 0.51 * (fingers - 1) + 0.13
    rect(cell, "GatPoly", start - 0.75, y - 0.48, last, y - 0.18)
    contact = start - 0.5
    rect(cell, "Cont", contact - 0.08, y - 0.41, contact + 0.08, y - 0.25)
    via(cell, contact, y - 0.33, "Metal1", "Metal2")
    rect(cell, "Metal2", contact - 0.15, 0.15, contact + 0.15, y - 0.33)
    kit.port(cell, "Metal2", contact, 0.3, gate, half=0.15)
    return tap


def draw(layout):
    cell = layout.create_cell("capbank")
    drops = unit_array(layout, cell)
    columns = len(PLAN[0])
    right = column_x(columns) + 16.1
    spans = {net: [] for net in CHANNEL}

    # top-net tracks down the gaps to the channel
    for (column, net), top in drops.items():
        x = slot_x(column, net)
        rect(cell, "Metal4", x - 0.2, track_y(net) - 0.2, x + 0.2, top + 0.2)
        via(cell, x, track_y(net), "Metal3", "Metal4")
        spans[net].append(x)

    # out from the first column, labelled at the channel's left end
    out_x, out_top = out_drop(cell)
    rect(cell, "Metal4", out_x - 0.2, track_y("out") - 0.2, out_x + 0.2, out_top + 0.2)
    via(cell, out_x, track_y("out"), "Metal3", "Metal4")
    spans["out"] += [LEFT, out_x]

    # lead resistors in one group under the array, a dummy stripe at each end
    order = ["dummy", 0, 8, 4, 2, 1, "dummy"]
    widths = [DUMMY_WIDTH if item == "dummy" else LEADS[item][0] for item in order]
    x = snap((LEFT - 0.6 + right) / 2 - (sum(widths) + LEAD_GAP * (len(order) - 1)) / 2)
    centres = {}
    dummy = kit.device(layout, "rppd", w=f"{DUMMY_WIDTH}u", l=f"{LEADS[0][1]}u", b="0")
    for item, width in zip(order, widths):
        centre = x + width / 2
        if item == "dummy":
            place(cell, dummy, x, LEAD_Y)
            _, high = lead(cell, x, LEAD_Y, width, LEADS[0][1])
            rect(cell, "Metal2", centre - 0.2, TIE_Y + 0.3, centre + 0.2, high)
            via(cell, centre, TIE_Y + 0.3, "Metal1", "Metal2")
        else:
            length = LEADS[item][1]
            place(cell, kit.device(layout, "rppd", w=f"{width}u", l=f"{length}u", b="0"), x, LEAD_Y)
            low, high = lead(cell, x, LEAD_Y, width, length)
            rect(cell, "Metal2", centre - 0.2, high, centre + 0.2, track_y(item))
            via(cell, centre, track_y(item), "Metal2", "Metal3")
            spans[item].append(centre)
            centres[item] = (centre, low)
        x = snap(x + width + LEAD_GAP)

    # fixed section straight to vg, the others through their switches
    centre, low = centres[0]
    rect(cell, "Metal2", centre - 0.2, VG_Y, centre + 0.2, low)
    via(cell, centre, VG_Y, "Metal2", "Metal3")
    taps = [centre]
    for section, (gate, fingers) in SWITCHES.items():
        centre, low = centres[section]
        taps.append(switch(layout, cell, centre, gate, fingers, low))
    rect(cell, "Metal3", LEFT, VG_Y - 0.3, max(taps) + 0.2, VG_Y + 0.3)
    kit.port(cell, "Metal3", LEFT + 0.2, VG_Y, "vg", half=0.15)

    # channel tracks
    for net, xs in spans.items():
        rect(cell, "Metal3", min(xs) - 0.2, track_y(net) - 0.2, max(xs) + 0.2, track_y(net) + 0.2)
    kit.port(cell, "Metal3", LEFT + 0.2, track_y("out"), "out", half=0.15)

    # substrate tie along the lower edge, joined to the dummy ring
    place(cell, kit.device(layout, "ptap1", w=f"{right - LEFT:.2f}u", l="0.6u"), LEFT, TIE_Y)
    vss_x, ring = slot_x(-1, "vss"), row_y(-1) + UNIT / 2
    rect(cell, "Via4", vss_x - 0.095, ring - 0.095, vss_x + 0.095, ring + 0.095)
    rect(cell, "Metal4", vss_x - 0.2, TIE_Y + 0.1, vss_x + 0.2, ring + 0.2)
    via(cell, vss_x, TIE_Y + 0.3, "Metal1", "Metal4")
    kit.port(cell, "Metal1", LEFT + 0.5, TIE_Y + 0.3, "vss", half=0.1)
    return cell
