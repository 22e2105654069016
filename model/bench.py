import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import comparator_offset, figures, held
from measure import model as measure
from measure.common import held_operating_point, run, run_setting, supply_voltage
from measure.waves import MeasurementError, column, print_figure, read_table, run_folder, value_at

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("bias", "integrator", "comparator")

PERIOD = 10e-6
FIRST_EDGE = 5e-6
SKIP = 4
COUNT = 256
INPUT = 3e-9                               # A, the channel deck's iin
CELECTRODE = 1e-12                         # F, the bench sensor
HOLD_OFFSET = 5e-3                         # V, the OTA's 3 sigma offset bound
TRANSITION_FIRST_EDGE = 2e-6
TRANSITION_CLOCKS = 14
WARM_UP = 3

SWEEP_INPUTS = np.arange(-36, 37) * 0.25e-9
SWEEP_SETTLE = 64
SWEEP_WINDOW = 4096

FAILED = re.compile(r"\berror\b|aborted|timestep too small|singular matrix|no convergence", re.IGNORECASE)


# DECKS

def _defines_cell(path):
    text = path.read_text()
    return any(re.search(rf"^\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE) for cell in CELLS)


def _body(path):
    """Lines of a project deck or include, with project includes inlined and the cells' own netlists left out,
    since $SIGNOFF_NETLIST holds the cells that signoff simulates."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            included = (path.parent / match.group(1)).resolve()
            if not included.is_file():
                raise MeasurementError(f"{path}: included {match.group(1)} is missing")
            if not _defines_cell(included):
                lines.extend(_body(included))
            continue
        lines.append(line)
    return lines


def with_value(text, name, old, new):
    """The deck text with one setting name=old changed to name=new."""
    pattern = re.compile(rf"(?<![\w.]){re.escape(name)}={re.escape(old)}(?![\w.])")
    if len(pattern.findall(text)) != 1:
        raise MeasurementError(f"the deck does not set {name}={old} exactly once")
    return pattern.sub(f"{name}={new}", text)


def replaced(text, old, new):
    if text.count(old) != 1:
        raise MeasurementError(f"the deck does not hold {old!r} exactly once")
    return text.replace(old, new)


def compose(source, title, changes=(), replacements=()):
    """A deck for one run: its title, signoff's corner header and cell netlist, then the project deck."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    lines = _body(ROOT / source)
    text = "\n".join([f"* {title}", f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    for name, old, new in changes:
        text = with_value(text, name, old, new)
    for old, new in replacements:
        text = replaced(text, old, new)
    return text


def start(folder, name, text):
    """Start one deck in ngspice in the run folder, on one thread."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with (folder / f"{name}.log").open("w") as output:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)


def finish(folder, name, process):
    """Wait for a deck's run; any failure of the run stops the bench."""
    returncode = process.wait()
    failed = [line for line in (folder / f"{name}.log").read_text(errors="replace").splitlines() if FAILED.search(line)]
    if returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {returncode}"
        raise MeasurementError(f"ngspice failed on {name}.sp: {reason}")


def simulate(folder, name, text):
    finish(folder, name, start(folder, name, text))


# PARAMETERS AT THE CORNER

def dac_and_leakage(folder):
    simulate(folder, "offset", compose("benches/offset.sp", "model: DAC currents with ELEC held at VREF"))
    held_currents, _ = held.held_currents(folder)
    simulate(folder, "leakage", compose("model/leakage.sp", "model: summing-node leakage with the DAC off"))
    off_currents, _ = held.held_currents(folder, "leakage", expect_signs=False)
    leakage = measure.leakage_current(off_currents)
    source, sink = measure.dac_halves(held_currents, leakage)
    return source, sink, leakage


def integrator(folder):
    simulate(folder, "integrator", compose("model/integrator.sp", "model: OTA gain and integrating capacitance"))
    gains, capacitances = [], []
    for state in held.STATES:
        held_operating_point(folder / f"integrator-op-{state}.dat")
        table = read_table(folder / f"integrator-gain-{state}.dat")
        out, elec, vref = (column(table, name)[0] for name in ("v(out)", "v(elec)", "v(vref)"))
        gain = 10 ** (figures.gain_db([out], [vref - elec])[0] / 20)
        table = read_table(folder / f"integrator-cap-{state}.dat")
        effective = measure.effective_capacitance(column(table, "frequency")[0], column(table, "v(out)")[0], 1.0)
        gains.append(gain)
        capacitances.append(measure.integrating_capacitance(effective, CELECTRODE, gain))
    return float(np.mean(capacitances)), float(np.mean(gains))


def transition(folder, sign, vdd, offset):
    name = f"transition-{'positive' if sign > 0 else 'negative'}"
    changes = [("hold_offset", "5m", f"{sign * HOLD_OFFSET:.6g}"), ("threshold", "0", f"{-offset:.6g}")]
    simulate(folder, name, compose("model/transition.sp", f"model: charge per BIT edge, ELEC at VREF {sign:+d} 5 mV",
                                   changes))
    table = read_table(folder / "transition.dat")
    (folder / "transition.dat").rename(folder / f"{name}.dat")
    time = column(table, "time")
    bit, inn, vref, elec = (column(table, key) for key in ("v(bit)", "v(inn)", "v(vref)", "v(elec)"))

    edges = TRANSITION_FIRST_EDGE + np.arange(TRANSITION_CLOCKS) * PERIOD
    held_at = value_at(time, elec, edges) - value_at(time, vref, edges)
    if np.any(np.abs(held_at - sign * HOLD_OFFSET) > 0.1e-3):
        raise MeasurementError(f"ELEC not held {sign * 1e3 * HOLD_OFFSET:+.0f} mV from VREF")
    bits = figures.logic_levels(value_at(time, bit, edges + PERIOD / 2 - 1e-9), vdd)
    wanted = (value_at(time, vref, edges) - value_at(time, inn, edges) > offset).astype(int)
    if np.any(bits != wanted):
        raise MeasurementError(f"the comparator decided {bits} against inputs that ask for {wanted}")

    charges = measure.period_charges(time, column(table, "i(vhold)"), TRANSITION_FIRST_EDGE, PERIOD,
                                     TRANSITION_CLOCKS)
    # The first rise after the operating point carried 0.12 fC more than the later ones at ff, so the first
    # three clocks only settle the run.
    q_rise, q_fall, _, _ = measure.transition_charges(charges[WARM_UP:], bits[WARM_UP:], PERIOD)
    # delays from the middle of the clock source's 1 ns edge
    delays = measure.decision_delays(time, bit, vdd, edges + 0.5e-9)
    moved = np.flatnonzero(np.diff(bits)) + 1
    rising = delays[moved[bits[moved] == 1]]
    falling = delays[moved[bits[moved] == 0]]
    if np.any(np.isnan(rising)) or np.any(np.isnan(falling)):
        raise MeasurementError("a BIT edge was not found after its clock edge")
    return q_rise, q_fall, float(rising.max()), float(falling.max())


def threshold(folder):
    # The search starts from +-200 mV in place of the bench's +-20 mV, so that a comparator far off still gives
    # the model its threshold; three more halvings keep the bracket at 24 uV.
    widened = [("let low = -0.02", "let low = -0.2"), ("let high = 0.02", "let high = 0.2"),
               ("repeat 13", "repeat 16")]
    simulate(folder, "comparator_offset", compose("benches/comparator_offset.sp", "model: comparator threshold",
                                                  replacements=widened))
    table = read_table(folder / "comparator_offset.dat")
    bits = comparator_offset.decided_bits(column(table, "bit"), column(table, "bitb"), column(table, "vdd"))
    difference, _ = comparator_offset.threshold(column(table, "difference"), bits, 0.1e-3)
    # The bench's threshold is INN - INP where BIT turns to 0, so BIT rises once VREF - OUT exceeds its negative.
    return -difference


def parameters(folder):
    vdd = supply_voltage()
    source, sink, leakage = dac_and_leakage(folder)
    print_figure("source_na", 1e9 * source)
    print_figure("sink_na", 1e9 * sink)
    print_figure("leak_pa", 1e12 * leakage)

    cint, gain = integrator(folder)
    print_figure("cint_pf", 1e12 * cint)
    print_figure("gain_db", 20 * np.log10(gain))

    offset = threshold(folder)
    print_figure("comparator_offset_mv", 1e3 * offset)

    charges = {}
    for sign, label in ((1, "positive"), (-1, "negative")):
        q_rise, q_fall, rise_ns, fall_ns = transition(folder, sign, vdd, offset)
        charges[label] = (q_rise, q_fall)
        print_figure(f"q_rise_{label}_fc", 1e15 * q_rise)
        print_figure(f"q_fall_{label}_fc", 1e15 * q_fall)
        print_figure(f"rise_delay_{label}_ns", 1e9 * rise_ns)
        print_figure(f"fall_delay_{label}_ns", 1e9 * fall_ns)
    return {"ISOURCE": source, "ISINK": sink, "ILEAK": leakage, "CINT": cint, "GAIN": gain,
            "COMPARATOR_OFFSET": offset}, charges


# MODEL IN ICARUS

def icarus(folder, testbench, top, values):
    binary = folder / f"{top}.vvp"
    settings = [f"-P{top}.{key}={value:.9e}" if isinstance(value, float) else f"-P{top}.{key}={value:d}"
                for key, value in values.items()]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, *settings, "-o", str(binary),
                               str(ROOT / "model/channel_model.sv"), str(ROOT / testbench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise MeasurementError(f"iverilog failed: {(compiled.stderr or compiled.stdout).strip()}")
    simulated = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0 or "error" in simulated.stdout.lower() or simulated.stderr.strip():
        raise MeasurementError(f"vvp failed on {top}: {simulated.stderr.strip() or simulated.returncode}")
    measure.check_parameters(simulated.stdout, values)
    return simulated.stdout


def model_values(values, charges, vref):
    q_rise, q_fall = charges
    return {**values, "QRISE": q_rise, "QFALL": q_fall, "PERIOD": PERIOD, "CELECTRODE": CELECTRODE, "VREF": vref}


# TRANSISTOR CHANNEL

def transistor_channel(folder, vdd):
    """Bits of the counted clocks, with OUT - VREF and BIT at the first counted edge."""
    table = read_table(folder / "channel.dat")
    time = column(table, "time")
    bit, bitb, elec, vref, out = (column(table, name) for name in
                                  ("v(bit)", "v(xchannel.bitb)", "v(elec)", "v(vref)", "v(xchannel.out)"))
    timing = (FIRST_EDGE, PERIOD, SKIP, COUNT)

    wrong = figures.decision_faults(time, bit, vref, out, vdd, *timing)
    if wrong:
        described = "; ".join(f"clock {k}: BIT {b} with VREF - OUT {1e3 * d:+.1f} mV" for k, d, b in wrong[:5])
        raise MeasurementError(f"{len(wrong)} decision faults ({described})")
    reasons = figures.period_faults(time, elec, vref, out, bit, bitb, vdd, *timing)
    faults = [(SKIP + index, reason) for index, reason in enumerate(reasons) if reason]
    if faults:
        listed = "; ".join(f"clock {index}: {reason}" for index, reason in faults[:5])
        raise MeasurementError(f"{len(faults)} regulation faults ({listed})")

    instants = figures.sample_instants(FIRST_EDGE, PERIOD, SKIP - 1, COUNT + 1, phase=1.0) - PERIOD / 2 - 1e-9
    bits = figures.logic_levels(value_at(time, bit, instants), vdd)
    start = FIRST_EDGE + SKIP * PERIOD
    out_start = float(value_at(time, out, [start])[0] - value_at(time, vref, [start])[0])
    return bits[1:], out_start, int(bits[0])


# BENCHES

def agreement(folder):
    vdd = supply_voltage()
    # The transistor channel runs beside the parameter decks, which take about a fifth of its time. The deck keeps
    # chgtol=1e-18: at 1e-16 OUT had drifted 2.9 mV from the 1e-18 run by clock 177 at tt and the bits parted
    # there, although both runs counted 166.
    channel = start(folder, "channel", compose("benches/channel.sp", "model: the transistor channel at +3.0 nA"))
    try:
        values, charges = parameters(folder)
    except BaseException:
        channel.kill()
        channel.wait()
        raise
    finish(folder, "channel", channel)
    transistor_bits, out_start, bit_start = transistor_channel(folder, vdd)

    vref = run_setting("SIGNOFF_VREF")
    mean = tuple(0.5 * (a + b) for a, b in zip(charges["positive"], charges["negative"]))
    settings = model_values(values, mean, vref)
    settings.update({"OUT_START": vref + out_start, "BIT_START": bit_start, "IIN": INPUT, "CLOCKS": COUNT})
    model_bits, _ = measure.model_trace(icarus(folder, "model/trace_tb.sv", "trace_tb", settings), COUNT)

    transistor_count = int(transistor_bits.sum())
    model_count = int(model_bits.sum())
    print_figure("transistor_count", transistor_count)
    print_figure("model_count", model_count)
    # The row holds the model within one of the transistors either way, so its figure is the magnitude.
    print_figure("count_difference", model_count - transistor_count)
    print_figure("count_error", abs(model_count - transistor_count))
    print_figure("differing_bits", int(np.count_nonzero(model_bits != transistor_bits)))
    print_figure("expected_count", figures.expected_ones(INPUT + values["ILEAK"], values["ISOURCE"], values["ISINK"],
                                                         COUNT))
    print_figure("out_start_mv", 1e3 * out_start)


def linearity(folder):
    values, charges = parameters(folder)
    inputs_file = folder / "inputs.txt"
    inputs_file.write_text("".join(f"{current:.6e}\n" for current in SWEEP_INPUTS))
    worst = None
    for label in ("positive", "negative"):
        settings = model_values(values, charges[label], run_setting("SIGNOFF_VREF"))
        settings.update({"SETTLE": SWEEP_SETTLE, "WINDOW": SWEEP_WINDOW, "INPUTS": len(SWEEP_INPUTS)})
        counts = measure.sweep_counts(icarus(folder, "model/sweep_tb.sv", "sweep_tb", settings), SWEEP_INPUTS)
        line, deviation = measure.best_line(SWEEP_INPUTS, counts)
        print_figure(f"inl_{label}_lsb", deviation)
        if worst is None or deviation > worst[0]:
            worst = (deviation, counts, line)
    deviation, counts, line = worst
    rows = "".join(f"{1e9 * current:.4f} {count:d} {fit:.4f}\n"
                   for current, count, fit in zip(SWEEP_INPUTS, counts, line))
    (folder / "inl.dat").write_text("iin_na count line_count\n" + rows)
    print_figure("inl_lsb", deviation)


def main():
    parser = argparse.ArgumentParser(description="channel model against the transistors, and its linearity")
    parser.add_argument("bench", choices=["model", "inl"])
    arguments = parser.parse_args()
    run(lambda: (agreement if arguments.bench == "model" else linearity)(run_folder()))


if __name__ == "__main__":
    main()
