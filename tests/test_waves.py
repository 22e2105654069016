from pathlib import Path

import numpy as np
import pytest

from measure.common import held_operating_point
from measure.waves import MeasurementError, column, read_table, value_at

CASES = Path(__file__).parent / "cases"


def test_complex_columns_pair_up():
    table = read_table(CASES / "complex_ac.dat")
    assert np.allclose(column(table, "frequency"), [1e5, 1e6])
    assert np.allclose(column(table, "v(out)"), [2, -1j])


@pytest.mark.parametrize("name", ["garbled.dat", "ragged.dat", "header_only.dat", "absent.dat"])
def test_bad_files_fail(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name)


def test_missing_vector_fails():
    with pytest.raises(MeasurementError):
        column(read_table(CASES / "complex_ac.dat"), "v(elec)")


def test_value_at_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 10.0, 30.0])
    assert np.allclose(value_at(time, signal, [0.5, 1.5]), [5.0, 20.0])
    with pytest.raises(MeasurementError):
        value_at(time, signal, [2.5])
    with pytest.raises(MeasurementError):
        value_at(time[::-1], signal, [0.5])


def test_held_operating_point_window(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    out, elec, vref = held_operating_point(CASES / "held_op_on_target.dat")
    assert out == pytest.approx(0.335)
    with pytest.raises(MeasurementError):
        held_operating_point(CASES / "held_op_railed.dat")
    # a latch left between the rails at the operating point fails, whatever OUT and ELEC read
    with pytest.raises(MeasurementError, match="latch undecided"):
        held_operating_point(CASES / "held_op_metastable.dat")
