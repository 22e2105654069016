import numpy as np

from measure import figures
from measure.waves import MeasurementError, column, read_table

COUNT_WINDOW = 4096


def _frequency(table):
    freq = np.real(column(table, "frequency")).astype(float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency axis is not increasing")
    return freq


def loop_response(from_input, from_output):
    """Frequency, loop gain in dB, its phase in degrees, and the unity crossing with its phase margin.

    The ota bench drives a test current into ELEC and then one into OUT, each with VREF quiet.
    """
    freq = _frequency(from_input)
    if not np.array_equal(freq, _frequency(from_output)):
        raise MeasurementError("the two sweeps differ in frequency")
    loop = figures.loop_gain([column(from_input, name) for name in ("v(out)", "v(elec)", "i(vfaradaic)")],
                             [column(from_output, name) for name in ("v(out)", "v(elec)", "iinject")])
    crossing, margin = figures.unity_crossing(freq, loop)
    return freq, 20 * np.log10(np.abs(loop)), np.unwrap(np.angle(loop)) * 180 / np.pi, crossing, margin


def ota_gain_db(from_reference, from_input):
    """The OTA's differential gain at the VREF-driven point, freed of its common-mode response."""
    at = np.real(column(from_reference, "frequency"))
    if at.size != 1:
        raise MeasurementError("the VREF-driven response must hold one frequency")
    freq = _frequency(from_input)
    if not np.isclose(freq[0], at[0], rtol=1e-9, atol=0):
        raise MeasurementError(f"the input sweep starts at {freq[0]:g} Hz, the VREF-driven point is {at[0]:g} Hz")
    names = ("v(out)", "v(elec)", "v(vref)")
    gain = figures.differential_gain([column(from_reference, name)[0] for name in names],
                                     [column(from_input, name)[0] for name in names])
    return 20 * np.log10(abs(gain))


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
