import argparse

import numpy as np

from measure.common import run
from measure.waves import MeasurementError, column, print_figure, read_table, run_folder


def decided_bits(bit, bitb, vdd):
    """Decision of each trial; a level between 30% and 70% of VDD, or BITB not opposite, fails."""
    bit = np.asarray(bit, dtype=float)
    bitb = np.asarray(bitb, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    high, low = bit >= 0.7 * vdd, bit <= 0.3 * vdd
    highb, lowb = bitb >= 0.7 * vdd, bitb <= 0.3 * vdd
    for index in range(bit.size):
        if not (high[index] and lowb[index]) and not (low[index] and highb[index]):
            raise MeasurementError(f"trial {index}: BIT {bit[index]:.3f} V and BITB {bitb[index]:.3f} V are no decision")
    return high.astype(int)


def threshold(difference, bits, resolution):
    """INN - INP at which the decision turns from 1 to 0, and the width of the bracket around it.

    The first two trials are the ends of the search and must decide 1 and 0.
    """
    difference = np.asarray(difference, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if difference.size < 3:
        raise MeasurementError(f"{difference.size} trials, the search needs at least 3")
    if not difference[0] < difference[1]:
        raise MeasurementError("the search does not start from a bracket")
    if bits[0] != 1 or bits[1] != 0:
        raise MeasurementError(
            f"threshold outside {1e3 * difference[0]:+.1f} to {1e3 * difference[1]:+.1f} mV "
            f"(decisions {bits[0]} and {bits[1]} at the ends)")
    ones = difference[bits == 1]
    zeros = difference[bits == 0]
    below, above = ones.max(), zeros.min()
    if below >= above:
        raise MeasurementError(f"decision 1 at {1e3 * below:+.4f} mV lies above decision 0 at {1e3 * above:+.4f} mV")
    width = above - below
    if width > resolution:
        raise MeasurementError(f"bracket of {1e3 * width:.4f} mV is wider than {1e3 * resolution:.4f} mV")
    return 0.5 * (below + above), width


def main():
    parser = argparse.ArgumentParser(description="decision threshold of the comparator")
    parser.add_argument("--data", required=True)
    parser.add_argument("--resolution", type=float, default=0.1e-3)
    arguments = parser.parse_args()

    def figures():
        table = read_table(run_folder() / arguments.data)
        bits = decided_bits(column(table, "bit"), column(table, "bitb"), column(table, "vdd"))
        offset, width = threshold(column(table, "difference"), bits, arguments.resolution)
        print_figure("offset_mv", 1e3 * offset)
        print_figure("resolution_mv", 1e3 * width)

    run(figures)


if __name__ == "__main__":
    main()
