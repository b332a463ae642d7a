"""startup: every bias current and both OTA common modes after a supply ramp and after sleep."""

import sys

import numpy as np

from kurbiq import fixture, probe
from kurbiq.measure import MeasureError, settling_time, worst
from kurbiq.ngspice import Session, SimulationError, signoff_environment

CURRENTS = ["iota1", "iota2"] + [f"ifb{k}" for k in range(1, 9)]
OUTPUTS = {"ota1": ("xdut.o1p", "xdut.o1n"), "ota2": ("outp", "outn")}
RAMP_END, SLEEP, BIAS_ON, AMP_ON, STOP = 1e-6, 6e-6, 10e-6, 11e-6, 17e-6

STIMULUS = f"""
.param code=7 rc_code={fixture.BANDWIDTH_CODE} vctl_set={fixture.VCTL_MID} vicm={fixture.INPUT_CM}

* supply ramp with the enables riding it, then sleep, then the sequencer's order
vsupply vdd 0 pwl(0 0 {RAMP_END} {{vdd}})
vreference vdd_ref 0 pwl(0 0 {RAMP_END} {{vdd}})
ireference bref 0 10u
creference bref vdd_ref 1p
xmref bref bref vdd_ref vdd_ref sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfeed ibias bref vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vbias bias_en_s 0 pwl(0 0 {RAMP_END} {{vdd}} {SLEEP} {{vdd}} {SLEEP + 1e-9} 0 {BIAS_ON} 0 {BIAS_ON + 1e-9} {{vdd}})
vamp amp_en_s 0 pwl(0 0 {RAMP_END} {{vdd}} {SLEEP} {{vdd}} {SLEEP + 1e-9} 0 {AMP_ON} 0 {AMP_ON + 1e-9} {{vdd}})
rbias bias_en_s bias_en 1k
ramp amp_en_s amp_en 1k

vinp inp_s 0 {{vicm}}
vinn inn_s 0 {{vicm}}
rinp inp_s inp 100
rinn inn_s inn 100
xdut inp inn outp outn vctl cc0 cc1 cc2 cc3 rc0 rc1 ibias bias_en amp_en vdd 0 biquad
"""


def main():
    header, netlist, folder = signoff_environment()
    biquad = probe.subckt((fixture.ROOT / "spice" / "biquad.sp").read_text(), "biquad")
    meters = []
    for net in CURRENTS:
        biquad = probe.cut(biquad, "xbias", net, f"{net}_sink")
        meters.append(f"vmeter_{net} {net} {net}_sink 0")
    biquad = probe.add(biquad, *meters)
    deck = (f"* kurbiq start-up bench\n.include {header}\n.include {netlist}\n{biquad}\n{STIMULUS}\n{fixture.SOLVER}\n"
            f".include {fixture.ROOT / 'benches' / 'common.sp'}\n.end\n")
    session = Session(deck, folder)
    try:
        session.command(f"tran 5n {STOP:.6g} 0 5n")
        iterations = session.iterations()
        vectors = [f"i(v.xdut.vmeter_{net})" for net in CURRENTS]
        for name, (p, n) in OUTPUTS.items():
            session.command(f"let cm_{name} = (v({p})+v({n}))/2-v(xdut.vcm)")
            vectors.append(f"cm_{name}")
        data = session.table("startup", *vectors)
        time = data[:, 0]
        columns = [data[:, 2 * k + 1] for k in range(len(vectors))]
        figures = {"op_iterations": iterations}
        for label, start, stop in (("ramp", 0.0, SLEEP), ("sleep", BIAS_ON, STOP)):
            window = (time >= start - 10e-9) & (time < stop)
            times = [settling_time(time[window], current[window], start, fraction=0.05)[0]
                     for current in columns[:len(CURRENTS)]]
            figures[f"bias_{label}_us"] = 1e6 * worst(times, lowest=False)
            amp_start = start if label == "ramp" else AMP_ON
            cm = [settling_time(time[window], error[window], amp_start, band=0.010, final=0.0)[0]
                  for error in columns[len(CURRENTS):]]
            figures[f"cm_{label}_us"] = 1e6 * worst(cm, lowest=False)
        settled = (time >= STOP - 1e-6)
        for net, current in zip(CURRENTS, columns):
            figures[f"{net}_ua"] = 1e6 * float(np.mean(current[settled]))
        figures["bias_us"] = worst([figures["bias_ramp_us"], figures["bias_sleep_us"]], lowest=False)
        figures["cm_us"] = worst([figures["cm_ramp_us"], figures["cm_sleep_us"]], lowest=False)
    except (SimulationError, MeasureError, probe.ProbeError) as error:
        print(f"startup failed: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
