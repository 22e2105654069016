import numpy as np

from measure import figures
from measure.waves import MeasurementError, column, read_table

COUNT_WINDOW = 4096


def _frequency(table):
    freq = np.real(column(table, "frequency")).astype(float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency axis is not increasing")
    return freq


def loop_response(table):
    """Frequency, loop gain in dB, its phase in degrees, and the unity crossing with its phase margin.

    The ota bench drives VREF, so the loop gain is ELEC over the error VREF - ELEC.
    """
    freq = _frequency(table)
    elec, vref = column(table, "v(elec)"), column(table, "v(vref)")
    error = vref - elec
    if np.any(error == 0):
        raise MeasurementError("zero error signal")
    loop = elec / error
    crossing, margin = figures.unity_crossing(freq, loop)
    return freq, 20 * np.log10(np.abs(loop)), np.unwrap(np.angle(loop)) * 180 / np.pi, crossing, margin


def bulk_transfer(from_bulk, from_input):
    """Frequency and |Vout/Vbulk| / |Vout/Iin| in uA/V from the bulk bench's two sweeps."""
    freq = _frequency(from_bulk)
    if not np.allclose(freq, _frequency(from_input)):
        raise MeasurementError("the two sweeps differ in frequency")
    per_ampere = np.abs(column(from_input, "v(out)"))
    if np.any(per_ampere == 0):
        raise MeasurementError("zero transfer from the input")
    return freq, 1e6 * np.abs(column(from_bulk, "v(out)")) / per_ampere


def noise_density(table, low=1.0, high=12.0):
    """Frequency, input-referred current density in A/rtHz, and its rms over the band."""
    freq = _frequency(table)
    density = np.abs(np.real(column(table, "inoise_spectrum")))
    return freq, density, figures.integrated_noise(freq, density, low, high)


def inl_sweep(path):
    """Input in nA, the model's count, the best straight line and the INL in LSB from an inl.dat file."""
    table = read_table(path)
    current, count, line = (column(table, name) for name in ("iin_na", "count", "line_count"))
    if current.size < 3:
        raise MeasurementError(f"{path}: fewer than three inputs")
    if np.any(np.diff(current) <= 0):
        raise MeasurementError(f"{path}: inputs are not increasing")
    if np.any((count < 0) | (count > COUNT_WINDOW)):
        raise MeasurementError(f"{path}: a count lies outside 0 to {COUNT_WINDOW}")
    return current, count, line, count - line


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values")
    return float(values[np.argmax(np.abs(values))])
