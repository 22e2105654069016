import itertools
from pathlib import Path

from matplotlib.lines import Line2D

from measure import curves
from measure.waves import read_table
from plot import style

LEVELS = ("0.33", "0.6", "0.87")
COLOURS = {"0.33": "tab:blue", "0.6": "tab:green", "0.87": "tab:red"}
PATTERNS = {(0, 0): "-", (0, 1): "--", (1, 0): "-.", (1, 1): ":"}


def main():
    options = style.arguments("integrator loop gain and phase from the ota bench", "folder")
    folder = Path(options.folder)
    figure, (gain_axis, phase_axis) = style.figure(rows=2)
    margins = []

    for phase, state, level in itertools.product((0, 1), (0, 1), LEVELS):
        tables = [read_table(folder / f"ota-{drive}-{phase}-{state}-{level}.dat") for drive in ("in", "out")]
        freq, gain, angle, crossing, margin = curves.loop_response(*tables)
        margins.append((margin, crossing, phase, state, level))
        pattern = dict(color=COLOURS[level], linestyle=PATTERNS[(phase, state)])
        gain_axis.semilogx(freq, gain, **pattern)
        phase_axis.semilogx(freq, angle, **pattern)

    margin, crossing, phase, state, level = min(margins)
    gain_axis.axhline(0, color="black", linewidth=0.6)
    gain_axis.plot(crossing, 0, "ko", markersize=4)
    gain_axis.annotate(f"unity {crossing / 1e6:.2f} MHz", (crossing, 0), xytext=(8, 8), textcoords="offset points")
    phase_axis.axhline(-180, color="black", linewidth=0.6)
    phase_axis.axvline(crossing, color="black", linewidth=0.6, linestyle=":")
    phase_axis.annotate(f"least margin {margin:.1f}° (clock {'high' if phase else 'low'}, BIT {state}, "
                        f"OUT {level} V)", (crossing, margin - 180), xytext=(-250, 20), textcoords="offset points",
                        arrowprops=dict(arrowstyle="->", linewidth=0.6))

    gain_axis.set_ylabel("loop gain (dB)")
    keys = [Line2D([], [], color=COLOURS[level], label=f"OUT {level} V") for level in LEVELS]
    for (phase, state), pattern in PATTERNS.items():
        keys.append(Line2D([], [], color="black", linestyle=pattern, linewidth=0.9,
                           label=f"clock {'high' if phase else 'low'}, BIT {state}"))
    gain_axis.legend(handles=keys, loc="lower left", fontsize=7, ncol=2)
    phase_axis.set_ylabel("phase (°)")
    phase_axis.set_xlabel("frequency (Hz)")
    style.save(figure, f"Integrator loop gain, ota bench, {options.corner}, {options.netlist}", options.png)


if __name__ == "__main__":
    style.run(main)
