"""tune: trim to 1.00 MHz at rc = 2, then the control span of every coarse code."""

import os
import sys

from kurbiq import fixture, trim
from kurbiq.ngspice import Session, SimulationError, signoff_environment
from kurbiq.measure import MeasureError, worst

DRIFT_TEMPERATURES = (-20, 85)


def main():
    header, netlist, folder = signoff_environment()
    session = Session(fixture.biquad_deck("kurbiq tune bench", header, netlist), folder)
    try:
        iterations = session.start(fixture.LOOSE_NODES)
        code, vctl, cutoff, q = trim.trim(trim.measurer(session))
        figures = {"op_iterations": iterations, "code": code, "vctl_v": vctl, "fc_mhz": cutoff / 1e6,
                   "fc_err_pct": 100 * abs(cutoff / fixture.TARGET_HZ - 1),
                   "q": q, "q_err_pct": 100 * abs(q / fixture.Q_TARGET - 1)}
        fixture.move(session, code=code, vctl=vctl)
        figures.update(trim.operating_point(session))
        session.ac("trimmed", "v(outp,outn)")

        # input common mode at both ends of its tolerance, without a new trim
        errors = []
        for label, common_mode in zip(("low", "high"), fixture.INPUT_CM_ENDS):
            fixture.move(session, vicm=common_mode)
            shifted, shifted_q = trim.response(session, code, vctl)
            figures[f"fc_cm_{label}_mhz"] = shifted / 1e6
            figures[f"q_cm_{label}"] = shifted_q
            errors.append(100 * abs(shifted / fixture.TARGET_HZ - 1))
        figures["fc_err_cm_pct"] = worst(errors, lowest=False)
        fixture.move(session, vicm=fixture.INPUT_CM)

        found = trim.cutoffs(trim.measurer(session))
        spans = trim.spans(found)
        figures["span_min_pct"] = min(spans.values())
        figures["span_min_code"] = min(spans, key=spans.get)
        figures["cover_above_pct"], figures["cover_below_pct"] = trim.coverage(found)

        # coarse steps at the trimmed vctl
        stepped = trim.steps({step_code: trim.response(session, step_code, vctl)[0] for step_code in fixture.CODES})
        figures["step_max_pct"] = max(stepped.values())
        figures["step_max_code"] = max(stepped, key=stepped.get)

        # a trim made once at test, then moved in temperature
        if os.environ.get("SIGNOFF_CORNER") == "tt":
            for temperature in DRIFT_TEMPERATURES:
                session.command(f"option temp={temperature:g}")
                drifted, _ = trim.response(session, code, vctl)
                label = f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"
                figures[f"fc_{label}c_mhz"] = drifted / 1e6
                figures[f"fc_drift_{label}c_pct"] = 100 * (drifted / cutoff - 1)
            session.command(f"option temp={os.environ['SIGNOFF_TEMP']}")
    except (SimulationError, MeasureError, trim.TrimError) as error:
        print(f"tune failed: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
    trim.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
