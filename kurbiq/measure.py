"""Figures taken from simulated waveforms: cutoff and Q, tones and HD3, settling, loop gain."""

import numpy as np


class MeasureError(ValueError):
    """The waveform can't give the figure asked for."""


def _checked(*arrays, complex_ok=False):
    out = []
    for array in arrays:
        array = np.asarray(array, dtype=complex if complex_ok else float)
        if array.ndim != 1 or array.size < 3:
            raise MeasureError("a waveform needs at least three points in one dimension")
        if not np.all(np.isfinite(array)):
            raise MeasureError("the waveform holds a value that is not finite")
        out.append(array)
    if len({array.size for array in out}) != 1:
        raise MeasureError("the waveform's columns differ in length")
    return out


def _increasing(x, name):
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} must rise strictly")


def _log_crossing(freq, values, level):
    """First frequency where values falls through level, interpolated on log frequency."""
    below = np.nonzero(values < level)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"the response never crosses {level:.4g} inside the sweep")
    k = below[0]
    fraction = (values[k - 1] - level) / (values[k - 1] - values[k])
    return float(np.exp(np.log(freq[k - 1]) + fraction * np.log(freq[k] / freq[k - 1])))


def _at(freq, values, f):
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:g} Hz lies outside the sweep")
    return np.interp(np.log(f), np.log(freq), values)


def cutoff_and_q(freq, response, reference_hz=10e3):
    """Low-pass cutoff (-3 dB against the gain at reference_hz) and Q (gain at -90 degrees over that gain)."""
    freq, = _checked(freq)
    response, = _checked(response, complex_ok=True)
    if freq.size != response.size:
        raise MeasureError("frequency and response differ in length")
    _increasing(freq, "frequency")
    magnitude = np.abs(response)
    phase = np.unwrap(np.angle(response))
    reference = _at(freq, magnitude, reference_hz)
    if reference <= 0:
        raise MeasureError("the response is zero at the reference frequency")
    cutoff = _log_crossing(freq, magnitude, reference / np.sqrt(2))

    # the lag counts from the DC phase, which is 0 or 180 degrees, not from the reference's small lag
    lag = np.pi * np.round(_at(freq, phase, reference_hz) / np.pi) - phase
    if np.any(lag < -0.5):
        raise MeasureError("the phase leads the reference by more than 30 degrees, so this is no low-pass")
    f90 = _log_crossing(freq, -lag, -np.pi / 2)
    q = _at(freq, magnitude, f90) / reference
    return cutoff, float(q)


def gain_db_at(freq, response, f):
    freq, = _checked(freq)
    response, = _checked(response, complex_ok=True)
    _increasing(freq, "frequency")
    return float(20 * np.log10(_at(freq, np.abs(response), f)))


def fit_tones(time, signal, freqs, start, stop):
    """Amplitudes of the given tones between start and stop, by least squares with a DC term.

    The window should hold whole periods of every tone, or the tones leak into each other."""
    time, signal = _checked(time, signal)
    _increasing(time, "time")
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size == 0 or np.any(freqs <= 0):
        raise MeasureError("tone frequencies must be positive")
    slack = 1e-9 * (time[-1] - time[0])
    if not time[0] - slack <= start < stop <= time[-1] + slack:
        raise MeasureError("the window lies outside the record")
    samples = int(max(256, 16 * freqs.max() * (stop - start)))
    grid = start + (np.arange(samples) + 0.5) * (stop - start) / samples
    values = np.interp(grid, time, signal)
    columns = [np.ones(samples)]
    for f in freqs:
        columns += [np.cos(2 * np.pi * f * grid), np.sin(2 * np.pi * f * grid)]
    fit = np.linalg.lstsq(np.array(columns).T, values, rcond=None)[0]
    return np.hypot(fit[1::2], fit[2::2])


def tone_amplitudes(time, signal, f0, harmonics=3, periods=None):
    """Amplitudes of f0 and its harmonics over the last whole periods of a transient."""
    time, signal = _checked(time, signal)
    if f0 <= 0:
        raise MeasureError("the tone frequency must be positive")
    period = 1.0 / f0
    whole = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    periods = whole if periods is None else periods
    if periods < 1 or periods > whole:
        raise MeasureError(f"the record holds {whole} whole periods, fewer than {max(periods, 1)}")
    return fit_tones(time, signal, f0 * np.arange(1, harmonics + 1), time[-1] - periods * period, time[-1])


def hd3_dbc(time, signal, f0, periods=None):
    amplitudes = tone_amplitudes(time, signal, f0, 3, periods)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return float(20 * np.log10(max(amplitudes[2], 1e-30) / amplitudes[0]))


def window_mean(time, signal, start, stop, least=10):
    """Time average of the signal from start to stop, by the trapezoid rule over the samples inside."""
    time, signal = _checked(time, signal)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < least:
        raise MeasureError("too few points in an averaging window")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settling_time(time, signal, start, fraction=0.01, final_span=None, band=None, final=None):
    """Time from start until the signal stays within a band of its final value.

    The final value is given, or the mean over the last final_span seconds (default: the last 5% of the
    record). The band is given in the signal's unit, or as a fraction of the final value."""
    time, signal = _checked(time, signal)
    _increasing(time, "time")
    if not time[0] <= start < time[-1]:
        raise MeasureError("the start lies outside the record")
    final_span = 0.05 * (time[-1] - time[0]) if final_span is None else final_span
    tail = time >= time[-1] - final_span
    final = float(np.mean(signal[tail])) if final is None else float(final)
    band = fraction * abs(final) if band is None else float(band)
    if band <= 0:
        raise MeasureError("the band is empty (a zero final value with a relative band)")
    if np.any(np.abs(signal[tail] - final) > band):
        raise MeasureError("the signal has not settled by the end of the record")
    outside = np.nonzero((np.abs(signal - final) > band) & (time >= start))[0]
    if outside.size == 0:
        return 0.0, final
    k = outside[-1]
    # interpolate the last exit from the band
    edge = final + np.sign(signal[k] - final) * band
    step = (signal[k] - edge) / (signal[k] - signal[k + 1])
    return float(time[k] + step * (time[k + 1] - time[k]) - start), final


def ring_peaks(time, signal, start, stop, hysteresis):
    """Peaks of the signal between start and stop, each counted once the signal has risen by more than
    hysteresis from the last trough and fallen by more than hysteresis from the peak."""
    time, signal = _checked(time, signal)
    _increasing(time, "time")
    if hysteresis <= 0:
        raise MeasureError("the hysteresis must be positive")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError("too few points between start and stop")
    values = signal[inside]
    peaks = 0
    rising = True
    low = high = values[0]
    for value in values[1:]:
        if rising:
            high = max(high, value)
            if high - value > hysteresis and high - low > hysteresis:
                peaks += 1
                rising, low = False, value
        else:
            low = min(low, value)
            if value - low > hysteresis:
                rising, high = True, value
    return peaks


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain by Tian's method from two AC runs at one break.

    The probe is a voltage source whose plus node b is the loop's load side, with a current source
    injecting into b. Run one drives the voltage source with 1, run two the current source with 1;
    v_* is v(b) and i_* the current ngspice reports for the voltage source in each run."""
    v1, i1, v2, i2 = _checked(v_voltage, i_voltage, v_current, i_current, complex_ok=True)
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(freq, loop_gain):
    """Unity-gain frequency and phase margin (degrees) at the last unity crossing of a loop gain.

    The loop gain is positive at low frequency for plain negative feedback. The phase is unwrapped from
    the top of the sweep down and read against -180 degrees on the branch (-360, 0] at the crossing, so a
    low-frequency phase near 180 degrees (a two-integrator loop) does not enter, and a loop that is positive
    at its crossing gives a negative margin."""
    freq, = _checked(freq)
    loop_gain, = _checked(loop_gain, complex_ok=True)
    if freq.size != loop_gain.size:
        raise MeasureError("frequency and loop gain differ in length")
    _increasing(freq, "frequency")
    magnitude = np.abs(loop_gain)
    above = np.nonzero(magnitude > 1)[0]
    if above.size == 0:
        raise MeasureError("the loop gain never reaches one inside the sweep")
    k = above[-1]
    if k == freq.size - 1:
        raise MeasureError("the loop gain is still above one at the top of the sweep")

    # last crossing, on log magnitude against log frequency
    fraction = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    ugf = float(np.exp(np.log(freq[k]) + fraction * np.log(freq[k + 1] / freq[k])))
    phase = np.unwrap(np.angle(loop_gain[::-1]))[::-1]
    at_ugf = phase[k] + fraction * (phase[k + 1] - phase[k])
    at_ugf -= 2 * np.pi * np.ceil(at_ugf / (2 * np.pi))
    return ugf, float(np.degrees(np.pi + at_ugf))


def worst(values, lowest=True):
    """The worst of several figures: the lowest (margins) or the highest (errors)."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite figure to choose from")
    return min(values) if lowest else max(values)
