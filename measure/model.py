import re

import numpy as np

from measure.waves import MeasurementError, monotonic_time


# DAC AND LEAKAGE

def dac_halves(currents, leakage):
    """Source and sink of the DAC from the held ELEC currents with BIT 0 and BIT 1, less the summing-node leakage.

    Each held current carries the leakage, so Ip = I0 - Ileak and In = Ileak - I1.
    """
    held_low, held_high = (float(current) for current in currents)
    source = held_low - leakage
    sink = leakage - held_high
    if not source > 0 or not sink > 0:
        raise MeasurementError(f"DAC halves {source:.4g} A and {sink:.4g} A are not both positive")
    return source, sink


def leakage_current(currents, limit=1e-10):
    """Summing-node leakage, the mean of the held ELEC currents with both DAC halves switched off."""
    currents = np.asarray(currents, dtype=float)
    if currents.size != 2 or not np.all(np.isfinite(currents)):
        raise MeasurementError("leakage needs one held current for each BIT state")
    if np.any(np.abs(currents) > limit):
        raise MeasurementError(f"ELEC currents {currents[0]:.4g} A and {currents[1]:.4g} A with the DAC off "
                               f"exceed {limit:.3g} A, so the DAC is not off")
    return float(currents.mean())


# INTEGRATOR

def effective_capacitance(freq, out, current):
    """Capacitance that turns the current into ELEC into OUT: Im(-Iin / Vout) / omega.

    The imaginary part leaves out the conductance across Cint (the bench resistor).
    """
    freq = float(np.real(freq))
    out = complex(out)
    if freq <= 0 or out == 0:
        raise MeasurementError("no transfer to OUT at a positive frequency")
    capacitance = (-complex(current) / out).imag / (2 * np.pi * freq)
    if not capacitance > 0:
        raise MeasurementError(f"capacitance {capacitance:.4g} F from ELEC to OUT is not positive")
    return capacitance


def tracking_resistance(freq, out, current):
    """Re(Vout / Iin) between the OTA's open-loop pole and its unity-gain frequency: OUT's level per ampere of
    steady current through Cint, with ELEC held that far off VREF by the OTA's finite transconductance."""
    freq = float(np.real(freq))
    out = complex(out)
    if freq <= 0 or out == 0 or complex(current) == 0:
        raise MeasurementError("no transfer to OUT at a positive frequency")
    resistance = (out / complex(current)).real
    if not resistance > 0:
        raise MeasurementError(f"tracking resistance {resistance:.4g} Ohm is not positive")
    return resistance


def integrating_capacitance(effective, electrode, gain):
    """Cint from Ceff = Cint (1 + (1 + Celectrode / Cint) / GAIN)."""
    if not gain > 1:
        raise MeasurementError(f"OTA gain {gain:.4g} is too low for an integrator")
    return (effective - electrode / gain) / (1 + 1 / gain)


def model_capacitance(cint, electrode, gain):
    """The model's Ceff = Cint (1 + (1 + Celectrode / Cint) / GAIN), which turns charge into OUT's step."""
    if not cint > 0 or not electrode >= 0:
        raise MeasurementError("Cint must be positive and the electrode not negative")
    if not gain > 1:
        raise MeasurementError(f"OTA gain {gain:.4g} is too low for an integrator")
    return cint * (1 + (1 + electrode / cint) / gain)


# TRANSITION CHARGE

def period_charges(time, current, first_edge, period, count):
    """Charge of a current over each clock period from the rising edge at first_edge + k period."""
    time = monotonic_time(time)
    current = np.asarray(current, dtype=float)
    edges = first_edge + np.arange(count + 1) * period
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("the clock periods lie outside the simulated time")
    charges = []
    for start, stop in zip(edges[:-1], edges[1:]):
        grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
        values = np.interp(grid, time, current)
        charges.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))
    return np.array(charges)


def transition_charges(charges, bits, period, spread=0.1e-15):
    """Charge per BIT rise and per BIT fall beyond a whole period of the new state's steady current.

    The first period has no known previous bit and is not used. Repeated transitions of one direction must
    agree within the spread.
    """
    charges = np.asarray(charges, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if charges.size != bits.size:
        raise MeasurementError("charges and bits differ in length")
    previous, present, charge = bits[:-1], bits[1:], charges[1:]
    steady = {}
    for state in (0, 1):
        held = charge[(previous == state) & (present == state)]
        if held.size == 0:
            raise MeasurementError(f"no steady period with BIT {state}")
        steady[state] = held.mean() / period
    extra = {}
    for name, before, after in (("rise", 0, 1), ("fall", 1, 0)):
        moved = charge[(previous == before) & (present == after)]
        if moved.size == 0:
            raise MeasurementError(f"no BIT {name}")
        moved = moved - period * steady[after]
        if np.ptp(moved) > spread:
            raise MeasurementError(f"charges per BIT {name} spread over {1e15 * np.ptp(moved):.3f} fC")
        extra[name] = float(moved.mean())
    return extra["rise"], extra["fall"], steady[0], steady[1]


def decision_delays(time, bit, vdd, edges, settle=0.5):
    """Time from each rising clock edge to the first crossing of VDD/2 by BIT within the given share of a period,
    or NaN where BIT does not cross."""
    time = monotonic_time(time)
    high = np.asarray(bit, dtype=float) > vdd / 2
    edges = np.asarray(edges, dtype=float)
    period = np.min(np.diff(edges)) if edges.size > 1 else np.inf
    delays = []
    for edge in edges:
        window = np.flatnonzero((time >= edge) & (time <= edge + settle * period))
        if window.size < 2:
            raise MeasurementError(f"too few stored points after the edge at {1e6 * edge:.3f} us")
        crossed = np.flatnonzero(high[window[1:]] != high[window[0]])
        delays.append(float(time[window[1 + crossed[0]]] - edge) if crossed.size else float("nan"))
    return np.array(delays)


# MODEL RUNS

LINE = re.compile(r"^clock (\d+) bit ([01]) out (\S+)$")


def model_trace(text, clocks):
    """Bits and OUT per clock from the model testbench's lines 'clock N bit B out V'."""
    bits, outs = [], []
    for line in text.splitlines():
        if not line.startswith("clock "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"unreadable model line: {line!r}")
        if int(match.group(1)) != len(bits):
            raise MeasurementError(f"model clock {match.group(1)} out of order")
        try:
            out = float(match.group(3))
        except ValueError:
            raise MeasurementError(f"unreadable OUT in model line: {line!r}") from None
        if not np.isfinite(out):
            raise MeasurementError(f"OUT not finite at model clock {match.group(1)}")
        bits.append(int(match.group(2)))
        outs.append(out)
    if len(bits) != clocks:
        raise MeasurementError(f"the model gave {len(bits)} clocks, expected {clocks}")
    return np.array(bits), np.array(outs)


SWEEP = re.compile(r"^input (\S+) ones (\d+) start (\S+) end (\S+)$")


def sweep_windows(text, inputs):
    """Ones, OUT at the first counted edge and OUT after the last clock of each window, from the sweep
    testbench's lines 'input I ones N start V end V', in the order of the inputs."""
    counts, starts, ends = [], [], []
    for line in text.splitlines():
        if not line.startswith("input "):
            continue
        match = SWEEP.match(line.strip())
        if not match:
            raise MeasurementError(f"unreadable sweep line: {line!r}")
        try:
            current, start, end = (float(match.group(k)) for k in (1, 3, 4))
        except ValueError:
            raise MeasurementError(f"unreadable number in sweep line: {line!r}") from None
        if not np.isfinite([current, start, end]).all():
            raise MeasurementError(f"sweep line {line!r} is not finite")
        index = len(counts)
        if index >= len(inputs) or not np.isclose(current, inputs[index], rtol=1e-6, atol=1e-15):
            raise MeasurementError(f"sweep line {line!r} does not follow the inputs")
        counts.append(int(match.group(2)))
        starts.append(start)
        ends.append(end)
    if len(counts) != len(inputs):
        raise MeasurementError(f"the sweep gave {len(counts)} counts, expected {len(inputs)}")
    return np.array(counts), np.array(starts), np.array(ends)


def best_line(inputs, counts):
    """Least-squares straight line through the counts, and the largest deviation from it in counts."""
    inputs = np.asarray(inputs, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if inputs.size < 3 or inputs.size != counts.size:
        raise MeasurementError("a straight line needs at least three inputs with a count each")
    slope, intercept = np.polyfit(inputs, counts, 1)
    line = slope * inputs + intercept
    return line, float(np.max(np.abs(counts - line)))


RECEIVED = re.compile(r"^parameter (\w+) (\S+)$")


def check_parameters(text, sent, rtol=1e-6):
    """Every real parameter sent to the testbench must come back in its 'parameter NAME VALUE' lines."""
    received = {}
    for line in text.splitlines():
        if not line.startswith("parameter "):
            continue
        match = RECEIVED.match(line.strip())
        if not match:
            raise MeasurementError(f"unreadable parameter line: {line!r}")
        try:
            received[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"unreadable parameter line: {line!r}") from None
    for name, value in sent.items():
        if not isinstance(value, float):
            continue
        if name not in received:
            raise MeasurementError(f"the testbench does not report {name}")
        if not np.isclose(received[name], value, rtol=rtol, atol=1e-30):
            raise MeasurementError(f"{name} reached the model as {received[name]:.9g}, sent {value:.9g}")
