from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .waveform import F0, Window, db_ratio, dbm

CYCLES_PER_STEP = 60
MAX_STEPS = 8
SETTLING_LIMIT_DB = 0.05
COMPRESSION_DB = 1.0
BRACKET_DB = 1.0

# the decks space their steps exactly 1 dB apart, and the phasors read that to within 1e-4 dB
BRACKET_SLACK_DB = 1e-3

# the table may run past its last step by up to one cycle, because decks round their stop time up
TAIL_CYCLES = 1.0

COLUMNS = ("vsrc", "vin", "iin", "vout", "vdd", "idd", "vpa", "ipa")


@dataclass
class Steps:
    drive_dbm: np.ndarray
    pout_dbm: np.ndarray
    gain_db: np.ndarray
    pin_mw: np.ndarray
    pdc_mw: np.ndarray
    pae_pct: np.ndarray

    @property
    def compression_db(self):
        return self.gain_db[0] - self.gain_db


def step_count(table, f0, cycles, start):
    length = (table.time[-1] - start) * f0 / cycles
    count = int(np.floor(length + 1e-6))
    if (length - count) * cycles > TAIL_CYCLES:
        raise MeasurementError(
            f"{table.path}: table holds {length * cycles:.2f} cycles after {start:g} s, "
            f"not a whole number of {cycles}-cycle steps"
        )
    if count > MAX_STEPS:
        raise MeasurementError(f"{table.path}: {count} drive steps, at most {MAX_STEPS} are allowed")
    if count < 2:
        raise MeasurementError(f"{table.path}: {count} drive step, at least 2 are needed")
    return count


def measure_steps(table, f0=F0, cycles=CYCLES_PER_STEP, start=0.0):
    if cycles % 3:
        raise MeasurementError(f"a step of {cycles} cycles does not split into thirds")
    third = cycles // 3
    count = step_count(table, f0, cycles, start)

    rows = []
    for step in range(count):
        step_start = start + step * cycles / f0
        settling = Window(table, step_start + third / f0, third, f0)
        window = Window(table, step_start + 2 * third / f0, third, f0)

        # settling check on the output fundamental
        change = db_ratio(abs(settling.phasor("vout")), abs(window.phasor("vout")))
        if abs(change) > SETTLING_LIMIT_DB:
            raise MeasurementError(
                f"{table.path}: step {step} has not settled, output fundamental moves by {change:+.3f} dB "
                f"between cycles {third + 1}-{2 * third} and {2 * third + 1}-{cycles} "
                f"(limit {SETTLING_LIMIT_DB} dB)"
            )

        pavs = window.available_power()
        pout = window.output_power()
        pin = window.input_power()
        pdc = window.dc_power()
        if not pdc > 0:
            raise MeasurementError(f"{table.path}: step {step} draws {pdc * 1e3:.4g} mW from the supplies, check idd and ipa")
        if not pin > 0:
            raise MeasurementError(f"{table.path}: step {step} takes {pin * 1e3:.4g} mW into rf_in, check iin")
        rows.append((dbm(pavs), dbm(pout), pin * 1e3, pdc * 1e3, 100.0 * (pout - pin) / pdc))

    drive, pout, pin, pdc, pae = (np.array(column) for column in zip(*rows))
    if np.any(np.diff(drive) <= 0):
        listed = ", ".join(f"{value:.2f}" for value in drive)
        raise MeasurementError(f"{table.path}: drive does not rise from step to step ({listed} dBm)")
    return Steps(drive, pout, pout - drive, pin, pdc, pae)


def bracket(steps, path=""):
    """Indices of the two steps around 1 dB compression: the first step past it and the step before."""
    compression = steps.compression_db
    beyond = np.nonzero(compression >= COMPRESSION_DB)[0]
    if beyond.size == 0:
        raise MeasurementError(
            f"{path}: no step reaches {COMPRESSION_DB} dB compression (greatest {compression.max():.3f} dB)"
        )
    upper = int(beyond[0])
    lower = upper - 1
    if lower == 0:
        raise MeasurementError(
            f"{path}: step 1 ({steps.drive_dbm[1]:.2f} dBm) is already {compression[1]:.3f} dB compressed, "
            f"so 1 dB compression would be read from the small-signal step"
        )
    gap = steps.drive_dbm[upper] - steps.drive_dbm[lower]
    if gap > BRACKET_DB + BRACKET_SLACK_DB:
        raise MeasurementError(
            f"{path}: steps {lower} and {upper} bracket 1 dB compression {gap:.3f} dB of drive apart "
            f"({steps.drive_dbm[lower]:.2f} and {steps.drive_dbm[upper]:.2f} dBm), at most {BRACKET_DB} dB is allowed"
        )
    return lower, upper


def compression_point(steps, path=""):
    """Drive (dBm) at 1 dB compression, between the bracketing steps."""
    compression = steps.compression_db
    lower, upper = bracket(steps, path)
    fraction = (COMPRESSION_DB - compression[lower]) / (compression[upper] - compression[lower])
    drive = steps.drive_dbm[lower] + fraction * (steps.drive_dbm[upper] - steps.drive_dbm[lower])
    return float(drive)


def at_drive(steps, values, drive, path=""):
    """Linear interpolation of a per-step value against drive in dBm."""
    if not steps.drive_dbm[0] <= drive <= steps.drive_dbm[-1]:
        raise MeasurementError(
            f"{path}: drive {drive:.3f} dBm lies outside the steps "
            f"({steps.drive_dbm[0]:.3f} to {steps.drive_dbm[-1]:.3f} dBm)"
        )
    return float(np.interp(drive, steps.drive_dbm, values))
