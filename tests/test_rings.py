import os
import subprocess
import sys
from pathlib import Path

import pytest

from layout import rings

ROOT = Path(__file__).resolve().parents[1]


def side(span=(0.0, 10.0), **changes):
    full = {"span": span, "tap": [span], "li": [span], "met1": [span],
            "licon": [0.6 + 0.36 * k for k in range(25)], "mcon": [0.6 + 0.36 * k for k in range(25)]}
    full.update(changes)
    return full


def ring(kind, **sides):
    return {"kind": kind, "met1_pieces": 1, "tied": True, "tie": "",
            "sides": {name: sides.get(name, side()) for name in ("left", "right", "bottom", "top")}}


def test_coverage_known_answers():
    assert rings.covered([(0, 4), (6, 10)], 0, 10) == pytest.approx(0.8)
    assert rings.covered([(6, 10), (0, 4), (2, 5)], 0, 10) == pytest.approx(0.9)
    assert rings.covered([(-5, 3)], 0, 10) == pytest.approx(0.3)
    assert rings.covered([], 0, 10) == 0


def test_gap_known_answers():
    assert rings.largest_gap([2, 5, 6], 0, 10) == pytest.approx(4)
    assert rings.largest_gap([6, 2, 5], 0, 10) == pytest.approx(4)
    assert rings.largest_gap([], 1, 3) == pytest.approx(2)


def test_full_rings_pass():
    assert rings.judge([ring("substrate"), ring("deep n-well")]) == []


def test_each_missing_layer_fails_its_side():
    for layer in ("tap", "li", "met1"):
        faults = rings.judge([ring("substrate", top=side(**{layer: [(0.0, 5.0)]})), ring("deep n-well")])
        assert faults == [f"substrate ring, top side: {layer} covers 50%"]
    for layer in ("licon", "mcon"):
        faults = rings.judge([ring("substrate"), ring("deep n-well", left=side(**{layer: [1.0, 9.0]}))])
        assert faults == [f"deep n-well ring, left side: {layer} row has a gap of 8.00 um"]


def test_broken_loop_and_missing_rings_fail():
    broken = ring("deep n-well")
    broken["met1_pieces"] = 2
    assert any("2 pieces" in f for f in rings.judge([ring("substrate"), broken]))
    untied = ring("substrate")
    untied["tied"] = False
    assert any("not tied" in f for f in rings.judge([untied, ring("deep n-well")]))
    assert rings.judge([ring("substrate")]) == ["no deep n-well ring"]
    assert "no substrate ring" in rings.judge([])


def test_cell_without_deep_nwell():
    assert rings.judge([ring("substrate")], deep_nwell=False) == []
    assert rings.judge([ring("substrate"), ring("deep n-well")], deep_nwell=False) == \
        ["1 deep n-well ring(s) in a cell drawn without deep n-well"]
    assert rings.judge([], deep_nwell=False) == ["no substrate ring"]


# GDS cases, made in the test with the klayout module of $PYTHON_EXE
def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    return python


def check(tmp_path, *options, flags=()):
    python = klayout_python()
    gds = tmp_path / "ring.gds"
    subprocess.run([python, str(ROOT / "tests" / "ring_gds.py"), str(gds), *options], check=True)
    run = subprocess.run([python, str(ROOT / "layout" / "rings.py"), str(gds), *flags], capture_output=True, text=True)
    return run.returncode, run.stdout


def test_gds_whole_rings_pass(tmp_path):
    code, out = check(tmp_path)
    assert code == 0, out
    assert "substrate ring, met1 in 1 piece" in out and "deep n-well ring, met1 in 1 piece" in out


@pytest.mark.parametrize("option, fault", [
    ("substrate:top:met1", "substrate ring, top side: met1 covers"),
    ("substrate:left:licon", "substrate ring, left side: licon row has a gap"),
    ("dnwell:right:mcon", "deep n-well ring, right side: mcon row has a gap"),
    ("dnwell:bottom:li", "deep n-well ring, bottom side: li covers"),
    ("no_dnwell", "no deep n-well ring"),
    ("no_label", "substrate ring: met1 is not tied"),
])
def test_gds_missing_side_fails(tmp_path, option, fault):
    code, out = check(tmp_path, option)
    assert code == 1
    assert fault in out


def test_judge_without_deep_nwell():
    assert rings.judge([ring("substrate")], deep_nwell=False) == []
    faults = rings.judge([ring("substrate"), ring("deep n-well")], deep_nwell=False)
    assert faults == ["1 deep n-well ring(s) in a cell drawn without deep n-well"]


def test_gds_without_deep_nwell(tmp_path):
    code, out = check(tmp_path, "no_dnwell", flags=["--no-deep-nwell"])
    assert code == 0, out
    code, out = check(tmp_path, "no_dnwell", "substrate:bottom:mcon", flags=["--no-deep-nwell"])
    assert code == 1 and "substrate ring, bottom side: mcon row has a gap" in out
    code, out = check(tmp_path, flags=["--no-deep-nwell"])
    assert code == 1 and "in a cell drawn without deep n-well" in out


def test_garbled_gds_fails(tmp_path):
    python = klayout_python()
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout")
    run = subprocess.run([python, str(ROOT / "layout" / "rings.py"), str(bad)], capture_output=True, text=True)
    assert run.returncode == 1 and "FAIL" in run.stdout
    run = subprocess.run([python, str(ROOT / "layout" / "rings.py"), str(tmp_path / "missing.gds")],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "FAIL" in run.stdout


def test_no_klayout_fails(tmp_path):
    run = subprocess.run([sys.executable, "-c", "import sys; sys.modules['klayout'] = None; "
                          "sys.path.insert(0, %r); from layout import rings; sys.exit(rings.main([%r]))"
                          % (str(ROOT), str(tmp_path / "x.gds"))], capture_output=True, text=True)
    assert run.returncode == 1 and "FAIL" in run.stdout
