import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasurementError  # noqa: E402
from measure.netlist import THICK, THIN  # noqa: E402
from measure.stress import cycle_worst, device_peaks, excursion, last_cycles, worst  # noqa: E402
from measure.vswr import LOAD_OHM, Run, load_lines, load_power, parse_phases, worst_run  # noqa: E402
from measure.waveform import F0, dbm  # noqa: E402
from stress import FIXTURE, OVERDRIVE_DB, amplifier_devices, driven_run, expected_supplies, probed_nodes, protection_ua, staircase_drive  # noqa: E402

# the phases of the worst peaks of each oxide in each range at each corner, from make vswr-sweep with the
# protection in place (doc/notes.rst, "Eight-phase sweep with the protection"). In the high range 45 degrees
# holds the thick-oxide peak at every corner, where the protection holds the drain; 270 degrees (315 at ss_hot)
# holds the thin-oxide peak, on the low-impedance side, where the protection rests (1.927 V at ff_hot). In the
# low range 0 degrees holds the thick-oxide peak at every corner (5.40 V at ff_cold), and no low-range phase
# reaches the high range's thin-oxide peak at the same corner
WORST_PHASES = {
    "tt": {"high": (45, 270), "low": (0,)},
    "ss_cold": {"high": (45, 270), "low": (0,)},
    "ss_hot": {"high": (45, 315), "low": (0,)},
    "ff_hot": {"high": (45, 270), "low": (0,)},
    "ff_cold": {"high": (45, 270), "low": (0,)},
}
ALL_PHASES = tuple(range(0, 360, 45))

# phases given to the bench where signoff runs it, as the command line of the configuration takes no options
PHASES_VARIABLE = "VSWR_PHASES"
RANGES_VARIABLE = "VSWR_RANGES"
CYCLES_VARIABLE = "VSWR_CYCLES"
CHANGE_VARIABLE = "VSWR_CHANGE_AT"
CODE_VARIABLE = "VSWR_CODE"

# the mismatch is judged at the top of the vdd_pa range, where the drain swings most
VDD_PA_V = 3.6

# the rows' limits, against which the first cycles of a burst or of a range change are timed
LIMITS_V = {"thin": 1.95, "thick": 5.5}

# long enough for the protection loop, which settles within 200 ns of the burst's start, and for the bias;
# each run must hold rf_out's fundamental over the last two groups of 20 cycles and the level of every
# node read over the last two groups of 10, and its peaks are read over the last 20 cycles. At 500 cycles
# the loop's integrator node still moved by 2.9 mV at ss_hot (high range, 0 degrees) and the idle cells'
# mid nodes by 2.1 mV at ss_cold (low range, 0 degrees); at 700 cycles they move by 1.0 and 1.7 mV
CYCLES = 700
PEAK_CYCLES = 20
RANGES = (("high", 1), ("low", 0))


def chosen_phases(argv, environment):
    """The phases to run in each range, from the command line, else the environment, else the worst phases of the
    corner that signoff names; and where they came from."""
    parser = argparse.ArgumentParser(description="Peak device voltages of tropa_rf into a 3:1 load")
    parser.add_argument("--phases", help=f"phases of the reflection in degrees, with commas between them, the same in "
                                         f"both ranges (default: ${PHASES_VARIABLE}, else the corner's worst phases; "
                                         f"'all' for {','.join(map(str, ALL_PHASES))})")
    options = parser.parse_args(argv)
    if options.phases is not None:
        text, source = options.phases, "--phases"
    elif PHASES_VARIABLE in environment:
        text, source = environment[PHASES_VARIABLE], PHASES_VARIABLE
    else:
        corner = environment.get("SIGNOFF_CORNER")
        if corner not in WORST_PHASES:
            raise ValueError(f"no worst phases are recorded for corner {corner!r}; make vswr-sweep finds them")
        return {label: list(WORST_PHASES[corner][label]) for label, _ in RANGES}, f"the worst phases of {corner}"
    phases = list(ALL_PHASES) if text.strip() == "all" else parse_phases(text)
    return {label: phases for label, _ in RANGES}, source


def chosen_runs(environment):
    """The ranges and the run length, from the environment (outside CI), else every range at the bench's own length."""
    names = environment.get(RANGES_VARIABLE, ",".join(label for label, _ in RANGES)).split(",")
    ranges = [pair for pair in RANGES if pair[0] in names]
    if len(ranges) != len(names):
        raise ValueError(f"{RANGES_VARIABLE} takes high, low or both, not {','.join(names)!r}")
    cycles = int(environment.get(CYCLES_VARIABLE, CYCLES))
    if cycles < 2 * PEAK_CYCLES:
        raise ValueError(f"{CYCLES_VARIABLE} must be at least {2 * PEAK_CYCLES} cycles, not {cycles}")
    return ranges, cycles


def chosen_change(environment, cycles):
    """The cycle at which a run that starts in the low range moves to the high range, where the environment asks for
    such runs (outside CI), else None."""
    if CHANGE_VARIABLE not in environment:
        return None
    change = int(environment[CHANGE_VARIABLE])
    if not 0 < change < cycles - 2 * PEAK_CYCLES:
        raise ValueError(f"{CHANGE_VARIABLE} must lie between 0 and {cycles - 2 * PEAK_CYCLES} cycles, not {change}")
    return change


def chosen_code(environment):
    """The ramp code of the runs, from the environment (outside CI), else 15."""
    text = environment.get(CODE_VARIABLE, "15").strip()
    if not text.isdigit() or int(text) > 15:
        raise ValueError(f"{CODE_VARIABLE} takes a ramp code from 0 to 15, not {text!r}")
    return int(text)


def change_fixture(folder, change):
    """A copy of the fixture whose range moves from low to high at the change, on a falling edge of 100 ps."""
    text = FIXTURE.read_text()
    at = change / F0
    lines = {"vhen hen_drive 0 {vdd*high}": f"vhen hen_drive 0 pwl(0 0 {at:.6g} 0 {at + 100e-12:.6g} {{vdd}})",
             "vhenn henn_drive 0 {vdd*(1-high)}": f"vhenn henn_drive 0 pwl(0 {{vdd}} {at:.6g} {{vdd}} {at + 100e-12:.6g} 0)"}
    for old, new in lines.items():
        if text.count(old) != 1:
            raise MeasurementError(f"{FIXTURE}: no single line '{old}' to turn into a range change")
        text = text.replace(old, new)
    path = folder / "change_fixture.spice"
    path.write_text(text)
    return path


def describe(phases, source, ranges, cycles):
    """Print which runs the settings ask for, and where they came from."""
    if cycles != CYCLES or len(ranges) != len(RANGES):
        print(f"runs of {cycles} cycles in the {' and '.join(label for label, _ in ranges)} range, from the environment")
    print(f"phases {'; '.join(f'{label} range ' + ', '.join(map(str, phases[label])) for label, _ in ranges)} "
          f"degrees, from {source}")


def mismatch_runs(folder, drive, devices, phases, ranges, cycles, supplies, header, netlist, fixture=FIXTURE, start=0.0,
                  code=15):
    """Each range at each of its phases into 3:1 at the drive, with its peaks, power, protection current and first
    cycles printed; the runs measured, and a line for each run refused. A refused run does not stop the others,
    so that a sweep shows every phase."""
    if abs(supplies["vdd_pa"] - VDD_PA_V) > 1e-6:
        raise MeasurementError(f"the mismatch runs are judged at vdd_pa = {VDD_PA_V} V, and this run's corner gives "
                               f"{supplies['vdd_pa']} V; run signoff sim with --at vdd_pa={VDD_PA_V}")
    runs, refused = [], []
    for label, high in ranges:
        for phase in phases[label]:
            name = f"{label}_p{phase}" + ("" if code == 15 else f"_code{code}")
            load, node = load_lines(phase)
            nodes = probed_nodes(devices, (node,))
            what = (f"low to high range into 3:1 at {phase} degrees" if label == "change"
                    else f"{label} range into 3:1 at {phase} degrees")
            at = "" if code == 15 else f" at code {code}"
            what += at
            begun, spent = time.monotonic(), os.times()
            try:
                data, moved, level = driven_run(folder, "vswr", f"vswr_{name}", what, drive, high, load, nodes, cycles,
                                                supplies, header, netlist, fixture, code)
            except MeasurementError as problem:
                print(f"{what} refused: {problem}")
                refused.append(what)
                continue
            ended = os.times()
            cpu = ended.children_user + ended.children_system - spent.children_user - spent.children_system
            print(f"ngspice run vswr_{name}: {time.monotonic() - begun:.1f} s, {cpu:.1f} s of CPU")

            run = Run(label, phase, device_peaks(data, devices, *last_cycles(data, PEAK_CYCLES)))
            runs.append(run)
            thin, thick = worst(run.peaks, thin=True), worst(run.peaks, thin=False)
            print(f"{label} range at {phase} degrees{at}: largest level change over the last 10 cycles {level * 1e3:+.2f} mV at {moved}; "
                  f"worst thin-oxide device {thin.device}, {thin.what} {thin.volts:.3f} V; "
                  f"worst thick-oxide device {thick.device}, {thick.what} {thick.volts:.3f} V")
            print(f"{name}_level_change_mv = {abs(level) * 1e3:.4f}")
            print(f"lv_{name}_v = {thin.volts:.4f}")
            print(f"hv_{name}_v = {thick.volts:.4f}")
            print(f"pout_{name}_dbm = {dbm(load_power(data, f'v({node})', LOAD_OHM, PEAK_CYCLES)):.4f}")
            print(f"ovp_{name}_ua = {protection_ua(data, PEAK_CYCLES):.4f}")

            # the first cycles: the burst starts, or the range changes, with the protection at rest
            event = "range change" if label == "change" else "burst start"
            for oxide, limit in LIMITS_V.items():
                over, highest = excursion(*cycle_worst(data, devices, oxide == "thin", start), limit)
                print(f"{label} range at {phase} degrees{at}, from the {event}: {oxide}-oxide peak above {limit} V for "
                      f"{over * 1e9:.1f} ns, highest {highest:.3f} V")
                print(f"first_{name}_{oxide}_over_ns = {over * 1e9:.2f}")
                print(f"first_{name}_{oxide}_max_v = {highest:.4f}")
    return runs, refused


def print_worst(runs, refused, prefix=""):
    """Fail on any refused run, else print the worst device of each oxide over the runs, under names with the prefix."""
    if refused:
        raise MeasurementError(f"{len(refused)} of {len(runs) + len(refused)} runs refused: {'; '.join(refused)}")
    for oxide, thin in (("thin", True), ("thick", False)):
        run, peak = worst_run(runs, thin)
        count = sum(p.model in (THIN if thin else THICK) for r in runs for p in r.peaks)
        print(f"worst {oxide}-oxide device into 3:1 {peak.device}, {run.label} range at {run.phase} degrees, "
              f"{peak.what} {peak.volts:.3f} V, of {count} device runs")
        print(f"{prefix}{'lv' if thin else 'hv'}_peak_v = {peak.volts:.4f}")
        print(f"{prefix}worst_phase_{oxide}_deg = {run.phase}")


def main(argv):
    phases, source = chosen_phases(argv, os.environ)
    ranges, cycles = chosen_runs(os.environ)
    change = chosen_change(os.environ, cycles)
    code = chosen_code(os.environ)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supplies = expected_supplies()
    describe(phases, source, ranges, cycles)
    if code != 15:
        print(f"runs at ramp code {code}, from the environment")
    fixture, start = FIXTURE, 0.0
    if change is not None:
        # one run a phase, from the low range to the high range; the settled peaks are the high range's
        ranges, fixture, start = [("change", 0)], change_fixture(folder, change), change / F0
        phases["change"] = phases["high"]
        print(f"runs of {cycles} cycles that start in the low range and move to the high range after {change} cycles, "
              f"from the environment")

    drive = staircase_drive(folder, header, netlist, supplies) + OVERDRIVE_DB
    print(f"drive_dbm = {drive:.4f}")
    devices = amplifier_devices(netlist)
    runs, refused = mismatch_runs(folder, drive, devices, phases, ranges, cycles, supplies, header, netlist, fixture, start,
                                  code)
    print_worst(runs, refused)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, KeyError, ValueError) as problem:
        print(f"vswr: {problem}", file=sys.stderr)
        sys.exit(1)
