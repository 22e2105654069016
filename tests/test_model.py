from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.waves import MeasurementError
from model import bench

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 10e-6


# DAC AND LEAKAGE

def test_dac_halves_take_the_leakage_out_of_both_states():
    source, sink = model.dac_halves([10.2e-9, -10.0e-9], 0.05e-9)
    assert source == pytest.approx(10.15e-9)
    assert sink == pytest.approx(10.05e-9)


def test_dac_halves_refuse_swapped_states():
    with pytest.raises(MeasurementError):
        model.dac_halves([-10.0e-9, 10.2e-9], 0.0)


def test_leakage_is_the_mean_of_both_states():
    assert model.leakage_current([1e-13, 3e-13]) == pytest.approx(2e-13)
    assert model.leakage_current([3e-13, 1e-13]) == pytest.approx(2e-13)


def test_leakage_refuses_a_dac_left_on():
    with pytest.raises(MeasurementError):
        model.leakage_current([10e-9, 1e-13])


def test_leakage_refuses_a_missing_state():
    with pytest.raises(MeasurementError):
        model.leakage_current([1e-13])


# INTEGRATOR

def test_effective_capacitance_ignores_the_bench_resistor():
    freq, capacitance, resistance = 10.0, 1.06e-12, 100e9
    out = -1 / (1 / resistance + 2j * np.pi * freq * capacitance)
    assert model.effective_capacitance(freq, out, 1.0) == pytest.approx(1.06e-12, rel=1e-9)


def test_effective_capacitance_refuses_the_wrong_sign():
    with pytest.raises(MeasurementError):
        model.effective_capacitance(10.0, 1 / (2j * np.pi * 10.0 * 1e-12), 1.0)


def test_tracking_resistance_is_the_real_part_of_out_per_ampere():
    # 1.06 pF behind a 97 kOhm level, seen at 100 kHz
    freq, capacitance, level = 100e3, 1.06e-12, 97e3
    out = -1 / (2j * np.pi * freq * capacitance) + level
    assert model.tracking_resistance(freq, out, 1.0) == pytest.approx(97e3, rel=1e-9)
    assert model.tracking_resistance(freq, 2 * out, 2.0) == pytest.approx(97e3, rel=1e-9)


@pytest.mark.parametrize("freq, out", [(100e3, -1 / (2j * np.pi * 100e3 * 1e-12) - 97e3), (0.0, 97e3 + 1e6j),
                                       (100e3, 0.0)])
def test_tracking_resistance_refuses_a_level_below_the_charge_or_no_transfer(freq, out):
    with pytest.raises(MeasurementError):
        model.tracking_resistance(freq, out, 1.0)


def test_integrating_capacitance_undoes_the_finite_gain():
    cint, electrode, gain = 1.0e-12, 1.0e-12, 1000.0
    effective = cint * (1 + (1 + electrode / cint) / gain)
    assert model.integrating_capacitance(effective, electrode, gain) == pytest.approx(cint, rel=1e-12)


def test_model_capacitance_adds_the_gain_error():
    # Cint 1 pF, 1 pF electrode, gain 100: Ceff = 1 pF (1 + 2/100)
    assert model.model_capacitance(1e-12, 1e-12, 100.0) == pytest.approx(1.02e-12, rel=1e-12)
    effective = model.model_capacitance(1.063e-12, 1e-12, 4400.0)
    assert model.integrating_capacitance(effective, 1e-12, 4400.0) == pytest.approx(1.063e-12, rel=1e-12)


@pytest.mark.parametrize("cint, gain", [(0.0, 1000.0), (1e-12, 1.0), (float("nan"), 1000.0)])
def test_model_capacitance_refuses_no_capacitor_or_no_gain(cint, gain):
    with pytest.raises(MeasurementError):
        model.model_capacitance(cint, 1e-12, gain)


def test_integrating_capacitance_refuses_no_gain():
    with pytest.raises(MeasurementError):
        model.integrating_capacitance(1e-12, 1e-12, 0.5)


# TRANSITION CHARGE

def test_period_charges_of_a_steady_current_and_a_pulse():
    # 1 fC extra in the second period, as 100 nA for 10 ns on a 1 ns grid
    time = np.linspace(0, 3 * PERIOD, 30001)
    pulse = (time >= 1.2 * PERIOD) & (time <= 1.2 * PERIOD + 10e-9)
    current = np.where(pulse, 110e-9, 10e-9)
    charges = model.period_charges(time, current, 0.0, PERIOD, 3)
    assert charges[0] == pytest.approx(1e-13, rel=1e-9)
    assert charges[1] - charges[0] == pytest.approx(1e-15, rel=0.02)
    assert charges[2] == pytest.approx(1e-13, rel=1e-9)


def test_period_charges_refuse_periods_beyond_the_run():
    time = np.linspace(0, 2 * PERIOD, 101)
    with pytest.raises(MeasurementError):
        model.period_charges(time, np.zeros(time.size), 0.0, PERIOD, 3)


def pattern(q_rise, q_fall, high=-10.0e-9, low=10.2e-9, repeats=3):
    bits = np.array([0, 0, 1, 1] * repeats)
    charges = []
    for k, bit in enumerate(bits):
        charge = PERIOD * (high if bit else low)
        if k and bit != bits[k - 1]:
            charge += q_rise if bit else q_fall
        charges.append(charge)
    return np.array(charges), bits


@pytest.mark.parametrize("q_rise, q_fall", [(0.4e-15, -0.25e-15), (-0.25e-15, 0.4e-15)])
def test_transition_charges_tell_rise_from_fall(q_rise, q_fall):
    charges, bits = pattern(q_rise, q_fall)
    rise, fall, steady_low, steady_high = model.transition_charges(charges, bits, PERIOD)
    assert rise == pytest.approx(q_rise, abs=1e-20)
    assert fall == pytest.approx(q_fall, abs=1e-20)
    assert steady_low == pytest.approx(10.2e-9)
    assert steady_high == pytest.approx(-10.0e-9)


def test_transition_charges_need_a_steady_period_of_each_state():
    bits = np.array([0, 1, 0, 1, 0, 1])
    with pytest.raises(MeasurementError):
        model.transition_charges(np.full(bits.size, 1e-13), bits, PERIOD)


def test_transition_charges_refuse_a_scattered_direction():
    charges, bits = pattern(0.4e-15, -0.25e-15)
    charges[6] += 0.5e-15
    with pytest.raises(MeasurementError):
        model.transition_charges(charges, bits, PERIOD)


def test_decision_delays_of_both_directions():
    edges = np.arange(4) * PERIOD + 1e-6
    time = np.linspace(0, 4 * PERIOD + 1e-6, 41001)
    levels = [0, 1, 0, 0]
    delays_given = [15e-9, 24e-9, 13e-9, 0.0]
    bit = np.zeros(time.size)
    for k, edge in enumerate(edges):
        bit[time >= edge + delays_given[k]] = levels[k]
    delays = model.decision_delays(time, 1.8 * bit, 1.8, edges)
    assert np.isnan(delays[0]) and np.isnan(delays[3])
    assert delays[1] == pytest.approx(24e-9, abs=1.1e-9)
    assert delays[2] == pytest.approx(13e-9, abs=1.1e-9)


# MODEL RUNS

def test_model_trace_reads_bits_and_out():
    bits, outs = model.model_trace((CASES / "model_trace.txt").read_text(), 5)
    assert list(bits) == [0, 1, 1, 0, 1]
    assert outs[3] == pytest.approx(0.4800856531)


def test_model_trace_refuses_a_garbled_line():
    with pytest.raises(MeasurementError):
        model.model_trace((CASES / "model_trace_garbled.txt").read_text(), 3)


def test_model_trace_refuses_a_short_run():
    with pytest.raises(MeasurementError):
        model.model_trace((CASES / "model_trace.txt").read_text(), 6)


def test_model_trace_refuses_clocks_out_of_order():
    text = (CASES / "model_trace.txt").read_text().replace("clock 2 bit", "clock 7 bit")
    with pytest.raises(MeasurementError):
        model.model_trace(text, 5)


def test_sweep_windows_follow_the_inputs():
    inputs = np.arange(-2, 3) * 1e-9
    counts, starts, ends = model.sweep_windows((CASES / "model_sweep.txt").read_text(), inputs)
    assert list(counts) == [1638, 1843, 2048, 2252, 2457]
    assert starts[0] == pytest.approx(0.612) and ends[0] == pytest.approx(0.548)
    assert starts[3] == pytest.approx(0.577) and ends[3] == pytest.approx(0.644)


def test_sweep_windows_refuse_other_inputs():
    with pytest.raises(MeasurementError):
        model.sweep_windows((CASES / "model_sweep.txt").read_text(), np.arange(2, -3, -1) * 1e-9)


def test_sweep_windows_refuse_a_missing_input():
    with pytest.raises(MeasurementError):
        model.sweep_windows((CASES / "model_sweep.txt").read_text(), np.arange(-2, 4) * 1e-9)


@pytest.mark.parametrize("name", ["model_sweep_garbled.txt", "model_sweep_old.txt"])
def test_sweep_windows_refuse_a_line_without_its_out_levels(name):
    with pytest.raises(MeasurementError):
        model.sweep_windows((CASES / name).read_text(), np.array([-2e-9, -1e-9]))


def test_best_line_finds_the_deviation_that_the_line_cannot_absorb():
    inputs = np.arange(-2, 3) * 1e-9
    # this deviation is orthogonal to a constant and a slope, so the fit is the exact line
    bow = np.array([1, -2, 2, -2, 1])
    line, deviation = model.best_line(inputs, 2048 + 205e9 * inputs + bow)
    assert deviation == pytest.approx(2.0)
    assert line == pytest.approx(2048 + 205e9 * inputs)
    _, reversed_deviation = model.best_line(inputs[::-1], (2048 + 205e9 * inputs + bow)[::-1])
    assert reversed_deviation == pytest.approx(2.0)


def test_best_line_refuses_too_few_inputs():
    with pytest.raises(MeasurementError):
        model.best_line([0.0, 1e-9], [2048, 2252])


def test_parameters_must_reach_the_model():
    text = (CASES / "model_trace.txt").read_text()
    model.check_parameters(text, {"PERIOD": 1e-5, "ISOURCE": 10.13e-9, "QRISE": 0.25e-15, "CLOCKS": 256})
    with pytest.raises(MeasurementError):
        model.check_parameters(text, {"ISOURCE": 10.31e-9})
    with pytest.raises(MeasurementError):
        model.check_parameters(text, {"ISINK": 10.13e-9})


# DECKS

def test_deck_setting_is_changed_once():
    text = ".param iin=3n clocks=260\n.option abstol=1e-15 chgtol=1e-18\n"
    assert "chgtol=1e-16" in bench.with_value(text, "chgtol", "1e-18", "1e-16")
    with pytest.raises(MeasurementError):
        bench.with_value(text, "chgtol", "1e-17", "1e-16")
    with pytest.raises(MeasurementError):
        bench.with_value(text + text, "chgtol", "1e-18", "1e-16")


def test_composed_deck_leaves_the_cells_to_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    text = bench.compose("benches/offset.sp", "held currents")
    assert text.startswith("* held currents\n.include /run/header.spice\n.include /run/cells.spice\n")
    assert "vhold hold vref 0" in text
    assert ".subckt wires" in text
    assert "xschem" not in text and "integrator.spice" not in text
    assert "sky130_fd_sc_hd.spice" in text


def test_composed_deck_names_the_kit_through_pdk_root(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text = bench.compose("model/transition.sp", "charge per edge")
    assert ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in text


def test_composed_deck_refuses_an_absolute_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n")
    with pytest.raises(MeasurementError):
        bench._body(deck)


def test_composed_deck_refuses_a_kit_file_missing_under_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n")
    with pytest.raises(MeasurementError):
        bench._body(deck)


def test_no_deck_names_the_kit_by_an_absolute_path():
    root = Path(__file__).resolve().parents[1]
    decks = [*root.glob("benches/*.sp"), *root.glob("benches/*.inc"), *root.glob("model/*.sp"),
             *root.glob("review/*.sp")]
    assert decks
    for deck in decks:
        for line in deck.read_text().splitlines():
            if line.lower().startswith(".include"):
                assert not line.split()[1].startswith("/"), f"{deck.name}: {line}"


def test_composed_deck_needs_the_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError):
        bench.compose("benches/offset.sp", "held currents")


def test_channel_decks_run_two_inputs_into_two_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.delenv("SIGNOFF_START_BIT", raising=False)
    main, negative = bench.channel_decks()
    assert ".param period=10u first_edge=5u start_bit=0 iin=3n clocks=260" in main
    assert ".param period=10u first_edge=5u start_bit=0 iin=-7.37n clocks=132" in negative
    assert "wrdata channel.dat" in main and "wrdata channel.dat" not in negative
    assert "wrdata negative.dat" in negative


def test_channel_decks_take_the_other_latch_state(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_START_BIT", "1")
    main, negative = bench.channel_decks()
    assert "start_bit=1 iin=3n" in main and "start_bit=1 iin=-7.37n" in negative


def test_channel_decks_refuse_a_garbled_latch_state(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_START_BIT", "one")
    with pytest.raises(MeasurementError):
        bench.channel_decks()


def test_channel_decks_take_the_input_that_the_run_sets(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_IIN", "-6.1e-9")
    main, negative = bench.channel_decks()
    assert "start_bit=0 iin=-6.1n clocks=260" in main
    assert "iin=-7.37n clocks=132" in negative
    assert bench.main_input() == pytest.approx(-6.1e-9)


def test_channel_decks_refuse_a_garbled_input(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_IIN", "-6.1 nA")
    with pytest.raises(MeasurementError):
        bench.channel_decks()


def test_benches_accept_the_parameters_that_they_use():
    given = {"SIGNOFF_CORNER": "ff", "SIGNOFF_VDD": "1.98", "SIGNOFF_VREF": "0.6", "SIGNOFF_IREF": "1e-7",
             "SIGNOFF_DIR": "/run", "SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
             "PATH": "/usr/bin"}
    for name in ("channel", "comparator", "inl"):
        bench.check_parameters(name, given)
    bench.check_parameters("channel", {**given, "SIGNOFF_IIN": "-6.1e-9", "SIGNOFF_START_BIT": "1"})


@pytest.mark.parametrize("name, parameter", [("channel", "SIGNOFF_CLOCKS"), ("comparator", "SIGNOFF_IIN"),
                                             ("inl", "SIGNOFF_IIN"), ("inl", "SIGNOFF_START_BIT")])
def test_benches_refuse_a_parameter_that_they_drop(name, parameter):
    with pytest.raises(MeasurementError, match=parameter[len("SIGNOFF_"):].lower()):
        bench.check_parameters(name, {"SIGNOFF_VDD": "1.8", parameter: "1"})
