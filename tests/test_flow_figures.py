import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import pytest

from measure.flow import read_figures, route_violations, worst
from measure.waves import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def test_corner_figures_are_read():
    figures = read_figures(CASES / "flow_fast.txt")
    assert figures["setup_slack_ns"] == pytest.approx(2499.2915, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.19281, abs=1e-5)
    assert figures["endpoints"] == 95


@pytest.mark.parametrize("name", ["flow_no_hold.txt", "flow_garbled.txt", "flow_missing.txt"])
def test_missing_or_garbled_figures_fail(name):
    with pytest.raises(MeasurementError):
        read_figures(CASES / name)


def test_repeated_figure_fails(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text((CASES / "flow_slow.txt").read_text() + "hold_slack_ns 5.0\n")
    with pytest.raises(MeasurementError, match="given twice"):
        read_figures(path)


def corner(setup, hold, antennas=0, unrouted=0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "endpoints": 95,
            "antenna_violations": antennas, "unrouted_nets": unrouted}


def test_worst_slack_in_either_order():
    first = worst({"slow": corner(2.0, 0.6), "fast": corner(3.0, 0.2)})
    second = worst({"slow": corner(3.0, 0.2), "fast": corner(2.0, 0.6)})
    for result in (first, second):
        assert result["setup_slack_ns"] == 2.0 and result["hold_slack_ns"] == 0.2


def test_negative_slack_is_kept():
    assert worst({"slow": corner(-0.5, 0.3), "fast": corner(1.0, -0.1)})["hold_slack_ns"] == -0.1


def test_corners_disagreeing_on_routing_fail():
    with pytest.raises(MeasurementError, match="disagree"):
        worst({"slow": corner(2.0, 0.6, antennas=1), "fast": corner(3.0, 0.2)})


def test_route_violations_are_counted():
    assert route_violations(CASES / "route_drc_two.rpt") == 2
    assert route_violations(CASES / "route_drc_clean.rpt") == 0


@pytest.mark.parametrize("name", ["route_drc_garbled.rpt", "route_drc_missing.rpt"])
def test_missing_or_garbled_route_report_fails(name):
    with pytest.raises(MeasurementError):
        route_violations(CASES / name)
