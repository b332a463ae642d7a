"""noise: trim to 1.00 MHz, then input-referred noise from 10 kHz to 1 MHz by .noise."""

import sys

from kurbiq import fixture, trim
from kurbiq.ngspice import Session, SimulationError, signoff_environment
from kurbiq.measure import MeasureError


def main():
    header, netlist, folder = signoff_environment()
    session = Session(fixture.biquad_deck("kurbiq noise bench", header, netlist), folder)
    try:
        iterations = session.start(fixture.LOOSE_NODES)
        code, vctl, cutoff, q = trim.trim(trim.measurer(session))
        fixture.move(session, code=code, vctl=vctl)
        figures = {"op_iterations": iterations, "code": code, "vctl_v": vctl, "fc_mhz": cutoff / 1e6}
        figures.update(trim.operating_point(session))
        session.command(fixture.NOISE_SOLVER, "noise v(outp,outn) vinp dec 40 10k 1meg 1")
        total, = session.values("inoise_total")
        figures["vn_in_uv"] = 1e6 * total
        # the spectrum is the plot before the integrated one, whose number depends on the runs before it
        session.command("setplot previous")
        session.table("noise_density", "inoise_spectrum")
    except (SimulationError, MeasureError, trim.TrimError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
    trim.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
