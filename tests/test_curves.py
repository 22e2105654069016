from pathlib import Path

import numpy as np
import pytest

from measure import curves
from measure.waves import MeasurementError, read_table
from tests.test_bench_figures import write_table

CASES = Path(__file__).parent / "cases"


def write_complex(path, freq, vectors):
    names, columns = ["frequency", "frequency"], [freq, np.zeros(freq.size)]
    for name, value in vectors.items():
        names += [name, name]
        columns += [np.real(value), np.imag(value)]
    write_table(path, names, columns)


def single_pole_loop(path, dc_gain=1000.0, pole=1e3, sign=1):
    """An ota run whose loop gain ELEC / (VREF - ELEC) is sign * dc_gain / (1 + j f / pole)."""
    freq = np.logspace(-1, 9, 201)
    loop = sign * dc_gain / (1 + 1j * freq / pole)
    write_complex(path, freq, {"v(out)": np.zeros(freq.size), "v(elec)": loop / (1 + loop),
                               "v(vref)": np.ones(freq.size)})


def test_loop_response_of_a_single_pole(tmp_path):
    single_pole_loop(tmp_path / "ota-ac.dat")
    freq, gain, phase, crossing, margin = curves.loop_response(read_table(tmp_path / "ota-ac.dat"))
    assert gain[0] == pytest.approx(60.0, abs=1e-3)
    assert phase[0] == pytest.approx(0.0, abs=0.1)
    assert phase[-1] == pytest.approx(-90.0, abs=0.1)
    assert crossing == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_loop_response_shows_an_inverted_loop(tmp_path):
    # the loop of the wrong sign starts at 180 degrees, and its margin reads 180 degrees away from 90
    single_pole_loop(tmp_path / "ota-ac.dat", sign=-1)
    _, _, phase, _, margin = curves.loop_response(read_table(tmp_path / "ota-ac.dat"))
    assert phase[0] == pytest.approx(180.0, abs=0.1)
    assert margin == pytest.approx(270.0, abs=0.5)


def test_bulk_transfer_is_the_ratio_in_microamperes_per_volt(tmp_path):
    freq = np.logspace(3, 8, 51)
    write_complex(tmp_path / "sub.dat", freq, {"v(out)": np.full(freq.size, 0.032j)})
    write_complex(tmp_path / "in.dat", freq, {"v(out)": np.full(freq.size, -1.6e5 + 0j)})
    _, transfer = curves.bulk_transfer(read_table(tmp_path / "sub.dat"), read_table(tmp_path / "in.dat"))
    assert transfer == pytest.approx(np.full(freq.size, 0.2))

    # the sweeps in the wrong order give a number twelve decades away
    _, swapped = curves.bulk_transfer(read_table(tmp_path / "in.dat"), read_table(tmp_path / "sub.dat"))
    assert swapped[0] == pytest.approx(5e12)


def test_bulk_transfer_refuses_different_sweeps(tmp_path):
    freq = np.logspace(3, 8, 51)
    write_complex(tmp_path / "sub.dat", freq, {"v(out)": np.full(freq.size, 0.032j)})
    write_complex(tmp_path / "in.dat", 2 * freq, {"v(out)": np.full(freq.size, -1.6e5 + 0j)})
    with pytest.raises(MeasurementError):
        curves.bulk_transfer(read_table(tmp_path / "sub.dat"), read_table(tmp_path / "in.dat"))


def test_noise_density_integrates_the_band(tmp_path):
    # 0.5 pA/rtHz flat over 1 to 12 Hz is 0.5 * sqrt(11) pA rms
    freq = np.logspace(0, np.log10(20), 66)
    write_table(tmp_path / "noise.dat", ["frequency", "inoise_spectrum"], [freq, np.full(freq.size, 0.5e-12)])
    _, density, rms = curves.noise_density(read_table(tmp_path / "noise.dat"))
    assert density == pytest.approx(np.full(freq.size, 0.5e-12))
    assert rms == pytest.approx(0.5e-12 * np.sqrt(11), rel=1e-6)


def test_noise_density_needs_the_band(tmp_path):
    freq = np.logspace(0.5, 1, 20)
    write_table(tmp_path / "noise.dat", ["frequency", "inoise_spectrum"], [freq, np.full(freq.size, 0.5e-12)])
    with pytest.raises(MeasurementError):
        curves.noise_density(read_table(tmp_path / "noise.dat"))


def test_inl_sweep_reads_the_small_case():
    current, count, line, inl = curves.inl_sweep(CASES / "inl_small.dat")
    assert list(current) == [-9.0, -4.5, 0.0, 4.5, 9.0]
    assert list(count) == [229, 1137, 2048, 2958, 3867]
    assert inl == pytest.approx([-0.1, -1.55, 0.0, 0.55, 0.1])
    assert curves.worst(inl) == pytest.approx(-1.55)


def test_worst_keeps_its_sign_in_either_order():
    assert curves.worst([0.5, -1.5, 1.2]) == -1.5
    assert curves.worst([0.5, 1.5, -1.2]) == 1.5
    with pytest.raises(MeasurementError):
        curves.worst([])


@pytest.mark.parametrize("name", ["inl_unsorted.dat", "inl_renamed.dat", "garbled.dat", "header_only.dat",
                                  "absent.dat"])
def test_inl_sweep_fails_on_bad_files(name):
    with pytest.raises(MeasurementError):
        curves.inl_sweep(CASES / name)


def test_inl_sweep_refuses_a_count_beyond_the_window(tmp_path):
    text = (CASES / "inl_small.dat").read_text().replace("3867 3866.9", "4097 3866.9")
    (tmp_path / "inl.dat").write_text(text)
    with pytest.raises(MeasurementError):
        curves.inl_sweep(tmp_path / "inl.dat")
