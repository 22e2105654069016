import numpy as np

from measure.waves import MeasurementError


# CLOCKED SAMPLES

def sample_instants(first_edge, period, first, count, phase=0.5):
    if period <= 0 or count <= 0 or first < 0:
        raise MeasurementError("clock timing must be positive")
    index = np.arange(first, first + count)
    return first_edge + (index + phase) * period


def undecided_levels(voltages, vdd):
    voltages = np.asarray(voltages, dtype=float)
    return (voltages > 0.3 * vdd) & (voltages < 0.7 * vdd)


def logic_levels(voltages, vdd):
    """Bits from node voltages; a level between 30% and 70% of VDD is undecided and fails."""
    voltages = np.asarray(voltages, dtype=float)
    undecided = undecided_levels(voltages, vdd)
    if np.any(undecided):
        first = int(np.flatnonzero(undecided)[0])
        raise MeasurementError(f"sample {first} is undecided at {voltages[first]:.3f} V")
    return (voltages >= 0.7 * vdd).astype(int)


def regulation_faults(elec, vref, out, bit, bitb, elec_window=2e-3, out_low=0.33, out_high=0.87):
    """Indices and reasons of the samples at which the loop is out of regulation."""
    faults = []
    for index, (e, r, o, b, bb) in enumerate(zip(elec, vref, out, bit, bitb)):
        if abs(e - r) > elec_window:
            faults.append((index, f"ELEC {1e3 * (e - r):+.2f} mV from VREF"))
        if not out_low <= o <= out_high:
            faults.append((index, f"OUT at {o:.3f} V"))
        if b == bb:
            faults.append((index, "BIT equals BITB"))
    return faults


def average_power(time, supply_current, vdd, start, stop):
    """Mean power drawn from a supply source over [start, stop]; ngspice gives a source's current negative."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("power window lies outside the simulated time")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    current = np.interp(grid, time, np.asarray(supply_current, dtype=float))
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid))
    return -vdd * charge / (stop - start)


def settle_clock(elec, vref, out, bits, valid=None, elec_window=2e-3, out_low=0.33, out_high=0.87,
                 window=32, ones_low=19, ones_high=23, margin=64):
    """First clock after which the loop stays in regulation and every window of ones stays in range, or None."""
    bits = np.asarray(bits, dtype=int)
    clocks = bits.size
    ok = np.ones(clocks, dtype=bool) if valid is None else np.asarray(valid, dtype=bool).copy()
    ok &= (np.abs(np.asarray(elec) - np.asarray(vref)) <= elec_window)
    ok &= (np.asarray(out) >= out_low) & (np.asarray(out) <= out_high)
    ones = np.convolve(bits, np.ones(window, dtype=int), mode="valid")
    window_ok = (ones >= ones_low) & (ones <= ones_high)
    settled = None
    for start in range(clocks - 1, -1, -1):
        if not ok[start]:
            break
        if start + window <= clocks and not window_ok[start]:
            break
        settled = start
    if settled is None or clocks - settled < window:
        return None
    if clocks - settled < margin:
        raise MeasurementError(f"settled at clock {settled}, fewer than {margin} clocks before the end")
    return settled


# SMALL SIGNAL

def _check_frequency(freq):
    freq = np.real(np.asarray(freq)).astype(float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency axis is not increasing")
    return freq


def unity_crossing(freq, loop):
    """Frequency and phase margin where the loop gain first falls through unity."""
    freq = _check_frequency(freq)
    loop = np.asarray(loop, dtype=complex)
    magnitude = np.abs(loop)
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if magnitude[0] < 1 or below.size == 0:
        raise MeasurementError("loop gain never crosses unity")
    k = int(below[0])
    phase = np.unwrap(np.angle(loop)) * 180 / np.pi
    fraction = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossing = np.exp(np.log(freq[k]) + fraction * (np.log(freq[k + 1]) - np.log(freq[k])))
    phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
    return crossing, 180 + phase_at


def gain_db(out, error):
    out = np.asarray(out, dtype=complex)
    error = np.asarray(error, dtype=complex)
    if np.any(error == 0):
        raise MeasurementError("zero error signal")
    return 20 * np.log10(np.abs(out / error))


def magnitude_at(freq, signal, at):
    """|signal| at a frequency, interpolated in log frequency."""
    freq = _check_frequency(freq)
    if not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep")
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(np.abs(signal)))))


def integrated_noise(freq, density, low, high):
    """RMS over [low, high] of a spectral density given per root hertz."""
    freq = _check_frequency(freq)
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasurementError("noise sweep does not cover the band")
    density = np.abs(np.asarray(density, dtype=float))
    grid = np.union1d(freq[(freq > low) & (freq < high)], [low, high])
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density ** 2)))
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))


def tone_amplitude(time, signal, freq, cycles, points=64):
    """Amplitude of a tone from the last whole cycles of a transient, by a single-bin Fourier sum."""
    time = np.asarray(time, dtype=float)
    stop = time[-1]
    start = stop - cycles / freq
    if cycles < 1 or start < time[0]:
        raise MeasurementError("fewer whole cycles than asked for")
    grid = start + np.arange(cycles * points) / (freq * points)
    values = np.interp(grid, time, np.asarray(signal, dtype=float))
    phasor = np.sum(values * np.exp(-2j * np.pi * freq * (grid - start))) * 2 / grid.size
    return float(np.abs(phasor))
