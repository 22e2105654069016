import math
import os
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: not finite")
        rows.append(values)
    data = np.array(rows)
    table = {}
    for index, name in enumerate(names):
        key = name.lower()
        # complex vectors come as a real and an imaginary column of the same name
        if key in table:
            table[key] = table[key] + 1j * data[:, index]
        else:
            table[key] = data[:, index].copy()
    return table


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasurementError(f"vector {name} missing; have {', '.join(sorted(table))}")
    return table[key]


def monotonic_time(time):
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("time axis is not increasing")
    return time


def value_at(time, signal, instants):
    time = monotonic_time(time)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("a sample instant lies outside the simulated time")
    return np.interp(instants, time, np.asarray(signal, dtype=float))


def print_figure(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
