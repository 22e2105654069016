from pathlib import Path

from measure import curves, figures
from measure.waves import read_table
from plot import style

LIMIT_UA_PER_V = 0.25
LIMIT_HZ = 1e6


def main():
    options = style.arguments("bulk-to-input transfer from the bulk bench", "folder")
    folder = Path(options.folder)
    figure, (axis,) = style.figure()

    for state, colour in ((0, "tab:blue"), (1, "tab:red")):
        freq, transfer = curves.bulk_transfer(read_table(folder / f"bulk-sub-{state}.dat"),
                                              read_table(folder / f"bulk-in-{state}.dat"))
        at_limit = figures.magnitude_at(freq, transfer, LIMIT_HZ)
        axis.loglog(freq, transfer, color=colour, label=f"BIT {state}: {at_limit:.3f} µA/V at 1 MHz")

    axis.plot(LIMIT_HZ, LIMIT_UA_PER_V, "kv", markersize=7, label="specification limit, 0.25 µA/V at 1 MHz")
    axis.axvline(LIMIT_HZ, color="black", linewidth=0.6, linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Vout/Vbulk| / |Vout/Iin| (µA/V)")
    axis.legend(loc="upper left", fontsize=8)
    style.save(figure, f"Bulk-to-input transfer, bulk bench (.ac ratio), {options.corner}, {options.netlist}",
               options.png)


if __name__ == "__main__":
    style.run(main)
