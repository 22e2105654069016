"""Writes tests/cases/channel_out_edges_tt.txt from a channel bench run folder at tt: the model parameters that
the bench measured and the transistors' bit and OUT - VREF at each counted edge."""
import argparse
import pathlib
import sys

from model import bench
from measure.common import MeasurementError

HEADER = ("# OUT - VREF of the transistor channel at tt, +3.0 nA, at the first counted rising edge and after each of\n"
          "# 256 clocks, with the bit of the period that ends at each edge and the model parameters that the channel\n"
          "# bench measured beside it. Written by tests/record_case.py from {run}.\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="the channel bench's run folder at tt")
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--run", required=True, help="the run that made the record")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)

    parameters = [line for line in (args.folder / "trace_tb.log").read_text().splitlines()
                  if line.startswith("parameter ")]
    if not parameters:
        raise MeasurementError(f"{args.folder / 'trace_tb.log'}: no parameter lines")
    run = bench.transistor_run(args.folder, "channel.dat", args.vdd, bench.COUNT)
    outs = [run["out_start"], *run["outs"]]
    lines = [HEADER.format(run=args.run), *(line + "\n" for line in parameters),
             f"parameter BIT_START {int(run['bits'][0])}\n"]
    lines += [f"edge {k} bit {int(bit)} out {out:.9e}\n" for k, (bit, out) in enumerate(zip(run["bits"], outs))]
    args.output.write_text("".join(lines))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"record_case: {error}")
