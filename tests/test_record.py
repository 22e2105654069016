import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure import model, record
from measure.waves import MeasurementError
from model import bench

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 10e-6
SOURCE, SINK = 10.13e-9, 10.13e-9


CASES = ROOT / "tests/cases"


def row_limits(name):
    rows = tomllib.loads((ROOT / "signoff/channel.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == name)
    return row.get("min"), row.get("max")


# FRACTIONAL COUNT

def test_fractional_count_takes_the_charge_left_on_the_integrator():
    # 19 mV more on OUT at the end is 1.06 pF x 19 mV = 20.14 fC, 0.0994 of the 202.6 fC that one count holds
    fraction = record.fractional_count(166, 0.0, 0.019, 1.06e-12, PERIOD, SOURCE, SINK)
    assert fraction == pytest.approx(166 - 20.14e-15 / 202.6e-15, abs=1e-9)
    assert fraction == pytest.approx(165.9006, abs=1e-4)


def test_fractional_count_follows_the_sign_of_the_out_step():
    rising = record.fractional_count(166, 0.0, 0.019, 1.06e-12, PERIOD, SOURCE, SINK)
    falling = record.fractional_count(166, 0.019, 0.0, 1.06e-12, PERIOD, SOURCE, SINK)
    assert rising == pytest.approx(166 - 0.0994, abs=1e-4)
    assert falling == pytest.approx(166 + 0.0994, abs=1e-4)


def loop(current, clocks, q_rise=0.0, q_fall=0.0, capacitance=1.06e-12, out=0.6, previous=0):
    """A first-order loop advanced by charge balance, as the model does."""
    start = out
    bits = []
    for _ in range(clocks):
        bit = int(0.6 - out > 0)
        charge = PERIOD * (current + (-SINK if bit else SOURCE))
        if bit and not previous:
            charge += q_rise
        if previous and not bit:
            charge += q_fall
        out -= charge / capacitance
        bits.append(bit)
        previous = bit
    return np.array(bits), start, out


def test_fractional_count_is_the_ideal_count_plus_the_edge_charges():
    q_rise, q_fall = 0.4e-15, -0.55e-15
    bits, start, end = loop(3e-9, 256, q_rise, q_fall)
    rises = int(np.count_nonzero(np.diff(np.concatenate([[0], bits])) == 1))
    falls = int(np.count_nonzero(np.diff(np.concatenate([[0], bits])) == -1))
    ideal = 256 * (3e-9 + SOURCE) / (SOURCE + SINK)
    expected = ideal + (rises * q_rise + falls * q_fall) / (PERIOD * (SOURCE + SINK))
    fraction = record.fractional_count(int(bits.sum()), start, end, 1.06e-12, PERIOD, SOURCE, SINK)
    assert fraction == pytest.approx(expected, abs=1e-9)
    assert abs(fraction - int(bits.sum())) < 1


@pytest.mark.parametrize("arguments", [
    (166, 0.0, float("nan"), 1.06e-12, PERIOD, SOURCE, SINK),
    (166, 0.0, 0.01, -1.06e-12, PERIOD, SOURCE, SINK),
    (166, 0.0, 0.01, 1.06e-12, PERIOD, 0.0, SINK),
    (-1, 0.0, 0.01, 1.06e-12, PERIOD, SOURCE, SINK),
])
def test_fractional_count_refuses_garbled_input(arguments):
    with pytest.raises(MeasurementError):
        record.fractional_count(*arguments)


# AGREEMENT OF THE MODEL IN ICARUS

TT = {"PERIOD": PERIOD, "CINT": 1.063e-12, "CELECTRODE": 1e-12, "GAIN": 4400.0, "ISOURCE": 10.128e-9,
      "ISINK": 10.129e-9, "ILEAK": 1.4e-17, "QRISE": 0.345e-15, "QFALL": -0.535e-15, "COMPARATOR_OFFSET": 1e-5,
      "VREF": 0.6, "OUT_START": 0.6123, "BIT_START": 0}


def model_fraction(folder, settings, current, clocks, name):
    settings = {**settings, "IIN": current, "CLOCKS": clocks}
    bits, outs = model.model_trace(bench.icarus(folder, "model/trace_tb.sv", "trace_tb", settings, name=name), clocks)
    capacitance = model.model_capacitance(settings["CINT"], settings["CELECTRODE"], settings["GAIN"])
    return record.fractional_count(int(bits.sum()), settings["OUT_START"], outs[-1], capacitance, PERIOD,
                                   settings["ISOURCE"], settings["ISINK"])


@pytest.mark.parametrize("row, current, clocks", [("model_fraction", 3e-9, 256),
                                                  ("model_fraction_negative", -7.37e-9, 128)])
def test_a_wrong_charge_per_rise_fails_the_agreement(tmp_path, row, current, clocks):
    low, high = row_limits(row)
    right = model_fraction(tmp_path, TT, current, clocks, "right")
    again = model_fraction(tmp_path, TT, current, clocks, "again")
    wrong = model_fraction(tmp_path, {**TT, "QRISE": TT["QRISE"] + 1e-15}, current, clocks, "wrong")
    assert low <= again - right <= high
    assert not low <= wrong - right <= high
    # 1 fC more per rise is charge into ELEC, which the loop returns with more ones
    assert wrong - right > 0


def test_a_wrong_charge_per_fall_fails_the_agreement(tmp_path):
    low, high = row_limits("model_fraction")
    right = model_fraction(tmp_path, TT, 3e-9, 256, "right")
    wrong = model_fraction(tmp_path, {**TT, "QFALL": TT["QFALL"] - 1e-15}, 3e-9, 256, "wrong")
    assert wrong - right < low


# OUT AT THE EDGES

@pytest.mark.parametrize("first, second", [([0.010, -0.020, 0.030], [0.013, -0.024, 0.030]),
                                           ([0.013, -0.024, 0.030], [0.010, -0.020, 0.030])])
def test_out_rms_difference_of_two_records(first, second):
    # differences of 3, 4 and 0 mV give sqrt(25 / 3) mV
    assert record.out_rms_difference(first, second) == pytest.approx(np.sqrt(25e-6 / 3), rel=1e-9)


def test_out_rms_difference_of_equal_records_is_zero():
    assert record.out_rms_difference([0.01, 0.02], [0.01, 0.02]) == 0.0


@pytest.mark.parametrize("model, transistors", [([0.01, 0.02], [0.01]), ([], []), ([0.01, float("nan")], [0.01, 0.02]),
                                                ([[0.01, 0.02]], [[0.01, 0.02]])])
def test_out_rms_difference_refuses_garbled_records(model, transistors):
    with pytest.raises(MeasurementError):
        record.out_rms_difference(model, transistors)


def recorded_channel():
    settings, bits, outs = {}, [], []
    for line in (CASES / "channel_out_edges_tt.txt").read_text().splitlines():
        words = line.split()
        if words and words[0] == "parameter":
            settings[words[1]] = int(words[2]) if words[1] == "BIT_START" else float(words[2])
        elif words and words[0] == "edge":
            bits.append(int(words[3]))
            outs.append(float(words[5]))
    return settings, np.array(bits), np.array(outs)


def model_out_rms(folder, settings, outs, name):
    settings = {**settings, "CLOCKS": outs.size - 1}
    text = bench.icarus(folder, "model/trace_tb.sv", "trace_tb", settings, name=name)
    _, model_outs = model.model_trace(text, outs.size - 1)
    return record.out_rms_difference(model_outs - settings["VREF"], outs[1:])


def model_step_rms(folder, settings, bits, outs, name):
    """The model restarted at each edge from the recorded OUT and bit, as the channel bench runs it."""
    clocks = outs.size - 1
    vref = settings["VREF"]
    (folder / "edges.txt").write_text("".join(f"{vref + out:.9e} {bit}\n" for out, bit in zip(outs[:-1], bits[:-1])))
    settings = {**settings, "CLOCKS": clocks, "RESTART": 1}
    text = bench.icarus(folder, "model/trace_tb.sv", "trace_tb", settings, name=name)
    model_bits, model_outs = model.model_trace(text, clocks)
    rms, _ = record.step_difference(model_bits, model_outs - vref, bits, outs[1:], outs[0],
                                    settings["COMPARATOR_OFFSET"], bench.THRESHOLD_BAND)
    return rms


def test_the_recorded_channel_agrees_with_its_model(tmp_path):
    settings, bits, outs = recorded_channel()
    assert model_out_rms(tmp_path, settings, outs, "recorded") == pytest.approx(0.3066e-3, abs=0.01e-3)
    assert model_step_rms(tmp_path, settings, bits, outs, "step") == pytest.approx(0.0176e-3, abs=0.002e-3)
    # the row is in mV
    assert 1e3 * model_step_rms(tmp_path, settings, bits, outs, "step") <= row_limits("model_out_rms")[1]


@pytest.mark.parametrize("change", [{"GAIN": 100.0}, {"COMPARATOR_OFFSET": 5.0366e-3},
                                    {"COMPARATOR_OFFSET": -4.9634e-3}, {"RTRACK": 0.0}])
def test_a_model_with_low_gain_offset_or_no_tracking_level_fails_the_row(tmp_path, change):
    settings, bits, outs = recorded_channel()
    changed = {**settings, **change}
    assert 1e3 * model_step_rms(tmp_path, changed, bits, outs, "changed") > row_limits("model_out_rms")[1]


def test_a_model_with_a_wrong_capacitance_fails_the_row(tmp_path):
    settings, bits, outs = recorded_channel()
    changed = {**settings, "CINT": 1.01 * settings["CINT"]}
    assert 1e3 * model_step_rms(tmp_path, changed, bits, outs, "changed") > row_limits("model_out_rms")[1]


# ONE CLOCK OF THE MODEL AT A TIME

STEP_BITS = np.array([0, 1, 0, 1])                   # before the first clock, then one per clock
STEP_OUTS = np.array([-0.100, 0.020, -0.080])        # OUT - VREF after each clock
STEP_START = 0.030                                  # OUT - VREF at the first edge


@pytest.mark.parametrize("model_outs, transistor_outs", [
    (STEP_OUTS + np.array([3e-3, -4e-3, 0.0]), STEP_OUTS),
    (STEP_OUTS, STEP_OUTS + np.array([3e-3, -4e-3, 0.0])),
])
def test_step_difference_of_two_records(model_outs, transistor_outs):
    # differences of 3, 4 and 0 mV give sqrt(25 / 3) mV, whichever record is the model's
    rms, left_out = record.step_difference(STEP_BITS[1:], model_outs, STEP_BITS, transistor_outs, STEP_START,
                                           0.0, 0.25e-3)
    assert rms == pytest.approx(np.sqrt(25e-6 / 3), rel=1e-9)
    assert left_out == 0


@pytest.mark.parametrize("first_out, rms, left_out", [
    # 0.1 mV below VREF lies inside the band, so the clock decided the other way is left out
    (0.0001, 0.0, 1),
    # 2 mV below VREF is no longer the comparator's to decide, so the clock's 190 mV counts
    (0.002, 0.190 / np.sqrt(3), 0),
])
def test_step_difference_at_and_beyond_the_threshold(first_out, rms, left_out):
    outs = np.array([first_out, -0.080, 0.050])
    model_outs = np.array([first_out, -0.080 + 0.190, 0.050])
    found = record.step_difference(np.array([1, 1, 0]), model_outs, np.array([0, 1, 0, 0]), outs, 0.030, 0.0,
                                   0.25e-3)
    assert found[0] == pytest.approx(rms, rel=1e-9, abs=1e-12)
    assert found[1] == left_out


@pytest.mark.parametrize("arguments", [
    (STEP_BITS[1:], STEP_OUTS[:2], STEP_BITS, STEP_OUTS, STEP_START, 0.0, 0.25e-3),
    (STEP_BITS[1:], STEP_OUTS, STEP_BITS[1:], STEP_OUTS, STEP_START, 0.0, 0.25e-3),
    (STEP_BITS[1:], STEP_OUTS, STEP_BITS, np.array([-0.1, np.nan, -0.08]), STEP_START, 0.0, 0.25e-3),
    (np.array([0, 2, 0]), STEP_OUTS, STEP_BITS, STEP_OUTS, STEP_START, 0.0, 0.25e-3),
    (STEP_BITS[1:], STEP_OUTS, STEP_BITS, STEP_OUTS, STEP_START, 0.0, -1e-3),
    (np.array([]), np.array([]), np.array([0]), np.array([]), STEP_START, 0.0, 0.25e-3),
    (np.array([1]), np.array([0.1]), np.array([0, 0]), np.array([-0.1]), 0.0, 0.0, 0.25e-3),
])
def test_step_difference_refuses_garbled_records(arguments):
    with pytest.raises(MeasurementError):
        record.step_difference(*arguments)


# BIT EDGES

@pytest.mark.parametrize("rise, fall", [(24e-9, 18e-9), (18e-9, 24e-9)])
def test_edge_delays_tell_rise_from_fall(rise, fall):
    bits = np.array([0, 1, 1, 0, 1, 0, 0])
    delays = np.array([rise - 1e-9, np.nan, fall, rise, fall - 2e-9, np.nan])
    longest_rise, longest_fall, shortest = record.edge_delays(delays, bits)
    assert longest_rise == pytest.approx(rise)
    assert longest_fall == pytest.approx(fall)
    assert shortest == pytest.approx(min(rise - 1e-9, fall - 2e-9))


def test_edge_delays_refuse_a_glitch():
    bits = np.array([0, 1, 1, 0])
    with pytest.raises(MeasurementError):
        record.edge_delays(np.array([20e-9, 15e-9, 18e-9]), bits)


def test_edge_delays_refuse_a_change_with_no_edge():
    bits = np.array([0, 1, 1, 0])
    with pytest.raises(MeasurementError):
        record.edge_delays(np.array([20e-9, np.nan, np.nan]), bits)


def test_edge_delays_need_both_directions():
    with pytest.raises(MeasurementError):
        record.edge_delays(np.array([20e-9, np.nan, np.nan]), np.array([0, 1, 1, 1]))


def test_edge_delays_refuse_bits_that_do_not_fit_the_clocks():
    with pytest.raises(MeasurementError):
        record.edge_delays(np.array([20e-9, 18e-9]), np.array([0, 1, 0, 1]))


def test_edge_delays_from_a_bit_wave():
    edges = np.arange(4) * PERIOD + 1e-6
    time = np.linspace(0, 4 * PERIOD + 1e-6, 40001)
    levels, given = [1, 0, 0, 1], [24e-9, 17e-9, 0.0, 22e-9]
    bit = np.zeros(time.size)
    for k, edge in enumerate(edges):
        if k != 2:
            bit[time >= edge + given[k]] = levels[k]
    delays = model.decision_delays(time, 1.8 * bit, 1.8, edges)
    rise, fall, shortest = record.edge_delays(delays, np.array([0] + levels))
    assert rise == pytest.approx(24e-9, abs=1.1e-9)
    assert fall == pytest.approx(17e-9, abs=1.1e-9)
    assert shortest == pytest.approx(17e-9, abs=1.1e-9)


# SUPPLY

def test_supply_charge_of_a_steady_current_with_one_heavier_period():
    time = np.linspace(0, 4 * PERIOD, 40001)
    current = np.full(time.size, -3.93e-6)
    current[(time > 2.1 * PERIOD) & (time < 2.1 * PERIOD + 10e-9)] -= 100e-6
    charge, spread = record.supply_charge(time, current, 0.0, PERIOD, 4)
    assert spread == pytest.approx(1e-12, rel=0.02)
    assert charge == pytest.approx(39.3e-12 + 0.25e-12, rel=1e-3)


def test_supply_charge_averages_out_ringing():
    time = np.linspace(0, 3 * PERIOD, 30001)
    current = -3.93e-6 + 4.7e-6 * np.where(np.arange(time.size) % 2, 1.0, -1.0)
    charge, spread = record.supply_charge(time, current, 0.0, PERIOD, 3)
    assert charge == pytest.approx(39.3e-12, rel=1e-3)
    assert spread < 0.01e-12


def test_supply_charge_refuses_a_supply_that_takes_charge():
    time = np.linspace(0, 2 * PERIOD, 2001)
    with pytest.raises(MeasurementError):
        record.supply_charge(time, np.full(time.size, 3.93e-6), 0.0, PERIOD, 2)


def test_supply_charge_refuses_periods_beyond_the_run():
    time = np.linspace(0, 2 * PERIOD, 2001)
    with pytest.raises(MeasurementError):
        record.supply_charge(time, np.full(time.size, -3.93e-6), 0.0, PERIOD, 3)
