import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests.test_figures import modulator_bits

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
FIRST_EDGE, PERIOD = 5e-6, 10e-6


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def clocked_run(path, bits, current=-4e-6, elec_offset=0.0):
    """A channel run whose BIT changes 5 ns after each rising edge and holds to the next."""
    times, bit, bitb = [], [], []
    level = 0
    for index, value in enumerate(bits):
        edge = FIRST_EDGE + index * PERIOD
        times += [edge, edge + 5e-9]
        bit += [level * VDD, value * VDD]
        level = value
    times.append(FIRST_EDGE + (len(bits) + 0.5) * PERIOD)
    bit.append(level * VDD)
    time = np.array(times)
    bit = np.array(bit)
    bitb = VDD - bit
    elec = np.full(time.size, 0.6 + elec_offset)
    out = np.full(time.size, 0.55)
    write_table(path, ["time", "v(bit)", "v(xchannel.bitb)", "v(elec)", "v(vref)", "v(xchannel.out)", "i(vdd)"],
                [time, bit, bitb, elec, np.full(time.size, 0.6), out, np.full(time.size, current)])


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


def test_channel_fails_out_of_regulation(tmp_path):
    clocked_run(tmp_path / "channel.dat", modulator_bits(0.6485, 272), elec_offset=3e-3)
    result = post(tmp_path, *CHANNEL)
    assert result.returncode != 0
    assert "ELEC" in result.stderr


def test_channel_fails_on_missing_data(tmp_path):
    result = post(tmp_path, *CHANNEL)
    assert result.returncode != 0


def test_offset_takes_the_mean_of_both_states(tmp_path):
    for state, current in ((0, 10.15e-9), (1, -10.05e-9)):
        write_table(tmp_path / f"offset-{state}.dat", ["current", "v(elec)", "v(vref)", "bitstate"],
                    [np.array([current]), np.array([0.6]), np.array([0.6]), np.array([state])])
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": ""}
    result = subprocess.run([sys.executable, "-m", "measure.held", "offset"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["offset_pa"]) == pytest.approx(50.0)
    assert float(figures["source_na"]) == pytest.approx(10.15)
    assert float(figures["sink_na"]) == pytest.approx(10.05)


def test_offset_refuses_swapped_states(tmp_path):
    for state, current in ((0, -10.05e-9), (1, 10.15e-9)):
        write_table(tmp_path / f"offset-{state}.dat", ["current", "v(elec)", "v(vref)", "bitstate"],
                    [np.array([current]), np.array([0.6]), np.array([0.6]), np.array([state])])
    result = subprocess.run([sys.executable, "-m", "measure.held", "offset"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""}, capture_output=True, text=True)
    assert result.returncode != 0


STARTUP = ["startup", "--data", "startup.dat", "--first-edge", "5e-6", "--period", "10e-6", "--count", "128"]


def test_startup_finds_the_settled_clock(tmp_path):
    bits = np.concatenate([np.ones(12, dtype=int), modulator_bits(0.6485, 116)])
    clocked_run(tmp_path / "startup.dat", bits)
    result = post(tmp_path, *STARTUP)
    assert result.returncode == 0, result.stderr
    settled = int(float(result.stdout.split(" = ")[1]))
    assert 0 < settled <= 12


def test_startup_that_never_settles_reads_the_run_length(tmp_path):
    clocked_run(tmp_path / "startup.dat", np.ones(128, dtype=int), elec_offset=0.3)
    result = post(tmp_path, *STARTUP)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "settle_clocks = 128"
    assert "never settles" in result.stderr
