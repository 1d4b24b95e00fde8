import argparse
import sys

from .cli import run, run_dir_file
from .staircase import CYCLES_PER_STEP, COLUMNS, at_drive, bracket, compression_point, measure_steps
from .waveform import F0, read_table


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.pcomp", description="P1dB and PAE from a drive staircase")
    parser.add_argument("table", nargs="?", help="wrdata table (default $SIGNOFF_DIR/pcomp.dat)")
    parser.add_argument("--cycles", type=int, default=CYCLES_PER_STEP, help="RF cycles a step")
    parser.add_argument("--f0", type=float, default=F0, help="carrier frequency, Hz")
    parser.add_argument("--start", type=float, default=0.0, help="time of the first step, s")
    return parser.parse_args(argv)


def measure(argv=None):
    options = arguments(argv)
    path = options.table or run_dir_file("pcomp.dat")
    table = read_table(path, COLUMNS)
    steps = measure_steps(table, options.f0, options.cycles, options.start)
    drive = compression_point(steps, path)
    lower, upper = bracket(steps, path)
    return {
        "p1db_dbm": at_drive(steps, steps.pout_dbm, drive, path),
        "pae_pct": at_drive(steps, steps.pae_pct, drive, path),
        "drive_p1db_dbm": drive,
        "gain_ss_db": float(steps.gain_db[0]),
        "dc_power_p1db_mw": at_drive(steps, steps.pdc_mw, drive, path),
        "bracket_lower_dbm": float(steps.drive_dbm[lower]),
        "bracket_upper_dbm": float(steps.drive_dbm[upper]),
    }


def main(argv=None):
    return run("measure.pcomp", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
