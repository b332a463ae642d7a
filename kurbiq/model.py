"""The filter's model, built from block runs at one corner.

A tuned branch is Rs in series with Rp in parallel with Mt's channel, whose gate the fbamp drives from vctl.
Four such banks and two capacitor banks with their lead resistors form the Tow-Thomas network around two
OTAs of finite gain and bandwidth, solved as a half circuit at each frequency."""

import json
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares
from scipy.special import expit

from . import fixture, trim
from .measure import cutoff_and_q

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

NOISE_BAND = (10e3, 1e6)


class ModelError(ValueError):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def frequencies(start=10e3, stop=20e6, per_decade=40):
    """The transistor benches' grid, dec 40 from 10 kHz to 20 MHz."""
    count = int(round(per_decade * np.log10(stop / start))) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


def _finite(name, *arrays):
    for array in arrays:
        array = np.asarray(array)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise ModelError(f"{name}: the block result is empty or holds a value that is not finite")


@dataclass
class Channel:
    """Mt's conductance at zero drain-source voltage, EKV's interpolation from weak to strong inversion.

    g = 2 n beta Ut ln(1 + e^x) / (1 + e^-x) with x = (Vgs - Vt) / (2 n Ut), which is beta (Vgs - Vt) in
    strong inversion. Vt is taken at the branch's own source potential, so it holds the body effect."""

    beta: float
    threshold: float
    slope: float
    ut: float

    def conductance(self, vgs):
        x = (np.asarray(vgs, dtype=float) - self.threshold) / (2 * self.slope * self.ut)
        return 2 * self.slope * self.beta * self.ut * np.logaddexp(0, x) * expit(x)


@dataclass
class Branch:
    """R = Rs + Rp || 1/g; Rs holds the branch switch, Rp the linearising tap across it."""

    series: float
    parallel: float
    channel: Channel

    def resistance(self, vgs):
        return self.series + 1 / (1 / self.parallel + self.channel.conductance(vgs))


@dataclass
class GateDrive:
    """v(gate) = G v(sense) - (G - 1) v(vctl) with the sense tap at the common mode, as a line in the vctl
    pin, held inside the fbamp's output swing."""

    intercept: float
    slope: float
    lowest: float
    highest: float

    def gate(self, vctl):
        return np.clip(self.intercept + self.slope * np.asarray(vctl, dtype=float), self.lowest, self.highest)

    @property
    def gain(self):
        """G, assuming the vctl buffer's gain is one."""
        return 1 - self.slope


@dataclass
class Amplifier:
    """A(s) = A0 / ((1 + s/p1) (1 + s/p2)), with wt = A0 p1, and each input's capacitance in differential
    drive, which loads the virtual ground."""

    dc_gain: float
    unity: float
    second: float
    input_capacitance: float = 0.0

    def gain(self, s):
        first = self.unity / self.dc_gain
        return self.dc_gain / ((1 + s / first) * (1 + s / self.second))


@dataclass
class InputNoise:
    """en(f)^2 = en_white^2 (1 + f_corner / f), referred to the OTA's differential input."""

    white: float
    corner: float

    def density(self, freq):
        return self.white * np.sqrt(1 + self.corner / np.asarray(freq, dtype=float))


@dataclass
class Filter:
    branch: Branch
    drive: GateDrive
    capacitance: list
    lead: list
    ota1: Amplifier
    ota2: Amplifier
    noise1: InputNoise
    noise2: InputNoise
    common_mode: float
    celsius: float

    def resistance(self, vctl):
        return self.branch.resistance(self.drive.gate(vctl) - self.common_mode)

    def transfers(self, code, vctl, freq):
        """Half-circuit transfers to the output from the input, from a current into each virtual ground
        and from a voltage in series with each OTA's input, at each frequency.

        Unknowns vg1, o1, vg2, o2. R3 returns the other side's output, -o2, to vg1; C2 is two banks."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        conductance = 1 / self.resistance(vctl)
        c1, lead1 = self.capacitance[code], self.lead[code]
        c2, lead2 = 2 * c1, lead1 / 2
        y1 = 1 / (lead1 + 1 / (s * c1))
        y2 = 1 / (lead2 + 1 / (s * c2))
        a1, a2 = self.ota1.gain(s), self.ota2.gain(s)
        input1, input2 = s * self.ota1.input_capacitance, s * self.ota2.input_capacitance
        g = np.full_like(s, conductance)
        zero, one = np.zeros_like(s), np.ones_like(s)

        matrix = np.stack([
            np.stack([-(3 * g + y1 + input1), g + y1, zero, -g], axis=-1),
            np.stack([a1, one, zero, zero], axis=-1),
            np.stack([zero, -g, g + y2 + input2, -y2], axis=-1),
            np.stack([zero, zero, a2, one], axis=-1),
        ], axis=-2)

        # right-hand sides: input, current into vg1, current into vg2, OTA1 and OTA2 input voltages
        sources = np.zeros(s.shape + (4, 5), dtype=complex)
        sources[:, 0, 0] = -g
        sources[:, 0, 1] = -1
        sources[:, 2, 2] = 1
        sources[:, 1, 3] = -a1
        sources[:, 3, 4] = -a2
        output = np.linalg.solve(matrix, sources)[:, 3, :]
        return {name: output[:, k] for k, name in enumerate(("input", "vg1", "vg2", "ota1", "ota2"))}

    def response(self, code, vctl, freq=None):
        freq = frequencies() if freq is None else freq
        return freq, self.transfers(code, vctl, freq)["input"]

    def cutoff_and_q(self, code, vctl):
        return cutoff_and_q(*self.response(code, vctl))

    def noise_density(self, code, vctl, freq):
        """Input-referred differential noise density, V/rtHz.

        Each side's banks inject 4kT/R into its virtual ground (three at vg1, one at vg2); a source on one
        side reaches the differential output through the half-circuit transfer, so each counts twice. The
        OTA's differential input noise counts once."""
        paths = self.transfers(code, vctl, freq)
        current = 4 * BOLTZMANN * (self.celsius + KELVIN) / self.resistance(vctl)
        output = (2 * 3 * current * np.abs(paths["vg1"]) ** 2 + 2 * current * np.abs(paths["vg2"]) ** 2
                  + (self.noise1.density(freq) * np.abs(paths["ota1"])) ** 2
                  + (self.noise2.density(freq) * np.abs(paths["ota2"])) ** 2)
        return np.sqrt(output) / np.abs(paths["input"])

    def noise(self, code, vctl, band=NOISE_BAND, per_decade=200):
        freq = frequencies(*band, per_decade)
        return integrated(freq, self.noise_density(code, vctl, freq))

    def ideal(self):
        """The same network with ideal OTAs and no lead, for the Q lift."""
        ideal = Amplifier(1e12, 1e30, 1e30)
        return Filter(self.branch, self.drive, self.capacitance, [0.0] * len(self.lead), ideal, ideal,
                      self.noise1, self.noise2, self.common_mode, self.celsius)

    def save(self, path):
        path.write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(path.read_text())
            data["branch"]["channel"] = Channel(**data["branch"]["channel"])
            data["branch"] = Branch(**data["branch"])
            data["drive"] = GateDrive(**data["drive"])
            for name in ("ota1", "ota2"):
                data[name] = Amplifier(**data[name])
            for name in ("noise1", "noise2"):
                data[name] = InputNoise(**data[name])
            return cls(**data)
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ModelError(f"{path}: not a saved model ({error})") from error


def integrated(freq, density):
    """rms over the band of a density given in V/rtHz, by the trapezoid rule on the power."""
    _finite("noise density", freq, density)
    power = np.asarray(density) ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq))))


# fits to block results

def fit_branch(vgs, resistance, ut):
    """Rs, Rp and Mt's law from the bank with its gates swept; the lowest gate leaves Mt off."""
    _finite("branch sweep", vgs, resistance)
    vgs, resistance = np.asarray(vgs, dtype=float), np.asarray(resistance, dtype=float)
    if vgs.size < 8 or np.any(resistance <= 0):
        raise ModelError("branch sweep: too few points or a resistance that is not positive")
    order = np.argsort(vgs)
    vgs, resistance = vgs[order], resistance[order]
    off = resistance[0]
    if resistance[-1] > 0.8 * off:
        raise ModelError("branch sweep: the gate sweep never turns Mt on")

    def model(p):
        parallel, beta, threshold, slope = p
        return Branch(off - parallel, parallel, Channel(beta, threshold, slope, ut))

    def residual(p):
        return np.log(model(p).resistance(vgs) / resistance)

    start = [0.4 * off, 1e-3, 0.3, 1.3]
    bounds = ([0.05 * off, 1e-7, -0.5, 1.0], [0.95 * off, 1.0, 1.2, 3.0])
    found = least_squares(residual, start, bounds=bounds, x_scale=[0.1 * off, 1e-3, 0.1, 0.2])
    if not found.success:
        raise ModelError(f"branch fit: {found.message}")
    return model(found.x), float(np.max(np.abs(residual(found.x))))


def fit_drive(vctl, gate):
    """The fbamp's gate against the vctl pin; the line is fitted where the output is off its rails."""
    _finite("gate drive", vctl, gate)
    vctl, gate = np.asarray(vctl, dtype=float), np.asarray(gate, dtype=float)
    lowest, highest = float(gate.min()), float(gate.max())
    span = highest - lowest
    if vctl.size < 5 or span <= 0:
        raise ModelError("gate drive: too few points or a flat gate")
    inside = (gate > lowest + 0.1 * span) & (gate < highest - 0.1 * span)
    if np.count_nonzero(inside) < 3:
        raise ModelError("gate drive: the gate is on a rail over nearly the whole sweep")
    slope, intercept = np.polyfit(vctl[inside], gate[inside], 1)
    if slope >= 0:
        raise ModelError("gate drive: the gate does not fall as vctl rises")
    return GateDrive(float(intercept), float(slope), lowest, highest)


def fit_capacitor(freq, impedance):
    """C and the series lead resistance of one capacitor bank setting from its impedance at one frequency."""
    _finite("capacitor bank", freq, impedance)
    impedance = complex(impedance)
    if impedance.imag >= 0:
        raise ModelError("capacitor bank: the impedance is not capacitive")
    return -1 / (2 * np.pi * freq * impedance.imag), impedance.real


def fit_amplifier(freq, gain, current=None, drive=0.5, band=(100e3, 50e6)):
    """A0, p1 and p2 from the complex gain over the band; with the current into one input under a drive of
    that many volts, also that input's capacitance at 1 MHz."""
    _finite("open-loop gain", freq, gain)
    freq, gain = np.asarray(freq, dtype=float), np.asarray(gain, dtype=complex)
    if np.abs(gain[0]) < 10:
        raise ModelError(f"open-loop gain: only {np.abs(gain[0]):.3g} at {freq[0]:g} Hz")
    # the measured phase starts at 0 or 180 degrees with the sign of the drive
    gain = gain * np.sign(gain[0].real)
    inside = (freq >= band[0]) & (freq <= band[1]) & (np.abs(gain) > 0.05)
    if np.count_nonzero(inside) < 5:
        raise ModelError("open-loop gain: too few points in the fitting band")
    low = freq <= band[0]
    fit = inside | low
    s = 2j * np.pi * freq[fit]

    def residual(p):
        error = np.log(Amplifier(10 ** p[0], 10 ** p[1], 10 ** p[2]).gain(s) / gain[fit])
        return np.concatenate([error.real, error.imag])

    unity = 2 * np.pi * freq[np.argmin(np.abs(np.abs(gain) - 1))]
    found = least_squares(residual, [np.log10(np.abs(gain[0])), np.log10(unity), np.log10(4 * unity)])
    if not found.success:
        raise ModelError(f"amplifier fit: {found.message}")
    capacitance = 0.0
    if current is not None:
        _finite("input current", current)
        admittance = np.interp(1e6, freq, np.asarray(current, dtype=complex)) / drive
        capacitance = float(admittance.imag / (2 * np.pi * 1e6))
        if capacitance <= 0:
            raise ModelError("open-loop gain: the input is not capacitive at 1 MHz")
    return Amplifier(10 ** found.x[0], 10 ** found.x[1], 10 ** found.x[2], capacitance)


def fit_noise(freq, density, band=(10e3, 10e6)):
    """en^2 = a + b/f over the band, weighted by en^2, gives the white floor and the flicker corner."""
    _finite("input noise", freq, density)
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 4:
        raise ModelError("input noise: too few points in the band")
    power = density[inside] ** 2
    terms = np.stack([np.ones_like(power), 1 / freq[inside]], axis=1) / power[:, None]
    (floor, flicker), *_ = np.linalg.lstsq(terms, np.ones_like(power), rcond=None)
    if floor <= 0 or flicker < 0:
        raise ModelError("input noise: the fit gives no white floor")
    return InputNoise(float(np.sqrt(floor)), float(flicker / floor))


def trimmed(model, target=fixture.TARGET_HZ):
    """(code, vctl, cutoff, q) from the transistor benches' trim search, run on the model."""
    return trim.trim(lambda code, vctl: model.cutoff_and_q(code, vctl), target, log=lambda *_: None)
