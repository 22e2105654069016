from pathlib import Path

import pytest

from layout import centroid

CASES = Path(__file__).parent / "cases"


def rows(name):
    text = (CASES / name).read_text()
    return {row["model"].split("__")[1]: row for row in centroid.roles(centroid.read_devices(text))}


def test_coincident_roles_pass():
    found = rows("centroid_coincident.ext.txt")
    assert set(found) == {"pfet_01v8", "nfet_01v8"}
    assert found["pfet_01v8"]["offset"] == pytest.approx(0, abs=1e-9)
    assert found["pfet_01v8"]["masters"] == 2 and found["pfet_01v8"]["units"] == 1
    assert centroid.main([str(CASES / "centroid_coincident.ext.txt")]) == 0


def test_offsets_known_with_sign():
    for name in ("centroid_off.ext.txt", "centroid_off_reordered.ext.txt"):
        found = rows(name)
        assert found["pfet_01v8"]["dx"] == pytest.approx(1.0, abs=1e-3)
        assert found["pfet_01v8"]["dy"] == pytest.approx(2.0, abs=1e-3)
        assert found["pfet_01v8"]["offset"] == pytest.approx(5 ** 0.5, abs=1e-3)
        assert found["nfet_01v8"]["dy"] == pytest.approx(-3.0, abs=1e-3)
        assert centroid.main([str(CASES / name)]) == 1


def test_tolerance_edge():
    found = rows("centroid_near.ext.txt")
    assert found["pfet_01v8"]["dy"] == pytest.approx(0.05, abs=1e-3)
    assert centroid.main([str(CASES / "centroid_near.ext.txt")]) == 0
    assert centroid.main([str(CASES / "centroid_near.ext.txt"), "--tolerance", "0.04"]) == 1


def test_dummies_and_cascodes_left_out():
    devices = centroid.read_devices((CASES / "centroid_coincident.ext.txt").read_text())
    assert len(devices) == 26
    stacks = centroid.stacks(devices)
    assert len(stacks) == 6
    assert all(len(s["segments"]) == 2 for s in stacks)


def test_strapped_units_form_one_role():
    devices = centroid.read_devices((CASES / "centroid_strapped.ext.txt").read_text())
    stacks = centroid.stacks(devices)
    assert sorted(len(s["segments"]) for s in stacks) == [2, 2, 4, 4]
    assert sorted(s["units"] for s in stacks) == [1, 1, 2, 2]
    found = rows("centroid_strapped.ext.txt")
    assert found["pfet_01v8"]["masters"] == 2 and found["pfet_01v8"]["units"] == 1
    assert found["nfet_01v8"]["offset"] == pytest.approx(0, abs=1e-9)
    assert centroid.main([str(CASES / "centroid_strapped.ext.txt")]) == 0


def test_end_dummies_counted():
    devices = centroid.read_devices((CASES / "centroid_coincident.ext.txt").read_text())
    ends = {(e["model"].split("__")[1], e["end"]): e for e in centroid.dummy_ends(devices)}
    assert len(ends) == 4 and all(e["ok"] for e in ends.values())
    assert ends[("nfet_01v8", "bottom")]["y"] == pytest.approx(-68.0)
    assert ends[("pfet_01v8", "top")]["dummies"] == 2


# the roles stay centred in both cases, so only the dummy count can fail them
@pytest.mark.parametrize("name, model, end", [("centroid_missing_dummy.ext.txt", "nfet_01v8", "bottom"),
                                              ("centroid_short_dummy.ext.txt", "pfet_01v8", "top")])
def test_missing_end_dummy_fails(name, model, end):
    assert all(row["offset"] < 1e-9 for row in rows(name).values())
    devices = centroid.read_devices((CASES / name).read_text())
    failed = [(e["model"].split("__")[1], e["end"]) for e in centroid.dummy_ends(devices) if not e["ok"]]
    assert failed == [(model, end)]
    assert centroid.main([str(CASES / name)]) == 1


@pytest.mark.parametrize("name", ["centroid_no_cascode.ext.txt", "centroid_no_masters.ext.txt",
                                  "centroid_truncated.ext.txt", "centroid_no_scale.ext.txt", "missing.ext.txt"])
def test_bad_input_fails(name):
    assert centroid.main([str(CASES / name)]) == 1


def test_empty_input_raises():
    with pytest.raises(centroid.ExtractionError):
        centroid.read_devices("scale 1000 1 500000\n")
    with pytest.raises(centroid.ExtractionError):
        centroid.read_devices("")
