import argparse
import sys

import numpy as np

from measure import figures
from measure.common import run, supply_voltage
from measure.waves import MeasurementError, column, print_figure, read_table, run_folder, value_at

NAMES = ["v(bit)", "v(xchannel.bitb)", "v(elec)", "v(vref)", "v(xchannel.out)"]


def input_levels(time, current, back, ramp, overload_span):
    """Mean faradaic current over the overload span and after the ramp back."""
    current = np.asarray(current, dtype=float)
    before = (time >= back - overload_span) & (time < back)
    after = time > back + ramp
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise MeasurementError("the run does not cover the overload and the return")
    return float(np.mean(current[before])), float(np.mean(current[after]))


def recovery(time, bit, bitb, elec, vref, out, vdd, first_edge, period, hold, after, blank=5e-9):
    """Clocks from the return until the loop regulates to the end of the run, or None if it never does."""
    timing = (first_edge, period, hold, after)
    reasons = figures.period_faults(time, elec, vref, out, bit, bitb, vdd, *timing, blank=blank)
    instants = figures.sample_instants(*timing, phase=1.0) - period / 2 - 1e-9
    levels = value_at(time, bit, instants)
    valid = np.array([reason is None for reason in reasons]) & ~figures.undecided_levels(levels, vdd)
    settled = figures.settle_clock((levels > vdd / 2).astype(int), valid)
    if settled is None:
        return None

    wrong = figures.decision_faults(time, bit, vref, out, vdd, first_edge, period, hold + settled, after - settled)
    if wrong:
        described = "; ".join(f"clock {k}: BIT {b} with VREF - OUT {1e3 * d:+.1f} mV" for k, d, b in wrong[:5])
        raise MeasurementError(f"{len(wrong)} decision faults after clock {hold + settled} ({described})")
    return settled


def overload(arguments):
    vdd = supply_voltage()
    table = read_table(run_folder() / arguments.data)
    time = column(table, "time")
    bit, bitb, elec, vref, out = (column(table, name) for name in NAMES)
    back = arguments.first_edge + arguments.hold * arguments.period
    if not 0 < arguments.ramp < arguments.period:
        raise MeasurementError("the ramp back must be shorter than one clock")

    high, low = input_levels(time, column(table, arguments.current), back, arguments.ramp,
                             arguments.hold * arguments.period)
    print_figure("overload_na", 1e9 * high)
    print_figure("return_na", 1e9 * low)

    print_figure("elec_peak_mv", 1e3 * figures.elec_peak(time, elec, vref, time[0], time[-1]))
    print_figure("elec_peak_after_mv", 1e3 * figures.elec_peak(time, elec, vref, back + arguments.ramp, time[-1]))

    settled = recovery(time, bit, bitb, elec, vref, out, vdd, arguments.first_edge, arguments.period,
                       arguments.hold, arguments.after, arguments.blank)
    if settled is None:
        raise MeasurementError(f"the loop is not back in regulation within {arguments.after} clocks of the return")
    print_figure("recovery_clocks", settled)


def main():
    parser = argparse.ArgumentParser(description="figures of the overload bench")
    parser.add_argument("--data", required=True)
    parser.add_argument("--first-edge", type=float, required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--hold", type=int, required=True, help="clocks of overload before the return")
    parser.add_argument("--after", type=int, required=True, help="clocks simulated after the return")
    parser.add_argument("--ramp", type=float, required=True, help="length of the ramp back to the input")
    parser.add_argument("--blank", type=float, default=5e-9, help="time not judged after each clock edge")
    parser.add_argument("--current", default="i(vfaradaic)")
    arguments = parser.parse_args()
    run(lambda: overload(arguments))


if __name__ == "__main__":
    main()
