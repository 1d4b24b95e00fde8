import argparse
import re
import sys

import numpy as np

from .cli import run, run_dir_file
from .errors import MeasurementError
from .staircase import SETTLING_LIMIT_DB
from .waveform import F0, Window, db_ratio, dbm, read_table

# a window may be off a whole number of cycles by this fraction of a cycle
CYCLE_TOLERANCE = 0.01


def window_span(text):
    match = re.fullmatch(r"([a-z][a-z0-9_]*)=([^:=]+):([^:=]+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=START:STOP in seconds")
    try:
        start, stop = float(match[2]), float(match[3])
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=START:STOP in seconds") from None
    return match[1], start, stop


def window_pair(text):
    match = re.fullmatch(r"([a-z][a-z0-9_]*)=([a-z][a-z0-9_]*)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=OTHER")
    return match[1], match[2]


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tx", description="gain in each window of one transient")
    parser.add_argument("table", nargs="?", help="wrdata table (default $SIGNOFF_DIR/tx.dat)")
    parser.add_argument(
        "--window", type=window_span, action="append", required=True, metavar="NAME=T0:T1",
        help="window in seconds, checked for settling over its two halves and measured over the later one",
    )
    parser.add_argument(
        "--power", type=window_span, action="append", default=[], metavar="NAME=T0:T1",
        help="window in seconds for the DC power from both rails, checked for settling over its two halves",
    )
    parser.add_argument(
        "--same", type=window_pair, action="append", default=[], metavar="NAME=OTHER",
        help="two windows of one range whose gains must agree as closely as each window's halves",
    )
    parser.add_argument("--f0", type=float, default=F0, help="carrier frequency, Hz")
    return parser.parse_args(argv)


def window_gain(table, span, f0, label):
    """Gain over the later half of a window, and the output's change from the earlier half in dB."""
    start, stop = span
    if not stop > start:
        raise MeasurementError(f"{label} window {start:g}:{stop:g} s ends before it starts")
    cycles = (stop - start) * f0
    whole = round(cycles)
    if whole < 2 or whole % 2 or abs(cycles - whole) > CYCLE_TOLERANCE:
        raise MeasurementError(f"{label} window {start:g}:{stop:g} s holds {cycles:.3f} cycles, not an even whole number")

    half = whole // 2
    earlier = Window(table, start, half, f0)
    later = Window(table, start + half / f0, half, f0)
    change = db_ratio(abs(later.phasor("vout")), abs(earlier.phasor("vout")))
    if abs(change) > SETTLING_LIMIT_DB:
        raise MeasurementError(
            f"{table.path}: {label} window has not settled, output fundamental moves by {change:+.3f} dB "
            f"from its first {half} cycles to its last {half} (limit {SETTLING_LIMIT_DB} dB)"
        )
    return dbm(later.output_power()) - dbm(later.available_power()), change


def mean_power(table, start, stop):
    """DC power from both rails, averaged over the samples between start and stop."""
    inside = (table.time > start) & (table.time < stop)
    time = np.concatenate([[start], table.time[inside], [stop]])
    power = table.column("vdd") * table.column("idd") + table.column("vpa") * table.column("ipa")
    return float(np.trapezoid(np.interp(time, table.time, power), time) / (stop - start))


def window_power(table, span, label):
    """DC power over the later half of a window, and its change from the earlier half in dB."""
    start, stop = span
    if not stop > start:
        raise MeasurementError(f"{label} window {start:g}:{stop:g} s ends before it starts")
    if start < table.time[0] or stop > table.time[-1]:
        raise MeasurementError(
            f"{table.path}: {label} window {start:g} s to {stop:g} s lies outside the table "
            f"({table.time[0]:g} s to {table.time[-1]:g} s)"
        )
    middle = (start + stop) / 2
    earlier, later = mean_power(table, start, middle), mean_power(table, middle, stop)
    if not (earlier > 0 and later > 0):
        raise MeasurementError(f"{table.path}: {label} window draws {earlier:.4g} W and {later:.4g} W, check idd and ipa")
    change = 10 * np.log10(later / earlier)
    if abs(change) > SETTLING_LIMIT_DB:
        raise MeasurementError(
            f"{table.path}: {label} window has not settled, DC power moves by {change:+.3f} dB "
            f"from its first half to its second (limit {SETTLING_LIMIT_DB} dB)"
        )
    return later * 1e3, float(change)


def measure(argv=None):
    options = arguments(argv)
    path = options.table or run_dir_file("tx.dat")
    names = [name for name, _, _ in options.window + options.power]
    if len(set(names)) != len(names):
        raise MeasurementError(f"window names repeat: {' '.join(names)}")
    for name, other in options.same:
        if name not in names or other not in names:
            raise MeasurementError(f"--same {name}={other} names a window that is not given")
    table = read_table(path, ("vsrc", "vout", *(("vdd", "idd", "vpa", "ipa") if options.power else ())))

    gains, powers, changes = {}, {}, {}
    for name, start, stop in options.window:
        gains[f"{name}_gain_db"], changes[f"{name}_settling_db"] = window_gain(table, (start, stop), options.f0, name)
    for name, start, stop in options.power:
        powers[f"{name}_mw"], changes[f"{name}_settling_db"] = window_power(table, (start, stop), name)

    offsets = {}
    for name, other in options.same:
        offset = gains[f"{name}_gain_db"] - gains[f"{other}_gain_db"]
        if abs(offset) > SETTLING_LIMIT_DB:
            raise MeasurementError(
                f"{table.path}: {name} window gain is {offset:+.3f} dB from the {other} window, "
                f"so the bias has not settled after the range change (limit {SETTLING_LIMIT_DB} dB)"
            )
        offsets[f"{name}_offset_db"] = offset
    return {**gains, **powers, **offsets, **changes}


def main(argv=None):
    return run("measure.tx", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
