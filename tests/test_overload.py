import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests.test_bench_figures import write_table
from tests.test_figures import modulator_bits, square_run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.8
FIRST_EDGE, PERIOD, RAMP = 5e-6, 10e-6, 1e-6
HOLD, RECOVERY, AFTER = 20, 7, 110
NAMES = ["time", "v(bit)", "v(xchannel.bitb)", "v(elec)", "v(vref)", "v(xchannel.out)", "i(vfaradaic)"]
OVERLOAD = ["--data", "overload.dat", "--first-edge", "5e-6", "--period", "10e-6", "--hold", str(HOLD),
            "--after", str(AFTER), "--ramp", "1e-6"]


def overload_run(path, recovery=RECOVERY, plateau=1.6, first_after=1.4, overload=12e-9, back_to=3e-9):
    """Overload with BIT held at 1 and ELEC on a clamp, a stepped recovery, then a regulating loop.

    ELEC holds the plateau until the ramp back ends, sits at first_after for the rest of the first clock after
    the return, and steps down towards VREF over the remaining recovery clocks.
    """
    bits = np.concatenate([np.ones(HOLD + recovery, dtype=int), modulator_bits(0.6485, AFTER - recovery)])
    run = square_run(bits, period=PERIOD, first_edge=FIRST_EDGE, vdd=VDD)
    time = run["time"]
    back = FIRST_EDGE + HOLD * PERIOD
    clock = np.floor((time - back) / PERIOD + 1e-9).astype(int)

    elec = run["elec"].copy()
    elec[time < back + RAMP] = plateau
    elec[(time >= back + RAMP) & (clock == 0)] = first_after
    for k in range(1, recovery):
        elec[clock == k] = 0.6 + 0.8 * (recovery - k) / recovery
    elec[time < FIRST_EDGE + 2 * PERIOD] = 0.6
    out = np.where(clock < recovery, 0.0, run["out"])
    current = np.interp(time, [back, back + RAMP], [overload, back_to])
    write_table(path, NAMES, [time, run["bit"], run["bitb"], elec, run["vref"], out, current])
    return run


def post(folder, *arguments):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": ""}
    return subprocess.run([sys.executable, "-m", "measure.overload", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures_of(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_overload_reads_the_peaks_and_the_recovery(tmp_path):
    overload_run(tmp_path / "overload.dat")
    result = post(tmp_path, *OVERLOAD)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["overload_na"] == pytest.approx(12.0)
    assert figures["return_na"] == pytest.approx(3.0)
    assert figures["elec_peak_mv"] == pytest.approx(1000.0)
    assert figures["elec_peak_after_mv"] == pytest.approx(800.0)
    assert figures["recovery_clocks"] == RECOVERY


def test_overload_peak_after_the_return_can_be_the_larger(tmp_path):
    # an undershoot after the return, larger than the clamp, is the peak of the whole run too
    overload_run(tmp_path / "overload.dat", plateau=1.4, first_after=-0.6)
    figures = figures_of(post(tmp_path, *OVERLOAD))
    assert figures["elec_peak_mv"] == pytest.approx(1200.0)
    assert figures["elec_peak_after_mv"] == pytest.approx(1200.0)


def test_overload_counts_a_longer_recovery(tmp_path):
    overload_run(tmp_path / "overload.dat", recovery=2 * RECOVERY)
    assert figures_of(post(tmp_path, *OVERLOAD))["recovery_clocks"] == 2 * RECOVERY


def test_overload_reports_the_input_it_was_given(tmp_path):
    # a source written with its levels swapped reads back swapped
    overload_run(tmp_path / "overload.dat", overload=3e-9, back_to=12e-9)
    figures = figures_of(post(tmp_path, *OVERLOAD))
    assert figures["overload_na"] == pytest.approx(3.0)
    assert figures["return_na"] == pytest.approx(12.0)


def test_overload_that_never_recovers_fails_after_its_peaks(tmp_path):
    # regulation from clock 60 after the return leaves fewer than 64 clocks to show it
    overload_run(tmp_path / "overload.dat", recovery=60)
    result = post(tmp_path, *OVERLOAD)
    assert result.returncode != 0
    assert "elec_peak_mv = 1000" in result.stdout
    assert "recovery_clocks" not in result.stdout
    assert "fewer than 64 clocks before the end" in result.stderr

    # a loop that stays out of regulation to the end
    overload_run(tmp_path / "overload.dat", recovery=AFTER)
    result = post(tmp_path, *OVERLOAD)
    assert result.returncode != 0
    assert "elec_peak_mv = 1000" in result.stdout
    assert f"not back in regulation within {AFTER} clocks" in result.stderr


def test_overload_fails_on_a_wrong_decision_after_recovery(tmp_path):
    run = overload_run(tmp_path / "overload.dat")
    table = (tmp_path / "overload.dat").read_text().splitlines()

    # the first clock from 70 after the return that decides 1 (OUT 20 mV below VREF) keeps BIT low instead
    decided = run["bit"][np.searchsorted(run["time"], FIRST_EDGE + (np.arange(HOLD + AFTER) + 0.5) * PERIOD)]
    clock = HOLD + 70 + int(np.argmax(decided[HOLD + 70:] > VDD / 2))
    edge = FIRST_EDGE + clock * PERIOD
    for index in np.flatnonzero((run["time"] >= edge + 20e-9) & (run["time"] < edge + PERIOD + 20e-9)):
        fields = table[index + 1].split()
        fields[1], fields[2] = f"{0.0:.9e}", f"{VDD:.9e}"
        table[index + 1] = " ".join(fields)
    (tmp_path / "overload.dat").write_text("\n".join(table) + "\n")

    result = post(tmp_path, *OVERLOAD)
    assert result.returncode != 0
    assert f"clock {clock}: BIT 0 with VREF - OUT +20.0 mV" in result.stderr


def test_overload_fails_on_missing_data(tmp_path):
    result = post(tmp_path, *OVERLOAD)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_overload_fails_on_garbled_data(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "overload.dat")
    result = post(tmp_path, *OVERLOAD)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_overload_fails_without_the_input_current(tmp_path):
    overload_run(tmp_path / "overload.dat")
    result = post(tmp_path, *OVERLOAD[:-2], "--ramp", "1e-6", "--current", "i(vsource)")
    assert result.returncode != 0
    assert "i(vsource) missing" in result.stderr


def test_overload_fails_on_a_run_shorter_than_asked(tmp_path):
    overload_run(tmp_path / "overload.dat")
    arguments = list(OVERLOAD)
    arguments[arguments.index("--after") + 1] = str(AFTER + 10)
    result = post(tmp_path, *arguments)
    assert result.returncode != 0
    assert "outside the simulated time" in result.stderr
