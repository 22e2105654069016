import numpy as np
import pytest

from measure import figures
from measure.waves import MeasurementError


def modulator_bits(density, clocks):
    """Bits of an ideal first-order modulator at a constant density of ones."""
    state, bits = 0.0, []
    for _ in range(clocks):
        bit = 1 if state < 0 else 0
        state += bit - density
        bits.append(bit)
    return np.array(bits)


def test_sample_instants_sit_mid_period():
    instants = figures.sample_instants(5e-6, 10e-6, 2, 3)
    assert np.allclose(instants, [30e-6, 40e-6, 50e-6])


def test_logic_levels():
    assert list(figures.logic_levels([0.0, 1.8, 0.1, 1.7], 1.8)) == [0, 1, 0, 1]
    with pytest.raises(MeasurementError):
        figures.logic_levels([0.0, 0.9], 1.8)


def test_regulation_faults_each_reason():
    good = dict(elec=[0.6, 0.6015], vref=[0.6, 0.6], out=[0.34, 0.86], bit=[1, 0], bitb=[0, 1])
    assert figures.regulation_faults(**good) == []
    assert [i for i, _ in figures.regulation_faults(**{**good, "elec": [0.6, 0.5975]})] == [1]
    assert [i for i, _ in figures.regulation_faults(**{**good, "out": [0.32, 0.6]})] == [0]
    assert [i for i, _ in figures.regulation_faults(**{**good, "out": [0.6, 0.88]})] == [1]
    assert [i for i, _ in figures.regulation_faults(**{**good, "bitb": [1, 1]})] == [0]


def test_average_power_uses_its_window():
    time = np.linspace(0, 4e-6, 401)
    current = np.where(time < 2e-6, -1e-6, -3e-6)
    assert figures.average_power(time, current, 1.8, 0.0, 2e-6) == pytest.approx(1.8e-6, rel=1e-2)
    assert figures.average_power(time, current, 1.8, 2e-6, 4e-6) == pytest.approx(5.4e-6, rel=1e-2)
    assert figures.average_power(time, current, 1.8, 1e-6, 3e-6) == pytest.approx(3.6e-6, rel=1e-2)
    with pytest.raises(MeasurementError):
        figures.average_power(time, current, 1.8, 1e-6, 5e-6)


def test_modulator_density_gives_the_expected_count():
    assert modulator_bits(0.6485, 256).sum() == pytest.approx(166, abs=1)


def test_settle_clock_finds_the_first_settled_clock():
    bits = np.concatenate([np.ones(10, dtype=int), modulator_bits(0.6485, 118)])
    elec = np.full(bits.size, 0.6)
    elec[:10] = 0.3
    out = np.full(bits.size, 0.6)
    assert figures.settle_clock(elec, np.full(bits.size, 0.6), out, bits) == 10

    late = out.copy()
    late[40] = 0.9
    assert figures.settle_clock(elec, np.full(bits.size, 0.6), late, bits) == 41


def test_settle_clock_needs_the_ones_window():
    bits = np.concatenate([np.ones(20, dtype=int), modulator_bits(0.6485, 108)])
    level = np.full(bits.size, 0.6)
    # ELEC and OUT are fine from the start, but the window of ones is not until the ones have passed
    settled = figures.settle_clock(level, level, level, bits)
    assert 5 <= settled <= 20


def test_settle_clock_fails_when_never_settled_or_too_late():
    bits = modulator_bits(0.6485, 128)
    level = np.full(128, 0.6)
    bad = level.copy()
    bad[-1] = 0.0
    assert figures.settle_clock(bad, level, level, bits) is None
    late = level.copy()
    late[:80] = 0.0
    with pytest.raises(MeasurementError):
        figures.settle_clock(late, level, level, bits)


def test_unity_crossing_of_an_integrator_with_delay():
    freq = np.logspace(3, 9, 1201)
    unity, delay_corner = 6.5e6, 40e6
    loop = unity / (1j * freq) * np.exp(-1j * freq / delay_corner)
    crossing, margin = figures.unity_crossing(freq, loop)
    assert crossing == pytest.approx(unity, rel=1e-3)
    assert margin == pytest.approx(90 - np.degrees(unity / delay_corner), abs=0.05)


def test_unity_crossing_fails_without_one():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(MeasurementError):
        figures.unity_crossing(freq, 0.5 / (1 + 1j * freq / 1e4))
    with pytest.raises(MeasurementError):
        figures.unity_crossing(freq, np.full(freq.size, 10.0))


def test_gain_db():
    assert figures.gain_db([1000.0], [1.0])[0] == pytest.approx(60.0)
    assert figures.gain_db([-1j * 100], [2.0])[0] == pytest.approx(20 * np.log10(50))


def test_magnitude_at_interpolates_in_log_frequency():
    freq = np.array([1e5, 1e7])
    assert figures.magnitude_at(freq, 1 / freq, 1e6) == pytest.approx(1e-6)
    with pytest.raises(MeasurementError):
        figures.magnitude_at(freq, 1 / freq, 1e8)


def test_integrated_noise_flat_and_flicker():
    freq = np.logspace(0, np.log10(12), 55)
    assert figures.integrated_noise(freq, np.full(freq.size, 1e-12), 1, 12) == pytest.approx(np.sqrt(11) * 1e-12, rel=1e-6)
    flicker = np.sqrt(4e-24 / freq)
    assert figures.integrated_noise(freq, flicker, 1, 12) == pytest.approx(np.sqrt(4e-24 * np.log(12)), rel=2e-3)
    with pytest.raises(MeasurementError):
        figures.integrated_noise(freq[5:], flicker[5:], 1, 12)


def test_tone_amplitude_ignores_offset_and_harmonics():
    time = np.linspace(0, 12e-6, 12001)
    signal = 0.4 + 3e-3 * np.sin(2 * np.pi * 1e6 * time + 0.3) + 1e-3 * np.sin(2 * np.pi * 3e6 * time)
    assert figures.tone_amplitude(time, signal, 1e6, 10) == pytest.approx(3e-3, rel=1e-4)
    with pytest.raises(MeasurementError):
        figures.tone_amplitude(time, signal, 1e6, 13)
