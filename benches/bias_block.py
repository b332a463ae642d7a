"""bias_block: start-up of the bias block alone, every output current into its consumer's input diode, after a
supply ramp with the enable high and after sleep."""

import sys

import numpy as np

from kurbiq import fixture
from kurbiq.measure import MeasureError, settling_time, worst
from kurbiq.ngspice import Session, SimulationError, signoff_environment

RAMP_END, SLEEP, BIAS_ON, STOP = 1e-6, 5e-6, 7e-6, 12e-6
FRACTION = 0.05

# consumer diodes as drawn in the ota and fbamp schematics, and the current each must reach at least
OTA_DIODE = "w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u"
FBAMP_DIODE = "w=15u l=1u ng=5 ad=3.3p as=3.3p pd=20.2u ps=20.2u"
OUTPUTS = {"iota1": OTA_DIODE, "iota2": OTA_DIODE, **{f"ifb{k}": FBAMP_DIODE for k in range(1, 9)}}
LEAST = {"iota1": 10e-6, "iota2": 10e-6, **{f"ifb{k}": 2.5e-6 for k in range(1, 9)}}

STIMULUS = f"""
* supply ramp with the enable riding it, then sleep and a wake
vsupply vdd 0 pwl(0 0 {RAMP_END} {{vdd}})
vreference vdd_ref 0 pwl(0 0 {RAMP_END} {{vdd}})
ireference bref 0 10u
creference bref vdd_ref 1p
xmref bref bref vdd_ref vdd_ref sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfeed ibias bref vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
venable en_s 0 pwl(0 0 {RAMP_END} {{vdd}} {SLEEP} {{vdd}} {SLEEP + 1e-9} 0 {BIAS_ON} 0 {BIAS_ON + 1e-9} {{vdd}})
renable en_s en 1k

* filter inputs at their common mode, control through the chip's 10 kOhm
vinp inp_s 0 {fixture.INPUT_CM}
vinn inn_s 0 {fixture.INPUT_CM}
rinp inp_s inp 100
rinn inn_s inn 100
vcontrol vctl_s 0 {fixture.VCTL_MID}
rcontrol vctl_s vctl 10k

* vcm drives the two ota common-mode pair gates, vctlb the eight fbamp RfA with their lead capacitors
xcm1 vdd vcm vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
xcm2 vdd vcm vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
vminus minus 0 {fixture.INPUT_CM}
""" + "".join(f"rfa{k} vctlb minus 250k\ncfa{k} vctlb minus 338f\n" for k in range(1, 9)) + """
* each output into its consumer's diode, on a meter of its own
""" + "".join(f"vmeter_{net} vdd supply_{net} 0\nxload_{net} {net} {net} supply_{net} supply_{net} sg13_lv_pmos {size}\n"
              for net, size in OUTPUTS.items()) + f"""
xdut ibias en inp inn vctl vcm vctlb {' '.join(OUTPUTS)} vdd 0 bias
"""


def startup_time(time, currents, start, stop, least):
    """Time from start until every current stays within 5% of its value at the end of the window.

    Each window ends just before stop, and the value there must reach its least, because a
    constant-gm core can also rest with no current, where every output is trivially settled."""
    time = np.asarray(time, dtype=float)
    window = (time >= start - 10e-9) & (time < stop)
    times, finals = [], []
    for current, floor in zip(currents, least, strict=True):
        settled, final = settling_time(time[window], np.asarray(current, dtype=float)[window], start,
                                       fraction=FRACTION)
        if final < floor:
            raise MeasureError(f"an output settled at {final * 1e6:.3g} uA, below {floor * 1e6:.3g} uA: "
                               f"the core did not start")
        times.append(settled)
        finals.append(final)
    return worst(times, lowest=False), finals


def main():
    header, netlist, folder = signoff_environment()
    deck = f"* kurbiq bias block start-up bench\n.include {header}\n.include {netlist}\n{STIMULUS}\n.end\n"
    session = Session(deck, folder)
    figures = {}
    try:
        session.command(f"tran 5n {STOP:.6g} 0 5n")
        data = session.table("bias_block", *[f"i(vmeter_{net})" for net in OUTPUTS])
        time = data[:, 0]
        currents = [data[:, 2 * k + 1] for k in range(len(OUTPUTS))]
        least = [LEAST[net] for net in OUTPUTS]
        ramp, _ = startup_time(time, currents, 0.0, SLEEP, least)
        wake, finals = startup_time(time, currents, BIAS_ON, STOP, least)
        asleep = (time > SLEEP + 1e-6) & (time < BIAS_ON)
        figures["startup_ramp_us"] = 1e6 * ramp
        figures["startup_sleep_us"] = 1e6 * wake
        figures["startup_us"] = worst([figures["startup_ramp_us"], figures["startup_sleep_us"]], lowest=False)
        for net, final in zip(OUTPUTS, finals):
            figures[f"{net}_ua"] = 1e6 * final
        figures["outputs_asleep_na"] = 1e9 * float(sum(np.max(np.abs(current[asleep])) for current in currents))
    except (SimulationError, MeasureError) as error:
        print(f"bias_block failed: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
