import argparse

import numpy as np

from measure.common import run, supply_voltage
from measure.waves import MeasurementError, column, print_figure, read_table, run_folder, value_at


def decisions(time, bit, bitb, inp, inn, vdd, first_edge, period, count):
    """Per clock: the expected bit, the bit at the end of the period, BIT transitions, delay and equal time."""
    time = np.asarray(time, dtype=float)
    high, highb = np.asarray(bit) > vdd / 2, np.asarray(bitb) > vdd / 2
    rows = []
    for index in range(count):
        edge = first_edge + index * period
        before = value_at(time, inp, [edge - 1e-9])[0] - value_at(time, inn, [edge - 1e-9])[0]
        if abs(before) < 1e-4:
            raise MeasurementError(f"clock {index}: input difference {before:.2e} V is too small to judge")
        window = (time >= edge) & (time < edge + period)
        if np.count_nonzero(window) < 2:
            raise MeasurementError(f"clock {index}: too few points in the period")
        level = high[window]
        changes = np.flatnonzero(np.diff(level.astype(int)) != 0)
        delay = time[window][changes[0] + 1] - edge if changes.size else 0.0
        equal = np.flatnonzero(level == highb[window])
        steps = np.diff(time[window])
        equal_time = float(np.sum(steps[equal[equal < steps.size]])) if equal.size else 0.0
        rows.append((int(before > 0), int(level[-1]), int(changes.size), delay, equal_time, abs(before)))
    return rows


def summary(rows, offset_budget):
    """Wrong decisions beyond the offset budget, those inside it, extra transitions, longest equal time and delay."""
    # inputs inside the offset budget are reported, not judged
    wrong = sum(row[0] != row[1] for row in rows if row[5] > offset_budget)
    small = sum(row[0] != row[1] for row in rows if row[5] <= offset_budget)
    extra = sum(max(0, row[2] - 1) for row in rows)
    return wrong, small, extra, max(row[4] for row in rows), max(row[3] for row in rows)


def main():
    parser = argparse.ArgumentParser(description="figures of the comparator bench")
    parser.add_argument("--data", required=True)
    parser.add_argument("--first-edge", type=float, required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--offset-budget", type=float, default=10e-3)
    arguments = parser.parse_args()

    def figures():
        vdd = supply_voltage()
        table = read_table(run_folder() / arguments.data)
        rows = decisions(column(table, "time"), column(table, "v(bit)"), column(table, "v(bitb)"),
                         column(table, "v(vref_source)"), column(table, "v(inn_source)"), vdd,
                         arguments.first_edge, arguments.period, arguments.count)
        wrong, small, extra, equal, delay = summary(rows, arguments.offset_budget)
        print_figure("wrong_decisions", wrong)
        print_figure("wrong_within_offset", small)
        print_figure("extra_transitions", extra)
        print_figure("equal_ns", 1e9 * equal)
        print_figure("delay_ns", 1e9 * delay)

    run(figures)


if __name__ == "__main__":
    main()
