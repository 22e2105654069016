from pathlib import Path

from matplotlib.ticker import NullFormatter, ScalarFormatter

from measure import curves
from measure.waves import read_table
from plot import style


def main():
    options = style.arguments("input-referred current noise from the noise bench", "folder")
    folder = Path(options.folder)
    figure, (axis,) = style.figure()

    for state, colour in ((0, "tab:blue"), (1, "tab:red")):
        freq, density, rms = curves.noise_density(read_table(folder / f"noise-density-{state}.dat"))
        connected = "source" if state == 0 else "sink"
        axis.loglog(freq, 1e15 * density, color=colour,
                    label=f"BIT {state}, {connected} on ELEC: {1e12 * rms:.2f} pA rms over 1 to 12 Hz")

    axis.axvspan(1, 12, color="grey", alpha=0.12)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (fA/√Hz)")
    for scale in (axis.xaxis, axis.yaxis):
        scale.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_yticks([40, 50, 60, 80, 100, 150, 200])
    axis.legend(loc="upper right", fontsize=8)
    style.save(figure, f"Input current noise, noise bench (.noise estimate, DAC on), {options.corner}, "
                       f"{options.netlist}", options.png)


if __name__ == "__main__":
    style.run(main)
