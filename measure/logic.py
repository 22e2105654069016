import os
import re
import subprocess
from pathlib import Path

from measure.common import run
from measure.waves import MeasurementError, print_figure

BENCHES = {
    "decimator_tb": ["model/channel_model.sv", "rtl/decimator.sv", "rtl/decimator_tb.sv"],
    "decimator_reset_tb": ["model/channel_model.sv", "rtl/decimator.sv", "rtl/decimator_reset_tb.sv"],
}

# A hung simulator is stopped and fails the bench; both benches finish in about a second.
WATCHDOG_SECONDS = 600


def bench_failures(name, log):
    """The failure count of a bench's one summary line, which must agree with its FAIL lines."""
    summaries = re.findall(rf"^{re.escape(name)} summary: failures = (\S+)$", log, flags=re.MULTILINE)
    if len(summaries) != 1:
        raise MeasurementError(f"{name}: {len(summaries)} summary lines instead of one")
    if not summaries[0].isdigit():
        raise MeasurementError(f"{name}: failure count {summaries[0]!r} is not a number")
    failures = int(summaries[0])
    reported = len(re.findall(r"^FAIL ", log, flags=re.MULTILINE))
    if reported != failures:
        raise MeasurementError(f"{name}: summary gives {failures} failures, the log has {reported} FAIL lines")
    return failures


def tool(command, log_path):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=WATCHDOG_SECONDS)
    except FileNotFoundError:
        raise MeasurementError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{' '.join(command)} did not finish in {WATCHDOG_SECONDS} s") from None
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise MeasurementError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return result.stdout


def run_bench(name, sources, folder):
    image = folder / f"{name}.vvp"
    tool(["iverilog", "-g2012", "-Wall", "-s", name, "-o", str(image), *sources], folder / f"{name}.compile.log")
    return bench_failures(name, tool(["vvp", "-n", str(image)], folder / f"{name}.log"))


def main():
    def figures():
        folder = Path(os.environ.get("SIGNOFF_DIR") or "build") / "logic"
        folder.mkdir(parents=True, exist_ok=True)
        total = 0
        for name, sources in BENCHES.items():
            failures = run_bench(name, sources, folder)
            print(f"{name}: {failures} failures")
            total += failures
        print_figure("failures", total)

    run(figures)


if __name__ == "__main__":
    main()
