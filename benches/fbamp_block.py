"""fbamp_block: loop gain of one feedback amplifier driving the gates of a 10 kOhm bank side, with the bank's
sense tap as its input, at both ends of vctl and mid-control."""

import sys

from kurbiq import fixture, loops
from kurbiq.measure import MeasureError, worst
from kurbiq.ngspice import Session, SimulationError, signoff_environment
from kurbiq.probe import ProbeError

SETTINGS = {"low": fixture.VCTL_RANGE[0], "mid": fixture.VCTL_MID, "high": fixture.VCTL_RANGE[1]}

BENCH = f"""
.param vctl_set={fixture.VCTL_MID} vcm={fixture.INPUT_CM}
vsupply vdd 0 {{vdd}}
venable en 0 {{vdd}}

* 10 kOhm branch selected
vsel0 rsel0 0 0
vsel1 rsel1 0 0
vsel2 rsel2 0 {{vdd}}
vsel3 rsel3 0 0

* control through the chip's 10 kOhm, bias sinks of the bias block's size
vcontrol vctl_source 0 {{vctl_set}}
rcontrol vctl_source vctl 10k
isinkp ibp 0 5u
isinkn ibn 0 5u

* driving ends through 10 Ohm, as from an OTA output, virtual grounds held
vdrive drive 0 {{vcm}}
rdrivep drive ap 10
rdriven drive an 10
vgroundp bp 0 {{vcm}}
vgroundn bn 0 {{vcm}}

xbank ap an bp bn gp gn sp sn rsel0 rsel1 rsel2 rsel3 0 rbank
xfbp sp vctl gp ibp en vdd 0 fbamp_dut
xfbn sn vctl gn ibn en vdd 0 fbamp
"""


def main():
    header, netlist, folder = signoff_environment()
    try:
        amplifier = loops.broken_fbamp(netlist.read_text(), "dut")
    except ProbeError as error:
        print(f"fbamp_block failed: {error}", file=sys.stderr)
        return 1
    deck = (f"* kurbiq fbamp block loop bench\n.include {header}\n.include {netlist}\n{amplifier}\n"
            f"{loops.probe_params(['outdut', 'stagedut'])}\n{BENCH}\n.end\n")
    session = Session(deck, folder)
    figures = {}
    try:
        figures["op_iterations"] = session.start()
        for label, vctl in SETTINGS.items():
            session.alter(vctl_set=vctl)
            session.command("op")
            gate, = session.values("v(gp)")
            figures[f"gate_{label}_v"] = gate
            ugf, margin = loops.loop_gain(session, "outdut", "xfbp", ["gp"], False)
            figures[f"ugf_{label}_mhz"] = ugf / 1e6
            figures[f"pm_{label}_deg"] = margin
            ugf, margin = loops.loop_gain(session, "stagedut", "xfbp", ["xfbp.gate_amp"], False)
            figures[f"stage_ugf_{label}_mhz"] = ugf / 1e6
            figures[f"stage_pm_{label}_deg"] = margin
        figures["pm_deg"] = worst([figures[f"pm_{label}_deg"] for label in SETTINGS])
    except (SimulationError, MeasureError) as error:
        print(f"fbamp_block failed: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
