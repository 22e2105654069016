import os
import sys

from measure.waves import MeasurementError, column, print_figure, read_table


def run_setting(name):
    """A number that signoff sets for the run, such as SIGNOFF_VDD or a row's parameter."""
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {value}") from None


def supply_voltage():
    return run_setting("SIGNOFF_VDD")


def latch_state(table, name):
    """The comparator latch's state at a held operating point, which must sit at a rail."""
    q = column(table, "v(xcomparator.q)")[0]
    qb = column(table, "v(xcomparator.qb)")[0]
    vdd = supply_voltage()
    if abs(q - qb) < 0.8 * vdd:
        raise MeasurementError(f"{name}: latch undecided, Q at {q:.3f} V and QB at {qb:.3f} V")
    return int(q > qb)


def held_operating_point(path, out_window=20e-3, elec_window=1e-3):
    """The second operating point of a held-loop bench, which must sit on its target with a decided latch."""
    table = read_table(path)
    print_figure("latch_q", latch_state(table, path.name))
    out = column(table, "v(out)")[0]
    elec = column(table, "v(elec)")[0]
    vref = column(table, "v(vref)")[0]
    target = column(table, "target")[0]
    if abs(out - target) > out_window:
        raise MeasurementError(f"{path.name}: OUT at {out:.4f} V, target {target:.3f} V")
    if abs(elec - vref) > elec_window:
        raise MeasurementError(f"{path.name}: ELEC {1e3 * (elec - vref):+.3f} mV from VREF")
    return out, elec, vref


def run(main):
    try:
        main()
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
