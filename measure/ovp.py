import argparse
import sys

import numpy as np

from .cli import run, run_dir_file
from .errors import MeasurementError
from .waveform import F0, Window, read_table

COLUMNS = ("vout", "vdd", "vpa", "iovp")
FINAL_CYCLES = 20
# the last two groups of 20 cycles may differ by 0.2 % of the final value at most: a first-order tail of
# 80 ns still moves by 0.5 % a group when 5 % remain, so a looser bound would read a settling time against
# a final value that the run never reached
SETTLED_PCT = 0.2
BAND_PCT = 5.0

# below this the loop has not acted, and a response would be read from noise
LEAST_ACTION_UA = 1.0


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ovp", description="Over-voltage loop response to a burst")
    parser.add_argument("table", nargs="?", help="wrdata table (default $SIGNOFF_DIR/ovp.dat)")
    parser.add_argument("--f0", type=float, default=F0, help="carrier frequency, Hz")
    return parser.parse_args(argv)


def cycle_means(table, column, f0):
    """Mean of a column over each whole RF cycle of the table, with the end time of each cycle."""
    count = int(np.floor(table.time[-1] * f0 + 1e-6))
    if count < 3 * FINAL_CYCLES:
        raise MeasurementError(f"{table.path}: {count} cycles, at least {3 * FINAL_CYCLES} are needed")
    ends = np.arange(1, count + 1) / f0
    samples = Window(table, 0.0, count, f0).samples(column)
    means = samples.reshape(count, -1).mean(axis=1)
    return ends, np.array(means)


def response(ends, values, path=""):
    """Final value, overshoot (%) and settling time (s) of a step response sampled once a cycle."""
    final = float(np.mean(values[-FINAL_CYCLES:]))
    earlier = float(np.mean(values[-2 * FINAL_CYCLES:-FINAL_CYCLES]))
    if not final > 0:
        raise MeasurementError(f"{path}: the response ends at {final:.4g}, not above zero")
    change = 100.0 * (final - earlier) / final
    if abs(change) > SETTLED_PCT:
        raise MeasurementError(f"{path}: the response still moves by {change:+.2f} % between its last two groups of {FINAL_CYCLES} cycles")
    overshoot = max(0.0, 100.0 * (float(np.max(values)) - final) / final)
    outside = np.nonzero(np.abs(values - final) > BAND_PCT / 100.0 * final)[0]
    settle = float(ends[outside[-1]]) if outside.size else 0.0
    return final, overshoot, settle


def measure(argv=None):
    options = arguments(argv)
    path = options.table or run_dir_file("ovp.dat")
    table = read_table(path, COLUMNS)
    ends, current = cycle_means(table, "iovp", options.f0)
    final, overshoot, settle = response(ends, current, path)
    if final * 1e6 < LEAST_ACTION_UA:
        raise MeasurementError(f"{path}: the protection ends at {final * 1e6:.3f} uA into idrv, so the loop did not act")
    return {
        "final_ua": final * 1e6,
        "overshoot_pct": overshoot,
        "settle_ns": settle * 1e9,
        "vdd_v": float(np.mean(table.column("vdd"))),
        "vdd_pa_v": float(np.mean(table.column("vpa"))),
    }


def main(argv=None):
    return run("measure.ovp", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
