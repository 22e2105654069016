import argparse
import itertools

import numpy as np

from measure import curves, figures
from measure.common import held_operating_point, latch_state, run, supply_voltage
from measure.waves import MeasurementError, column, print_figure, read_table, run_folder

STATES = (0, 1)
LEVELS = ("0.33", "0.6", "0.87")
CLOCK_PHASES = (0, 1, 2)                   # sampling, gates reopened, gates off


def ota(folder):
    # every clock phase, DAC state and level prints its figures, and the rows take the worst
    for phase, state, level in itertools.product(CLOCK_PHASES, STATES, LEVELS):
        held_operating_point(folder / f"ota-op-{phase}-{state}-{level}.dat")
        sampling_gates(folder / f"ota-op-{phase}-{state}-{level}.dat", phase != 2)
        from_reference, from_input, from_output = (read_table(folder / f"ota-{drive}-{phase}-{state}-{level}.dat")
                                                    for drive in ("ref", "in", "out"))
        print_figure("gain_db", curves.ota_gain_db(from_reference, from_input))
        _, _, _, crossing, margin = curves.loop_response(from_input, from_output)
        print_figure("unity_mhz", crossing / 1e6)
        print_figure("pm_deg", margin)


def sampling_gates(path, closed):
    """The comparator's sampling gates must be on in the sampling and reopened phases and off in the third."""
    table = read_table(path)
    level = column(table, "v(xcomparator.sample)")[0] / supply_voltage()
    if closed and level < 0.9 or not closed and level > 0.1:
        raise MeasurementError(f"{path.name}: SAMPLE at {level:.2f} VDD, gates should be {'on' if closed else 'off'}")


def bulk(folder):
    for state in STATES:
        held_operating_point(folder / f"bulk-op-{state}.dat")
        from_bulk = read_table(folder / f"bulk-sub-{state}.dat")
        from_input = read_table(folder / f"bulk-in-{state}.dat")
        freq = np.real(column(from_bulk, "frequency"))
        if not np.allclose(freq, np.real(column(from_input, "frequency"))):
            raise MeasurementError("the two sweeps differ in frequency")
        per_volt = figures.magnitude_at(freq, column(from_bulk, "v(out)"), 1e6)
        per_ampere = figures.magnitude_at(freq, column(from_input, "v(out)"), 1e6)
        print_figure("transfer_ua_per_v", 1e6 * per_volt / per_ampere)


def split(folder):
    for state in STATES:
        held_operating_point(folder / f"bulk-op-{state}.dat")
        from_input = read_table(folder / f"bulk-in-{state}.dat")
        per_ampere = figures.magnitude_at(np.real(column(from_input, "frequency")), column(from_input, "v(out)"), 1e6)
        for path in ("substrate", "sink", "load"):
            table = read_table(folder / f"split-{path}-{state}.dat")
            per_volt = figures.magnitude_at(np.real(column(table, "frequency")), column(table, "v(out)"), 1e6)
            print_figure(f"{path}_ua_per_v", 1e6 * per_volt / per_ampere)


def tone(folder, cycles=10):
    for state in STATES:
        held_operating_point(folder / f"tone-op-{state}.dat")
        from_bulk = read_table(folder / f"tone-sub-{state}.dat")
        from_input = read_table(folder / f"tone-in-{state}.dat")
        amplitude = {}
        for name, table, source in (("bulk", from_bulk, "v(vsub)"), ("input", from_input, "i(vfaradaic)")):
            time = column(table, "time")
            amplitude[name] = (figures.tone_amplitude(time, column(table, "v(out)"), 1e6, cycles),
                               figures.tone_amplitude(time, column(table, source), 1e6, cycles))
        per_volt = amplitude["bulk"][0] / amplitude["bulk"][1]
        per_ampere = amplitude["input"][0] / amplitude["input"][1]
        print_figure("transfer_ua_per_v", 1e6 * per_volt / per_ampere)


def noise(folder):
    for state in STATES:
        held_operating_point(folder / f"noise-op-{state}.dat")
        table = read_table(folder / f"noise-density-{state}.dat")
        freq = np.real(column(table, "frequency"))
        rms = figures.integrated_noise(freq, column(table, "inoise_spectrum"), 1.0, 12.0)
        print_figure("irn_pa", rms * 1e12)


def held_currents(folder, name="offset", expect_signs=True):
    """ELEC currents with BIT 0 and BIT 1 and ELEC held at VREF, each with the latch state that it prints."""
    currents, latches = [], []
    for state in STATES:
        table = read_table(folder / f"{name}-{state}.dat")
        latches.append(latch_state(table, f"{name}-{state}.dat"))
        elec = column(table, "v(elec)")[0]
        vref = column(table, "v(vref)")[0]
        if abs(elec - vref) > 1e-6:
            raise MeasurementError(f"ELEC not held at VREF with BIT {state}")
        currents.append(column(table, "current")[0])
    if expect_signs and not currents[0] > 0 > currents[1]:
        raise MeasurementError(f"ELEC currents {currents[0]:.4g} A and {currents[1]:.4g} A have the wrong signs")
    return currents, latches


def offset(folder):
    currents, latches = held_currents(folder)
    for latch in latches:
        print_figure("latch_q", latch)
    print_figure("source_na", currents[0] * 1e9)
    print_figure("sink_na", -currents[1] * 1e9)
    print_figure("offset_pa", 0.5 * (currents[0] + currents[1]) * 1e12)


def follower(folder):
    table = read_table(folder / "ota-offset.dat")
    print_figure("offset_mv", 1e3 * (column(table, "v(out)")[0] - column(table, "v(vref)")[0]))


BENCHES = {"ota": ota, "bulk": bulk, "split": split, "tone": tone, "noise": noise, "offset": offset, "follower": follower}


def main():
    parser = argparse.ArgumentParser(description="figures of the held-loop benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args()
    run(lambda: BENCHES[arguments.bench](run_folder()))


if __name__ == "__main__":
    main()
