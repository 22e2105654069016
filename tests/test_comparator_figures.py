import numpy as np
import pytest

from measure.comparator import decisions, summary
from measure.waves import MeasurementError

VDD, FIRST_EDGE, PERIOD = 1.8, 5e-6, 10e-6


def bench_run(inputs, responses):
    """INN steps at mid-period; each response is a list of (delay, level) changes of BIT after an edge."""
    time, bit, inn = [0.0], [0.0], [0.6 + inputs[0]]
    level = 0.0
    for index, (difference, changes) in enumerate(zip(inputs, responses)):
        edge = FIRST_EDGE + index * PERIOD
        for delay, value in changes:
            time += [edge + delay, edge + delay + 1e-10]
            bit += [level, value * VDD]
            level = value * VDD
            inn += [0.6 + difference, 0.6 + difference]
        following = inputs[index + 1] if index + 1 < len(inputs) else difference
        time += [edge + PERIOD / 2, edge + PERIOD / 2 + 1e-7]
        bit += [level, level]
        inn += [0.6 + difference, 0.6 + following]
    time.append(FIRST_EDGE + len(inputs) * PERIOD + 1e-6)
    bit.append(level)
    inn.append(inn[-1])
    bit = np.array(bit)
    return np.array(time), bit, VDD - bit, np.full(len(time), 0.6), np.array(inn)


def test_right_decisions_with_their_delay():
    # INN above INP gives BIT 0, below gives BIT 1
    run = bench_run([0.02, -0.02, -0.1], [[], [(20e-9, 1)], []])
    rows = decisions(*run, VDD, FIRST_EDGE, PERIOD, 3)
    assert [(row[0], row[1], row[2]) for row in rows] == [(0, 0, 0), (1, 1, 1), (1, 1, 0)]
    assert rows[1][3] == pytest.approx(20e-9, abs=1e-9)


def test_glitch_and_wrong_decision_are_seen():
    run = bench_run([-0.02, 0.05], [[(1e-9, 1), (150e-9, 0), (300e-9, 1)], [(10e-9, 1)]])
    rows = decisions(*run, VDD, FIRST_EDGE, PERIOD, 2)
    assert rows[0][2] == 3 and rows[0][0] == rows[0][1] == 1
    assert rows[1][0] == 0 and rows[1][1] == 1


def test_equal_outputs_are_timed():
    time = np.array([0, 5e-6, 5.001e-6, 5.009e-6, 5.01e-6, 15e-6, 16e-6])
    bit = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 1.8])
    bitb = np.array([1.8, 1.8, 1.8, 1.8, 0, 0, 0])
    inp = np.full(time.size, 0.6)
    inn = np.full(time.size, 0.5)
    rows = decisions(time, bit, bitb, inp, inn, VDD, FIRST_EDGE, PERIOD, 1)
    assert rows[0][4] == pytest.approx(9e-9, rel=1e-3)


def test_undecidable_input_fails():
    run = bench_run([0.0, 0.02], [[], []])
    with pytest.raises(MeasurementError):
        decisions(*run, VDD, FIRST_EDGE, PERIOD, 2)


def test_summary_takes_the_worst_in_either_order():
    # expected, final, changes, delay, equal time, input size
    first = (1, 1, 1, 30e-9, 2e-9, 0.02)
    second = (0, 0, 1, 500e-9, 0.5e-9, 0.1)
    for rows in ([first, second], [second, first]):
        assert summary(rows, 10e-3)[3:] == (2e-9, 500e-9)


def test_summary_judges_only_inputs_beyond_the_offset_budget():
    rows = [(1, 0, 1, 1e-8, 0.0, 0.5e-3), (0, 1, 1, 1e-8, 0.0, 0.02), (1, 1, 3, 1e-8, 0.0, 0.02)]
    wrong, small, extra, _, _ = summary(rows, 10e-3)
    assert (wrong, small, extra) == (1, 1, 2)
