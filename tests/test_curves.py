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


def held_integrator(folder, gm=20e-6, pole=20e6, cint=1e-12, celec=1.2e-12, cload=0.5e-12):
    """The ota bench's two test-current sweeps on an integrator whose OTA is a transconductance gm with one pole
    beyond the crossover and no output conductance, with Cint from ELEC to OUT, celec on ELEC and cload on OUT."""
    freq = np.logspace(-1, 9, 401)
    s = 2j * np.pi * freq
    transconductance = gm / (1 + s / (2 * np.pi * pole))
    y_f, y_out, y_ee = s * cint, s * (cload + cint), s * (celec + cint)
    tables = {}
    for name, into_elec, into_out in (("in", 1.0, 0.0), ("out", 0.0, 1.0)):
        # OUT: y_out OUT + (gm - y_f) ELEC = Iout; ELEC: y_ee ELEC - y_f OUT = Iin
        determinant = y_out * y_ee + (transconductance - y_f) * y_f
        out = (into_out * y_ee - (transconductance - y_f) * into_elec) / determinant
        elec = (y_out * into_elec + y_f * into_out) / determinant
        current = "i(vfaradaic)" if name == "in" else "iinject"
        write_complex(folder / f"{name}.dat", freq, {"v(out)": out, "v(elec)": elec, "v(vref)": np.zeros(freq.size),
                                                     current: np.full(freq.size, 1.0 + 0j)})
        tables[name] = read_table(folder / f"{name}.dat")
    # by hand: T = gm beta / (s Ceff), beta = Cint / (Cint + celec), Ceff = cload + Cint celec / (Cint + celec)
    beta = cint / (cint + celec)
    rate = gm * beta / (cload + cint * celec / (cint + celec))
    omega_pole = 2 * np.pi * pole
    omega = np.sqrt((np.sqrt(1 + 4 * rate ** 2 / omega_pole ** 2) - 1) * omega_pole ** 2 / 2)
    return tables, omega / (2 * np.pi), 90 - np.degrees(np.arctan(omega / omega_pole))


def test_loop_response_of_an_integrator_with_a_second_pole(tmp_path):
    tables, crossing, margin = held_integrator(tmp_path)
    freq, gain, phase, found_crossing, found_margin = curves.loop_response(tables["in"], tables["out"])
    assert crossing == pytest.approx(1.38e6, rel=0.01)
    assert found_crossing == pytest.approx(crossing, rel=2e-3)
    assert found_margin == pytest.approx(margin, abs=0.05)
    assert phase[0] == pytest.approx(-90.0, abs=0.1)


def test_loop_response_refuses_mismatched_or_incomplete_sweeps(tmp_path):
    tables, _, _ = held_integrator(tmp_path)
    with pytest.raises(MeasurementError, match="missing"):
        curves.loop_response(tables["in"], tables["in"])
    shorter = {name: value[:-1] for name, value in tables["out"].items()}
    with pytest.raises(MeasurementError, match="differ in frequency"):
        curves.loop_response(tables["in"], shorter)
    silent = dict(tables["out"], **{"iinject": np.zeros(tables["out"]["frequency"].size, dtype=complex)})
    with pytest.raises(MeasurementError, match="test current is zero"):
        curves.loop_response(tables["in"], silent)
    with pytest.raises(MeasurementError):
        curves.loop_response(read_table(CASES / "garbled.dat"), tables["out"])


def common_mode_ota(folder, gain=1585.0, common_mode=0.66, start=0.1, sweep_from_vref=False):
    """An OTA with OUT = Ad (VREF - ELEC) + Acm (VREF + ELEC) / 2, held in a loop that leaves 1/1400 of VREF's
    drive across its inputs, and driven once from VREF and once by a current into ELEC with VREF nearly quiet."""
    def response(vref, elec):
        return {"v(out)": gain * (vref - elec) + common_mode * (vref + elec) / 2, "v(elec)": elec, "v(vref)": vref}

    folder.mkdir(exist_ok=True)
    write_complex(folder / "ref.dat", np.array([0.1]),
                  {name: np.array([value]) for name, value in response(1.0 + 0j, 1 - 1 / 1400 + 0j).items()})
    freq = np.logspace(np.log10(start), 9, 201)
    elec = -0.03 / (1 + 1j * freq / 1e3)
    vref = -1400 * elec if sweep_from_vref else 1e-9 * elec
    write_complex(folder / "in.dat", freq, response(vref, vref + elec if sweep_from_vref else elec))
    return read_table(folder / "ref.dat"), read_table(folder / "in.dat")


def test_ota_gain_leaves_out_the_common_mode(tmp_path):
    from_reference, from_input = common_mode_ota(tmp_path)
    assert curves.ota_gain_db(from_reference, from_input) == pytest.approx(20 * np.log10(1585.0), abs=1e-6)

    # the VREF-driven ratio alone reads the common mode as gain, about 4 dB here
    out, elec, vref = (from_reference[name][0] for name in ("v(out)", "v(elec)", "v(vref)"))
    assert 20 * np.log10(abs(out / (vref - elec))) - 20 * np.log10(1585.0) > 3.9


def test_ota_gain_refuses_bad_pairs(tmp_path):
    from_reference, from_input = common_mode_ota(tmp_path / "good")
    _, from_vref = common_mode_ota(tmp_path / "twice", sweep_from_vref=True)
    with pytest.raises(MeasurementError, match="independently"):
        curves.ota_gain_db(from_reference, from_vref)
    with pytest.raises(MeasurementError, match="one frequency"):
        curves.ota_gain_db(from_input, from_input)
    _, later = common_mode_ota(tmp_path / "later", start=10.0)
    with pytest.raises(MeasurementError, match="starts at 10 Hz"):
        curves.ota_gain_db(from_reference, later)
    with pytest.raises(MeasurementError, match="missing"):
        curves.ota_gain_db(from_reference, {"frequency": from_input["frequency"], "v(out)": from_input["v(out)"]})
    with pytest.raises(MeasurementError):
        curves.ota_gain_db(from_reference, read_table(CASES / "garbled.dat"))
    with pytest.raises(MeasurementError):
        curves.ota_gain_db(from_reference, read_table(tmp_path / "absent.dat"))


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
