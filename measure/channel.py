import argparse
import sys

import numpy as np

from measure import figures
from measure.common import run, supply_voltage
from measure.waves import MeasurementError, column, print_figure, read_table, run_folder, value_at


def waves(table, names):
    return [column(table, name) for name in names]


def listed(faults, skip=0):
    return "; ".join(f"clock {skip + index}: {reason}" for index, reason in faults[:5])


def window_input(time, current, start, stop):
    """The faradaic current of one window, which must hold still from the clock after the step to the end."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("too few stored points of the input in a window")
    values = np.asarray(current, dtype=float)[window]
    level = float(np.mean(values))
    if np.ptp(values) > 1e-3 * abs(level) + 1e-15:
        raise MeasurementError(f"the input moves by {1e12 * np.ptp(values):.3g} pA within a window "
                               f"from {1e6 * start:.2f} us")
    return level


def channel(arguments):
    vdd = supply_voltage()
    table = read_table(run_folder() / arguments.data)
    time = column(table, "time")
    bit, bitb, elec, vref, out = waves(table, arguments.names)
    length = arguments.skip + arguments.count
    if arguments.skip < 1:
        raise MeasurementError("each window needs at least one clock before its counted clocks")

    # WINDOWS
    # Each window starts with the clock in which the input steps; regulation and decisions are judged from
    # the next clock on, so the first counted clock must already regulate.
    for window in range(arguments.windows):
        first = window * length
        judged = (arguments.first_edge, arguments.period, first + 1, length - 1)
        wrong = figures.decision_faults(time, bit, vref, out, vdd, *judged)
        if wrong:
            described = "; ".join(f"clock {k}: BIT {b} with VREF - OUT {1e3 * d:+.1f} mV" for k, d, b in wrong[:5])
            raise MeasurementError(f"{len(wrong)} decision faults ({described})")
        reasons = figures.period_faults(time, elec, vref, out, bit, bitb, vdd, *judged, blank=arguments.blank)
        faults = [(index, reason) for index, reason in enumerate(reasons) if reason]
        if faults:
            raise MeasurementError(f"{len(faults)} regulation faults ({listed(faults, first + 1)})")

        timing = (arguments.first_edge, arguments.period, first + arguments.skip, arguments.count)
        instants = figures.sample_instants(*timing, phase=1.0) - arguments.period / 2 - 1e-9
        ones = figures.logic_levels(value_at(time, bit, instants), vdd)
        start = arguments.first_edge + (first + arguments.skip) * arguments.period
        stop = start + arguments.count * arguments.period
        print_figure("ones", int(ones.sum()))
        if arguments.halves:
            if not arguments.input:
                raise MeasurementError("the expected count needs the input's vector (--input)")
            current = window_input(time, column(table, arguments.input),
                                   arguments.first_edge + (first + 1) * arguments.period, stop)
            expected = figures.expected_ones(current, *(1e-9 * h for h in arguments.halves), arguments.count)
            print_figure("input_na", 1e9 * current)
            print_figure("expected_ones", expected)
            print_figure("count_error", int(ones.sum()) - expected)
            ends = np.array([start, stop])
            out_start, out_end = value_at(time, out, ends) - value_at(time, vref, ends)
            balanced = figures.charge_balance_input(int(ones.sum()), arguments.count, out_start, out_end,
                                                    arguments.cint, arguments.period,
                                                    *(1e-9 * h for h in arguments.halves))
            print_figure("input_error_na", 1e9 * (balanced - current))
        if arguments.headroom:
            headroom = figures.full_scale_headroom(time, out, ones, arguments.first_edge, arguments.period,
                                                   first + arguments.skip, arguments.cint)
            print_figure("headroom_na", 1e9 * headroom)

        print_figure("elec_peak_mv", 1e3 * figures.elec_peak(time, elec, vref, start, stop))
        if arguments.mim_scale:
            low, high = figures.out_extremes(time, out, vref, start, stop, arguments.mim_scale)
            print_figure("out_low_mim_v", low)
            print_figure("out_high_mim_v", high)
        if arguments.power:
            power = figures.average_power(time, column(table, arguments.supply), vdd, start, stop)
            print_figure("power_uw", power * 1e6)


def startup(arguments):
    vdd = supply_voltage()
    table = read_table(run_folder() / arguments.data)
    time = column(table, "time")
    bit, bitb, elec, vref, out = waves(table, arguments.names)
    timing = (arguments.first_edge, arguments.period, 0, arguments.count)

    # the electrode is judged on every stored point from power-up, and again from the end of the supply ramp
    if arguments.ramp_end is None:
        raise MeasurementError("the end of the supply ramp is not given")
    print_figure("elec_peak_mv", 1e3 * figures.elec_peak(time, elec, vref, time[0], time[-1]))
    print_figure("elec_peak_after_ramp_mv", 1e3 * figures.elec_peak(time, elec, vref, arguments.ramp_end, time[-1]))

    # each clock is judged on every stored point of its period; levels before the supply is up count as out
    # of regulation, not as a failed measurement
    reasons = figures.period_faults(time, elec, vref, out, bit, bitb, vdd, *timing, blank=arguments.blank)
    instants = figures.sample_instants(*timing, phase=1.0) - arguments.period / 2 - 1e-9
    levels = value_at(time, bit, instants)
    valid = np.array([reason is None for reason in reasons]) & ~figures.undecided_levels(levels, vdd)
    bits = (levels > vdd / 2).astype(int)
    settled = figures.settle_clock(bits, valid)
    if settled is None:
        # a loop that never settles is given the run's length, which no limit of this row allows
        print(f"the loop never settles within {arguments.count} clocks", file=sys.stderr)
        print_figure("settle_clocks", arguments.count)
        return

    wrong = figures.decision_faults(time, bit, vref, out, vdd, arguments.first_edge, arguments.period, settled,
                                    arguments.count - settled)
    if wrong:
        described = "; ".join(f"clock {k}: BIT {b} with VREF - OUT {1e3 * d:+.1f} mV" for k, d, b in wrong[:5])
        raise MeasurementError(f"{len(wrong)} decision faults after clock {settled} ({described})")
    print_figure("settle_clocks", settled)


def main():
    parser = argparse.ArgumentParser(description="figures of the clocked channel benches")
    parser.add_argument("bench", choices=["channel", "startup"])
    parser.add_argument("--data", required=True)
    parser.add_argument("--first-edge", type=float, required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--skip", type=int, default=0, help="clocks of each window before its counted clocks")
    parser.add_argument("--count", type=int, required=True, help="counted clocks of each window")
    parser.add_argument("--windows", type=int, default=1, help="windows of the stepped input, one after another")
    parser.add_argument("--input", help="vector of the faradaic current, for the expected count of each window")
    parser.add_argument("--blank", type=float, default=5e-9, help="time not judged after each clock edge")
    parser.add_argument("--names", nargs=5, default=["v(bit)", "v(xchannel.bitb)", "v(elec)", "v(vref)",
                                                     "v(xchannel.out)"])
    parser.add_argument("--supply", default="i(vdd)")
    parser.add_argument("--no-power", dest="power", action="store_false")
    parser.add_argument("--ramp-end", type=float, help="end of the startup bench's supply ramp")
    parser.add_argument("--halves", nargs=2, type=float, metavar=("SOURCE_NA", "SINK_NA"),
                        help="nominal DAC halves, for the expected count at the window's input")
    parser.add_argument("--headroom", action="store_true",
                        help="print the DAC half's current beyond the input over the longest run of one bit")
    parser.add_argument("--cint", type=float, default=1e-12,
                        help="integrating capacitance for the headroom and the charge balance, F")
    parser.add_argument("--mim-scale", type=float,
                        help="extracted over drawn Cint, to print OUT's extremes as the MIM's own capacitance gives them")
    arguments = parser.parse_args()
    run(lambda: channel(arguments) if arguments.bench == "channel" else startup(arguments))


if __name__ == "__main__":
    main()
