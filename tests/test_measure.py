import numpy as np
import pytest

from kurbiq.measure import (MeasureError, cutoff_and_q, fit_tones, gain_db_at, hd3_dbc, phase_margin, ring_peaks,
                            settling_time, tian_loop_gain, tone_amplitudes, window_mean, worst)


def biquad(freq, f0, q, gain=1.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return gain * w0**2 / (s**2 + s * w0 / q + w0**2)


def butterworth_cutoff(f0, q):
    a = 1 - 1 / (2 * q**2)
    return f0 * np.sqrt(a + np.sqrt(a**2 + 1))


FREQ = np.logspace(3, 8, 801)


@pytest.mark.parametrize("f0, q", [(1e6, 0.7071), (2e6, 1.2), (0.4e6, 0.5)])
def test_cutoff_and_q_of_a_known_biquad(f0, q):
    cutoff, measured_q = cutoff_and_q(FREQ, biquad(FREQ, f0, q))
    assert cutoff == pytest.approx(butterworth_cutoff(f0, q), rel=2e-3)
    assert measured_q == pytest.approx(q, rel=2e-3)


def test_cutoff_and_q_ignore_an_inverted_output_and_a_gain():
    cutoff, q = cutoff_and_q(FREQ, -3.0 * biquad(FREQ, 1e6, 0.7071))
    assert cutoff == pytest.approx(1e6, rel=2e-3)
    assert q == pytest.approx(0.7071, rel=2e-3)


def test_high_pass_is_refused():
    s = 2j * np.pi * FREQ
    w0 = 2 * np.pi * 1e6
    with pytest.raises(MeasureError):
        cutoff_and_q(FREQ, s**2 / (s**2 + s * w0 / 0.7 + w0**2))


@pytest.mark.parametrize("garble", ["nan", "short_sweep", "reversed", "length"])
def test_cutoff_refuses_garbled_input(garble):
    freq, response = FREQ.copy(), biquad(FREQ, 1e6, 0.7071)
    if garble == "nan":
        response[100] = np.nan
    elif garble == "short_sweep":
        freq, response = freq[:200], response[:200]
    elif garble == "reversed":
        freq, response = freq[::-1], response[::-1]
    else:
        response = response[:-1]
    with pytest.raises(MeasureError):
        cutoff_and_q(freq, response)


def test_gain_at_a_frequency():
    assert gain_db_at(FREQ, biquad(FREQ, 1e6, 0.7071, gain=0.5), 1e4) == pytest.approx(-6.0206, abs=1e-3)


def tone(time, amplitudes, f0, offset=0.1):
    return offset + sum(a * np.sin(2 * np.pi * (k + 1) * f0 * time + 0.3 * k) for k, a in enumerate(amplitudes))


def test_tone_amplitudes_on_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 20e-6, 20000))
    amplitudes = tone_amplitudes(time, tone(time, [0.3, 0.01, 0.002], 200e3), 200e3, 3, periods=3)
    assert amplitudes == pytest.approx([0.3, 0.01, 0.002], rel=1e-3)


@pytest.mark.parametrize("hd3", [-60.0, -45.0])
def test_hd3_known_answer(hd3):
    time = np.linspace(0, 15e-6, 30001)
    third = 0.3 * 10 ** (hd3 / 20)
    assert hd3_dbc(time, tone(time, [0.3, 0.02, third], 200e3), 200e3) == pytest.approx(hd3, abs=0.05)


def test_hd3_needs_a_whole_period():
    time = np.linspace(0, 4e-6, 1001)
    with pytest.raises(MeasureError):
        hd3_dbc(time, tone(time, [0.3, 0, 0.001], 200e3), 200e3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_of_an_exponential_either_way(sign):
    tau = 1e-6
    time = np.linspace(0, 20e-6, 20001)
    start = 2e-6
    signal = np.where(time < start, 0.0, sign * 0.2 * (1 - np.exp(-(time - start) / tau)))
    settle, final = settling_time(time, signal, start)
    assert settle == pytest.approx(tau * np.log(100), rel=5e-3)
    assert final == pytest.approx(sign * 0.2, rel=1e-6)


def test_settling_refuses_a_ramp_and_a_zero_final():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        settling_time(time, time, 1e-6)
    with pytest.raises(MeasureError):
        settling_time(time, np.zeros_like(time), 1e-6)


def injected_runs(freq, a0, pole, z_out, z_in):
    """Tian's two runs on an inverting amplifier (gain A, output impedance Zo) into a load Zi."""
    gain = a0 / (1 + 1j * freq / pole)
    runs = []
    for vx, ix in ((1.0, 0.0), (0.0, 1.0)):
        # v_a = -A v_b - Zo i, v_b = v_a + Vx, v_b = Zi (i + Ix), with i from a to b
        matrix = np.zeros((freq.size, 3, 3), complex)
        matrix[:, 0] = np.stack([np.ones_like(gain), gain, z_out * np.ones_like(gain)], -1)
        matrix[:, 1] = np.stack([-np.ones_like(gain), np.ones_like(gain), np.zeros_like(gain)], -1)
        matrix[:, 2] = np.stack([np.zeros_like(gain), np.ones_like(gain), -z_in * np.ones_like(gain)], -1)
        rhs = np.stack([np.zeros_like(gain), vx * np.ones_like(gain), z_in * ix * np.ones_like(gain)], -1)
        va, vb, i = np.linalg.solve(matrix, rhs[..., None])[..., 0].T
        runs += [vb, -i]
    return gain * z_in / (z_in + z_out), runs


def test_tian_loop_gain_of_a_loaded_amplifier():
    freq = np.logspace(2, 9, 300)
    expected, runs = injected_runs(freq, 1e3, 1e5, 5e3, 2e3 / (1 + 1j * freq / 3e7))
    assert np.allclose(tian_loop_gain(*runs), expected, rtol=1e-9)


def two_pole(freq, a0, p1, p2):
    return a0 / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))


def test_phase_margin_known_answer():
    unity = 10e6
    # an integrator to unity at 10 MHz with a second pole there: |T| = 1 at 0.786 unity, PM 51.83 deg
    ugf, margin = phase_margin(FREQ, two_pole(FREQ, 1e4, unity / 1e4, unity))
    assert ugf == pytest.approx(unity * np.sqrt((np.sqrt(5) - 1) / 2), rel=2e-3)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(np.sqrt((np.sqrt(5) - 1) / 2))), abs=0.05)


def test_phase_margin_of_a_double_integrator_loop():
    # T = K (1 + s/z) / (s^2 (1 + s/p)), crossing at 10 MHz: PM = atan(10) - atan(0.1) = 78.58 deg,
    # with the phase at 180 degrees below the zero
    crossing, zero, pole = 10e6, 1e6, 100e6

    def shape(f):
        return (1 + 1j * f / zero) / ((1j * f) ** 2 * (1 + 1j * f / pole))

    loop = shape(FREQ) / abs(shape(crossing))
    assert abs(np.angle(loop[0])) > np.radians(170)
    ugf, margin = phase_margin(FREQ, loop)
    assert ugf == pytest.approx(crossing, rel=2e-3)
    assert margin == pytest.approx(np.degrees(np.arctan(10) - np.arctan(0.1)), abs=0.1)


def test_phase_margin_reads_the_last_crossing():
    # a notch below one at 10 kHz comes before the real crossing near 7.9 MHz
    notch = 1 - 0.9999 * np.exp(-np.log(FREQ / 1e4) ** 2 / 0.01)
    ugf, margin = phase_margin(FREQ, two_pole(FREQ, 1e4, 1e3, 10e6) * notch)
    assert ugf == pytest.approx(7.86e6, rel=0.01)


def test_phase_margin_of_a_positive_loop_is_negative():
    loop = two_pole(FREQ, 1e4, 1e3, 10e6)
    ugf, margin = phase_margin(FREQ, loop)
    ugf_positive, margin_positive = phase_margin(FREQ, -loop)
    assert ugf_positive == pytest.approx(ugf)
    assert margin_positive == pytest.approx(margin - 180, abs=0.01)
    assert margin_positive < 0


def test_phase_margin_refuses_a_small_loop_and_garbled_input():
    loop = two_pole(FREQ, 1e4, 1e3, 10e6)
    with pytest.raises(MeasureError):
        phase_margin(FREQ, loop / 1e5)
    with pytest.raises(MeasureError):
        phase_margin(FREQ, loop * 1e9)
    with pytest.raises(MeasureError):
        phase_margin(FREQ[::-1], loop)
    with pytest.raises(MeasureError):
        phase_margin(FREQ, np.where(FREQ > 1e5, np.nan, loop))
    with pytest.raises(MeasureError):
        phase_margin(FREQ[:-1], loop)


def test_worst_in_both_orders():
    assert worst([62.0, 48.0]) == worst([48.0, 62.0]) == 48.0
    assert worst([1.5, -3.0], lowest=False) == worst([-3.0, 1.5], lowest=False) == 1.5
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])


def test_two_tones_apart_in_one_window():
    time = np.linspace(0, 40e-6, 80001)
    signal = 0.4 + 0.2 * np.sin(2 * np.pi * 100e3 * time) + 0.004 * np.cos(2 * np.pi * 5e6 * time + 1)
    low, high = fit_tones(time, signal, [100e3, 5e6], 20e-6, 40e-6)
    assert low == pytest.approx(0.2, rel=1e-4)
    assert high == pytest.approx(0.004, rel=1e-3)
    high, low = fit_tones(time, signal, [5e6, 100e3], 20e-6, 40e-6)
    assert (low, high) == (pytest.approx(0.2, rel=1e-4), pytest.approx(0.004, rel=1e-3))


def test_fit_window_must_lie_in_the_record():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        fit_tones(time, np.sin(time), [1e5], 5e-6, 20e-6)


def test_settling_into_an_absolute_band_around_a_given_value():
    time = np.linspace(0, 10e-6, 10001)
    signal = 0.40 + 0.05 * np.exp(-time / 1e-6)
    settle, _ = settling_time(time, signal, 0.0, band=0.010, final=0.40)
    assert settle == pytest.approx(1e-6 * np.log(5), rel=5e-3)
    with pytest.raises(MeasureError):
        settling_time(time, signal, 0.0, band=0.010, final=0.30)


def test_ring_peaks_of_a_decaying_tone_and_a_clean_step():
    time = np.linspace(0, 1e-6, 20001)
    step = 0.02 * (1 - np.exp(-time / 150e-9))
    # 40 MHz decaying with 50 ns: above 0.2 mV for 50 ns ln(25) = 161 ns, about 6.4 cycles
    ringing = 0.005 * np.exp(-time / 50e-9) * np.sin(2 * np.pi * 40e6 * time)
    assert ring_peaks(time, step, 0, 300e-9, 2e-4) == 0
    assert 5 <= ring_peaks(time, step + ringing, 0, 300e-9, 2e-4) <= 7
    assert ring_peaks(time, -(step + ringing), 0, 300e-9, 2e-4) == ring_peaks(time, step + ringing, 0, 300e-9, 2e-4)


def test_ring_peaks_refuses_garbled_input():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        ring_peaks(time, np.sin(time), 0, 1e-6, 0)
    with pytest.raises(MeasureError):
        ring_peaks(time[::-1], np.sin(time), 0, 1e-6, 1e-3)
    with pytest.raises(MeasureError):
        ring_peaks(time, np.sin(time), 2e-6, 3e-6, 1e-3)


def test_window_mean_of_a_ramp_and_a_step():
    time = np.linspace(0, 10e-6, 1001)
    assert window_mean(time, 2 * time / 10e-6, 2e-6, 6e-6) == pytest.approx(0.8, rel=1e-9)
    step = np.where(time < 5e-6, 1.0, 3.0)
    assert window_mean(time, step, 0, 4e-6) == pytest.approx(1.0)
    assert window_mean(time, step, 6e-6, 10e-6) == pytest.approx(3.0)


def test_window_mean_refuses_a_window_with_too_few_points():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasureError):
        window_mean(time, time, 2.1e-6, 2.9e-6)
    with pytest.raises(MeasureError):
        window_mean(time, np.full(11, np.nan), 0, 10e-6)
