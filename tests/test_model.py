import json

import numpy as np
import pytest

from kurbiq import model

UT = model.thermal_voltage(27.0)
R = 10e3
C1 = 11.25e-12


def ideal_amplifier():
    return model.Amplifier(1e12, 1e30, 1e30)


def flat_drive(gate=0.0):
    return model.GateDrive(gate, -1e-12, gate - 1, gate + 1)


def filter_of(branch=None, ota=None, noise=None, lead=0.0, drive=None, celsius=27.0):
    branch = branch or model.Branch(0.6 * R, 0.4 * R, model.Channel(0.0, 0.3, 1.3, UT))
    ota = ota or ideal_amplifier()
    noise = noise or model.InputNoise(0.0, 0.0)
    return model.Filter(branch, drive or flat_drive(), [C1] * 16, [lead] * 16, ota, ota, noise, noise,
                        common_mode=0.0, celsius=celsius)


def test_branch_with_mt_off_is_rs_plus_rp():
    branch = model.Branch(6e3, 4e3, model.Channel(1e-3, 0.3, 1.3, UT))
    assert branch.resistance(-0.5) == pytest.approx(10e3, rel=1e-6)


def test_channel_in_strong_inversion_is_beta_times_overdrive():
    channel = model.Channel(1e-3, 0.3, 1.3, UT)
    assert channel.conductance(0.8) == pytest.approx(1e-3 * 0.5, rel=2e-3)
    assert channel.conductance(0.55) == pytest.approx(1e-3 * 0.25, rel=2e-2)


def test_branch_falls_as_the_gate_rises():
    branch = model.Branch(6e3, 4e3, model.Channel(1e-3, 0.3, 1.3, UT))
    on = branch.resistance(0.8)
    assert on == pytest.approx(6e3 + 1 / (1 / 4e3 + 0.5e-3), rel=2e-3)
    assert branch.resistance(0.4) > on


def test_gate_drive_falls_with_vctl_and_stops_at_the_rails():
    drive = model.GateDrive(1.2, -2.0, 0.1, 1.1)
    assert drive.gate(0.2) == pytest.approx(0.8)
    assert drive.gate(0.0) == pytest.approx(1.1)
    assert drive.gate(0.6) == pytest.approx(0.1)
    assert drive.gain == pytest.approx(3.0)


def test_ideal_filter_is_the_textbook_biquad():
    cutoff, q = filter_of().cutoff_and_q(7, 0.2)
    w0 = 1 / (R * C1 * np.sqrt(2))
    assert cutoff == pytest.approx(w0 / 2 / np.pi, rel=2e-3)
    assert q == pytest.approx(1 / np.sqrt(2), rel=2e-3)


def test_ideal_ota_gives_no_q_lift_and_a_finite_one_lifts_q():
    ideal = filter_of()
    assert ideal.ideal().cutoff_and_q(7, 0.2)[1] == pytest.approx(ideal.cutoff_and_q(7, 0.2)[1], rel=1e-6)
    finite = filter_of(ota=model.Amplifier(1e4, 2 * np.pi * 50e6, 2 * np.pi * 1e9))
    lift = finite.cutoff_and_q(7, 0.2)[1] / ideal.cutoff_and_q(7, 0.2)[1] - 1
    # about 3.7 w0 / wt at 0.8 MHz against 50 MHz, a few percent, and upward
    assert 0.02 < lift < 0.12


def test_lead_resistor_lowers_q():
    plain = filter_of(ota=model.Amplifier(1e4, 2 * np.pi * 50e6, 2 * np.pi * 1e9))
    led = filter_of(ota=model.Amplifier(1e4, 2 * np.pi * 50e6, 2 * np.pi * 1e9), lead=300.0)
    assert led.cutoff_and_q(7, 0.2)[1] < plain.cutoff_and_q(7, 0.2)[1]


def test_integrated_noise_of_an_rc_lowpass():
    resistance, capacitance = 10e3, 10e-12
    kt = model.BOLTZMANN * 300.0
    freq = np.logspace(4, 6, 2001)
    density = np.sqrt(4 * kt * resistance / (1 + (2 * np.pi * freq * resistance * capacitance) ** 2))
    corner = 2 * np.pi * resistance * capacitance
    exact = np.sqrt(2 * kt / (np.pi * capacitance) * (np.arctan(corner * 1e6) - np.arctan(corner * 1e4)))
    assert model.integrated(freq, density) == pytest.approx(exact, rel=1e-4)


def test_bank_noise_at_low_frequency_is_eight_times_4ktr():
    # three banks into the first virtual ground and one into the second, both sides, ideal OTAs
    celsius = 27.0
    density = filter_of(celsius=celsius).noise_density(7, 0.2, np.array([100.0, 200.0]))
    expected = np.sqrt(8 * 4 * model.BOLTZMANN * (celsius + model.KELVIN) * R)
    assert density[0] == pytest.approx(expected, rel=1e-3)


def test_ota_noise_reaches_the_input_at_least_once():
    white = 5e-9
    density = filter_of(noise=model.InputNoise(white, 0.0)).noise_density(7, 0.2, np.array([100.0, 200.0]))
    banks = filter_of().noise_density(7, 0.2, np.array([100.0, 200.0]))
    assert density[0] ** 2 - banks[0] ** 2 > white ** 2


def test_fit_branch_recovers_its_parameters():
    truth = model.Branch(6e3, 4e3, model.Channel(1.2e-3, 0.35, 1.25, UT))
    vgs = np.linspace(-0.4, 0.8, 121)
    found, error = model.fit_branch(vgs, truth.resistance(vgs), UT)
    assert error < 1e-3
    assert found.resistance(0.2) == pytest.approx(truth.resistance(0.2), rel=1e-3)
    assert found.series + found.parallel == pytest.approx(10e3, rel=1e-6)


def test_fit_branch_refuses_a_sweep_that_never_turns_mt_on():
    with pytest.raises(model.ModelError):
        model.fit_branch(np.linspace(-0.4, 0.8, 20), np.full(20, 10e3), UT)


def test_fit_drive_reads_the_slope_and_the_rails():
    vctl = np.linspace(0.05, 0.55, 51)
    gate = np.clip(1.2 - 2.0 * vctl, 0.15, 1.0)
    drive = model.fit_drive(vctl, gate)
    assert drive.slope == pytest.approx(-2.0, rel=1e-6)
    assert drive.gate(0.3) == pytest.approx(0.6, rel=1e-6)
    assert drive.highest == pytest.approx(1.0)


def test_fit_drive_refuses_a_rising_gate():
    vctl = np.linspace(0.05, 0.55, 51)
    with pytest.raises(model.ModelError):
        model.fit_drive(vctl, 0.2 + 2.0 * vctl)


def test_fit_capacitor_from_its_impedance():
    freq = 1e6
    impedance = 150.0 + 1 / (2j * np.pi * freq * 11.25e-12)
    capacitance, lead = model.fit_capacitor(freq, impedance)
    assert capacitance == pytest.approx(11.25e-12, rel=1e-9)
    assert lead == pytest.approx(150.0, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.fit_capacitor(freq, 150.0 + 2j * np.pi * freq * 1e-6)


def test_fit_amplifier_recovers_a_two_pole_gain():
    truth = model.Amplifier(3000.0, 2 * np.pi * 60e6, 2 * np.pi * 250e6)
    freq = np.logspace(3, 9, 241)
    found = model.fit_amplifier(freq, truth.gain(2j * np.pi * freq))
    assert found.dc_gain == pytest.approx(3000.0, rel=1e-3)
    assert found.unity == pytest.approx(truth.unity, rel=1e-3)
    assert found.second == pytest.approx(truth.second, rel=1e-2)


def test_fit_amplifier_of_an_inverting_gain_reads_the_same():
    truth = model.Amplifier(3000.0, 2 * np.pi * 60e6, 2 * np.pi * 250e6)
    freq = np.logspace(3, 9, 241)
    found = model.fit_amplifier(freq, -truth.gain(2j * np.pi * freq))
    assert found.unity == pytest.approx(truth.unity, rel=1e-3)


def test_fit_amplifier_reads_the_input_capacitance():
    truth = model.Amplifier(3000.0, 2 * np.pi * 60e6, 2 * np.pi * 250e6)
    freq = np.logspace(3, 9, 241)
    current = 0.5 * 2j * np.pi * freq * 3e-12
    found = model.fit_amplifier(freq, truth.gain(2j * np.pi * freq), current, drive=0.5)
    assert found.input_capacitance == pytest.approx(3e-12, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.fit_amplifier(freq, truth.gain(2j * np.pi * freq), -current, drive=0.5)


def test_input_capacitance_at_the_virtual_ground_lifts_q():
    bare = filter_of(ota=model.Amplifier(1e4, 2 * np.pi * 50e6, 2 * np.pi * 1e9))
    loaded = filter_of(ota=model.Amplifier(1e4, 2 * np.pi * 50e6, 2 * np.pi * 1e9, 4e-12))
    assert loaded.cutoff_and_q(7, 0.2)[1] > bare.cutoff_and_q(7, 0.2)[1]


def test_fit_noise_reads_the_floor_and_the_corner():
    freq = np.logspace(3, 8, 101)
    density = 6e-9 * np.sqrt(1 + 120e3 / freq)
    found = model.fit_noise(freq, density)
    assert found.white == pytest.approx(6e-9, rel=1e-6)
    assert found.corner == pytest.approx(120e3, rel=1e-6)


@pytest.mark.parametrize("bad", [np.array([]), np.array([1e-9, np.nan, 1e-9, 1e-9, 1e-9])])
def test_missing_or_garbled_block_results_fail(bad):
    freq = np.logspace(4, 7, bad.size) if bad.size else bad
    with pytest.raises(model.ModelError):
        model.fit_noise(freq, bad)
    with pytest.raises(model.ModelError):
        model.fit_drive(freq, bad)


def test_saved_model_loads_back(tmp_path):
    original = filter_of(ota=model.Amplifier(1e4, 2 * np.pi * 50e6, 2 * np.pi * 1e9), lead=120.0)
    path = tmp_path / "model.json"
    original.save(path)
    loaded = model.Filter.load(path)
    assert loaded.cutoff_and_q(3, 0.2) == pytest.approx(original.cutoff_and_q(3, 0.2), rel=1e-12)


def test_garbled_saved_model_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"branch": {"series": 1.0}}))
    with pytest.raises(model.ModelError):
        model.Filter.load(path)
    with pytest.raises(model.ModelError):
        model.Filter.load(tmp_path / "absent.json")


def test_model_trim_lands_on_the_target():
    # a bank whose resistance the gate can move by about a third, against 16 codes of 25 + code units
    branch = model.Branch(7e3, 5e3, model.Channel(1e-3, 0.3, 1.3, UT))
    drive = model.GateDrive(1.2, -2.0, 0.1, 1.1)
    capacitance = [0.363e-12 * (24 + code) for code in range(16)]
    trimmed = model.Filter(branch, drive, capacitance, [0.0] * 16, ideal_amplifier(), ideal_amplifier(),
                           model.InputNoise(0, 0), model.InputNoise(0, 0), common_mode=0.4, celsius=27.0)
    code, vctl, cutoff, q = model.trimmed(trimmed)
    assert cutoff == pytest.approx(1e6, rel=1e-3)
    assert 0.10 <= vctl <= 0.50
