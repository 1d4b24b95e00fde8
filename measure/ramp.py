import argparse
import sys

import numpy as np

from .cli import run_dir_file
from .errors import MeasurementError
from .waveform import read_table

SETTLE_FRACTION = 0.01
FINAL_NS = 20.0
# a quantity is judged at the steps that move it by at least this share of its largest step
JUDGED_SHARE = 0.1
QUANTITIES = ("driver_ma", "replica_d", "vbias_a")


def edges(t0, step, count):
    """Times of the code steps: up from code 0 to count, then down to 0, one every step."""
    return [t0 + k * step for k in range(1, 2 * count + 1)]


def settling(time, values, starts, stop_last, final_s=FINAL_NS * 1e-9, fraction=SETTLE_FRACTION):
    """Final value, step and settling time of each window between code steps.

    A window's final value is the mean of its last final_s; its step is that value less the
    previous window's final value; its settling time is the last moment in the window at which
    the quantity lies more than fraction of the step from the final value, counted from the step.
    """
    bounds = list(starts) + [stop_last]
    if time[0] > bounds[0] - final_s or time[-1] < bounds[-1]:
        raise MeasurementError(f"the table covers {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, not the steps from {bounds[0] * 1e9:.1f} to {bounds[-1] * 1e9:.1f} ns")
    before = (time >= bounds[0] - final_s) & (time < bounds[0])
    previous = float(np.mean(values[before]))
    rows = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (time >= start) & (time < stop)
        tail = (time >= stop - final_s) & (time < stop)
        if inside.sum() < 10 or tail.sum() < 2:
            raise MeasurementError(f"too few samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        final = float(np.mean(values[tail]))
        step = final - previous
        outside = inside & (np.abs(values - final) > fraction * abs(step))
        settle = float(time[outside].max() - start) if outside.any() else 0.0
        rows.append((start, final, step, settle))
        previous = final
    return rows


def judged(rows, share=JUDGED_SHARE):
    largest = max(abs(step) for _, _, step, _ in rows)
    level = max(abs(final) for _, final, _, _ in rows)
    if not largest > 1e-6 * level:
        raise MeasurementError("no step moves the quantity by more than a millionth of its level")
    return [row for row in rows if abs(row[2]) >= share * largest]


def measure(path, t0, step, codes):
    """Slowest judged settling of each quantity, and the slowest of all, in ns."""
    table = read_table(path, QUANTITIES)
    starts = edges(t0, step, codes)
    figures, slowest = {}, {}
    for name in QUANTITIES:
        rows = judged(settling(table.time, table.column(name), starts, starts[-1] + step))
        slowest[name] = max(rows, key=lambda row: row[3])
        figures[f"{name}_settle_ns"] = slowest[name][3] * 1e9
        figures[f"{name}_steps"] = len(rows)
    figures["settle_ns"] = max(figures[f"{name}_settle_ns"] for name in QUANTITIES)
    return figures, slowest


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling of the bias and the driver after each ramp code step")
    parser.add_argument("table", nargs="?", help="wrdata table (default $SIGNOFF_DIR/ramp.dat)")
    parser.add_argument("--t0", type=float, default=0.5e-6)
    parser.add_argument("--step", type=float, default=200e-9)
    parser.add_argument("--codes", type=int, default=15)
    args = parser.parse_args(argv)
    try:
        figures, slowest = measure(args.table or run_dir_file("ramp.dat"), args.t0, args.step, args.codes)
    except MeasurementError as problem:
        print(f"ramp: {problem}", file=sys.stderr)
        return 1
    for name in QUANTITIES:
        start, final, change, settle = slowest[name]
        edge = round((start - args.t0) / args.step)
        print(f"{name}: {figures[f'{name}_steps']} steps judged, slowest {settle * 1e9:.1f} ns after edge {edge} "
              f"(step {change:+.4g} to {final:.4g})")
        print(f"{name}_settle_ns = {figures[f'{name}_settle_ns']:.2f}")
    print(f"settle_ns = {figures['settle_ns']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
