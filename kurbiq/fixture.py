"""Decks of biquad for the command benches, on the bench parts that the plain decks share."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the search's starting point
TARGET_HZ = 1.0e6
Q_TARGET = 1 / 2**0.5
VCTL_RANGE = (0.10, 0.50)
VCTL_MID = 0.17
INPUT_CM = 0.40
INPUT_CM_TOLERANCE = 0.005
INPUT_CM_ENDS = (INPUT_CM - INPUT_CM_TOLERANCE, INPUT_CM + INPUT_CM_TOLERANCE)
BANDWIDTH_CODE = 2
CODES = range(16)

TONE_HZ = 200e3

# Nodes left out of a session's start: the code pins and decoder, which a code change moves far, and
# everything inside the banks. The rest of the circuit sets them within a few iterations, and every held
# node costs each held iteration a search of its matrix row.
LOOSE_NODES = re.compile(r"(^|\.)x(r\w+|c\d\w*|dec\d)\.|(^|\.)(cc\d|rc\d|rsel\d)(_s)?$")

# klu holds the start's nodesets about three times faster than Sparse, but only on nodes that have a
# diagonal entry, which the configuration's rshunt gives every node; .noise needs Sparse
SOLVER = ".options klu"
NOISE_SOLVER = "option sparse"

# The top plates of switched-off capacitor sections are held only by leakage and rshunt, and at -20 C
# their Newton steps never fall below the default 1 uV of vntol, so after a code change an operating
# point started from the nodesets needed ngspice's pseudo-transient. 10 uV lets it converge.
SEARCH_TOLERANCE = ".options vntol=1e-5"

PARAMETERS = (".param code=7 rc_code={bandwidth} vctl_set={vctl} vicm={vicm} vin_ac=1 vin_tone=0 "
              "f_tone={tone:g} vin_step=0 t_step=0.2u")


def biquad_deck(title, header, netlist, biquad=None, extra="", **start):
    """A deck of biquad with its enables tied high, at the fixture's starting parameters."""
    values = dict(bandwidth=BANDWIDTH_CODE, vctl=VCTL_MID, vicm=INPUT_CM, tone=TONE_HZ)
    values.update(start)
    biquad = biquad if biquad is not None else (ROOT / "spice" / "biquad.sp").read_text()
    benches = ROOT / "benches"
    return (f"* {title}\n.include {header}\n.include {netlist}\n{biquad}\n{PARAMETERS.format(**values)}\n{SOLVER}\n{SEARCH_TOLERANCE}\n"
            f".include {benches / 'supplies.sp'}\n.include {benches / 'common.sp'}\n.include {benches / 'biquad_input.sp'}\n{extra}\n.end\n")


def move(session, code=None, vctl=None, vicm=None, tone=None):
    """Set the biquad deck's code, control voltage, input common mode and tone amplitude.

    The sources are altered in place, since a reset would parse the deck and expand the kit's subcircuits
    again, which takes as long as the operating point. The parameters are altered too, so that a later
    reset keeps the setting."""
    parameters, lines = {}, []
    if code is not None:
        if not hasattr(session, "vdd"):
            session.vdd, = session.values("@vsupply[dc]")
        parameters["code"] = code
        lines += [f"alter vcc{bit} dc={session.vdd * ((code >> bit) & 1):.6g}" for bit in range(4)]
    if vctl is not None:
        parameters["vctl_set"] = vctl
        lines.append(f"alter vcontrol dc={vctl:.9g}")
    if vicm is not None or tone is not None:
        session.vicm = vicm if vicm is not None else getattr(session, "vicm", INPUT_CM)
        session.tone = tone if tone is not None else getattr(session, "tone", 0.0)
        parameters.update(vicm=session.vicm, vin_tone=session.tone)
        for source, sign in (("vinp", 1), ("vinn", -1)):
            lines += [f"alter {source} dc={session.vicm:.9g}",
                      f"alter @{source}[sin] = [ {session.vicm:.9g} {sign * session.tone / 2:.9g} {TONE_HZ:g} ]"]
    session.command(*[f"alterparam {name}={value:.9g}" for name, value in parameters.items()], *lines)
