import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import pytest

from measure.logic import bench_failures, run_bench
from measure.waves import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_clean_bench_has_no_failures():
    assert bench_failures("decimator_tb", log("logic_clean.log")) == 0


def test_failures_are_counted():
    assert bench_failures("decimator_tb", log("logic_two_failures.log")) == 2


def test_summary_of_another_bench_is_not_taken():
    with pytest.raises(MeasurementError, match="0 summary lines"):
        bench_failures("decimator_reset_tb", log("logic_clean.log"))


@pytest.mark.parametrize("name", ["logic_cut_short.log", "logic_garbled.log", "logic_twice.log"])
def test_missing_garbled_or_repeated_summary_fails(name):
    with pytest.raises(MeasurementError):
        bench_failures("decimator_tb", log(name))


def test_summary_below_the_fail_lines_fails():
    with pytest.raises(MeasurementError, match="2 FAIL lines"):
        bench_failures("decimator_tb", log("logic_undercounted.log"))


def test_compile_error_fails(tmp_path):
    with pytest.raises(MeasurementError, match="exited with"):
        run_bench("broken_tb", [str(CASES / "broken_tb.sv")], tmp_path)


def test_bench_without_summary_fails(tmp_path):
    with pytest.raises(MeasurementError, match="0 summary lines"):
        run_bench("silent_tb", [str(CASES / "silent_tb.sv")], tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="not installed"):
        run_bench("silent_tb", [str(CASES / "silent_tb.sv")], tmp_path)
