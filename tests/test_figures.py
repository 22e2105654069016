import numpy as np
import pytest

from measure import figures
from measure.waves import MeasurementError


def modulator_bits(density, clocks):
    """Bits of an ideal first-order modulator at a constant density of ones."""
    state, bits = 0.0, []
    for _ in range(clocks):
        bit = 1 if state < 0 else 0
        state += bit - density
        bits.append(bit)
    return np.array(bits)


def test_sample_instants_sit_mid_period():
    instants = figures.sample_instants(5e-6, 10e-6, 2, 3)
    assert np.allclose(instants, [30e-6, 40e-6, 50e-6])


def test_logic_levels():
    assert list(figures.logic_levels([0.0, 1.8, 0.1, 1.7], 1.8)) == [0, 1, 0, 1]
    with pytest.raises(MeasurementError):
        figures.logic_levels([0.0, 0.9], 1.8)


def square_run(bits, period=10e-6, first_edge=5e-6, vdd=1.8, step=0.02, points=41):
    """Waves of a regulating loop: BIT settles 20 ns after each edge, OUT sits on the side its bit asks for."""
    time = np.concatenate([first_edge + k * period + np.linspace(0, period, points, endpoint=False)
                           for k in range(len(bits))] + [[first_edge + len(bits) * period + 1e-6]])
    index = np.clip(np.floor((time - first_edge) / period + 1e-9).astype(int), 0, len(bits) - 1)
    settled = (time - first_edge - index * period) >= 20e-9
    previous = np.concatenate([[bits[0]], bits[:-1]])[index]
    bit = vdd * np.where(settled, np.asarray(bits)[index], previous)
    out = 0.6 - step * (2 * np.asarray(bits)[index] - 1)
    return dict(time=time, bit=bit, bitb=vdd - bit, elec=np.full(time.size, 0.6), vref=np.full(time.size, 0.6),
                out=out)


def test_decision_faults_name_the_wrong_clock():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    run = square_run(bits)
    assert figures.decision_faults(run["time"], run["bit"], run["vref"], run["out"], 1.8, 5e-6, 10e-6, 0, 7) == []

    # clock 4 decides 0 while OUT sits 20 mV below VREF at its edge
    wrong = square_run(bits)
    fourth = (wrong["time"] >= 45e-6 + 20e-9) & (wrong["time"] < 55e-6)
    wrong["bit"][fourth] = 0.0
    faults = figures.decision_faults(wrong["time"], wrong["bit"], wrong["vref"], wrong["out"], 1.8,
                                     5e-6, 10e-6, 0, 7)
    assert [(k, b) for k, _, b in faults] == [(4, 0)]
    assert faults[0][1] == pytest.approx(0.02)

    # a disagreement inside the offset budget is not a fault
    small = square_run(bits, step=0.005)
    small["bit"][fourth] = 0.0
    assert figures.decision_faults(small["time"], small["bit"], small["vref"], small["out"], 1.8,
                                   5e-6, 10e-6, 0, 7) == []


def test_period_faults_judge_every_stored_point():
    run = square_run([1, 0, 1, 1, 0])
    arguments = (run["time"], run["elec"], run["vref"], run["out"], run["bit"], run["bitb"], 1.8, 5e-6, 10e-6, 0, 5)
    assert figures.period_faults(*arguments) == [None] * 5

    # a spike after mid-period, where one sample a period would not look, fails its clock
    spiked = dict(run)
    spiked["elec"] = run["elec"].copy()
    late = np.argmin(np.abs(run["time"] - (25e-6 + 7.5e-6)))
    spiked["elec"][late] += 3e-3
    reasons = figures.period_faults(spiked["time"], spiked["elec"], run["vref"], run["out"], run["bit"],
                                    run["bitb"], 1.8, 5e-6, 10e-6, 0, 5)
    assert [k for k, reason in enumerate(reasons) if reason] == [2]
    assert "ELEC +3.00 mV" in reasons[2]

    # the same spike inside the blanking after the falling edge is not judged
    blanked = np.concatenate([run["time"], [25e-6 + 5e-6 + 2e-9]])
    order = np.argsort(blanked)
    elec = np.concatenate([run["elec"], [0.6 + 3e-3]])[order]
    rest = [np.concatenate([run[name], [run[name][late]]])[order] for name in ("vref", "out", "bit", "bitb")]
    assert figures.period_faults(blanked[order], elec, rest[0], rest[1], rest[2], rest[3], 1.8, 5e-6, 10e-6,
                                 0, 5) == [None] * 5


def test_period_faults_blank_only_a_few_ns_after_a_bit_edge():
    # stored points every 2.5 ns; BIT of clock 1 falls 20 ns after its edge at 15 us
    run = square_run([1, 0, 1, 1, 0], points=4001)
    for delay, judged in ((2.5e-9, False), (10e-9, True)):
        elec = run["elec"].copy()
        elec[np.argmin(np.abs(run["time"] - (15e-6 + 20e-9 + delay)))] = 0.6 - 2.5e-3
        reasons = figures.period_faults(run["time"], elec, run["vref"], run["out"], run["bit"], run["bitb"], 1.8,
                                        5e-6, 10e-6, 0, 5)
        assert [k for k, reason in enumerate(reasons) if reason] == ([1] if judged else [])


def test_period_faults_each_reason():
    run = square_run([1, 0, 1])
    low = run["out"].copy()
    low[np.argmin(np.abs(run["time"] - 18e-6))] = 0.32
    reasons = figures.period_faults(run["time"], run["elec"], run["vref"], low, run["bit"], run["bitb"], 1.8,
                                    5e-6, 10e-6, 0, 3)
    assert [k for k, reason in enumerate(reasons) if reason] == [1] and "OUT at 0.320" in reasons[1]

    equal = run["bitb"].copy()
    equal[(run["time"] > 27e-6) & (run["time"] < 28e-6)] = run["bit"][(run["time"] > 27e-6) & (run["time"] < 28e-6)]
    reasons = figures.period_faults(run["time"], run["elec"], run["vref"], run["out"], run["bit"], equal, 1.8,
                                    5e-6, 10e-6, 0, 3)
    assert [k for k, reason in enumerate(reasons) if reason] == [2] and "BIT equals BITB" in reasons[2]

    with pytest.raises(MeasurementError):
        figures.period_faults(run["time"], run["elec"], run["vref"], run["out"], run["bit"], run["bitb"], 1.8,
                              5e-6, 10e-6, 0, 4)


def test_elec_peak_takes_the_largest_excursion_either_way():
    time = np.linspace(0, 10e-6, 11)
    vref = np.full(11, 0.6)
    elec = vref.copy()
    elec[3], elec[7] = 0.6 + 1e-3, 0.6 - 2e-3
    assert figures.elec_peak(time, elec, vref, 0, 10e-6) == pytest.approx(2e-3)
    elec[3], elec[7] = 0.6 + 2e-3, 0.6 - 1e-3
    assert figures.elec_peak(time, elec, vref, 0, 10e-6) == pytest.approx(2e-3)
    assert figures.elec_peak(time, elec, vref, 0, 5e-6) == pytest.approx(2e-3)
    assert figures.elec_peak(time, elec, vref, 5e-6, 10e-6) == pytest.approx(1e-3)
    with pytest.raises(MeasurementError):
        figures.elec_peak(time, elec, vref, 0, 11e-6)


def test_average_power_uses_its_window():
    time = np.linspace(0, 4e-6, 401)
    current = np.where(time < 2e-6, -1e-6, -3e-6)
    assert figures.average_power(time, current, 1.8, 0.0, 2e-6) == pytest.approx(1.8e-6, rel=1e-2)
    assert figures.average_power(time, current, 1.8, 2e-6, 4e-6) == pytest.approx(5.4e-6, rel=1e-2)
    assert figures.average_power(time, current, 1.8, 1e-6, 3e-6) == pytest.approx(3.6e-6, rel=1e-2)
    with pytest.raises(MeasurementError):
        figures.average_power(time, current, 1.8, 1e-6, 5e-6)


def test_modulator_density_gives_the_expected_count():
    assert modulator_bits(0.6485, 256).sum() == pytest.approx(166, abs=1)


def test_settle_clock_finds_the_first_settled_clock():
    bits = np.concatenate([np.ones(10, dtype=int), modulator_bits(0.6485, 118)])
    regulated = np.ones(bits.size, dtype=bool)
    regulated[:10] = False
    assert figures.settle_clock(bits, regulated) == 10

    regulated[40] = False
    assert figures.settle_clock(bits, regulated) == 41


def test_settle_clock_needs_the_ones_window():
    bits = np.concatenate([np.ones(20, dtype=int), modulator_bits(0.6485, 108)])
    # every clock regulates from the start, but the window of ones is not in range until the ones have passed
    settled = figures.settle_clock(bits, np.ones(bits.size, dtype=bool))
    assert 5 <= settled <= 20


def test_settle_clock_fails_when_never_settled_or_too_late():
    bits = modulator_bits(0.6485, 128)
    regulated = np.ones(128, dtype=bool)
    regulated[-1] = False
    assert figures.settle_clock(bits, regulated) is None
    late = np.ones(128, dtype=bool)
    late[:80] = False
    with pytest.raises(MeasurementError):
        figures.settle_clock(bits, late)
    with pytest.raises(MeasurementError):
        figures.settle_clock(bits, np.ones(127, dtype=bool))


def test_expected_ones_follows_charge_balance():
    assert figures.expected_ones(3e-9, 10.1e-9, 10.1e-9, 256) == pytest.approx(166.02, abs=0.01)
    assert figures.expected_ones(10e-9, 10.1e-9, 10.1e-9, 256) == pytest.approx(254.73, abs=0.01)
    assert figures.expected_ones(-10e-9, 10.1e-9, 10.1e-9, 256) == pytest.approx(1.27, abs=0.01)
    # the source sets the ones for a negative input, the sink for a positive one
    assert figures.expected_ones(-10e-9, 10.2e-9, 10.0e-9, 128) == pytest.approx(128 * 0.2 / 20.2)
    assert figures.expected_ones(-10e-9, 10.0e-9, 10.2e-9, 128) == pytest.approx(0.0)
    with pytest.raises(MeasurementError):
        figures.expected_ones(10.5e-9, 10.1e-9, 10.1e-9, 256)


def test_longest_run_takes_the_earliest_of_equal_runs():
    assert figures.longest_run([0, 1, 1, 0, 1, 1, 1, 0], 1) == (4, 6)
    assert figures.longest_run([1, 1, 1, 0, 1, 1, 1], 1) == (0, 2)
    assert figures.longest_run([0, 0], 1) is None


def ramp_run(bits, slope_per_clock, first_edge=5e-6, period=10e-6, points=21):
    """OUT at 0.55 V moving by a fixed step each clock, with a 30 mV jump just after each edge whose bit differs."""
    bits = np.asarray(bits, dtype=int)
    time = first_edge + np.arange(len(bits) * points + 1) * period / points
    clock = np.clip(np.floor((time - first_edge - 1e-9) / period).astype(int), 0, len(bits) - 1)
    moved = np.concatenate([[0], np.cumsum(bits[1:] != bits[:-1])])
    out = 0.55 + slope_per_clock * (time - first_edge) / period + 0.03 * moved[clock]
    return time, out


def test_full_scale_headroom_is_signed_towards_vref():
    # a run of ones (sink on) with OUT rising 1.3 mV a clock returns 0.13 nA beyond the input through 1 pF
    bits = np.array([0] * 3 + [1] * 40 + [0] + [1] * 20)
    time, out = ramp_run(bits, 1.3e-3)
    headroom = figures.full_scale_headroom(time, out, bits, 5e-6, 10e-6, 0, 1e-12)
    assert headroom == pytest.approx(0.13e-9, rel=1e-6)

    # a drifting OUT, falling away from VREF through a run of ones, is an overload: negative headroom
    time, out = ramp_run(bits, -1.7e-3)
    assert figures.full_scale_headroom(time, out, bits, 5e-6, 10e-6, 0, 1e-12) == pytest.approx(-0.17e-9, rel=1e-6)

    # over a run of zeros (source on) OUT must fall towards VREF; the count of clocks before the window shifts
    # the edges but not the slope
    zeros = 1 - bits
    time, out = ramp_run(zeros, -1.3e-3, first_edge=5e-6 - 16 * 10e-6)
    assert figures.full_scale_headroom(time, out, zeros, 5e-6, 10e-6, -16, 2e-12) == pytest.approx(0.26e-9,
                                                                                                  rel=1e-6)
    time, out = ramp_run(zeros, 1.3e-3)
    assert figures.full_scale_headroom(time, out, zeros, 5e-6, 10e-6, 0, 1e-12) < 0


def test_full_scale_headroom_needs_a_run():
    bits = np.array([0, 1] * 20)
    time, out = ramp_run(bits, 1e-3)
    with pytest.raises(MeasurementError):
        figures.full_scale_headroom(time, out, bits, 5e-6, 10e-6, 0, 1e-12)
    # a run that ends past the simulated time
    bits = np.array([0] + [1] * 10)
    time, out = ramp_run(bits, 1e-3)
    with pytest.raises(MeasurementError):
        figures.full_scale_headroom(time[:-30], out[:-30], bits, 5e-6, 10e-6, 0, 1e-12)


def test_out_extremes_scale_the_distance_from_vref():
    time = np.linspace(0, 10e-6, 101)
    out = 0.6 + 0.2 * np.sin(2 * np.pi * time / 10e-6) + 0.05 * (time > 9e-6)
    vref = np.full(time.size, 0.6)
    low, high = figures.out_extremes(time, out, vref, 0, 8e-6, 1.05)
    assert low == pytest.approx(0.6 - 1.05 * 0.2, abs=1e-6)
    assert high == pytest.approx(0.6 + 1.05 * 0.2, abs=1e-6)
    with pytest.raises(MeasurementError):
        figures.out_extremes(time, out, vref, 0, 8e-6, 0)
    with pytest.raises(MeasurementError):
        figures.out_extremes(time, out, vref, 0, 11e-6, 1.05)


# CHARGE BALANCE

def balanced_loop(current, clocks, source=10.13e-9, sink=10.13e-9, cint=1e-12, period=10e-6, out=0.6):
    """Ones and OUT at the first and last edge of an ideal first-order loop at one input."""
    start, ones = out, 0
    for _ in range(clocks):
        bit = int(0.6 - out > 0)
        out -= period * (current + (-sink if bit else source)) / cint
        ones += bit
    return ones, start, out


@pytest.mark.parametrize("current", [6.5e-9, -8.5e-9, 0.0])
def test_charge_balance_recovers_the_input_of_a_short_window(current):
    ones, start, end = balanced_loop(current, 16, out=0.65)
    assert figures.charge_balance_input(ones, 16, start, end, 1e-12, 10e-6, 10.13e-9, 10.13e-9) == \
        pytest.approx(current, abs=1e-15)


def test_charge_balance_sees_a_half_that_is_1_na_low():
    # the loop runs with a 9.13 nA sink, the figure assumes 10.13 nA, so at +6.5 nA the error is 1 nA x ones / N
    ones, start, end = balanced_loop(6.5e-9, 16, sink=9.13e-9, out=0.65)
    balanced = figures.charge_balance_input(ones, 16, start, end, 1e-12, 10e-6, 10.13e-9, 10.13e-9)
    assert balanced - 6.5e-9 == pytest.approx(1e-9 * ones / 16, abs=1e-15)
    assert balanced - 6.5e-9 > 0.5e-9


def test_charge_balance_follows_the_sign_of_the_out_step():
    rising = figures.charge_balance_input(8, 16, 0.60, 0.61, 1e-12, 10e-6, 10e-9, 10e-9)
    falling = figures.charge_balance_input(8, 16, 0.61, 0.60, 1e-12, 10e-6, 10e-9, 10e-9)
    # 10 mV on 1 pF over 160 us is 62.5 pA
    assert rising == pytest.approx(-62.5e-12)
    assert falling == pytest.approx(62.5e-12)


@pytest.mark.parametrize("arguments", [(17, 16, 0.6, 0.6, 1e-12, 10e-6, 10e-9, 10e-9),
                                       (8, 16, 0.6, float("nan"), 1e-12, 10e-6, 10e-9, 10e-9),
                                       (8, 0, 0.6, 0.6, 1e-12, 10e-6, 10e-9, 10e-9),
                                       (8, 16, 0.6, 0.6, 0.0, 10e-6, 10e-9, 10e-9)])
def test_charge_balance_refuses_garbled_input(arguments):
    with pytest.raises(MeasurementError):
        figures.charge_balance_input(*arguments)
