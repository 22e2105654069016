from pathlib import Path

import numpy as np
import pytest

from measure.comparator_offset import decided_bits, threshold
from measure.waves import MeasurementError, column, read_table

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def levels(bits):
    bits = np.asarray(bits, dtype=float)
    return VDD * bits, VDD * (1 - bits), np.full(bits.size, VDD)


def test_bisection_file_gives_its_threshold():
    table = read_table(CASES / "comparator_offset_bisection.dat")
    bits = decided_bits(column(table, "bit"), column(table, "bitb"), column(table, "vdd"))
    offset, width = threshold(column(table, "difference"), bits, 0.1e-3)
    assert offset == pytest.approx(1.2402e-3, abs=1e-7)
    assert width == pytest.approx(0.0195e-3, abs=1e-7)


def test_negative_threshold():
    difference = [-0.02, 0.02, 0.0, -0.01, -0.005, -0.0025, -0.00375, -0.003125]
    bits = [1, 0, 0, 1, 1, 0, 1, 0]
    offset, _ = threshold(difference, bits, 1e-3)
    assert offset == pytest.approx(-3.4375e-3)


def test_bracket_is_found_in_either_order_of_trials():
    difference = [-0.02, 0.02, 0.0021, 0.0019, 0.0030, 0.0010]
    bits = [1, 0, 0, 1, 0, 1]
    order = [0, 1, 5, 4, 3, 2]
    for trials in (range(6), order):
        trials = list(trials)
        offset, width = threshold(np.array(difference)[trials], np.array(bits)[trials], 0.5e-3)
        assert offset == pytest.approx(2.0e-3)
        assert width == pytest.approx(0.2e-3)


def test_threshold_outside_the_search_fails():
    with pytest.raises(MeasurementError, match="outside"):
        threshold([-0.02, 0.02, 0.0], [1, 1, 1], 1e-3)
    with pytest.raises(MeasurementError, match="outside"):
        threshold([-0.02, 0.02, 0.0], [0, 0, 0], 1e-3)


def test_contradicting_decisions_fail():
    with pytest.raises(MeasurementError, match="lies above"):
        threshold([-0.02, 0.02, 0.001, 0.002], [1, 0, 0, 1], 1e-2)


def test_coarse_bracket_fails():
    with pytest.raises(MeasurementError, match="wider"):
        threshold([-0.02, 0.02, 0.0], [1, 0, 1], 0.1e-3)


def test_undecided_or_equal_outputs_fail():
    bit, bitb, vdd = levels([1, 0, 1])
    decided_bits(bit, bitb, vdd)
    with pytest.raises(MeasurementError, match="trial 1"):
        decided_bits(bit, [0.0, 0.9, 0.0], vdd)
    with pytest.raises(MeasurementError, match="trial 2"):
        decided_bits(bit, [0.0, VDD, VDD], vdd)


def test_garbled_missing_or_empty_files_fail():
    for name in ("garbled.dat", "no_such_file.dat", "header_only.dat"):
        with pytest.raises(MeasurementError):
            read_table(CASES / name)
    table = read_table(CASES / "comparator_offset_bisection.dat")
    with pytest.raises(MeasurementError):
        column(table, "inn")
