import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests.test_figures import modulator_bits, square_run

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
FIRST_EDGE, PERIOD = 5e-6, 10e-6


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def clocked_run(path, bits, current=-4e-6, elec_offset=0.0):
    """A regulating channel run whose BIT settles 20 ns after each rising edge and holds to the next."""
    run = square_run(bits, period=PERIOD, first_edge=FIRST_EDGE, vdd=VDD)
    time = run["time"]
    write_table(path, ["time", "v(bit)", "v(xchannel.bitb)", "v(elec)", "v(vref)", "v(xchannel.out)", "i(vdd)"],
                [time, run["bit"], run["bitb"], run["elec"] + elec_offset, run["vref"], run["out"],
                 np.full(time.size, current)])
    return run


def post(folder, *arguments):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": ""}
    return subprocess.run([sys.executable, "-m", "measure.channel", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


CHANNEL = ["channel", "--data", "channel.dat", "--first-edge", "5e-6", "--period", "10e-6",
           "--skip", "16", "--count", "256"]


def test_channel_counts_the_bit_of_each_period(tmp_path):
    bits = np.concatenate([np.zeros(16, dtype=int), modulator_bits(0.6485, 256)])
    clocked_run(tmp_path / "channel.dat", bits)
    result = post(tmp_path, *CHANNEL)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["ones"]) == bits[16:].sum()
    assert float(figures["power_uw"]) == pytest.approx(7.2, rel=1e-3)
    assert float(figures["elec_peak_mv"]) == pytest.approx(0.0, abs=1e-9)


def test_channel_fails_out_of_regulation(tmp_path):
    clocked_run(tmp_path / "channel.dat", modulator_bits(0.6485, 272), elec_offset=3e-3)
    result = post(tmp_path, *CHANNEL)
    assert result.returncode != 0
    assert "ELEC" in result.stderr


def test_channel_fails_on_a_wrong_decision(tmp_path):
    bits = np.concatenate([np.zeros(16, dtype=int), modulator_bits(0.6485, 256)])
    run = square_run(bits, period=PERIOD, first_edge=FIRST_EDGE, vdd=VDD)
    # clock 100 keeps the previous bit although OUT sits 20 mV on the other side of VREF
    clock = 100 + int(np.argmax(bits[100:] != bits[99:-1]))
    edge = FIRST_EDGE + clock * PERIOD
    late = (run["time"] >= edge + 20e-9) & (run["time"] < edge + PERIOD + 20e-9)
    run["bit"][late] = VDD * bits[clock - 1]
    run["bitb"] = VDD - run["bit"]
    write_table(tmp_path / "channel.dat",
                ["time", "v(bit)", "v(xchannel.bitb)", "v(elec)", "v(vref)", "v(xchannel.out)", "i(vdd)"],
                [run["time"], run["bit"], run["bitb"], run["elec"], run["vref"], run["out"],
                 np.full(run["time"].size, -4e-6)])
    result = post(tmp_path, *CHANNEL)
    assert result.returncode != 0
    assert f"clock {clock}: BIT {bits[clock - 1]}" in result.stderr


def test_channel_fails_on_a_spike_after_mid_period(tmp_path):
    bits = np.concatenate([np.zeros(16, dtype=int), modulator_bits(0.6485, 256)])
    run = clocked_run(tmp_path / "channel.dat", bits)
    # 3 mV on ELEC 2 us after the falling edge of clock 50, where a mid-period sample does not look
    spike = int(np.argmin(np.abs(run["time"] - (FIRST_EDGE + 50.7 * PERIOD))))
    table = (tmp_path / "channel.dat").read_text().splitlines()
    fields = table[spike + 1].split()
    fields[3] = f"{0.603:.9e}"
    table[spike + 1] = " ".join(fields)
    (tmp_path / "channel.dat").write_text("\n".join(table) + "\n")
    result = post(tmp_path, *CHANNEL)
    assert result.returncode != 0
    assert "clock 50: ELEC +3.00 mV" in result.stderr


def test_channel_fails_on_missing_data(tmp_path):
    result = post(tmp_path, *CHANNEL)
    assert result.returncode != 0


def test_offset_takes_the_mean_of_both_states(tmp_path):
    for state, current in ((0, 10.15e-9), (1, -10.05e-9)):
        write_table(tmp_path / f"offset-{state}.dat", ["current", "v(elec)", "v(vref)", "bitstate",
                                                        "v(xcomparator.q)", "v(xcomparator.qb)"],
                    [np.array([current]), np.array([0.6]), np.array([0.6]), np.array([state]),
                     np.array([VDD * state]), np.array([VDD * (1 - state)])])
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "PATH": ""}
    result = subprocess.run([sys.executable, "-m", "measure.held", "offset"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("latch_q"))
    assert float(figures["offset_pa"]) == pytest.approx(50.0)
    assert float(figures["source_na"]) == pytest.approx(10.15)
    assert float(figures["sink_na"]) == pytest.approx(10.05)


def test_offset_refuses_swapped_states(tmp_path):
    for state, current in ((0, -10.05e-9), (1, 10.15e-9)):
        write_table(tmp_path / f"offset-{state}.dat", ["current", "v(elec)", "v(vref)", "bitstate",
                                                        "v(xcomparator.q)", "v(xcomparator.qb)"],
                    [np.array([current]), np.array([0.6]), np.array([0.6]), np.array([state]),
                     np.array([VDD * state]), np.array([VDD * (1 - state)])])
    result = subprocess.run([sys.executable, "-m", "measure.held", "offset"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "PATH": ""},
                            capture_output=True, text=True)
    assert result.returncode != 0


STARTUP = ["startup", "--data", "startup.dat", "--first-edge", "5e-6", "--period", "10e-6", "--count", "128",
           "--ramp-end", "10e-6"]


def startup_figures(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def bumped_run(path, bumps):
    """A settled startup run with ELEC moved by each (start, stop, volts) of bumps."""
    bits = np.concatenate([np.ones(12, dtype=int), modulator_bits(0.6485, 116)])
    run = clocked_run(path, bits)
    elec = run["elec"].copy()
    for start, stop, volts in bumps:
        elec[(run["time"] >= start) & (run["time"] < stop)] += volts
    write_table(path, ["time", "v(bit)", "v(xchannel.bitb)", "v(elec)", "v(vref)", "v(xchannel.out)", "i(vdd)"],
                [run["time"], run["bit"], run["bitb"], elec, run["vref"], run["out"], np.full(elec.size, -4e-6)])


def test_startup_finds_the_settled_clock(tmp_path):
    bits = np.concatenate([np.ones(12, dtype=int), modulator_bits(0.6485, 116)])
    clocked_run(tmp_path / "startup.dat", bits)
    result = post(tmp_path, *STARTUP)
    assert result.returncode == 0, result.stderr
    settled = int(float(startup_figures(result)["settle_clocks"]))
    assert 0 < settled <= 12


def test_startup_that_never_settles_reads_the_run_length(tmp_path):
    clocked_run(tmp_path / "startup.dat", np.ones(128, dtype=int), elec_offset=0.3)
    result = post(tmp_path, *STARTUP)
    assert result.returncode == 0, result.stderr
    figures = startup_figures(result)
    assert figures["settle_clocks"] == "128"
    assert float(figures["elec_peak_mv"]) == pytest.approx(300, rel=1e-6)
    assert float(figures["elec_peak_after_ramp_mv"]) == pytest.approx(300, rel=1e-6)
    assert "never settles" in result.stderr


@pytest.mark.parametrize("during, after, peak, peak_after", [(-0.08, 0.05, 80, 50), (-0.03, 0.05, 50, 50),
                                                              (0.05, -0.08, 80, 80), (0.08, -0.03, 80, 30)])
def test_startup_electrode_peak_counts_from_power_up(tmp_path, during, after, peak, peak_after):
    # one bump inside the supply ramp and one after it; only the second counts after the ramp
    bumped_run(tmp_path / "startup.dat", [(6e-6, 9e-6, during), (30e-6, 31e-6, after)])
    result = post(tmp_path, *STARTUP)
    assert result.returncode == 0, result.stderr
    figures = startup_figures(result)
    assert float(figures["elec_peak_mv"]) == pytest.approx(peak, rel=1e-6)
    assert float(figures["elec_peak_after_ramp_mv"]) == pytest.approx(peak_after, rel=1e-6)


def test_startup_electrode_peak_sees_the_first_stored_point(tmp_path):
    bumped_run(tmp_path / "startup.dat", [(FIRST_EDGE, FIRST_EDGE + 1e-12, 0.2)])
    result = post(tmp_path, *STARTUP)
    assert result.returncode == 0, result.stderr
    figures = startup_figures(result)
    assert float(figures["elec_peak_mv"]) == pytest.approx(200, rel=1e-6)
    assert float(figures["elec_peak_after_ramp_mv"]) < 1


@pytest.mark.parametrize("first, second", [(0.03, -0.12), (-0.12, 0.03), (0.12, -0.03), (-0.03, 0.12)])
def test_startup_electrode_peak_takes_the_larger_excursion_of_either_sign(tmp_path, first, second):
    bumped_run(tmp_path / "startup.dat", [(20e-6, 21e-6, first), (40e-6, 41e-6, second)])
    result = post(tmp_path, *STARTUP)
    assert result.returncode == 0, result.stderr
    assert float(startup_figures(result)["elec_peak_mv"]) == pytest.approx(120, rel=1e-6)
    assert float(startup_figures(result)["elec_peak_after_ramp_mv"]) == pytest.approx(120, rel=1e-6)


def test_startup_fails_without_the_ramp_end(tmp_path):
    clocked_run(tmp_path / "startup.dat", np.concatenate([np.ones(12, dtype=int), modulator_bits(0.6485, 116)]))
    result = post(tmp_path, *STARTUP[:-2])
    assert result.returncode != 0
    assert "ramp" in result.stderr


def test_startup_fails_with_the_ramp_end_outside_the_run(tmp_path):
    clocked_run(tmp_path / "startup.dat", np.concatenate([np.ones(12, dtype=int), modulator_bits(0.6485, 116)]))
    result = post(tmp_path, *STARTUP[:-1], "2e-3")
    assert result.returncode != 0


@pytest.mark.parametrize("case", ["garbled.dat", "header_only.dat", "ragged.dat"])
def test_startup_fails_on_broken_data(tmp_path, case):
    (tmp_path / "startup.dat").write_text((ROOT / "tests" / "cases" / case).read_text())
    result = post(tmp_path, *STARTUP)
    assert result.returncode != 0
    assert "elec_peak" not in result.stdout


def test_startup_fails_on_missing_data(tmp_path):
    result = post(tmp_path, *STARTUP)
    assert result.returncode != 0


FULL_SCALE = ["channel", "--data", "channel.dat", "--first-edge", "5e-6", "--period", "10e-6", "--skip", "16",
              "--count", "128", "--no-power", "--halves", "10.10", "10.10", "--input", "i(vfaradaic)"]
NAMES = ["time", "v(bit)", "v(xchannel.bitb)", "v(elec)", "v(vref)", "v(xchannel.out)", "i(vdd)", "i(vfaradaic)"]


def stepped_run(path, bits, inputs, length, step_at=0.5):
    """A regulating run whose input takes one level a window of length clocks, stepping within its first clock."""
    run = square_run(bits, period=PERIOD, first_edge=FIRST_EDGE, vdd=VDD)
    time = run["time"]
    window = np.clip(np.floor((time - FIRST_EDGE) / PERIOD - step_at + 1e-9).astype(int) // length, 0,
                     len(inputs) - 1)
    current = np.asarray(inputs, dtype=float)[window]
    write_table(path, NAMES, [time, run["bit"], run["bitb"], run["elec"], run["vref"], run["out"],
                              np.full(time.size, -4e-6), current])
    return run


def figure_lists(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def test_full_scale_compares_the_count_with_charge_balance(tmp_path):
    # +10 nA against 10.1 nA halves gives a density of 20.1 / 20.2, 127.37 ones in 128 clocks
    bits = np.concatenate([np.zeros(16, dtype=int), modulator_bits(20.1 / 20.2, 128)])
    stepped_run(tmp_path / "channel.dat", bits, [1e-8], 144)
    result = post(tmp_path, *FULL_SCALE)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["input_na"]) == pytest.approx(10.0)
    assert float(figures["expected_ones"]) == pytest.approx(127.37, abs=0.01)
    assert float(figures["count_error"]) == pytest.approx(bits[16:].sum() - 127.37, abs=0.01)

    # the same bits read against -10 nA are 126 ones too many
    stepped_run(tmp_path / "channel.dat", bits, [-1e-8], 144)
    result = post(tmp_path, *FULL_SCALE)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["count_error"]) == pytest.approx(bits[16:].sum() - 128 * 0.1 / 20.2, abs=0.01)


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)])
def test_stepped_windows_are_judged_each_against_its_own_input(tmp_path, order):
    windows = {1: modulator_bits(20.1 / 20.2, 68), -1: modulator_bits(0.1 / 20.2, 68)}
    bits = np.concatenate([windows[sign] for sign in order])
    stepped_run(tmp_path / "channel.dat", bits, [sign * 1e-8 for sign in order], 68)
    arguments = ["channel", "--data", "channel.dat", "--first-edge", "5e-6", "--period", "10e-6", "--skip", "4",
                 "--count", "64", "--windows", "2", "--no-power", "--halves", "10.10", "10.10",
                 "--input", "i(vfaradaic)"]
    result = post(tmp_path, *arguments)
    assert result.returncode == 0, result.stderr
    figures = figure_lists(result.stdout)
    assert figures["input_na"] == pytest.approx([10.0 * sign for sign in order])
    expected = [64 * (10.1 + 10.0 * sign) / 20.2 for sign in order]
    assert figures["expected_ones"] == pytest.approx(expected, abs=1e-4)
    ones = [windows[sign][4:].sum() for sign in order]
    assert figures["ones"] == ones
    assert figures["count_error"] == pytest.approx([n - e for n, e in zip(ones, expected)], abs=1e-4)
    assert len(figures["elec_peak_mv"]) == 2


def test_stepped_window_fails_when_the_input_settles_late(tmp_path):
    # the step lands in the second clock of the window, which is already judged
    bits = np.concatenate([modulator_bits(20.1 / 20.2, 68), modulator_bits(0.1 / 20.2, 68)])
    stepped_run(tmp_path / "channel.dat", bits, [1e-8, -1e-8], 68, step_at=1.5)
    arguments = ["channel", "--data", "channel.dat", "--first-edge", "5e-6", "--period", "10e-6", "--skip", "4",
                 "--count", "64", "--windows", "2", "--no-power", "--halves", "10.10", "10.10",
                 "--input", "i(vfaradaic)"]
    result = post(tmp_path, *arguments)
    assert result.returncode != 0
    assert "the input moves" in result.stderr


def test_stepped_windows_fail_beyond_the_record(tmp_path):
    bits = np.concatenate([modulator_bits(20.1 / 20.2, 68), modulator_bits(0.1 / 20.2, 60)])
    stepped_run(tmp_path / "channel.dat", bits, [1e-8, -1e-8], 68)
    arguments = ["channel", "--data", "channel.dat", "--first-edge", "5e-6", "--period", "10e-6", "--skip", "4",
                 "--count", "64", "--windows", "2", "--no-power", "--halves", "10.10", "10.10",
                 "--input", "i(vfaradaic)"]
    result = post(tmp_path, *arguments)
    assert result.returncode != 0
    assert "outside the simulated time" in result.stderr


def test_stepped_windows_fail_on_a_regulation_fault_in_a_settling_clock(tmp_path):
    bits = np.concatenate([modulator_bits(20.1 / 20.2, 68), modulator_bits(0.1 / 20.2, 68)])
    run = stepped_run(tmp_path / "channel.dat", bits, [1e-8, -1e-8], 68)
    # 3 mV on ELEC in the second clock of the second window, ahead of its counted clocks
    table = (tmp_path / "channel.dat").read_text().splitlines()
    point = int(np.argmin(np.abs(run["time"] - (FIRST_EDGE + 69.3 * PERIOD))))
    fields = table[point + 1].split()
    fields[3] = f"{0.603:.9e}"
    table[point + 1] = " ".join(fields)
    (tmp_path / "channel.dat").write_text("\n".join(table) + "\n")
    arguments = ["channel", "--data", "channel.dat", "--first-edge", "5e-6", "--period", "10e-6", "--skip", "4",
                 "--count", "64", "--windows", "2", "--no-power", "--halves", "10.10", "10.10",
                 "--input", "i(vfaradaic)"]
    result = post(tmp_path, *arguments)
    assert result.returncode != 0
    assert "clock 69: ELEC +3.00 mV" in result.stderr


def test_full_scale_needs_the_input_vector(tmp_path):
    clocked_run(tmp_path / "channel.dat", np.concatenate([np.zeros(16, dtype=int), np.ones(128, dtype=int)]))
    result = post(tmp_path, *FULL_SCALE)
    assert result.returncode != 0
    assert "i(vfaradaic)" in result.stderr


def test_full_scale_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "channel.dat").write_text((ROOT / "tests/cases/ragged.dat").read_text())
    result = post(tmp_path, *FULL_SCALE)
    assert result.returncode != 0


def test_full_scale_headroom_fails_on_a_drifting_out(tmp_path):
    # every clock decides 1 at +10 nA while OUT drifts 1.7 mV a clock away from VREF: the sink is short of the
    # input by 0.17 nA, which the count and the OUT window cannot see over 64 clocks
    bits = np.ones(81, dtype=int)
    run = square_run(bits, period=PERIOD, first_edge=FIRST_EDGE, vdd=VDD)
    time = run["time"]
    out = 0.51 - 1.7e-3 * (time - FIRST_EDGE) / PERIOD
    write_table(tmp_path / "channel.dat", NAMES, [time, run["bit"], run["bitb"], run["elec"], run["vref"], out,
                                                  np.full(time.size, -4e-6), np.full(time.size, 1e-8)])
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "PATH": ""}
    arguments = ["channel", "--data", "channel.dat", "--first-edge", "5e-6", "--period", "10e-6", "--skip", "16",
                 "--count", "64", "--no-power", "--halves", "10.13", "10.13", "--headroom", "--input", "i(vfaradaic)"]
    result = subprocess.run([sys.executable, "-m", "measure.channel", *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert abs(float(figures["count_error"])) < 2
    assert float(figures["headroom_na"]) == pytest.approx(-0.17, rel=1e-3)
