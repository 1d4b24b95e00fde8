from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .netlist import GROUND, THIN
from .staircase import SETTLING_LIMIT_DB
from .waveform import F0, Window, db_ratio


@dataclass
class Peak:
    device: str
    model: str
    volts: float
    what: str


def node_voltage(table, node):
    if node in GROUND:
        return np.zeros_like(table.time)
    return table.column(f"v({node})")


def device_peaks(table, devices, start, stop):
    """Peak |Vds| and |Vgd| of each device between start and stop, in seconds."""
    inside = (table.time >= start) & (table.time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"{table.path}: fewer than ten points between {start:g} and {stop:g} s")
    peaks = []
    for device in devices:
        drain, gate, source = (node_voltage(table, node)[inside] for node in (device.drain, device.gate, device.source))
        vds = float(np.max(np.abs(drain - source)))
        vgd = float(np.max(np.abs(gate - drain)))
        peaks.append(Peak(device.path, device.model, max(vds, vgd), "vds" if vds >= vgd else "vgd"))
    return peaks


def cycle_worst(table, devices, thin, start=0.0, f0=F0):
    """The highest |Vds| or |Vgd| of any device of one oxide in each whole cycle from start on: the cycles' start
    times in seconds and their peaks."""
    chosen = [device for device in devices if (device.model in THIN) == thin]
    if not chosen:
        raise MeasurementError(f"no {'thin' if thin else 'thick'}-oxide device to read")
    inside = table.time >= start
    peak = np.zeros(np.count_nonzero(inside))
    for device in chosen:
        drain, gate, source = (node_voltage(table, node)[inside] for node in (device.drain, device.gate, device.source))
        peak = np.maximum(peak, np.abs(drain - source))
        peak = np.maximum(peak, np.abs(gate - drain))
    cycles = int(np.floor((table.time[-1] - start) * f0 * (1 + 1e-9)))
    if cycles < 1:
        raise MeasurementError(f"{table.path}: no whole cycle after {start:g} s")
    index = np.floor((table.time[inside] - start) * f0 * (1 + 1e-9)).astype(int)
    keep = index < cycles
    worst_of = np.full(cycles, -np.inf)
    np.maximum.at(worst_of, index[keep], peak[keep])
    if not np.all(np.isfinite(worst_of)):
        raise MeasurementError(f"{table.path}: a cycle after {start:g} s holds no point")
    return start + np.arange(cycles) / f0, worst_of


def excursion(starts, peaks, limit, f0=F0):
    """How long from the first cycle until the peaks stay at or under the limit (seconds, the end of the last cycle
    above it, zero if none is), and the highest peak."""
    above = np.nonzero(peaks > limit)[0]
    if above.size == 0:
        return 0.0, float(np.max(peaks))
    return float(starts[above[-1]] + 1 / f0 - starts[0]), float(np.max(peaks))


def worst(peaks, thin):
    chosen = [peak for peak in peaks if (peak.model in THIN) == thin]
    if not chosen:
        raise MeasurementError(f"no {'thin' if thin else 'thick'}-oxide device among the peaks")
    return max(chosen, key=lambda peak: peak.volts)


def last_cycles(table, cycles, f0=F0):
    stop = table.time[-1]
    return stop - cycles / f0, stop


def check_settled(table, column, cycles=20, f0=F0):
    """The fundamental of a column over the last cycles against the cycles before them, as the staircases check each step."""
    stop = table.time[-1]
    earlier = Window(table, stop - 2 * cycles / f0, cycles, f0)
    later = Window(table, stop - cycles / f0, cycles, f0)
    change = db_ratio(abs(earlier.phasor(column)), abs(later.phasor(column)))
    if abs(change) > SETTLING_LIMIT_DB:
        raise MeasurementError(f"{table.path}: {column} moves by {change:+.3f} dB between the last two groups of {cycles} cycles")
    return change


def check_levels_settled(table, columns, limit, cycles=10, f0=F0):
    """Mean of each column over the last cycles against the cycles before them; the column that moves most and its change."""
    stop = table.time[-1]
    earlier = Window(table, stop - 2 * cycles / f0, cycles, f0)
    later = Window(table, stop - cycles / f0, cycles, f0)
    changes = {column: float(np.mean(later.samples(column)) - np.mean(earlier.samples(column))) for column in columns}
    if not changes:
        raise MeasurementError(f"{table.path}: no column to check for settling")
    column = max(changes, key=lambda name: abs(changes[name]))
    if abs(changes[column]) > limit:
        raise MeasurementError(
            f"{table.path}: {column} moves by {changes[column] * 1e3:+.2f} mV between the last two groups of {cycles} cycles "
            f"(limit {limit * 1e3:.1f} mV)"
        )
    return column, changes[column]


def fundamental(table, column, cycles=20, f0=F0):
    """Peak amplitude of a column at f0 over the last cycles of the table."""
    return abs(Window(table, table.time[-1] - cycles / f0, cycles, f0).phasor(column))


def swing_ratio(table, column, reference, cycles=20, f0=F0):
    """Fundamental swing of one column as a fraction of another's, over the last cycles."""
    swing = fundamental(table, reference, cycles, f0)
    if not swing > 0:
        raise MeasurementError(f"{table.path}: {reference} has no swing at {f0:g} Hz")
    return fundamental(table, column, cycles, f0) / swing


def check_supplies(table, expected, tolerance=1e-3):
    """Mean of each supply column against the corner's value; the means, or a refusal."""
    found = {}
    for column, volts in expected.items():
        found[column] = float(np.mean(table.column(column)))
        if abs(found[column] - volts) > tolerance:
            raise MeasurementError(f"{table.path}: {column} averages {found[column]:.4f} V, the corner sets {volts:.4f} V")
    return found
