"""fbamp_loop: loop gain of each of the eight feedback amplifiers driving its gates, in the filter."""

import sys

from kurbiq import fixture, loops, probe
from kurbiq.measure import MeasureError, worst
from kurbiq.ngspice import Session, SimulationError, signoff_environment

AMPLIFIERS = {"rinp": "xfrinp", "rinn": "xfrinn", "rqp": "xfrqp", "rqn": "xfrqn",
              "r2p": "xfr2p", "r2n": "xfr2n", "r3p": "xfr3p", "r3n": "xfr3n"}

def main():
    header, netlist, folder = signoff_environment()
    cells = netlist.read_text()
    biquad = (fixture.ROOT / "spice" / "biquad.sp").read_text()
    copies = []
    for label, instance in AMPLIFIERS.items():
        copies.append(loops.broken_fbamp(cells, label))
        biquad = probe.swap_cell(biquad, instance, f"fbamp_{label}")
    labels = [f"{kind}{label}" for label in AMPLIFIERS for kind in ("out", "stage")]
    extra = "\n".join(copies) + loops.probe_params(labels) + "\n"
    session = Session(fixture.biquad_deck("kurbiq fbamp loop bench", header, netlist, biquad, extra), folder)
    figures = {}
    try:
        figures["op_iterations"] = session.start(fixture.LOOSE_NODES)
        for label, instance in AMPLIFIERS.items():
            prefix = f"xdut.{instance}"
            ugf, margin = loops.loop_gain(session, f"out{label}", prefix, [f"xdut.g{label}"], False)
            figures[f"{label}_ugf_mhz"] = ugf / 1e6
            figures[f"{label}_pm_deg"] = margin
            ugf, margin = loops.loop_gain(session, f"stage{label}", prefix, [f"{prefix}.gate_amp"], False)
            figures[f"{label}_stage_ugf_mhz"] = ugf / 1e6
            figures[f"{label}_stage_pm_deg"] = margin
        figures["pm_deg"] = worst([figures[f"{label}_pm_deg"] for label in AMPLIFIERS])
    except (SimulationError, MeasureError, probe.ProbeError) as error:
        print(f"fbamp_loop failed: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
