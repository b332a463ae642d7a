"""Rows of the kit's PCells with their pins dropped to Metal2, wired on Metal3 tracks between the rows."""

import kit
from kit import rect

GAP = 0.7
TRACK = 0.5
SLOT = 0.6
PAD = 0.29
WELL = 1.3
STRIPE_DROP = (0.45, 1.05)
METAL = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}


def boxes(cell, name):
    found = {}
    shapes = cell.begin_shapes_rec(kit.layer(cell.layout(), name))
    while not shapes.at_end():
        if not shapes.shape().is_text():
            box = shapes.shape().dbbox().transformed(shapes.dtrans())
            found[(box.left, box.bottom, box.right, box.top)] = box
        shapes.next()
    return [found[key] for key in sorted(found)]


def stack(cell, x, y, low, high, pad=PAD):
    for level in range(low, high + 1):
        rect(cell, METAL[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for level in range(low, high):
        rect(cell, f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def mos(cell, x, kind, w, l, fingers, nets):
    device = kit.device(cell.layout(), kind, w=f"{w}u", l=f"{l}u", ng=fingers)
    x -= device.dbbox().left
    kit.place(cell, device, x, 0)
    height = max(box.height() for box in boxes(device, "Activ"))
    drain, gate, source = nets.split()
    pins = []

    # source and drain stripes dropped to staggered pads
    for index, stripe in enumerate(box for box in boxes(device, "Metal1") if box.width() < 0.2):
        drop = STRIPE_DROP[index % 2]
        rect(cell, "Metal1", x + stripe.left, -drop, x + stripe.right, 0.1)
        stack(cell, x + stripe.center().x, -drop, 1, 2)
        pins.append((x + stripe.center().x, -drop, drain if index % 2 else source, -1))

    # gate strap and contact above the channel
    fingers = boxes(device, "GatPoly")
    gx, gy = x + fingers[0].center().x, height + 0.43
    for finger in fingers:
        rect(cell, "GatPoly", x + finger.left, height, x + finger.right, height + 0.3)
    rect(cell, "GatPoly", min(x + fingers[0].left, gx - 0.15), gy - 0.15, max(x + fingers[-1].right, gx + 0.15), gy + 0.15)
    rect(cell, "Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    rect(cell, "Metal1", gx - 0.16, gy - 0.16, gx + 0.16, gy + 0.16)
    stack(cell, gx, gy, 1, 2)
    pins.append((gx, gy, gate, 1))
    return device.dbbox().moved(x, 0), pins


def tap(cell, x, kind, net):
    device = kit.device(cell.layout(), kind, w="1u", l="1u")
    kit.place(cell, device, x + 0.24, 0)
    stack(cell, x + 0.74, 0.5, 1, 2)
    return device.dbbox().moved(x + 0.24, 0), [(x + 0.74, 0.5, net, -1)]


def resistor(cell, x, kind, l, bends, nets, width=0.5):
    device = kit.device(cell.layout(), kind, w=f"{width}u", l=f"{l}u", b=bends)
    kit.place(cell, device, x + 0.2, 0)
    pins = []
    for terminal, net in zip(boxes(device, "Metal1"), nets.split()):
        cx = x + 0.2 + terminal.center().x
        if terminal.center().y < 0:
            rect(cell, "Metal1", cx - PAD / 2, -0.9, cx + PAD / 2, terminal.bottom + 0.01)
            pins.append((cx, -0.9, net, -1))
        else:
            rect(cell, "Metal1", cx - PAD / 2, terminal.top - 0.01, cx + PAD / 2, terminal.top + 0.5)
            pins.append((cx, terminal.top + 0.5, net, 1))
        stack(cell, *pins[-1][:2], 1, 2)
    return device.dbbox().moved(x + 0.2, 0), pins


def capacitor(cell, x, side, nets):
    device = kit.device(cell.layout(), "cmim", w=f"{side}u", l=f"{side}u")
    x0 = x + 0.6
    kit.place(cell, device, x0, 0)
    top, bottom = nets.split()

    # bottom plate on a Metal5 tab, top plate on a TopMetal1 tab to a Metal5 island
    rect(cell, "Metal5", x0 + 0.2, -2.9, x0 + 0.8, -0.5)
    kit.via(cell, x0 + 0.5, -2.55, "Metal2", "Metal5")
    island = x0 + side - 1.2
    rect(cell, "Metal5", island - 1.0, -3.0, island + 1.0, -1.0)
    rect(cell, "TopMetal1", island - 0.82, -2.8, island + 0.82, 1.0)
    rect(cell, "TopVia1", island - 0.21, -1.81, island + 0.21, -1.39)
    kit.via(cell, island, -2.55, "Metal2", "Metal5")
    pins = [(x0 + 0.5, -2.55, bottom, -1), (island, -2.55, top, -1)]
    return device.dbbox().moved(x0, 0) + kit.db.DBox(island, -3.0, island, -3.0), pins


def draw_row(layout, name, items, well):
    """One row cell of items, left to right; well(item) names the NWell net of an item, or None."""
    cell = layout.create_cell(name)
    x, pins, extents, wells, stacks, last = 0.0, [], [], {}, [], None
    for item in items:
        bulk = well(item)
        if x and bulk != last:
            x += WELL + 1.0
        last = bulk
        if item[1] in ("ntap1", "ptap1"):
            box, found = tap(cell, x, *item[1:])
        elif item[1] in ("nmos", "pmos"):
            box, found = mos(cell, x, *item[1:])
        elif item[1] == "cmim":
            box, found = capacitor(cell, x, *item[2:])
            stacks += [px for px, _, _, _ in found]
        else:
            box, found = resistor(cell, x, *item[1:])
        if bulk:
            wells.setdefault(bulk, []).append(box)
        pins += found
        extents.append(box)
        x = box.right + GAP

    # one well a bulk net over its pmos and taps
    # the margin puts the ntap's own nBuLay inside the one that the deck grows from the well (NBL.a)
    for group in wells.values():
        rect(cell, "NWell", min(b.left for b in group) - WELL, min(b.bottom for b in group) - WELL,
             max(b.right for b in group) + WELL, max(b.top for b in group) + WELL)
    bottom = min([b.bottom for b in extents] + [y for _, y, _, _ in pins])
    top = max([b.top for b in extents] + [y for _, y, _, _ in pins])
    return cell, pins, bottom, top, stacks


def spread(nets, quiet):
    signals = [net for net in nets if net not in quiet]
    spacers = [net for net in nets if net in quiet]
    ordered = []
    for net in signals:
        ordered += [net] + spacers[:1]
        spacers = spacers[1:]
    return ordered + spacers


def route(top_cell, rows, quiet, ports):
    """Stacks the rows drawn by draw_row in top_cell, top first, and wires their pins net by net."""
    # rows stacked with a channel above each, holding the upper row's drops and this row's gates
    tracks, placed, y = [], [], 0.0
    for index in range(len(rows) + 1):
        above = sorted({net for _, _, net, side in (placed[-1] if placed else []) if side < 0})
        below = sorted({net for _, _, net, side in rows[index][1] if side > 0}) if index < len(rows) else []
        previous = None
        for group, side in ((above, -1), (below, 1)):
            for net in spread(group, quiet):
                y -= TRACK * (1 + (net not in quiet and previous not in quiet))
                tracks.append({"net": net, "y": y, "side": side, "row": index - (side < 0), "xs": []})
                previous = net
        if index == len(rows):
            break
        cell, pins, bottom, top, _ = rows[index]
        base = y - TRACK - top
        kit.place(top_cell, cell, 0, base)
        placed.append([(px, py + base, net, side) for px, py, net, side in pins])
        y = base + bottom

    # stubs on Metal2 from each pin to its net's track on Metal3
    for row, pins in enumerate(placed):
        for px, py, net, side in pins:
            track = next(t for t in tracks if t["net"] == net and t["row"] == row and t["side"] == side)
            rect(top_cell, "Metal2", px - 0.1, min(py, track["y"]), px + 0.1, max(py, track["y"]))
            stack(top_cell, px, track["y"], 2, 3)
            track["xs"].append(px)

    # spines on Metal4 join a net's tracks, clear of the capacitor stacks
    blocked = {round(px / SLOT) for row in rows for px in row[4]}
    used = blocked | {slot + step for slot in blocked for step in (-1, 1)}
    free = [slot for slot in range(1, int(max(row[0].dbbox().right for row in rows) / SLOT)) if slot not in used]
    for net in sorted({t["net"] for t in tracks}):
        own = [t for t in tracks if t["net"] == net]
        if len(own) > 1:
            xs = [x for t in own for x in t["xs"]]
            slot = min(free, key=lambda s: abs(s * SLOT - sum(xs) / len(xs)))
            free = [s for s in free if abs(s - slot) > 1]
            sx = slot * SLOT
            rect(top_cell, "Metal4", sx - 0.1, min(t["y"] for t in own), sx + 0.1, max(t["y"] for t in own))
            for t in own:
                stack(top_cell, sx, t["y"], 3, 4)
                t["xs"].append(sx)

    # tracks as wide as the via pads, so that close pads leave no notch
    for t in tracks:
        left, right = min(t["xs"]) - PAD / 2, max(max(t["xs"]) + PAD / 2, min(t["xs"]) + 0.5)
        rect(top_cell, "Metal3", left, t["y"] - PAD / 2, right, t["y"] + PAD / 2)

    # port labels on the first track of each port net
    for name in ports:
        t = next(t for t in tracks if t["net"] == name)
        kit.port(top_cell, "Metal3", min(t["xs"]), t["y"], name, half=0.1)
