import argparse
import sys

import numpy as np

from .cli import run, run_dir_file
from .staircase import CYCLES_PER_STEP, COLUMNS, at_drive, bracket, compression_point, measure_steps
from .waveform import F0, Window, db_ratio, read_table

HARMONICS = (2, 3)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.pcomp", description="P1dB, PAE and harmonics from a drive staircase")
    parser.add_argument("table", nargs="?", help="wrdata table (default $SIGNOFF_DIR/pcomp.dat)")
    parser.add_argument("--cycles", type=int, default=CYCLES_PER_STEP, help="RF cycles a step")
    parser.add_argument("--f0", type=float, default=F0, help="carrier frequency, Hz")
    parser.add_argument("--start", type=float, default=0.0, help="time of the first step, s")
    return parser.parse_args(argv)


def harmonics_dbc(table, count, f0, cycles, start):
    """Each harmonic of vout against its fundamental, dBc, over the same last third of each step as the power figures."""
    third = cycles // 3
    levels = {order: [] for order in HARMONICS}
    for step in range(count):
        window = Window(table, start + step * cycles / f0 + 2 * third / f0, third, f0)
        fundamental = abs(window.phasor("vout"))
        for order in HARMONICS:
            levels[order].append(db_ratio(abs(window.phasor("vout", order)), fundamental))
    return levels


def protection_ua(table, count, f0, cycles, start):
    """Mean current of the over-voltage protection into idrv over the last third of each step, uA."""
    third = cycles // 3
    return [1e6 * float(np.mean(Window(table, start + step * cycles / f0 + 2 * third / f0, third, f0).samples("iovp")))
            for step in range(count)]


def measure(argv=None):
    options = arguments(argv)
    path = options.table or run_dir_file("pcomp.dat")
    table = read_table(path, COLUMNS + ("iovp",))
    steps = measure_steps(table, options.f0, options.cycles, options.start)
    drive = compression_point(steps, path)
    lower, upper = bracket(steps, path)
    harmonics = harmonics_dbc(table, len(steps.drive_dbm), options.f0, options.cycles, options.start)
    protection = protection_ua(table, len(steps.drive_dbm), options.f0, options.cycles, options.start)
    return {
        "p1db_dbm": at_drive(steps, steps.pout_dbm, drive, path),
        "pae_pct": at_drive(steps, steps.pae_pct, drive, path),
        "drive_p1db_dbm": drive,
        "gain_ss_db": float(steps.gain_db[0]),
        "dc_power_p1db_mw": at_drive(steps, steps.pdc_mw, drive, path),
        "bracket_lower_dbm": float(steps.drive_dbm[lower]),
        "bracket_upper_dbm": float(steps.drive_dbm[upper]),
        **{f"h{order}_dbc": at_drive(steps, levels, drive, path) for order, levels in harmonics.items()},
        **{f"ovp_step{step}_ua": value for step, value in enumerate(protection)},
        "ovp_current_ua": max(protection),
    }


def main(argv=None):
    return run("measure.pcomp", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
