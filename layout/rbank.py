import kit
from kit import place, rect, via

# switch fingers, rppd width, segment length, series and parallel segments, tuning device
BRANCHES = [
    dict(switch="40u", fingers=4, width=1.0, unit=11.31, series=10, parallel=7, tune="1.125u", tune_fingers=1),
    dict(switch="80u", fingers=8, width=1.0, unit=9.53, series=6, parallel=4, tune="2.25u", tune_fingers=1),
    dict(switch="160u", fingers=16, width=1.0, unit=9.49, series=3, parallel=2, tune="4.5u", tune_fingers=1),
    dict(switch="320u", fingers=32, width=2.0, unit=9.415, series=3, parallel=2, tune="9u", tune_fingers=2),
]
SIDES = ("p", "n")

# rhigh unit: 154.3 um of body as eight stripes, RLA one unit and RLB two
RHIGH_LENGTH = 18.695
RHIGH_BENDS = 7
RHIGH_PITCH = 6.1
RHIGH_RIGHT = 5.01

FINGER_PITCH = 0.73
LEFT = 8.0

# switch finger height and drain via rows, the sources' mirrored
FINGER = 10.0
DRAIN_ROWS = (0.7, 1.5, 3.5, 5.5, 7.5)
SOURCE_ROWS = tuple(FINGER - row for row in DRAIN_ROWS)


def snap(value):
    return round(value * 100) / 100


def cuts_at(cell, x, y, columns, rows, bottom, top):
    """A cut array between two adjacent metals, each metal enclosing it by 0.105 um."""
    level = kit.METALS.index(bottom) + 1
    half_x, half_y = (columns - 1) * 0.24 + 0.2, (rows - 1) * 0.24 + 0.2
    for metal in (bottom, top):
        rect(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)
    for column in range(columns):
        for row in range(rows):
            centre_x, centre_y = x + (column - (columns - 1) / 2) * 0.48, y + (row - (rows - 1) / 2) * 0.48
            rect(cell, f"Via{level}", centre_x - 0.095, centre_y - 0.095, centre_x + 0.095, centre_y + 0.095)


class Wiring:
    """Metal2 runs vertically and Metal3 horizontally; a track is one net in one channel."""

    def __init__(self, cell):
        self.cell = cell
        self.tracks = {}
        self.spans = {}
        self.verticals = []
        self.tie_y = None

    def channel(self, name, nets, bottom, widths=None):
        y = bottom
        for net in nets:
            width = (widths or {}).get(net, 0.4)
            self.tracks[name, net] = (y + width / 2, width)
            y += width + 0.4
        return y

    def vertical(self, net, x, y1, y2, width=0.3):
        low, high = min(y1, y2), max(y1, y2)
        for other, ox, olow, ohigh, owidth in self.verticals:
            apart = abs(ox - x) - (owidth + width) / 2 - 0.1
            if other != net and apart < 0.22 and low < ohigh + 0.3 and olow - 0.3 < high:
                raise ValueError(f"{net} at x {x:.2f} runs into {other}")
        self.verticals.append((net, x, low, high, width))
        rect(self.cell, "Metal2", x - width / 2, low - 0.2, x + width / 2, high + 0.2)

    def drop(self, channel, net, x, y, width=0.3, cuts=1):
        """From a Metal2 point at (x, y) to the net's track in the channel."""
        track, track_width = self.tracks[channel, net]
        rows = max(1, int((track_width - 0.1) / 0.48))
        self.vertical(net, x, y, track, width)
        cuts_at(self.cell, x, track, cuts, rows, "Metal2", "Metal3")
        low, high = self.spans.get((channel, net), (x, x))
        self.spans[channel, net] = (min(low, x - width / 2), max(high, x + width / 2))

    def extend(self, channel, net, x):
        low, high = self.spans.get((channel, net), (x, x))
        self.spans[channel, net] = (min(low, x), max(high, x))

    def draw_tracks(self):
        for (channel, net), (low, high) in self.spans.items():
            y, width = self.tracks[channel, net]
            rect(self.cell, "Metal3", low - 0.3, y - width / 2, high + 0.3, y + width / 2)


def ptap_strip(layout, cell, x1, x2, y):
    place(cell, kit.device(layout, "ptap1", w=f"{x2 - x1:.2f}u", l="0.6u"), x1, y)


def switch_width(branch):
    return branch["fingers"] * FINGER_PITCH + 0.41


def switch_pair(layout, cell, wiring, index, branch, x, y):
    """Both sides' switches of one branch, gates joined by one poly bar."""
    device = kit.device(layout, "nmos", w=branch["switch"], l="0.35u", ng=branch["fingers"])
    width = switch_width(branch)
    starts = [x, x + width + 1.0]
    for side, start in zip(SIDES, starts):
        place(cell, device, start, y)
        stripes = [start + 0.15 + column * FINGER_PITCH for column in range(branch["fingers"] + 1)]

        # drains on odd stripes, sources on even ones, each doubled in Metal2 up to its strap
        for column, stripe in enumerate(stripes):
            rows = DRAIN_ROWS if column % 2 else SOURCE_ROWS
            for row in rows:
                via(cell, stripe, y + row, "Metal1", "Metal2")
            rect(cell, "Metal2", stripe - 0.15, y + min(rows), stripe + 0.15, y + max(rows))
        rect(cell, "Metal2", start, y + 0.45, start + width, y + 1.75)
        rect(cell, "Metal2", start, y + FINGER - 1.75, start + width, y + FINGER - 0.45)

        # drain taps down to the driving-end strap
        taps = max(1, round(width / 5))
        for tap in range(taps):
            tap_x = snap(start + width * (tap + 0.5) / taps)
            wiring.drop("ends", f"a{side}", tap_x, y + 1.0, width=0.8, cuts=1)

        # source tap up to the channel
        source_x = snap(start + width / 2)
        wiring.drop("sources", f"x{side}{index}", source_x, y + FINGER - 1.0, width=0.6)

    # gate bar above the fingers
    right = starts[1] + width
    bar = y + FINGER
    rect(cell, "GatPoly", x + 0.34, bar + 0.1, right - 0.34, bar + 0.7)
    rect(cell, "Metal1", x + 0.2, bar + 0.25, right - 0.2, bar + 0.65)
    contact_x = x + 0.6
    while contact_x < right - 0.5:
        rect(cell, "Cont", contact_x - 0.08, bar + 0.37, contact_x + 0.08, bar + 0.53)
        contact_x += 1.0
    kit.port(cell, "Metal1", x + 0.6, bar + 0.45, f"rsel{index}", half=0.15)
    return right


def resistor_array(layout, cell, wiring, index, branch, x, y):
    """Series then parallel segments of side p, the same of side n, a dummy at each end."""
    width = branch["width"]
    pitch = width + 0.36
    segment = kit.device(layout, "rppd", w=f"{width}u", l=f"{branch['unit']}u", b="0")
    count = branch["series"] + branch["parallel"]
    top = y + branch["unit"]
    head = {0: y - 0.28, 1: top + 0.28}

    def centre(slot):
        return x + slot * pitch + width / 2

    # dummies, both ends on the substrate tie above the channel
    for slot in (0, 2 * count + 1):
        place(cell, segment, x + slot * pitch, y)
        via(cell, centre(slot), head[0], "Metal1", "Metal2")
        via(cell, centre(slot), head[1], "Metal1", "Metal2")
        wiring.vertical("vss", centre(slot), head[0], wiring.tie_y)
        via(cell, centre(slot), wiring.tie_y, "Metal1", "Metal2")

    for offset, side in ((1, "p"), (1 + count, "n")):
        for number in range(count):
            place(cell, segment, x + (offset + number) * pitch, y)

        # serpentine joints, from the switch end at the bottom of the first segment
        for number in range(count - 1):
            end = 1 if number % 2 == 0 else 0
            left = x + (offset + number) * pitch
            rect(cell, "Metal1", left + 0.02, head[end] - 0.15, left + pitch + width - 0.02, head[end] + 0.15)

        first = centre(offset)
        via(cell, first, head[0], "Metal1", "Metal2")
        wiring.drop("sources", f"x{side}{index}", first, head[0])

        joint = branch["series"] - 1
        joint_x = x + (offset + joint) * pitch + width + 0.18
        joint_y = head[1 if joint % 2 == 0 else 0]
        via(cell, joint_x, joint_y, "Metal1", "Metal2")
        wiring.drop("gates", f"m{side}{index}", joint_x, joint_y)

        last = centre(offset + count - 1)
        last_y = head[1 if (count - 1) % 2 == 0 else 0]
        via(cell, last, last_y, "Metal1", "Metal2")
        wiring.drop("gates", f"b{side}", last, last_y, width=0.6)
    return x + (2 * count + 2) * pitch


def tuning_pair(layout, cell, wiring, index, branch, x, y):
    """Mt of both sides: gate contact below, source down to the virtual ground, drain through to the tap."""
    device = kit.device(layout, "nmos", w=branch["tune"], l="1u", ng=branch["tune_fingers"])
    fingers = branch["tune_fingers"]
    span = fingers * 1.38 + 0.3
    for number, side in enumerate(SIDES):
        start = x + number * (span + 1.5)
        place(cell, device, start, y)
        for column in range(fingers + 1):
            stripe = start + 0.15 + column * 1.38
            via(cell, stripe, y + 0.5, "Metal1", "Metal2")
            if column % 2:
                wiring.drop("gates", f"m{side}{index}", stripe, y + 0.5)
                wiring.drop("taps", f"m{side}{index}", stripe, y + 0.5)
            else:
                wiring.drop("gates", f"b{side}", stripe, y + 0.5)
        gate_x = start + 0.84
        rect(cell, "GatPoly", start + 0.34, y - 0.75, start + span - 0.34, y - 0.15)
        rect(cell, "Cont", gate_x - 0.08, y - 0.58, gate_x + 0.08, y - 0.42)
        via(cell, gate_x, y - 0.5, "Metal1", "Metal2")
        wiring.drop("gates", f"g{side}", gate_x, y - 0.5)
    return x + 2 * span + 1.5


def draw(layout):
    cell = layout.create_cell("rbank")
    wiring = Wiring(cell)

    # rhigh units: a dummy at each end, RLA and both RLB of every branch and side
    order = [("dummy", None, None)]
    for index in range(4):
        for role in ("a", "b1", "b2"):
            order += [(role, side, index) for side in SIDES]
    order.append(("dummy", None, None))

    # the widest of the three rows sets the cell's width
    # the rhigh row keeps 1 um clear at each end, or its dummies' tie cuts land next to the arrays' own
    pairs = [2 * switch_width(branch) + 1.0 for branch in BRANCHES]
    widths = [(2 * (b["series"] + b["parallel"]) + 2) * (b["width"] + 0.36) for b in BRANCHES]
    right = snap(LEFT + max(sum(pairs) + 6.0, sum(widths) + 6.0, len(order) * RHIGH_PITCH + 2.0))
    strip_end = right + 3.5

    # bottom: substrate tie and driving-end straps
    ptap_strip(layout, cell, 1.0, strip_end, 0.0)
    top = wiring.channel("ends", ["ap", "an"], 1.4, {"ap": 2.0, "an": 2.0})

    # switch row, pairs spread over the width with half a gap at each end
    switch_y = top + 1.2
    top = wiring.channel("sources", [f"x{side}{index}" for index in range(4) for side in SIDES],
                         switch_y + FINGER + 1.3)
    step = (right - LEFT - sum(pairs)) / 4
    x = snap(LEFT + step / 2)
    for index, branch in enumerate(BRANCHES):
        x = snap(switch_pair(layout, cell, wiring, index, branch, x, switch_y) + step)

    # resistor row, arrays spread the same way
    resistor_y = top + 1.0
    tallest = max(branch["unit"] for branch in BRANCHES)
    gap = (right - LEFT - sum(widths)) / 3
    gates_bottom = resistor_y + tallest + 1.0
    nets = ["bp", "bn"] + [f"m{side}{index}" for index in range(4) for side in SIDES] + ["gp", "gn"]
    top = wiring.channel("gates", nets, gates_bottom, {"bp": 1.6, "bn": 1.6})
    wiring.tie_y = top + 0.3
    ptap_strip(layout, cell, 1.0, strip_end, top)
    tune_y = top + 2.0

    x = LEFT
    centres = []
    for index, branch in enumerate(BRANCHES):
        end = resistor_array(layout, cell, wiring, index, branch, x, resistor_y)
        centres.append(snap((x + end) / 2))
        x = snap(end + gap)

    # tuning devices above their arrays, then the linearising tap channel
    nets = [f"m{side}{index}" for index in range(4) for side in SIDES] + ["sp", "sn", "midp", "midn", "bp", "bn"]
    top = wiring.channel("taps", nets, tune_y + 5.5, {"bp": 1.0, "bn": 1.0})
    for index, branch in enumerate(BRANCHES):
        tuning_pair(layout, cell, wiring, index, branch, centres[index] - 2.3, tune_y)
    rhigh_y = top + 1.0
    unit = kit.device(layout, "rhigh", w="0.5u", l=f"{RHIGH_LENGTH}u", b=str(RHIGH_BENDS))
    rhigh_x = snap((LEFT + right) / 2 - len(order) * RHIGH_PITCH / 2)
    head_y = rhigh_y - 0.3
    for slot, (role, side, index) in enumerate(order):
        start = rhigh_x + slot * RHIGH_PITCH
        place(cell, unit, start, rhigh_y)
        left, right_end = start + 0.25, start + RHIGH_RIGHT
        if role == "dummy":
            rect(cell, "Metal1", start + 0.02, head_y - 0.13, start + 5.24, head_y + 0.13)
            via(cell, left, head_y, "Metal1", "Metal2")
            wiring.vertical("vss", left, head_y, wiring.tie_y)
            via(cell, left, wiring.tie_y, "Metal1", "Metal2")
            continue
        ends = {"a": (f"s{side}", f"m{side}{index}"), "b1": (f"s{side}", f"mid{side}"),
                "b2": (f"mid{side}", f"b{side}")}[role]
        for terminal, net in zip((left, right_end), ends):
            via(cell, terminal, head_y, "Metal1", "Metal2")
            wiring.drop("taps", net, terminal, head_y)

    # virtual grounds between the two channels, substrate ties joined
    wiring.drop("gates", "bp", 3.0, wiring.tracks["taps", "bp"][0], width=1.0, cuts=2)
    wiring.drop("taps", "bp", 3.0, wiring.tracks["gates", "bp"][0], width=1.0, cuts=2)
    edge = right + 5.0
    wiring.drop("gates", "bn", edge, wiring.tracks["taps", "bn"][0], width=1.0, cuts=2)
    wiring.drop("taps", "bn", edge, wiring.tracks["gates", "bn"][0], width=1.0, cuts=2)
    wiring.vertical("vss", 1.3, 0.3, wiring.tie_y)
    via(cell, 1.3, 0.3, "Metal1", "Metal2")
    via(cell, 1.3, wiring.tie_y, "Metal1", "Metal2")

    # driving-end straps span the row
    for net in ("ap", "an"):
        wiring.extend("ends", net, LEFT)
        wiring.extend("ends", net, right)
    wiring.draw_tracks()

    # ports
    for net, channel in (("ap", "ends"), ("an", "ends"), ("bp", "gates"), ("bn", "gates"), ("gp", "gates"),
                         ("gn", "gates"), ("sp", "taps"), ("sn", "taps")):
        low, _ = wiring.spans[channel, net]
        kit.port(cell, "Metal3", low, wiring.tracks[channel, net][0], net, half=0.15)
    rect(cell, "Metal1", 2.6, 0.1, 3.4, 0.5)
    kit.port(cell, "Metal1", 3.0, 0.3, "vss", half=0.15)
    return cell
