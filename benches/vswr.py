import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasurementError  # noqa: E402
from measure.netlist import THICK, THIN  # noqa: E402
from measure.stress import device_peaks, last_cycles, worst  # noqa: E402
from measure.vswr import LOAD_OHM, Run, load_lines, load_power, parse_phases, worst_run  # noqa: E402
from measure.waveform import dbm  # noqa: E402
from stress import OVERDRIVE_DB, amplifier_devices, driven_run, expected_supplies, probed_nodes, protection_ua, staircase_drive  # noqa: E402

# the phases of the worst peaks in make vswr-sweep, which runs all eight in both ranges at the five corners.
# Without protection the high range at 45 degrees holds the thick-oxide peak at four corners (6.03 V at tt,
# 6.48 V at ff_cold) and the thin-oxide peak at three (2.01 V at ff_hot); 0 degrees holds the thick-oxide peak
# at ff_hot, the thin-oxide peak at ss_cold and the low range's thick-oxide peak at every corner. Only at ss_hot
# does 315 degrees hold the thin-oxide peak, 17 mV over 0 degrees, and its 1.88 V is under ff_hot's 2.01 V.
# The low range at 315 degrees is refused at ff_cold, where the idle cells' mid nodes still fall by 0.6 mV a
# cycle after 200 cycles
DEFAULT_PHASES = (0, 45)
ALL_PHASES = tuple(range(0, 360, 45))

# phases given to the bench where signoff runs it, as the command line of the configuration takes no options
PHASES_VARIABLE = "VSWR_PHASES"

# long enough for the protection loop, which settles within 200 ns of the burst's start, and for the bias;
# each run must hold rf_out's fundamental over the last two groups of 20 cycles and the level of every
# node read over the last two groups of 10, and its peaks are read over the last 20 cycles
CYCLES = 500
PEAK_CYCLES = 20
RANGES = (("high", 1), ("low", 0))


def chosen_phases(argv, environment):
    """The phases to run, from the command line, else the environment, else the default list; and where they came from."""
    parser = argparse.ArgumentParser(description="Peak device voltages of tropa_rf into a 3:1 load")
    parser.add_argument("--phases", help=f"phases of the reflection in degrees, with commas between them "
                                         f"(default: ${PHASES_VARIABLE}, else {','.join(map(str, DEFAULT_PHASES))}; "
                                         f"'all' for {','.join(map(str, ALL_PHASES))})")
    options = parser.parse_args(argv)
    if options.phases is not None:
        text, source = options.phases, "--phases"
    elif PHASES_VARIABLE in environment:
        text, source = environment[PHASES_VARIABLE], PHASES_VARIABLE
    else:
        return list(DEFAULT_PHASES), "the bench's default list"
    if text.strip() == "all":
        return list(ALL_PHASES), source
    return parse_phases(text), source


def main(argv):
    phases, source = chosen_phases(argv, os.environ)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supplies = expected_supplies()
    print(f"phases {', '.join(map(str, phases))} degrees, from {source}")

    drive = staircase_drive(folder, header, netlist, supplies) + OVERDRIVE_DB
    print(f"drive_dbm = {drive:.4f}")

    devices = amplifier_devices(netlist)
    runs = []
    for label, high in RANGES:
        for phase in phases:
            name = f"{label}_p{phase}"
            load, node = load_lines(phase)
            nodes = probed_nodes(devices, (node,))
            start, spent = time.monotonic(), os.times()
            data, moved, change = driven_run(folder, "vswr", f"vswr_{name}", f"{label} range into 3:1 at {phase} degrees",
                                             drive, high, load, nodes, CYCLES, supplies, header, netlist)
            ended = os.times()
            cpu = ended.children_user + ended.children_system - spent.children_user - spent.children_system
            print(f"ngspice run vswr_{name}: {time.monotonic() - start:.1f} s, {cpu:.1f} s of CPU")

            run = Run(label, phase, device_peaks(data, devices, *last_cycles(data, PEAK_CYCLES)))
            runs.append(run)
            thin, thick = worst(run.peaks, thin=True), worst(run.peaks, thin=False)
            print(f"{label} range at {phase} degrees: largest level change over the last 10 cycles {change * 1e3:+.2f} mV at {moved}; "
                  f"worst thin-oxide device {thin.device}, {thin.what} {thin.volts:.3f} V; "
                  f"worst thick-oxide device {thick.device}, {thick.what} {thick.volts:.3f} V")
            print(f"{name}_level_change_mv = {abs(change) * 1e3:.4f}")
            print(f"lv_{name}_v = {thin.volts:.4f}")
            print(f"hv_{name}_v = {thick.volts:.4f}")
            print(f"pout_{name}_dbm = {dbm(load_power(data, f'v({node})', LOAD_OHM, PEAK_CYCLES)):.4f}")
            print(f"ovp_{name}_ua = {protection_ua(data, PEAK_CYCLES):.4f}")

    for oxide, thin in (("thin", True), ("thick", False)):
        run, peak = worst_run(runs, thin)
        count = sum(p.model in (THIN if thin else THICK) for r in runs for p in r.peaks)
        print(f"worst {oxide}-oxide device {peak.device}, {run.label} range at {run.phase} degrees, "
              f"{peak.what} {peak.volts:.3f} V, of {count} device runs")
        print(f"{'lv' if thin else 'hv'}_peak_v = {peak.volts:.4f}")
        print(f"worst_phase_{oxide}_deg = {run.phase}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, KeyError, ValueError) as problem:
        print(f"vswr: {problem}", file=sys.stderr)
        sys.exit(1)
