import os
import subprocess
from pathlib import Path

import pytest

from layout import antenna

ROOT = Path(__file__).resolve().parents[1]

FINISHED = "Running antenna checks.\nantennacheck finished.\n"


def log(feedback=0, violations=0, tail=FINISHED):
    return f"ANTENNA EXTRACTION FEEDBACK {feedback}\n{tail}ANTENNA VIOLATIONS {violations}\n"


def test_counts_known_answers():
    assert antenna.judge(log()) == 0
    assert antenna.judge(log(violations=14)) == 14


@pytest.mark.parametrize("text", [
    "",
    log(tail=""),
    log().replace("ANTENNA VIOLATIONS 0\n", ""),
    log() + "ANTENNA VIOLATIONS 3\n",
    log(feedback=4),
    "ANTENNA ERROR no cell core in core.gds\n" + log(),
    log().replace("VIOLATIONS 0", "VIOLATIONS none"),
])
def test_garbled_or_unfinished_logs_fail(text):
    with pytest.raises(antenna.AntennaError):
        antenna.judge(text)


def draw(tmp_path, wire_um):
    gds = tmp_path / "antenna_gate.gds"
    environment = dict(os.environ, PROJECT=str(ROOT), OUTPUT=str(gds), WIRE_UM=str(wire_um))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(antenna.MAGICRC),
                    str(ROOT / "tests/cases/antenna_gate.tcl")],
                   stdin=subprocess.DEVNULL, capture_output=True, env=environment, check=True)
    assert gds.stat().st_size > 0
    return gds


def test_long_gate_wire_fails(tmp_path):
    gds = draw(tmp_path, 150)
    assert antenna.check(gds, "antenna_gate", tmp_path / "check") > 0


def test_short_gate_wire_passes(tmp_path):
    gds = draw(tmp_path, 5)
    assert antenna.check(gds, "antenna_gate", tmp_path / "check") == 0


def test_missing_cell_fails(tmp_path):
    gds = draw(tmp_path, 5)
    with pytest.raises(antenna.AntennaError):
        antenna.check(gds, "no_such_cell", tmp_path / "check")
