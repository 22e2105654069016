import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
SCRIPT = Path(__file__).with_name("antenna.tcl")


class AntennaError(Exception):
    pass


def judge(log):
    """Violations found in one Magic log, or AntennaError where the check did not run to its end."""
    errors = re.findall(r"^ANTENNA ERROR (.*)$", log, re.MULTILINE)
    if errors:
        raise AntennaError("; ".join(errors))
    feedback = re.findall(r"^ANTENNA EXTRACTION FEEDBACK (\d+)$", log, re.MULTILINE)
    counts = re.findall(r"^ANTENNA VIOLATIONS (\d+)$", log, re.MULTILINE)
    if len(feedback) != 1 or len(counts) != 1 or "antennacheck finished." not in log:
        raise AntennaError("the antenna check did not run to its end")
    if int(feedback[0]):
        raise AntennaError(f"extraction reported {feedback[0]} errors")
    return int(counts[0])


def check(gds, cell, folder):
    environment = dict(os.environ, ANTENNA_GDS=str(gds), ANTENNA_CELL=cell, ANTENNA_FOLDER=str(folder))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(SCRIPT)],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, env=environment)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise AntennaError(f"magic exited with {result.returncode}")
    return judge(result.stdout)


def main():
    parser = argparse.ArgumentParser(description="Magic's antenna check on drawn cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--layouts", default="build/layout")
    parser.add_argument("--folder", default="build/antenna")
    arguments = parser.parse_args()

    failed = False
    for cell in arguments.cells:
        try:
            count = check(Path(arguments.layouts) / f"{cell}.gds", cell, Path(arguments.folder) / cell)
        except AntennaError as error:
            print(f"antenna {cell}: check failed: {error}")
            failed = True
            continue
        print(f"antenna {cell}: {count} violations")
        failed = failed or count > 0
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
