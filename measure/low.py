import argparse
import sys

from .cli import run, run_dir_file
from .staircase import CYCLES_PER_STEP, COLUMNS, at_drive, compression_point, measure_steps
from .pcomp import harmonics_dbc
from .waveform import F0, read_table


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.low", description="low-range output drop at the high-range P1dB drive"
    )
    parser.add_argument("high", nargs="?", help="high-range table (default $SIGNOFF_DIR/low_high.dat)")
    parser.add_argument("low", nargs="?", help="low-range table (default $SIGNOFF_DIR/low_low.dat)")
    parser.add_argument("--cycles", type=int, default=CYCLES_PER_STEP, help="RF cycles a step")
    parser.add_argument("--f0", type=float, default=F0, help="carrier frequency, Hz")
    parser.add_argument("--start", type=float, default=0.0, help="time of the first step, s")
    return parser.parse_args(argv)


def measure(argv=None):
    options = arguments(argv)
    high_path = options.high or run_dir_file("low_high.dat")
    low_path = options.low or run_dir_file("low_low.dat")

    high = measure_steps(read_table(high_path, COLUMNS), options.f0, options.cycles, options.start)
    low_table = read_table(low_path, COLUMNS)
    low = measure_steps(low_table, options.f0, options.cycles, options.start)

    drive = compression_point(high, high_path)
    high_pout = at_drive(high, high.pout_dbm, drive, high_path)
    low_pout = at_drive(low, low.pout_dbm, drive, low_path)
    harmonics = harmonics_dbc(low_table, len(low.drive_dbm), options.f0, options.cycles, options.start)
    figures = {"drop_db": high_pout - low_pout, "p1db_dbm": high_pout}
    figures.update({f"low_h{order}_dbc": at_drive(low, levels, drive, low_path) for order, levels in harmonics.items()})
    return figures


def main(argv=None):
    return run("measure.low", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
