import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import comparator_offset, figures, held, record
from measure import model as measure
from measure.common import held_operating_point, run, run_setting, supply_voltage
from measure.waves import MeasurementError, column, print_figure, read_table, run_folder, value_at

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("bias", "integrator", "comparator", "clamp")

PERIOD = 10e-6
FIRST_EDGE = 5e-6
SKIP = 4
COUNT = 256
INPUT = 3e-9                               # A, the channel deck's iin
NEGATIVE_INPUT = -7.37e-9                  # A, 0.14 BIT rises a clock against 0.35 at +3.0 nA
NEGATIVE_COUNT = 128
CELECTRODE = 1e-12                         # F, the bench sensor
HOLD_OFFSET = 5e-3                         # V, the OTA's 3 sigma offset bound
TRANSITION_FIRST_EDGE = 2e-6
TRANSITION_CLOCKS = 14
WARM_UP = 3
THRESHOLD_BAND = 0.25e-3                   # V, about the comparator threshold, where its own sampling decides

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
    since $SIGNOFF_NETLIST holds the cells that signoff simulates. The kit's files stay named through
    $PDK_ROOT, which ngspice expands."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1).startswith("/"):
            raise MeasurementError(f"{path}: {match.group(1)} is an absolute path; name the kit through $PDK_ROOT")
        if match and match.group(1).startswith("$PDK_ROOT/"):
            if not Path(os.path.expandvars(match.group(1))).is_file():
                raise MeasurementError(f"{path}: {match.group(1)} is missing")
        elif match:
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
    """Wait for a deck's run and print its CPU time; any failure of the run stops the bench."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    print(f"CPU time of {name}.sp: {(usage.ru_utime + usage.ru_stime) / 60:.2f} minutes")
    failed = [line for line in (folder / f"{name}.log").read_text(errors="replace").splitlines() if FAILED.search(line)]
    if process.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {process.returncode}"
        raise MeasurementError(f"ngspice failed on {name}.sp: {reason}")


def stop(processes):
    for process in processes:
        if process.poll() is None:
            process.kill()
            process.wait()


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
    gains, capacitances, resistances = [], [], []
    for state in held.STATES:
        held_operating_point(folder / f"integrator-op-{state}.dat")
        table = read_table(folder / f"integrator-gain-{state}.dat")
        out, elec, vref = (column(table, name)[0] for name in ("v(out)", "v(elec)", "v(vref)"))
        gain = 10 ** (figures.gain_db([out], [vref - elec])[0] / 20)
        table = read_table(folder / f"integrator-cap-{state}.dat")
        effective = measure.effective_capacitance(column(table, "frequency")[0], column(table, "v(out)")[0], 1.0)
        table = read_table(folder / f"integrator-track-{state}.dat")
        resistances.append(measure.tracking_resistance(column(table, "frequency")[0], column(table, "v(out)")[0], 1.0))
        gains.append(gain)
        capacitances.append(measure.integrating_capacitance(effective, CELECTRODE, gain))
    return float(np.mean(capacitances)), float(np.mean(gains)), float(np.mean(resistances))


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

    cint, gain, rtrack = integrator(folder)
    print_figure("cint_pf", 1e12 * cint)
    print_figure("gain_db", 20 * np.log10(gain))
    print_figure("rtrack_kohm", 1e-3 * rtrack)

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
    return {"ISOURCE": source, "ISINK": sink, "ILEAK": leakage, "CINT": cint, "GAIN": gain, "RTRACK": rtrack,
            "COMPARATOR_OFFSET": offset}, charges


# MODEL IN ICARUS

def icarus(folder, testbench, top, values, name=None):
    name = name or top
    # vvp runs in the folder, so the binary is named by its whole path
    binary = folder.resolve() / f"{name}.vvp"
    settings = [f"-P{top}.{key}={value:.9e}" if isinstance(value, float) else f"-P{top}.{key}={value:d}"
                for key, value in values.items()]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, *settings, "-o", str(binary),
                               str(ROOT / "model/channel_model.sv"), str(ROOT / testbench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise MeasurementError(f"iverilog failed: {(compiled.stderr or compiled.stdout).strip()}")
    simulated = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0 or "error" in simulated.stdout.lower() or simulated.stderr.strip():
        raise MeasurementError(f"vvp failed on {name}: {simulated.stderr.strip() or simulated.returncode}")
    measure.check_parameters(simulated.stdout, values)
    return simulated.stdout


def model_values(values, charges, vref):
    q_rise, q_fall = charges
    return {**values, "QRISE": q_rise, "QFALL": q_fall, "PERIOD": PERIOD, "CELECTRODE": CELECTRODE, "VREF": vref}


# TRANSISTOR CHANNEL

NAMES = ("v(bit)", "v(xchannel.bitb)", "v(elec)", "v(vref)", "v(xchannel.out)")


def transistor_run(folder, data, vdd, count):
    """Waves of one channel run with its decisions checked, the bit before the first counted clock and of every
    counted clock, OUT - VREF at the first counted edge, at the edge after each counted clock and at the edge
    after the last, and the regulation faults of the counted clocks."""
    table = read_table(folder / data)
    time = column(table, "time")
    bit, bitb, elec, vref, out = (column(table, name) for name in NAMES)
    timing = (FIRST_EDGE, PERIOD, SKIP, count)

    wrong = figures.decision_faults(time, bit, vref, out, vdd, *timing)
    if wrong:
        described = "; ".join(f"clock {k}: BIT {b} with VREF - OUT {1e3 * d:+.1f} mV" for k, d, b in wrong[:5])
        raise MeasurementError(f"{data}: {len(wrong)} decision faults ({described})")
    reasons = figures.period_faults(time, elec, vref, out, bit, bitb, vdd, *timing)
    faults = [(SKIP + index, reason) for index, reason in enumerate(reasons) if reason]

    instants = figures.sample_instants(FIRST_EDGE, PERIOD, SKIP - 1, count + 1, phase=1.0) - PERIOD / 2 - 1e-9
    bits = figures.logic_levels(value_at(time, bit, instants), vdd)
    edges = FIRST_EDGE + np.arange(SKIP, SKIP + count + 1) * PERIOD
    outs = value_at(time, out, edges) - value_at(time, vref, edges)
    return {"table": table, "bits": bits, "out_start": float(outs[0]), "out_end": float(outs[-1]), "outs": outs[1:],
            "faults": faults}


def listed(faults):
    return "; ".join(f"clock {index}: {reason}" for index, reason in faults[:5])


def record_figures(run, vdd):
    """Electrode peak, power, supply charge per period and BIT's delays over the counted clocks."""
    table = run["table"]
    time = column(table, "time")
    start = FIRST_EDGE + SKIP * PERIOD
    stop = start + COUNT * PERIOD
    print_figure("elec_peak_mv", 1e3 * figures.elec_peak(time, column(table, "v(elec)"), column(table, "v(vref)"),
                                                         start, stop))
    supply = column(table, "i(vdd)")
    print_figure("power_uw", 1e6 * figures.average_power(time, supply, vdd, start, stop))
    charge, spread = record.supply_charge(time, supply, start, PERIOD, COUNT)
    print_figure("supply_charge_pc", 1e12 * charge)
    print_figure("supply_charge_spread_fc", 1e15 * spread)

    # delays from the middle of the clock source's 1 ns edge
    edges = start + np.arange(COUNT) * PERIOD + 0.5e-9
    delays = measure.decision_delays(time, column(table, "v(bit)"), vdd, edges)
    rise, fall, shortest = record.edge_delays(delays, run["bits"])
    print_figure("bit_rise_delay_ns", 1e9 * rise)
    print_figure("bit_fall_delay_ns", 1e9 * fall)
    print_figure("bit_delay_difference_ns", 1e9 * (rise - fall))
    print_figure("shortest_delay_ns", 1e9 * shortest)


def against_model(folder, run, settings, current, count, capacitance, prefix=""):
    """The model in Icarus from the transistors' state at the first counted edge, and both fractional counts."""
    vref = settings["VREF"]
    settings = {**settings, "OUT_START": vref + run["out_start"], "BIT_START": int(run["bits"][0]), "IIN": current,
                "CLOCKS": count}
    text = icarus(folder, "model/trace_tb.sv", "trace_tb", settings, name=f"{prefix}trace_tb")
    model_bits, model_outs = measure.model_trace(text, count)
    transistor_bits = run["bits"][1:]

    halves = (settings["ISOURCE"], settings["ISINK"])
    ideal = figures.expected_ones(current + settings["ILEAK"], *halves, count)
    transistors = record.fractional_count(int(transistor_bits.sum()), run["out_start"], run["out_end"], capacitance,
                                          PERIOD, *halves) - ideal
    model = record.fractional_count(int(model_bits.sum()), run["out_start"], model_outs[-1] - vref, capacitance,
                                    PERIOD, *halves) - ideal

    difference = int(model_bits.sum()) - int(transistor_bits.sum())
    print_figure(f"{prefix}ones", int(transistor_bits.sum()))
    print_figure(f"{prefix}model_count", int(model_bits.sum()))
    print_figure(f"{prefix}expected_count", ideal)
    # The row holds the model within one of the transistors either way, so its figure is the magnitude.
    print_figure(f"{prefix}count_difference", difference)
    print_figure(f"{prefix}count_error", abs(difference))
    print_figure(f"{prefix}differing_bits", int(np.count_nonzero(model_bits != transistor_bits)))
    print_figure(f"{prefix}out_start_mv", 1e3 * run["out_start"])
    print_figure(f"{prefix}fraction_transistors", transistors)
    print_figure(f"{prefix}fraction_model", model)
    print_figure(f"{prefix}fraction_error", model - transistors)
    # model_outs[k] is OUT after clock k, so at the rising edge that ends it
    print_figure(f"{prefix}out_rms_mv", 1e3 * record.out_rms_difference(model_outs - vref, run["outs"]))

    # One clock of the model at a time, each from the transistors' OUT and bit at its first edge, so that a decision
    # taken the other way at the threshold does not carry over.
    starts = vref + np.concatenate(([run["out_start"]], run["outs"][:-1]))
    (folder / "edges.txt").write_text("".join(f"{out:.9e} {int(bit)}\n" for out, bit in zip(starts, run["bits"])))
    text = icarus(folder, "model/trace_tb.sv", "trace_tb", {**settings, "RESTART": 1}, name=f"{prefix}step_tb")
    (folder / "edges.txt").rename(folder / f"{prefix}edges.txt")
    step_bits, step_outs = measure.model_trace(text, count)
    rms, left_out = record.step_difference(step_bits, step_outs - vref, run["bits"], run["outs"], run["out_start"],
                                           settings["COMPARATOR_OFFSET"], THRESHOLD_BAND)
    print_figure(f"{prefix}out_step_rms_mv", 1e3 * rms)
    print_figure(f"{prefix}threshold_clocks", left_out)


# BENCHES

def main_input():
    """The main record's input: +3.0 nA, or the parameter iin of a run that sets it."""
    return run_setting("SIGNOFF_IIN") if "SIGNOFF_IIN" in os.environ else INPUT


def channel_decks():
    """Decks of the main record and of the shorter -7.37 nA one, which writes its own data file."""
    # a run with --at start_bit=1 starts both records from the other latch state
    latch = [("start_bit", "0", f"{run_setting('SIGNOFF_START_BIT'):.0f}")] if "SIGNOFF_START_BIT" in os.environ else []
    current = main_input()
    main = compose("benches/channel.sp", f"channel: the transistor channel at {1e9 * current:+.4g} nA",
                   changes=[("iin", "3n", f"{1e9 * current:.6g}n")] + latch)
    negative = compose("benches/channel.sp", "channel: the transistor channel at -7.37 nA",
                       changes=[("iin", "3n", f"{1e9 * NEGATIVE_INPUT:.6g}n"),
                                ("clocks", "260", f"{SKIP + NEGATIVE_COUNT}")] + latch,
                       replacements=[("wrdata channel.dat", "wrdata negative.dat")])
    return main, negative


def channel(folder):
    """The transistor channel at +3.0 nA over 256 counted clocks and at -7.37 nA over 128, each against the model
    from the same start. The -7.37 nA run and then the parameter decks share the second thread."""
    vdd = supply_voltage()
    vref = run_setting("SIGNOFF_VREF")
    main_deck, negative_deck = channel_decks()
    running = [start(folder, "channel", main_deck)]
    try:
        running.append(start(folder, "negative", negative_deck))
        finish(folder, "negative", running[1])
        values, charges = parameters(folder)
        finish(folder, "channel", running[0])
    except BaseException:
        stop(running)
        raise

    main = transistor_run(folder, "channel.dat", vdd, COUNT)
    if main["faults"]:
        raise MeasurementError(f"{len(main['faults'])} regulation faults at {1e9 * main_input():+.4g} nA "
                               f"({listed(main['faults'])})")
    negative = transistor_run(folder, "negative.dat", vdd, NEGATIVE_COUNT)
    if negative["faults"]:
        raise MeasurementError(f"{len(negative['faults'])} regulation faults at -7.37 nA "
                               f"({listed(negative['faults'])})")
    record_figures(main, vdd)

    mean = tuple(0.5 * (a + b) for a, b in zip(charges["positive"], charges["negative"]))
    settings = model_values(values, mean, vref)
    capacitance = measure.model_capacitance(values["CINT"], CELECTRODE, values["GAIN"])
    print_figure("input_na", 1e9 * main_input())
    against_model(folder, main, settings, main_input(), COUNT, capacitance)
    against_model(folder, negative, settings, NEGATIVE_INPUT, NEGATIVE_COUNT, capacitance, prefix="negative_")

    table = negative["table"]
    start_time = FIRST_EDGE + SKIP * PERIOD
    print_figure("negative_elec_peak_mv", 1e3 * figures.elec_peak(
        column(table, "time"), column(table, "v(elec)"), column(table, "v(vref)"), start_time,
        start_time + NEGATIVE_COUNT * PERIOD))


def comparator(folder):
    """The model's comparator offset alone, found as the channel bench finds it."""
    print_figure("offset_mv", 1e3 * threshold(folder))


def linearity(folder):
    values, charges = parameters(folder)
    capacitance = measure.model_capacitance(values["CINT"], CELECTRODE, values["GAIN"])
    halves = (values["ISOURCE"], values["ISINK"])
    inputs_file = folder / "inputs.txt"
    inputs_file.write_text("".join(f"{current:.6e}\n" for current in SWEEP_INPUTS))
    worst, window_worst, rounding_worst = None, 0.0, 0.0
    for label in ("positive", "negative"):
        settings = model_values(values, charges[label], run_setting("SIGNOFF_VREF"))
        settings.update({"SETTLE": SWEEP_SETTLE, "WINDOW": SWEEP_WINDOW, "INPUTS": len(SWEEP_INPUTS)})
        text = icarus(folder, "model/sweep_tb.sv", "sweep_tb", settings, name=f"sweep_tb_{label}")
        counts, starts, ends = measure.sweep_windows(text, SWEEP_INPUTS)
        fractions = np.array([record.fractional_count(count, begin, end, capacitance, PERIOD, *halves)
                              for count, begin, end in zip(counts, starts, ends)])
        line, deviation = measure.best_line(SWEEP_INPUTS, fractions)
        _, window_deviation = measure.best_line(SWEEP_INPUTS, counts)
        rounding = float(np.max(np.abs(counts - fractions)))
        print_figure(f"inl_{label}_lsb", deviation)
        print_figure(f"inl_window_{label}_lsb", window_deviation)
        print_figure(f"rounding_{label}_lsb", rounding)
        if worst is None or deviation > worst[0]:
            worst = (deviation, counts, fractions, line)
        window_worst = max(window_deviation, window_worst)
        rounding_worst = max(rounding, rounding_worst)

    # INL from fractional counts, so a single window's rounding to whole ones stays out of it
    deviation, counts, fractions, line = worst
    rows = "".join(f"{1e9 * current:.4f} {fraction:.4f} {fit:.4f} {count:d}\n"
                   for current, fraction, fit, count in zip(SWEEP_INPUTS, fractions, line, counts))
    (folder / "inl.dat").write_text("iin_na count line_count window_count\n" + rows)
    print_figure("inl_lsb", deviation)
    print_figure("inl_window_lsb", window_worst)
    print_figure("rounding_lsb", rounding_worst)


BENCHES = {"channel": channel, "comparator": comparator, "inl": linearity}

# PARAMETERS
# signoff hands a run's parameters to the bench as SIGNOFF_<NAME>. The corner's vref and iref reach every deck
# through $SIGNOFF_HEADER, and each bench names the others that it uses. A deck's own .param comes after the
# header and wins, so a parameter that no bench names would be dropped without a word, and fails instead.
SIGNOFF_SETTINGS = {"CORNER", "PROCESS", "VDD", "TEMP", "RES", "CAP", "HBT", "SEED", "DIR", "NETLIST", "HEADER"}
HEADER_PARAMETERS = {"VREF", "IREF"}
USED = {"channel": {"IIN", "START_BIT"}, "comparator": set(), "inl": set()}


def check_parameters(bench, environment):
    given = {key[len("SIGNOFF_"):] for key in environment if key.startswith("SIGNOFF_")}
    unused = sorted(given - SIGNOFF_SETTINGS - HEADER_PARAMETERS - USED[bench])
    if unused:
        raise MeasurementError(f"bench {bench} does not use the parameter {', '.join(name.lower() for name in unused)}")


def main():
    parser = argparse.ArgumentParser(description="transistor channel against its model, the model's comparator, "
                                                 "and the model's linearity")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args()

    def bench():
        check_parameters(arguments.bench, os.environ)
        BENCHES[arguments.bench](run_folder())

    run(bench)


if __name__ == "__main__":
    main()
