import argparse
import math
import re
from pathlib import Path

from measure.common import run
from measure.waves import MeasurementError, print_figure

CORNERS = ("slow", "fast")
NAMES = ("setup_slack_ns", "hold_slack_ns", "endpoints", "antenna_violations", "unrouted_nets")
RESULTS = Path("results/sky130hd/decimator/base")
REPORTS = Path("reports/sky130hd/decimator/base")


def read_figures(path):
    """The name and value lines that flow/report.tcl writes for one corner."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected a name and a value")
        name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        figures[name] = value
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    if figures["endpoints"] < 1:
        raise MeasurementError(f"{path}: no timing endpoints")
    return figures


def route_violations(path):
    """Violations in the detailed router's final DRC report, which is empty for a clean route."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text()
    count = len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))
    if count == 0 and text.strip():
        raise MeasurementError(f"{path}: text without a violation entry")
    return count


def worst(corners):
    """Least setup and hold slack over the corners, and the routing figures, which must agree."""
    if not corners:
        raise MeasurementError("no corner timed")
    routing = {(figures["antenna_violations"], figures["unrouted_nets"]) for figures in corners.values()}
    if len(routing) != 1:
        raise MeasurementError(f"the corners disagree on antennas and unrouted nets: {sorted(routing)}")
    antennas, unrouted = routing.pop()
    return {
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners.values()),
        "antenna_violations": int(antennas),
        "unrouted_nets": int(unrouted),
    }


def main():
    parser = argparse.ArgumentParser(description="figures of the decimator's flow")
    parser.add_argument("--work", required=True, help="WORK_HOME of the flow")
    arguments = parser.parse_args()

    def figures():
        work = Path(arguments.work)
        for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
            if not (work / RESULTS / name).is_file():
                raise MeasurementError(f"the flow left no {name}")
        corners = {corner: read_figures(work / f"figures_{corner}.txt") for corner in CORNERS}
        for corner, values in corners.items():
            print(f"{corner}: setup slack {values['setup_slack_ns']:.3f} ns, "
                  f"hold slack {values['hold_slack_ns']:.3f} ns, {values['endpoints']:.0f} endpoints")
        result = worst(corners)
        drc = route_violations(work / REPORTS / "5_route_drc.rpt")
        print(f"routing: {drc} DRC violations, {result['antenna_violations']} antenna violations, "
              f"{result['unrouted_nets']} unrouted nets")
        print_figure("setup_slack_ns", result["setup_slack_ns"])
        print_figure("hold_slack_ns", result["hold_slack_ns"])
        print_figure("violations", drc + result["antenna_violations"] + result["unrouted_nets"])

    run(figures)


if __name__ == "__main__":
    main()
