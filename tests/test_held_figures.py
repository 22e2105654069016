import numpy as np
import pytest

from measure import held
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
