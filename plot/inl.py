from measure import curves
from plot import style

STRETCH_LSB = 2

def main():
    options = style.arguments("model transfer and INL from the inl bench", "data")
    current, count, line, inl = curves.inl_sweep(options.data)
    figure, (transfer_axis, inl_axis) = style.figure(rows=2)

    transfer_axis.plot(current, count, "o", markersize=2.5, color="tab:blue", label="count")
    transfer_axis.plot(current, line, color="black", linewidth=0.8, label="best straight line")
    transfer_axis.set_ylabel(f"ones in {curves.COUNT_WINDOW} clocks")
    transfer_axis.legend(loc="upper left", fontsize=8)

    worst = curves.worst(inl)
    inl_axis.plot(current, inl, "o-", markersize=2.5, color="tab:red")
    inl_axis.axhline(0, color="black", linewidth=0.6)
    for bound in (-STRETCH_LSB, STRETCH_LSB):
        inl_axis.axhline(bound, color="grey", linewidth=0.8, linestyle="--")
    inl_axis.text(current[0], STRETCH_LSB, "stretch limit ±2 LSB over ±9 nA", fontsize=7, va="bottom")
    inl_axis.text(0.5, 0.04, f"largest |INL| {abs(worst):.2f} LSB", transform=inl_axis.transAxes, ha="center",
                  fontsize=8)
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("input current (nA)")
    style.save(figure, f"Model transfer and INL, inl bench, {options.corner}, {options.netlist}", options.png)


if __name__ == "__main__":
    style.run(main)
