import numpy as np

from measure.waves import MeasurementError, monotonic_time, value_at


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


def decision_faults(time, bit, vref, out, vdd, first_edge, period, first, count, margin=10e-3):
    """Clocks whose bit disagrees with the sign of VREF - OUT at their rising edge by more than the margin.

    The bit of clock k is read just before the following falling edge, where the decimator captures it.
    """
    edges = first_edge + np.arange(first, first + count) * period
    difference = value_at(time, vref, edges) - value_at(time, out, edges)
    captured = value_at(time, bit, edges + period / 2 - 1e-9) > vdd / 2
    wrong = (np.abs(difference) > margin) & (captured != (difference > 0))
    return [(first + int(k), float(difference[k]), int(captured[k])) for k in np.flatnonzero(wrong)]


def period_faults(time, elec, vref, out, bit, bitb, vdd, first_edge, period, first, count, blank=5e-9,
                  elec_window=2e-3, out_low=0.33, out_high=0.87, equal_limit=2e-9):
    """For each clock, the first reason found on the stored points of its period, or None where it regulates.

    Points within the blanking time after either clock edge or an edge of BIT are not judged; the DAC's
    switching charge lasts about a nanosecond there. BIT and BITB may sit on the same side of VDD/2 only while
    one of them switches, for at most equal_limit.
    """
    time = monotonic_time(time)
    elec, vref, out = (np.asarray(x, dtype=float) for x in (elec, vref, out))
    high = np.asarray(bit, dtype=float) > vdd / 2
    highb = np.asarray(bitb, dtype=float) > vdd / 2
    bit_edges = time[1:][high[1:] != high[:-1]]
    after_bit_edge = np.zeros(time.size, dtype=bool)
    for edge in bit_edges:
        after_bit_edge |= (time >= edge) & (time < edge + blank)
    reasons = []
    for index in range(first, first + count):
        edge = first_edge + index * period
        if edge < time[0] or edge + period > time[-1] + 1e-6 * period:
            raise MeasurementError(f"clock {index} lies outside the simulated time")
        window = (time >= edge) & (time < edge + period)
        judged = window & ~after_bit_edge & ~((time < edge + blank) |
                                              ((time >= edge + period / 2) & (time < edge + period / 2 + blank)))
        if np.count_nonzero(judged) < 2:
            raise MeasurementError(f"clock {index}: too few stored points in the period")
        reason = None
        error = elec[judged] - vref[judged]
        worst = int(np.argmax(np.abs(error)))
        if abs(error[worst]) > elec_window:
            reason = f"ELEC {1e3 * error[worst]:+.2f} mV from VREF at {1e6 * time[judged][worst]:.4f} us"
        elif not np.all((out[judged] >= out_low) & (out[judged] <= out_high)):
            level = out[judged][np.argmax(np.abs(out[judged] - 0.5 * (out_low + out_high)))]
            reason = f"OUT at {level:.3f} V"
        else:
            equal = judged & (high == highb)
            longest = _longest_run(time, equal)
            if longest > equal_limit:
                reason = f"BIT equals BITB for {1e9 * longest:.1f} ns"
        reasons.append(reason)
    return reasons


def _longest_run(time, mask):
    """Longest stretch over which a mask of stored points stays true, from midpoint to midpoint of the steps."""
    mask = np.asarray(mask, dtype=bool)
    if not mask.any():
        return 0.0
    bounds = np.concatenate([[time[0]], 0.5 * (time[1:] + time[:-1]), [time[-1]]])
    edges = np.diff(np.concatenate([[0], mask.astype(int), [0]]))
    starts, stops = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)
    return float(np.max(bounds[stops] - bounds[starts]))


def elec_peak(time, elec, vref, start, stop):
    """Largest |ELEC - VREF| on every stored point within [start, stop]."""
    time = monotonic_time(time)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the counted clocks lie outside the simulated time")
    window = (time >= start) & (time <= stop)
    return float(np.max(np.abs(np.asarray(elec, dtype=float)[window] - np.asarray(vref, dtype=float)[window])))


def out_extremes(time, out, vref, start, stop, scale):
    """Lowest and highest OUT within [start, stop], each distance from VREF multiplied by scale."""
    if not scale > 0:
        raise MeasurementError("the capacitance scale must be positive")
    time = monotonic_time(time)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the counted clocks lie outside the simulated time")
    window = (time >= start) & (time <= stop)
    distance = np.asarray(out, dtype=float)[window] - np.asarray(vref, dtype=float)[window]
    level = float(np.mean(np.asarray(vref, dtype=float)[window]))
    return level + scale * float(distance.min()), level + scale * float(distance.max())


def expected_ones(current, source, sink, clocks):
    """Ones that charge balance gives over a window: clocks (Iin + Ip) / (Ip + In)."""
    if source <= 0 or sink <= 0:
        raise MeasurementError("DAC halves must be positive")
    density = (current + source) / (source + sink)
    if not 0 <= density <= 1:
        raise MeasurementError(f"{current:.3g} A lies outside the range of the DAC halves")
    return clocks * density


def charge_balance_input(ones, clocks, out_start, out_end, cint, period, source, sink):
    """Input current of a window from its ones and the charge left on the integrator.

    (In ones - Ip zeros) / N - Cint (OUT_end - OUT_start) / (N T), where OUT is taken at the window's first rising
    edge and at the edge after its last clock.
    """
    values = np.array([ones, clocks, out_start, out_end, cint, period, source, sink], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the charge balance needs finite ones, OUT, capacitance, period and halves")
    if clocks <= 0 or cint <= 0 or period <= 0 or source <= 0 or sink <= 0:
        raise MeasurementError("clocks, capacitance, period and DAC halves must be positive")
    if not 0 <= ones <= clocks:
        raise MeasurementError(f"{ones} ones in {clocks} clocks")
    return float((sink * ones - source * (clocks - ones)) / clocks - cint * (out_end - out_start) / (clocks * period))


def longest_run(bits, value):
    """First and last index of the longest run of one bit value, the earliest where runs tie, or None."""
    bits = np.asarray(bits, dtype=int)
    edges = np.diff(np.concatenate([[0], (bits == value).astype(int), [0]]))
    starts, stops = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)
    if starts.size == 0:
        return None
    longest = int(np.argmax(stops - starts))
    return int(starts[longest]), int(stops[longest]) - 1


def full_scale_headroom(time, out, bits, first_edge, period, first, cint, least_periods=3):
    """Current that the connected DAC half returns beyond the input over the longest run of the majority bit.

    bits[i] is the decision of clock first + i, which holds for the period that follows its edge. Over a run of
    ones (sink connected) OUT rises towards VREF at (In - Iin) / Cint, over a run of zeros it falls at
    (Ip + Iin) / Cint, so Cint times the slope of OUT at the rising edges, signed towards VREF, is the headroom.
    The first period of the run carries the BIT edge's charge and is left out.
    """
    bits = np.asarray(bits, dtype=int)
    majority = int(2 * bits.sum() > bits.size)
    run = longest_run(bits, majority)
    if run is None or run[1] - run[0] < least_periods:
        raise MeasurementError(f"no run of {least_periods + 1} or more clocks of BIT {majority} to take a slope over")
    edges = first_edge + (first + np.arange(run[0] + 1, run[1] + 2)) * period
    slope = np.polyfit(edges - edges[0], value_at(time, out, edges), 1)[0]
    return cint * slope if majority else -cint * slope


def average_power(time, supply_current, vdd, start, stop):
    """Mean power drawn from a supply source over [start, stop]; ngspice gives a source's current negative."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("power window lies outside the simulated time")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    current = np.interp(grid, time, np.asarray(supply_current, dtype=float))
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid))
    return -vdd * charge / (stop - start)


def settle_clock(bits, regulated, window=32, ones_low=19, ones_high=23, margin=64):
    """First clock after which every clock regulates and every window of ones stays in range, or None."""
    bits = np.asarray(bits, dtype=int)
    regulated = np.asarray(regulated, dtype=bool)
    if regulated.size != bits.size:
        raise MeasurementError("bits and regulation flags differ in length")
    clocks = bits.size
    ones = np.convolve(bits, np.ones(window, dtype=int), mode="valid")
    window_ok = (ones >= ones_low) & (ones <= ones_high)
    settled = None
    for start in range(clocks - 1, -1, -1):
        if not regulated[start]:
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


def differential_gain(reference, injected):
    """The OTA's differential gain from two responses at one frequency, each (OUT, ELEC, VREF).

    OUT = A1 VREF + A2 ELEC holds for a drive on VREF or into ELEC, so one response with VREF driven and one with
    a current into ELEC give A1 and A2, and the differential gain (A1 - A2) / 2 leaves out the common-mode
    response A1 + A2.
    """
    (out_1, elec_1, vref_1), (out_2, elec_2, vref_2) = (np.asarray(response, dtype=complex)
                                                         for response in (reference, injected))
    determinant = vref_1 * elec_2 - elec_1 * vref_2
    if not abs(determinant) > 1e-6 * (abs(vref_1 * elec_2) + abs(elec_1 * vref_2)):
        raise MeasurementError("the two drives do not move the OTA's inputs independently")
    a1 = (out_1 * elec_2 - out_2 * elec_1) / determinant
    a2 = (vref_1 * out_2 - vref_2 * out_1) / determinant
    return complex((a1 - a2) / 2)


def loop_gain(into_elec, into_out):
    """Integrator loop gain at the OTA's output from test currents into ELEC and into OUT, each (OUT, ELEC, I).

    With VREF quiet, OUT obeys Yout OUT + H ELEC = Iout and ELEC obeys Yee ELEC - Yf OUT = Iin, where Yf joins
    ELEC to OUT (Cint), Yee is everything on ELEC and H = gm - Yf. The return ratio of the OTA's transconductance
    gm is gm beta / (Yout - Yf beta), with beta = Yf / Yee. VREF, held through its 1 kOhm, moves by about a
    thousandth of ELEC near the crossover, which this leaves out.
    """
    (out_1, elec_1, current_1), (out_2, elec_2, current_2) = (np.asarray(response, dtype=complex)
                                                               for response in (into_elec, into_out))
    if np.any(current_1 == 0) or np.any(current_2 == 0):
        raise MeasurementError("a test current is zero")
    out_1, elec_1 = out_1 / current_1, elec_1 / current_1
    out_2, elec_2 = out_2 / current_2, elec_2 / current_2
    determinant = out_1 * elec_2 - out_2 * elec_1
    if np.any(determinant == 0):
        raise MeasurementError("the two test currents give dependent responses")
    y_out = -elec_1 / determinant
    h = out_1 / determinant
    y_ee = -out_2 / determinant
    y_f = -elec_2 / determinant
    if np.any(y_ee == 0):
        raise MeasurementError("no admittance on ELEC")
    beta = y_f / y_ee
    return (h + y_f) * beta / (y_out - y_f * beta)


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
