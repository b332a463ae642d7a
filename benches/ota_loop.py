"""ota_loop: differential and common-mode loop gain of both OTAs in the filter, every fbamp in place, and a
small step that shows whether their outputs ring."""

import sys

import numpy as np

from kurbiq import fixture, loops, otaprobe, probe
from kurbiq.measure import MeasureError, phase_margin, ring_peaks, worst
from kurbiq.ngspice import Session, SimulationError, signoff_environment

AMPLIFIERS = otaprobe.AMPLIFIERS
STEP_V, STEP_AT, STEP_WINDOW, HYSTERESIS_V = 0.02, 0.2e-6, 0.3e-6, 0.2e-3


def main():
    header, netlist, folder = signoff_environment()
    try:
        deck = otaprobe.deck("kurbiq ota loop bench", header, netlist, broken=True)
    except probe.ProbeError as error:
        print(f"ota_loop failed: {error}", file=sys.stderr)
        return 1
    session = Session(deck, folder)
    figures = {}
    try:
        figures["op_iterations"] = session.start(fixture.LOOSE_NODES)
        for label, (instance, nets, _) in AMPLIFIERS.items():
            prefix = f"xdut.{instance}"
            inner = [f"xdut.{net}_pin{label}" for net in nets]

            # differential: at the pins, Cc and the CM sense with the amplifier
            ugf, margin = otaprobe.pin_margin(session, label)
            figures[f"ota{label}_dm_ugf_mhz"] = ugf / 1e6
            figures[f"ota{label}_dm_pm_deg"] = margin

            # common mode: the CM sense must sit on the load side, or the break misses the CM loop
            ugf, margin = loops.loop_gain(session, f"out{label}", prefix, inner, False)
            figures[f"ota{label}_cm_ugf_mhz"] = ugf / 1e6
            figures[f"ota{label}_cm_pm_deg"] = margin
            ugf, margin = loops.loop_gain(session, f"out{label}", prefix, inner, True)
            figures[f"ota{label}_dm_sense_load_pm_deg"] = margin

            # output-stage return ratio, Cc on the load side; a common-mode one may stay below unity,
            # and then only its peak is printed
            stage = [f"{prefix}.{net}_amp" for net in ("outp", "outn")]
            for mode, differential in (("dm", True), ("cm", False)):
                freq, gain = loops.loop_transfer(session, f"stage{label}", prefix, stage, differential)
                figures[f"ota{label}_{mode}_stage_peak_db"] = 20 * np.log10(np.abs(gain).max())
                if np.abs(gain).max() > 1:
                    ugf, margin = phase_margin(freq, gain)
                    figures[f"ota{label}_{mode}_stage_ugf_mhz"] = ugf / 1e6
                    figures[f"ota{label}_{mode}_stage_pm_deg"] = margin
        for mode in ("dm", "cm"):
            figures[f"{mode}_pm_deg"] = worst([figures[f"ota{label}_{mode}_pm_deg"] for label in AMPLIFIERS])

        # small step on one input
        session.alter(vin_ac=0, vin_step=STEP_V, t_step=STEP_AT)
        outputs = [net for _, _, nodes in AMPLIFIERS.values() for net in nodes]
        session.command("save " + " ".join(outputs), f"tran 0.5n {STEP_AT + 2 * STEP_WINDOW:.6g} 0 0.5n")
        data = session.table("step", *[f"v({net})" for net in outputs])
        time = data[:, 0]
        for k, label in enumerate(AMPLIFIERS):
            plus, minus = data[:, 4 * k + 1], data[:, 4 * k + 3]
            for mode, signal in (("dm", plus - minus), ("cm", (plus + minus) / 2)):
                figures[f"ota{label}_{mode}_ring_peaks"] = ring_peaks(time, signal, STEP_AT,
                                                                      STEP_AT + STEP_WINDOW, HYSTERESIS_V)
                after = (time >= STEP_AT) & (time <= STEP_AT + STEP_WINDOW)
                figures[f"ota{label}_{mode}_step_swing_mv"] = 1e3 * float(np.ptp(signal[after]))
    except (SimulationError, MeasureError, probe.ProbeError) as error:
        print(f"ota_loop failed: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
