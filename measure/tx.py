import argparse
import sys

from .cli import run, run_dir_file
from .errors import MeasurementError
from .waveform import F0, Window, dbm, read_table

# a window may be off a whole number of cycles by this fraction of a cycle
CYCLE_TOLERANCE = 0.01


def window_span(text):
    try:
        start, stop = (float(field) for field in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not START:STOP in seconds") from None
    return start, stop


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tx", description="gain in both ranges from one transient")
    parser.add_argument("table", nargs="?", help="wrdata table (default $SIGNOFF_DIR/tx.dat)")
    parser.add_argument("--high", type=window_span, required=True, metavar="T0:T1", help="high-range window, s")
    parser.add_argument("--low", type=window_span, required=True, metavar="T0:T1", help="low-range window, s")
    parser.add_argument("--f0", type=float, default=F0, help="carrier frequency, Hz")
    return parser.parse_args(argv)


def window_gain(table, span, f0, label):
    start, stop = span
    if not stop > start:
        raise MeasurementError(f"{label} window {start:g}:{stop:g} s ends before it starts")
    cycles = (stop - start) * f0
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > CYCLE_TOLERANCE:
        raise MeasurementError(f"{label} window {start:g}:{stop:g} s holds {cycles:.3f} cycles, not a whole number")
    window = Window(table, start, whole, f0)
    return dbm(window.output_power()) - dbm(window.available_power())


def measure(argv=None):
    options = arguments(argv)
    path = options.table or run_dir_file("tx.dat")
    table = read_table(path, ("vsrc", "vout"))
    return {
        "high_gain_db": window_gain(table, options.high, options.f0, "high"),
        "low_gain_db": window_gain(table, options.low, options.f0, "low"),
    }


def main(argv=None):
    return run("measure.tx", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
