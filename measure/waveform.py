import math
import warnings
from pathlib import Path

import numpy as np

from .errors import MeasurementError

F0 = 2.45e9
Z0 = 50.0
POINTS_PER_CYCLE = 128

# a window may reach past the table by this fraction of a cycle, because decks round their stop time
EDGE_TOLERANCE = 0.01


class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data
        self.time = self.column("time")

    def column(self, name):
        if name not in self.names:
            raise MeasurementError(f"{self.path}: no column '{name}' in header ({' '.join(self.names)})")
        return self.data[:, self.names.index(name)]


def read_table(path, needed=()):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    with path.open() as stream:
        names = stream.readline().split()
        if not names:
            raise MeasurementError(f"{path}: empty header line")
        try:
            float(names[0])
        except ValueError:
            pass
        else:
            raise MeasurementError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
        duplicates = sorted({name for name in names if names.count(name) > 1})
        if duplicates:
            raise MeasurementError(f"{path}: repeated column names {duplicates}")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        _report_bad_line(path, len(names))
        raise

    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: table holds nan or inf")
    if data.shape[1] != len(names):
        raise MeasurementError(f"{path}: {data.shape[1]} columns of data, header has {len(names)}")

    table = Table(path, names, data)
    for name in ("time", *needed):
        table.column(name)
    if np.any(np.diff(table.time) <= 0):
        raise MeasurementError(f"{path}: time does not rise from row to row")
    return table


def _report_bad_line(path, width):
    with path.open() as stream:
        stream.readline()
        for number, line in enumerate(stream, start=2):
            fields = line.split()
            if fields and len(fields) != width:
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {width}")
            try:
                [float(field) for field in fields]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()[:80]}'") from None
    raise MeasurementError(f"{path}: table cannot be read")


class Window:
    """Uniform resampling of a table over a whole number of cycles."""

    def __init__(self, table, start, cycles, f0=F0, points=POINTS_PER_CYCLE):
        if cycles < 1 or cycles != int(cycles):
            raise MeasurementError(f"window of {cycles} cycles is not a whole number of cycles")
        self.table = table
        self.f0 = f0
        self.start = start
        self.cycles = int(cycles)
        self.stop = start + self.cycles / f0

        tolerance = EDGE_TOLERANCE / f0
        if start < table.time[0] - tolerance or self.stop > table.time[-1] + tolerance:
            raise MeasurementError(
                f"{table.path}: window {start:.6g} s to {self.stop:.6g} s lies outside the table "
                f"({table.time[0]:.6g} s to {table.time[-1]:.6g} s)"
            )

        count = self.cycles * points
        self.time = start + np.arange(count) / (points * f0)
        self.rotation = np.exp(-2j * np.pi * f0 * self.time)

    def samples(self, name):
        return np.interp(self.time, self.table.time, self.table.column(name))

    def phasor(self, name, order=1):
        """Complex peak amplitude at order times f0."""
        if order < 1 or order != int(order):
            raise MeasurementError(f"harmonic order {order} is not a whole number of 1 or more")
        return 2.0 * np.mean(self.samples(name) * self.rotation ** int(order))

    def mean_product(self, first, second):
        return float(np.mean(self.samples(first) * self.samples(second)))

    def available_power(self):
        return abs(self.phasor("vsrc")) ** 2 / (8 * Z0)

    def output_power(self):
        return abs(self.phasor("vout")) ** 2 / (2 * Z0)

    def input_power(self):
        return self.mean_product("vin", "iin")

    def dc_power(self):
        return self.mean_product("vdd", "idd") + self.mean_product("vpa", "ipa")


def dbm(watts):
    if not watts > 0:
        raise MeasurementError(f"power of {watts:.6g} W has no value in dBm")
    return 10.0 * math.log10(watts / 1e-3)


def db_ratio(first, second):
    if not (first > 0 and second > 0):
        raise MeasurementError(f"amplitudes {first:.6g} and {second:.6g} have no ratio in dB")
    return 20.0 * math.log10(first / second)
