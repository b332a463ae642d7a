"""hd3: trim to 1.00 MHz, then HD3 at 200 kHz and 600 mVpp differential output at both ends of vctl and
at the trimmed setting, reporting the worst."""

import sys

from kurbiq import fixture, trim
from kurbiq.measure import MeasureError, gain_db_at, hd3_dbc, tone_amplitudes, worst
from kurbiq.ngspice import Session, SimulationError, signoff_environment

OUTPUT_PEAK = 0.300
# half a period of settling is eleven time constants of the filter's poles; on the saved records of a
# schematic run at every corner it moved the worst HD3 (ss_cold) by 0.05 dB against a whole period
PERIODS = 1.5
MEASURED_PERIODS = 1


def distortion(session, code, vctl, drive):
    """HD3 and the output fundamental's amplitude with a differential tone of this peak at the input."""
    fixture.move(session, code=code, vctl=vctl, tone=drive)
    session.command("save outp outn", f"tran 4n {PERIODS / fixture.TONE_HZ:.6g} 0 4n")
    data = session.table("tran", "v(outp,outn)")
    time, signal = data[:, 0], data[:, 1]
    fundamental = tone_amplitudes(time, signal, fixture.TONE_HZ, 3, MEASURED_PERIODS)[0]
    return hd3_dbc(time, signal, fixture.TONE_HZ, MEASURED_PERIODS), fundamental


def main():
    header, netlist, folder = signoff_environment()
    session = Session(fixture.biquad_deck("kurbiq hd3 bench", header, netlist), folder)
    try:
        iterations = session.start(fixture.LOOSE_NODES)
        code, vctl, cutoff, q = trim.trim(trim.measurer(session))
        fixture.move(session, code=code, vctl=vctl)
        figures = {"op_iterations": iterations, "code": code, "vctl_v": vctl, "fc_mhz": cutoff / 1e6}
        figures.update(trim.operating_point(session))
        # the drive is set at the trimmed setting from the small-signal gain at the tone; the gain at 200 kHz
        # moves by about 0.1% over the vctl range and less over the common-mode tolerance, so one run each
        # at that drive does
        freq, transfer = session.ac("gain", "v(outp,outn)")
        figures["gain_tone_db"] = gain_db_at(freq, transfer, fixture.TONE_HZ)
        drive = OUTPUT_PEAK / 10 ** (figures["gain_tone_db"] / 20)
        figures["hd3_tuned_dbc"], amplitude = distortion(session, code, vctl, drive)
        figures["out_tuned_mvpp"] = 2e3 * amplitude
        low, high = fixture.VCTL_RANGE
        for label, setting in (("low", low), ("high", high)):
            figures[f"hd3_{label}_dbc"], amplitude = distortion(session, code, setting, drive)
            figures[f"out_{label}_mvpp"] = 2e3 * amplitude
        figures["hd3_dbc"] = worst([figures["hd3_low_dbc"], figures["hd3_tuned_dbc"], figures["hd3_high_dbc"]],
                                   lowest=False)

        for label, common_mode in zip(("cm_low", "cm_high"), fixture.INPUT_CM_ENDS):
            fixture.move(session, vicm=common_mode)
            figures[f"hd3_{label}_dbc"], amplitude = distortion(session, code, vctl, drive)
            figures[f"out_{label}_mvpp"] = 2e3 * amplitude
        figures["hd3_cm_dbc"] = worst([figures["hd3_cm_low_dbc"], figures["hd3_cm_high_dbc"]], lowest=False)
    except (SimulationError, MeasureError, trim.TrimError) as error:
        print(f"hd3 failed: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
    trim.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
