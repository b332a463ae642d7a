"""The filter's two integrator OTAs, each behind a Tian probe at its output pins."""

from . import fixture, loops, probe

# instance, output nets in biquad, and the same nets seen from the top
AMPLIFIERS = {"1": ("xota1", ["o1p", "o1n"], ["xdut.o1p", "xdut.o1n"]),
              "2": ("xota2", ["outp", "outn"], ["outp", "outn"])}


def deck(title, header, netlist, broken=False):
    """biquad with a Tian probe at each OTA's output pins.

    With broken, each OTA is also swapped for a copy of its own broken inside its outputs (probes out and
    stage of loops.broken_amplifier)."""
    cells = netlist.read_text()
    biquad = (fixture.ROOT / "spice" / "biquad.sp").read_text()
    copies, labels = [], []
    for label, (instance, nets, _) in AMPLIFIERS.items():
        biquad = loops.probed_pins(biquad, "biquad", instance, f"pin{label}", nets)
        labels.append(f"pin{label}")
        if broken:
            copies.append(loops.broken_ota(cells, label))
            biquad = probe.swap_cell(biquad, instance, f"ota_{label}")
            labels += [f"out{label}", f"stage{label}"]
    extra = "\n".join(copies) + loops.probe_params(labels) + "\n"
    return fixture.biquad_deck(title, header, netlist, biquad, extra)


def pin_margin(session, label):
    """Unity-gain frequency and differential phase margin of one OTA at its pins, Cc and CM sense inside."""
    return loops.loop_gain(session, f"pin{label}", "xdut", AMPLIFIERS[label][2], True)
