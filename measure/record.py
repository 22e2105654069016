import numpy as np

from measure.model import period_charges
from measure.waves import MeasurementError


# CHARGE BALANCE

def fractional_count(ones, out_start, out_end, capacitance, period, source, sink):
    """Ones of a window less the charge left on the integrator, in counts.

    ones - Ceff (OUT_end - OUT_start) / (T (Ip + In)), which equals the ideal count plus the charge of the BIT
    edges over T (Ip + In), with no rounding to whole clocks.
    """
    values = np.array([ones, out_start, out_end, capacitance, period, source, sink], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a fractional count needs finite ones, OUT, capacitance, period and halves")
    if capacitance <= 0 or period <= 0 or source <= 0 or sink <= 0:
        raise MeasurementError("capacitance, period and DAC halves must be positive")
    if ones < 0:
        raise MeasurementError(f"{ones} ones is no count")
    return float(ones - capacitance * (out_end - out_start) / (period * (source + sink)))


def out_rms_difference(model, transistors):
    """RMS difference of two records of OUT taken at the same rising edges."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.ndim != 1 or model.size == 0:
        raise MeasurementError(f"{model.size} model edges against {transistors.size} transistor edges")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(transistors)):
        raise MeasurementError("OUT is not finite at every edge")
    return float(np.sqrt(np.mean((model - transistors) ** 2)))


def step_difference(model_bits, model_outs, bits, outs, out_start, offset, band):
    """RMS difference of OUT after one clock of the model and of the transistors from the same state, and the
    number of clocks left out.

    The model restarts each clock from the transistors' OUT and bit at its first edge. model_bits and model_outs
    are its decision and OUT at the next edge, bits holds the transistors' bit before the first clock and one per
    clock, outs their OUT at the edge after each clock, and out_start at the first edge, all OUT less VREF. A
    clock whose decisions differ while VREF - OUT lies within band of the model's threshold is left out, because
    there the comparator's sampling instant and kickback decide.
    """
    model_bits = np.asarray(model_bits, dtype=int)
    model_outs = np.asarray(model_outs, dtype=float)
    bits = np.asarray(bits, dtype=int)
    outs = np.asarray(outs, dtype=float)
    clocks = outs.size
    if outs.ndim != 1 or clocks == 0 or model_outs.shape != outs.shape or model_bits.shape != outs.shape:
        raise MeasurementError(f"{model_outs.size} model clocks against {outs.size} transistor clocks")
    if bits.size != clocks + 1:
        raise MeasurementError(f"{bits.size} bits for {clocks} clocks, expected one more bit than clocks")
    if not np.all(np.isfinite(model_outs)) or not np.all(np.isfinite(outs)) or not np.isfinite(out_start):
        raise MeasurementError("OUT is not finite at every edge")
    if not np.all((bits == 0) | (bits == 1)) or not np.all((model_bits == 0) | (model_bits == 1)):
        raise MeasurementError("bits must be 0 or 1")
    if not band >= 0:
        raise MeasurementError("the band about the threshold must not be negative")

    inputs = -np.concatenate(([out_start], outs[:-1]))
    left_out = (model_bits != bits[1:]) & (np.abs(inputs - offset) < band)
    if np.all(left_out):
        raise MeasurementError("every clock lies at the comparator's threshold")
    difference = model_outs[~left_out] - outs[~left_out]
    return float(np.sqrt(np.mean(difference ** 2))), int(np.count_nonzero(left_out))


# BIT EDGES

def edge_delays(delays, bits):
    """Longest delay of a BIT rise, longest of a BIT fall, and the shortest of either, after their clock edges.

    delays has one entry per clock, NaN where BIT did not cross; bits has the bit before the first clock, then
    one per clock. A crossing without a change of bit is a glitch and fails, as does a change with no crossing.
    """
    delays = np.asarray(delays, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if bits.size != delays.size + 1:
        raise MeasurementError(f"{bits.size} bits for {delays.size} clocks, expected one more bit than clocks")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("bits must be 0 or 1")
    moved = bits[1:] != bits[:-1]
    crossed = ~np.isnan(delays)
    if np.any(moved & ~crossed):
        clock = int(np.flatnonzero(moved & ~crossed)[0])
        raise MeasurementError(f"clock {clock}: BIT changed with no edge found after its clock edge")
    if np.any(~moved & crossed):
        clock = int(np.flatnonzero(~moved & crossed)[0])
        raise MeasurementError(f"clock {clock}: BIT crossed VDD/2 and came back within the clock")
    if np.any(delays[crossed] <= 0):
        raise MeasurementError("a BIT edge lies before its clock edge")
    rising = delays[moved & (bits[1:] == 1)]
    falling = delays[moved & (bits[1:] == 0)]
    if rising.size == 0 or falling.size == 0:
        raise MeasurementError("the record needs at least one BIT rise and one BIT fall")
    return float(rising.max()), float(falling.max()), float(min(rising.min(), falling.min()))


# SUPPLY

def supply_charge(time, current, first_edge, period, count):
    """Mean charge drawn from a supply source per clock period and the range of the periods' charges.

    ngspice gives the current of a source that delivers power as negative. Point values of that current ring
    from trapezoidal integration, so only whole periods are used.
    """
    charges = -period_charges(time, current, first_edge, period, count)
    if not np.all(np.isfinite(charges)) or not np.all(charges > 0):
        raise MeasurementError("the supply does not deliver charge in every period")
    return float(charges.mean()), float(np.ptp(charges))
