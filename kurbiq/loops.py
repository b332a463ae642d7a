"""Loop gains of the amplifiers in place, by Tian's method where each amplifier meets its network."""

import re

from . import probe
from .measure import phase_margin, tian_loop_gain

MOS = re.compile(r"sg13_lv_[np]mos", re.I)
SWEEP = "dec 20 1k 2g"


def _nodes(words):
    """Node words of an instance line: up to the model or subcircuit name, which is the last word without '='."""
    if words[0][0].lower() in "rcl":
        return list(range(1, 3))
    names = [k for k, word in enumerate(words) if "=" not in word]
    return list(range(1, names[-1]))


def cut_output(cell_text, net, new_net, amplifier_nets=()):
    """Move the amplifier's side of net to new_net.

    The amplifier's side is every transistor drain or source on net (the output stage), and every other
    device from net to one of amplifier_nets (a Miller branch). The rest of net stays on the load side."""
    lines = cell_text.splitlines()
    moved = 0
    for k, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0].lower() not in "xrc" or words[0].startswith("."):
            continue
        if any(MOS.fullmatch(word) for word in words):
            pins = [pin for pin in (1, 3) if words[pin] == net]
        else:
            nodes = _nodes(words)
            others = {words[pin] for pin in nodes} - {net}
            pins = [pin for pin in nodes if words[pin] == net] if others & set(amplifier_nets) else []
        for pin in pins:
            words[pin] = new_net
            moved += 1
        lines[k] = " ".join(words)
    if not moved:
        raise probe.ProbeError(f"nothing drives {net}")
    return "\n".join(lines) + "\n"


def probe_lines(label, driver_nets, load_nets):
    """Tian sources from each driver net to its load net, the second in the phase phase_label."""
    lines = []
    for index, (driver, load) in enumerate(zip(driver_nets, load_nets)):
        phase = "0" if index == 0 else f"{{phase_{label}}}"
        lines += [f"vtian_{label}_{index} {load} {driver} dc 0 ac {{vinj_{label}}} {phase}",
                  f"itian_{label}_{index} 0 {load} dc 0 ac {{iinj_{label}}} {phase}"]
    return lines


def probed_cell(netlist_text, cell, label, outputs, amplifier_nets=()):
    """A copy of cell, named cell_label, broken at each output net with a Tian probe."""
    body = probe.rename(probe.subckt(netlist_text, cell), cell, f"{cell}_{label}")
    drivers = []
    for net in outputs:
        body = cut_output(body, net, f"{net}_{label}", amplifier_nets)
        drivers.append(f"{net}_{label}")
    return probe.add(body, *probe_lines(label, drivers, outputs))


def probed_pins(level_text, cell, instance, label, nets):
    """The subcircuit cell of level_text with instance's pins on nets moved behind a Tian probe each."""
    body = probe.subckt(level_text, cell)
    drivers = []
    for net in nets:
        body = probe.cut(body, instance, net, f"{net}_{label}")
        drivers.append(f"{net}_{label}")
    return probe.add(body, *probe_lines(label, drivers, nets))


def broken_amplifier(cells, cell, label, outputs, miller_nets):
    """A copy of an amplifier cell, named cell_label, broken twice at each output.

    Probe out_label has the output stage and its Miller branches (the devices that end on miller_nets) on
    the amplifier side, and everything else on the output net (feedback network, common-mode sense, the
    pin and what it drives) on the load side. Probe stage_label lies behind the output stage alone, with
    the Miller branches on its load side."""
    body = probe.rename(probe.subckt(cells, cell), cell, f"{cell}_{label}")
    for net in outputs:
        body = cut_output(body, net, f"{net}_amp", miller_nets)
        body = cut_output(body, f"{net}_amp", f"{net}_stage")
    return probe.add(body, *probe_lines(f"out{label}", [f"{net}_amp" for net in outputs], outputs),
                     *probe_lines(f"stage{label}", [f"{net}_stage" for net in outputs],
                                  [f"{net}_amp" for net in outputs]))


def broken_fbamp(cells, label):
    return broken_amplifier(cells, "fbamp", label, ["gate"], ("zp", "zn"))


def broken_ota(cells, label):
    return broken_amplifier(cells, "ota", label, ["outp", "outn"], ("z1", "z2"))


def loop_gain(session, label, prefix, nodes, differential):
    """Unity-gain frequency and phase margin of one probe set (arguments as for loop_transfer)."""
    return phase_margin(*loop_transfer(session, label, prefix, nodes, differential))


def loop_transfer(session, label, prefix, nodes, differential):
    """Frequencies and loop gain of one probe set.

    prefix is the instance path of the level that holds the probe (xdut or xdut.xota1), and nodes the load
    nets as the top level names them (xdut.o1p, or outp for a port of xdut)."""
    phase = 180 if differential else 0
    drive_probe(session, label, prefix, len(nodes), 1, 0, phase)
    runs = []
    for drive in ("voltage", "current"):
        if drive == "current":
            drive_probe(session, label, prefix, len(nodes), 0, 1, phase)
        session.command(f"ac {SWEEP}")
        vectors = [f"v({net})" for net in nodes]
        vectors += [f"i(v.{prefix}.vtian_{label}_{index})" for index in range(len(nodes))]
        data = session.table(f"{label}_{'dm' if differential else 'cm'}_{drive}", *vectors)
        columns = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(len(vectors))]
        half = len(nodes)
        if half == 1:
            voltage, current = columns[0], columns[1]
        elif differential:
            voltage, current = (columns[0] - columns[1]) / 2, (columns[2] - columns[3]) / 2
        else:
            voltage, current = (columns[0] + columns[1]) / 2, (columns[2] + columns[3]) / 2
        runs += [voltage, current]
        freq = data[:, 0]
    drive_probe(session, label, prefix, len(nodes), 0, 0, phase)
    return freq, tian_loop_gain(*runs)


def drive_probe(session, label, prefix, count, voltage, current, phase):
    """Set the ac drive of one probe set in place, and its parameters for any later reset.

    A reset would parse the deck and expand the kit's subcircuits again, which costs as much as the
    operating point that every ac run computes anyway."""
    lines = [f"alterparam vinj_{label}={voltage}", f"alterparam iinj_{label}={current}",
             f"alterparam phase_{label}={phase}"]
    for index in range(count):
        angle = 0 if index == 0 else phase
        for source, magnitude in ((f"v.{prefix}.vtian_{label}_{index}", voltage),
                                  (f"i.{prefix}.itian_{label}_{index}", current)):
            lines += [f"alter {source} acmag={magnitude}", f"alter {source} acphase={angle}"]
    session.command(*lines)


def probe_params(labels):
    return ".param " + " ".join(f"vinj_{label}=0 iinj_{label}=0 phase_{label}=0" for label in labels)
