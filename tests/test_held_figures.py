import itertools
import shutil

import numpy as np
import pytest

from measure import curves, held
from tests.test_bench_figures import write_table


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def write_op(folder, name, out=0.6, elec=0.6, target=0.6, q=0.0, qb=1.8):
    write_table(folder / name, ["v(out)", "v(elec)", "v(vref)", "bitstate", "target", "v(xcomparator.q)",
                                "v(xcomparator.qb)"],
                [np.array([out]), np.array([elec]), np.array([0.6]), np.array([0.0]), np.array([target]),
                 np.array([q]), np.array([qb])])


def printed(capsys, name):
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    return [float(value) for key, value in lines if key == name]


def write_ac(folder, name, freq, value):
    write_table(folder / name, ["frequency", "v(out)", "v(out)"], [freq, value.real, value.imag])


def test_bulk_is_the_ratio_of_the_two_transfers(tmp_path, capsys):
    freq = np.logspace(3, 8, 51)
    for state in (0, 1):
        write_op(tmp_path, f"bulk-op-{state}.dat")
        # 0.032 V/V from the bulk and 1.6e5 V/A from the input make 0.2 uA/V
        write_ac(tmp_path, f"bulk-sub-{state}.dat", freq, np.full(freq.size, 0.032 * (1 + state)) * 1j)
        write_ac(tmp_path, f"bulk-in-{state}.dat", freq, np.full(freq.size, -1.6e5 + 0j))
    held.bulk(tmp_path)
    assert printed(capsys, "transfer_ua_per_v") == pytest.approx([0.2, 0.4])


def test_bulk_refuses_a_railed_operating_point(tmp_path):
    freq = np.logspace(3, 8, 51)
    write_op(tmp_path, "bulk-op-0.dat", out=1.75)
    write_ac(tmp_path, "bulk-sub-0.dat", freq, np.full(freq.size, 1e-7 + 0j))
    write_ac(tmp_path, "bulk-in-0.dat", freq, np.full(freq.size, 1e6 + 0j))
    with pytest.raises(Exception):
        held.bulk(tmp_path)


def test_tone_measures_both_amplitudes(tmp_path, capsys):
    time = np.linspace(0, 12e-6, 6001)
    tone = np.sin(2 * np.pi * 1e6 * time)
    for state in (0, 1):
        write_op(tmp_path, f"tone-op-{state}.dat")
        write_table(tmp_path / f"tone-sub-{state}.dat", ["time", "v(out)", "v(vsub)"],
                    [time, 0.6 + 3e-6 * tone, 10e-3 * tone])
        write_table(tmp_path / f"tone-in-{state}.dat", ["time", "v(out)", "i(vfaradaic)"],
                    [time, 0.6 + 1.5e-4 * tone, 1e-9 * tone])
    held.tone(tmp_path)
    values = printed(capsys, "transfer_ua_per_v")
    # (3e-6 / 10e-3) / (1.5e-4 / 1e-9) = 2e-9 A/V
    assert values == pytest.approx([2e-3, 2e-3], rel=1e-3)


def test_held_operating_point_prints_and_checks_the_latch(tmp_path, capsys):
    freq = np.logspace(3, 8, 51)
    for state in (0, 1):
        write_op(tmp_path, f"bulk-op-{state}.dat", q=1.8 * state, qb=1.8 * (1 - state))
        write_ac(tmp_path, f"bulk-sub-{state}.dat", freq, np.full(freq.size, 0.032j))
        write_ac(tmp_path, f"bulk-in-{state}.dat", freq, np.full(freq.size, -1.6e5 + 0j))
    held.bulk(tmp_path)
    assert printed(capsys, "latch_q") == [0, 1]

    write_op(tmp_path, "bulk-op-1.dat", q=0.78, qb=0.78)
    with pytest.raises(Exception, match="latch undecided"):
        held.bulk(tmp_path)


def write_held(folder, name, state, current, elec=0.6, q=None):
    q = float(state) * 1.8 if q is None else q
    write_table(folder / f"{name}-{state}.dat", ["current", "v(elec)", "v(vref)", "bitstate", "v(xcomparator.q)",
                                                 "v(xcomparator.qb)"],
                [np.array([current]), np.array([elec]), np.array([0.6]), np.array([float(state)]),
                 np.array([q]), np.array([1.8 - q])])


def test_held_currents_keep_the_order_of_the_states(tmp_path):
    write_held(tmp_path, "offset", 0, 10.2e-9)
    write_held(tmp_path, "offset", 1, -10.0e-9)
    currents, latches = held.held_currents(tmp_path)
    assert currents == pytest.approx([10.2e-9, -10.0e-9])
    assert latches == [0, 1]


def test_offset_is_half_the_difference_of_the_halves(tmp_path, capsys):
    write_held(tmp_path, "offset", 0, 10.2e-9)
    write_held(tmp_path, "offset", 1, -10.0e-9)
    held.offset(tmp_path)
    assert printed(capsys, "offset_pa") == pytest.approx([100.0])


def test_held_currents_refuse_swapped_signs_unless_told(tmp_path):
    write_held(tmp_path, "leakage", 0, -2e-13)
    write_held(tmp_path, "leakage", 1, 3e-13)
    with pytest.raises(Exception):
        held.held_currents(tmp_path, "leakage")
    currents, _ = held.held_currents(tmp_path, "leakage", expect_signs=False)
    assert currents == pytest.approx([-2e-13, 3e-13])


def test_held_currents_refuse_elec_off_vref(tmp_path):
    write_held(tmp_path, "offset", 0, 10.2e-9, elec=0.601)
    write_held(tmp_path, "offset", 1, -10.0e-9)
    with pytest.raises(Exception):
        held.held_currents(tmp_path)


def test_held_currents_refuse_a_missing_state(tmp_path):
    write_held(tmp_path, "offset", 0, 10.2e-9)
    with pytest.raises(Exception):
        held.held_currents(tmp_path)


def write_sample(folder, name, sample):
    write_table(folder / name, ["v(out)", "v(xcomparator.sample)"], [np.array([0.6]), np.array([sample])])


def test_sampling_gates_must_match_the_phase(tmp_path):
    write_sample(tmp_path, "on.dat", 1.8)
    write_sample(tmp_path, "off.dat", 0.0)
    held.sampling_gates(tmp_path / "on.dat", True)
    held.sampling_gates(tmp_path / "off.dat", False)
    with pytest.raises(held.MeasurementError):
        held.sampling_gates(tmp_path / "on.dat", False)
    with pytest.raises(held.MeasurementError):
        held.sampling_gates(tmp_path / "off.dat", True)
    # a gate drive between the rails is neither
    write_sample(tmp_path, "half.dat", 0.9)
    for closed in (True, False):
        with pytest.raises(held.MeasurementError):
            held.sampling_gates(tmp_path / "half.dat", closed)
    with pytest.raises(held.MeasurementError):
        held.sampling_gates(tmp_path / "missing.dat", True)


def test_ota_takes_the_gain_and_the_loop_from_their_own_sweeps(tmp_path, capsys):
    from tests.test_curves import common_mode_ota, held_integrator

    from_reference, _ = common_mode_ota(tmp_path / "gain")
    (tmp_path / "loop").mkdir()
    tables, crossing, margin = held_integrator(tmp_path / "loop")
    gain = curves.ota_gain_db(from_reference, tables["in"])
    for phase, state, level in itertools.product(held.CLOCK_PHASES, held.STATES, held.LEVELS):
        case = f"{phase}-{state}-{level}"
        write_table(tmp_path / f"ota-op-{case}.dat",
                    ["v(out)", "v(elec)", "v(vref)", "target", "v(xcomparator.q)", "v(xcomparator.qb)",
                     "v(xcomparator.sample)"],
                    [np.array([float(level)]), np.array([0.6]), np.array([0.6]), np.array([float(level)]),
                     np.array([1.8 * state]), np.array([1.8 * (1 - state)]), np.array([0.0 if phase == 2 else 1.8])])
        shutil.copy(tmp_path / "gain" / "ref.dat", tmp_path / f"ota-ref-{case}.dat")
        for drive in ("in", "out"):
            shutil.copy(tmp_path / "loop" / f"{drive}.dat", tmp_path / f"ota-{drive}-{case}.dat")
    held.ota(tmp_path)
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    figures = {name: [float(value) for key, value in lines if key == name] for name in ("gain_db", "unity_mhz",
                                                                                         "pm_deg")}
    assert figures["gain_db"] == pytest.approx([gain] * 18)
    assert figures["unity_mhz"] == pytest.approx([crossing / 1e6] * 18, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx([margin] * 18, abs=0.05)

    (tmp_path / "ota-out-2-1-0.87.dat").unlink()
    with pytest.raises(held.MeasurementError, match="no such file"):
        held.ota(tmp_path)
