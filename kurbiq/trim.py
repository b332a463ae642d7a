"""The 1 MHz trim: the coarse code nearest the target at mid control, then a search of vctl."""

import math

from . import fixture
from .measure import MeasureError, cutoff_and_q

ITERATIONS = 10
CODE_MOVES = 3
TOLERANCE = 2e-4
NOMINAL_CODE = 7
FIXED_UNITS = 24


class TrimError(RuntimeError):
    pass


def response(session, code, vctl, name="ac"):
    fixture.move(session, code=code, vctl=vctl)
    freq, transfer = session.ac(name, "v(outp,outn)")
    return cutoff_and_q(freq, transfer)


def measurer(session):
    """measure(code, vctl) -> (cutoff, q) on a running session."""
    return lambda code, vctl: response(session, code, vctl)


def nearest_code(measure, target, log=print):
    """The code whose mid-control cutoff is nearest the target, starting from the capacitor ratio.

    measure(code, vctl) returns (cutoff, q)."""
    mid = {NOMINAL_CODE: measure(NOMINAL_CODE, fixture.VCTL_MID)[0]}
    guess = round((FIXED_UNITS + NOMINAL_CODE) * mid[NOMINAL_CODE] / target - FIXED_UNITS)
    guess = min(max(guess, min(fixture.CODES)), max(fixture.CODES))
    for _ in range(CODE_MOVES + 1):
        if guess not in mid:
            mid[guess] = measure(guess, fixture.VCTL_MID)[0]
        # the cutoff falls as the code rises
        neighbour = guess + 1 if mid[guess] > target else guess - 1
        if neighbour not in fixture.CODES:
            break
        if neighbour not in mid:
            mid[neighbour] = measure(neighbour, fixture.VCTL_MID)[0]
        if abs(math.log(mid[neighbour] / target)) >= abs(math.log(mid[guess] / target)):
            break
        guess = neighbour
    log("mid-control cutoffs: " + " ".join(f"{c}:{mid[c] / 1e6:.4f}" for c in sorted(mid)))
    return guess


def trim(measure, target=fixture.TARGET_HZ, log=print):
    """(code, vctl, cutoff, q) with the cutoff nearest the target that vctl can reach.

    measure(code, vctl) returns (cutoff, q); the cutoff falls as vctl rises."""
    code = nearest_code(measure, target, log)
    low, high = fixture.VCTL_RANGE
    for _ in range(CODE_MOVES + 1):
        fast, slow = measure(code, low), measure(code, high)
        if fast[0] < slow[0]:
            raise TrimError(f"code {code}: the cutoff rises with vctl")
        if fast[0] < target and code > min(fixture.CODES):
            code -= 1
        elif slow[0] > target and code < max(fixture.CODES):
            code += 1
        else:
            break
    else:
        raise TrimError(f"no code brackets {target:g} Hz within {CODE_MOVES} moves")
    if not slow[0] <= target <= fast[0]:
        return (code, low, *fast) if fast[0] < target else (code, high, *slow)

    # regula falsi on log cutoff, Illinois variant
    tried = {low: fast, high: slow}
    a, fa = low, math.log(fast[0] / target)
    b, fb = high, math.log(slow[0] / target)
    side = 0
    for _ in range(ITERATIONS):
        c = (a * fb - b * fa) / (fb - fa)
        tried[c] = measure(code, c)
        fc = math.log(tried[c][0] / target)
        if abs(fc) < TOLERANCE:
            break
        if (fc > 0) == (fb > 0):
            b, fb = c, fc
            if side == -1:
                fa /= 2
            side = -1
        else:
            a, fa = c, fc
            if side == 1:
                fb /= 2
            side = 1
    vctl = min(tried, key=lambda v: abs(math.log(tried[v][0] / target)))
    return (code, vctl, *tried[vctl])


def cutoffs(measure):
    """(fc at the low end of vctl, fc at the high end) for every coarse code."""
    low, high = fixture.VCTL_RANGE
    return {code: (measure(code, low)[0], measure(code, high)[0]) for code in fixture.CODES}


def spans(found):
    """(fc_max - fc_min) / fc_max over the vctl range, for every coarse code, in percent."""
    result = {}
    for code, (fast, slow) in found.items():
        if fast <= slow:
            raise MeasureError(f"code {code}: the cutoff does not fall as vctl rises ({fast:g} to {slow:g} Hz)")
        result[code] = 100 * (fast - slow) / fast
    return result


def steps(found):
    """fc(k) / fc(k + 1) - 1 in percent for each code k but the last, from the cutoffs at one vctl.

    The cutoff must fall as the code rises; a bank that steps backwards has no step figure."""
    codes = sorted(found)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise MeasureError(f"the codes {codes} are not a run from 0")
    result = {}
    for code in codes[:-1]:
        fast, slow = found[code], found[code + 1]
        if not (math.isfinite(fast) and math.isfinite(slow)) or slow <= 0:
            raise MeasureError(f"code {code}: no usable cutoff ({fast:g}, {slow:g} Hz)")
        if slow >= fast:
            raise MeasureError(f"the cutoff does not fall from code {code} to {code + 1} ({fast:g} to {slow:g} Hz)")
        result[code] = 100 * (fast / slow - 1)
    return result


def coverage(found, target=fixture.TARGET_HZ):
    """How far the fastest setting lies above the target and the slowest below it, in percent.

    The fastest setting is the lowest code at the low end of vctl, the slowest the highest code at the
    high end; a negative figure means that the target is out of reach on that side."""
    fastest = found[min(found)][0]
    slowest = found[max(found)][1]
    return 100 * (fastest / target - 1), 100 * (1 - slowest / target)


def operating_point(session):
    """Control pin, the two integrators' virtual-ground common modes and the output common mode."""
    session.command("op")
    vctl, vg1p, vg1m, vg2p, vg2m, outp, outn = session.values(
        "v(vctl)", "v(xdut.vg1p)", "v(xdut.vg1m)", "v(xdut.vg2p)", "v(xdut.vg2m)", "v(outp)", "v(outn)")
    return {"vctl_pin_v": vctl, "vg_cm_diff_mv": 1e3 * ((vg1p + vg1m) - (vg2p + vg2m)) / 2,
            "out_cm_v": (outp + outn) / 2}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
