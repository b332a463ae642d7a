"""Decks of biquad for the command benches, on the bench parts that the plain decks share."""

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

PARAMETERS = ".param code=7 rc_code={bandwidth} vctl_set={vctl} vicm={vicm} vin_ac=1 vin_tone=0 f_tone=200k vin_step=0 t_step=0.2u"


def biquad_deck(title, header, netlist, biquad=None, extra="", **start):
    """A deck of biquad with its enables tied high, at the fixture's starting parameters."""
    values = dict(bandwidth=BANDWIDTH_CODE, vctl=VCTL_MID, vicm=INPUT_CM)
    values.update(start)
    biquad = biquad if biquad is not None else (ROOT / "spice" / "biquad.sp").read_text()
    benches = ROOT / "benches"
    return (f"* {title}\n.include {header}\n.include {netlist}\n{biquad}\n{PARAMETERS.format(**values)}\n"
            f".include {benches / 'supplies.sp'}\n.include {benches / 'common.sp'}\n.include {benches / 'biquad_input.sp'}\n{extra}\n.end\n")
