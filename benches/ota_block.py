"""ota_block: the filter trimmed to 1.00 MHz, then the differential loop gain of each OTA at its output pins."""

import sys

from kurbiq import fixture, otaprobe, trim
from kurbiq.measure import MeasureError, worst
from kurbiq.ngspice import Session, SimulationError, signoff_environment
from kurbiq.probe import ProbeError


def main():
    header, netlist, folder = signoff_environment()
    try:
        deck = otaprobe.deck("kurbiq ota block bench", header, netlist)
    except ProbeError as error:
        print(f"ota_block failed: {error}", file=sys.stderr)
        return 1
    session = Session(deck, folder)
    figures = {}
    try:
        figures["op_iterations"] = session.start(fixture.LOOSE_NODES)
        code, vctl, cutoff, q = trim.trim(trim.measurer(session))
        figures.update(code=code, vctl_v=vctl, fc_mhz=cutoff / 1e6, q=q)

        # loop gains at the trimmed setting
        fixture.move(session, code=code, vctl=vctl)
        for label in otaprobe.AMPLIFIERS:
            ugf, margin = otaprobe.pin_margin(session, label)
            figures[f"ota{label}_ugf_mhz"] = ugf / 1e6
            figures[f"ota{label}_pm_deg"] = margin
        figures["pm_deg"] = worst([figures[f"ota{label}_pm_deg"] for label in otaprobe.AMPLIFIERS])
    except (SimulationError, MeasureError, trim.TrimError) as error:
        print(f"ota_block failed: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
    trim.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
