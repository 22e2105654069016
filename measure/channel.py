import argparse
import sys

from measure import figures
from measure.common import run, supply_voltage
from measure.waves import MeasurementError, column, print_figure, read_table, run_folder, value_at


def sampled(table, names, instants):
    time = column(table, "time")
    return [value_at(time, column(table, name), instants) for name in names]


def channel(arguments):
    vdd = supply_voltage()
    table = read_table(run_folder() / arguments.data)
    instants = figures.sample_instants(arguments.first_edge, arguments.period, arguments.skip, arguments.count)
    bit, bitb, elec, vref, out = sampled(table, arguments.names, instants)
    bit = figures.logic_levels(bit, vdd)
    bitb = figures.logic_levels(bitb, vdd)
    faults = figures.regulation_faults(elec, vref, out, bit, bitb)
    if faults:
        listed = "; ".join(f"clock {arguments.skip + index}: {reason}" for index, reason in faults[:5])
        raise MeasurementError(f"{len(faults)} regulation faults ({listed})")
    print_figure("ones", int(bit.sum()))

    start = arguments.first_edge + arguments.skip * arguments.period
    stop = start + arguments.count * arguments.period
    current = column(table, arguments.supply)
    power = figures.average_power(column(table, "time"), current, vdd, start, stop)
    print_figure("power_uw", power * 1e6)


def startup(arguments):
    vdd = supply_voltage()
    table = read_table(run_folder() / arguments.data)
    instants = figures.sample_instants(arguments.first_edge, arguments.period, 0, arguments.count)
    bit, bitb, elec, vref, out = sampled(table, arguments.names, instants)

    # levels before the supply is up count as out of regulation, not as a failed measurement
    valid = ~figures.undecided_levels(bit, vdd) & ~figures.undecided_levels(bitb, vdd)
    bit = (bit > vdd / 2).astype(int)
    valid &= bit != (bitb > vdd / 2).astype(int)
    settled = figures.settle_clock(elec, vref, out, bit, valid)
    if settled is None:
        # a loop that never settles is given the run's length, which no limit of this row allows
        print(f"the loop never settles within {arguments.count} clocks", file=sys.stderr)
        settled = arguments.count
    print_figure("settle_clocks", settled)


def main():
    parser = argparse.ArgumentParser(description="figures of the clocked channel benches")
    parser.add_argument("bench", choices=["channel", "startup"])
    parser.add_argument("--data", required=True)
    parser.add_argument("--first-edge", type=float, required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--skip", type=int, default=0)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--names", nargs=5, default=["v(bit)", "v(xchannel.bitb)", "v(elec)", "v(vref)",
                                                     "v(xchannel.out)"])
    parser.add_argument("--supply", default="i(vdd)")
    arguments = parser.parse_args()
    run(lambda: channel(arguments) if arguments.bench == "channel" else startup(arguments))


if __name__ == "__main__":
    main()
