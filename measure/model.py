import math
import re

import numpy as np
from scipy.optimize import least_squares

from .errors import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_printed(log, needed=()):
    """Values printed as 'name = number', of which every needed name must be present."""
    values = {}
    for line in log.split("\n"):
        match = re.fullmatch(rf"\s*(\S+)\s+=\s+({NUMBER})\s*", line)
        if match:
            values[match[1]] = float(match[2])
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasurementError(f"no printed value for {', '.join(missing)}")
    return values


def series_element(name, first, second, impedance, f0=2.45e9, block=100e-12):
    """Resistor and reactance in series at f0, with a DC block so that neither end's bias moves."""
    omega = 2 * math.pi * f0
    if not impedance.real > 0:
        raise MeasurementError(f"{name}: impedance {impedance:.3f} ohm has no positive resistance")
    reactance = impedance.imag + 1 / (omega * block)
    lines = [f"r{name} {first} {name}_r {impedance.real:.6g}", f"c{name}_block {name}_r {name}_x {block:.6g}"]
    if reactance > 0:
        lines.append(f"l{name} {name}_x {second} {reactance / omega:.6g}")
    else:
        lines.append(f"c{name} {name}_x {second} {-1 / (omega * reactance):.6g}")
    return "\n".join(lines)


def thevenin(voltage, load, source):
    """Open-circuit voltage of a source whose output impedance source gives voltage across load."""
    return voltage * (load + source) / load


def rapp_dbm(drive_dbm, gain_db, psat_dbm, smooth):
    """Output power of the Rapp law, in dBm, for drive in dBm."""
    linear = 10 ** ((np.asarray(drive_dbm, dtype=float) + gain_db) / 10)
    saturation = 10 ** (psat_dbm / 10)
    return 10 * np.log10(linear / (1 + (linear / saturation) ** smooth) ** (1 / smooth))


def fit_rapp(drive_dbm, pout_dbm):
    """Small-signal gain, saturated power and smoothness of the Rapp law that fits the steps best in dB."""
    drive = np.asarray(drive_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if drive.shape != pout.shape or drive.size < 4:
        raise MeasurementError(f"a Rapp fit needs at least four steps of drive and output power ({drive.size} given)")
    if np.any(np.diff(drive) <= 0):
        raise MeasurementError("drive does not rise from step to step")

    def misfit(values):
        return rapp_dbm(drive, *values) - pout

    start = (pout[0] - drive[0], pout.max() + 2.0, 2.0)
    found = least_squares(misfit, start, bounds=([-10.0, pout.max() - 10.0, 0.2], [60.0, pout.max() + 20.0, 20.0]))
    if not found.success:
        raise MeasurementError(f"Rapp fit did not converge: {found.message}")
    gain, saturation, smooth = (float(value) for value in found.x)
    return gain, saturation, smooth, float(np.max(np.abs(found.fun)))


def fit_phase(drive_dbm, phase_deg, gain_db, psat_dbm):
    """Phase at saturation of the law phase = PHI u / (1 + u), u the small-signal output over saturation."""
    linear = 10 ** ((np.asarray(drive_dbm, dtype=float) + gain_db) / 10)
    shape = linear / 10 ** (psat_dbm / 10)
    shape = shape / (1 + shape)
    phase = np.asarray(phase_deg, dtype=float)
    if shape.shape != phase.shape or not np.any(shape > 0):
        raise MeasurementError("phase fit needs one phase a step")
    return float(np.dot(shape, phase) / np.dot(shape, shape))


def fit_current(amplitude_v, current_a):
    """Quiescent current, growth and exponent of i = I_q + K v^N over the steps, v the output amplitude in volts."""
    amplitude = np.asarray(amplitude_v, dtype=float)
    current = np.asarray(current_a, dtype=float)
    if amplitude.shape != current.shape or amplitude.size < 3 or np.ptp(amplitude) <= 0 or np.any(amplitude <= 0):
        raise MeasurementError("a current fit needs at least three steps of different, positive output amplitude")

    def misfit(values):
        quiescent, growth, exponent = values
        return quiescent + growth * amplitude ** exponent - current

    start = (current[0], (current[-1] - current[0]) / amplitude[-1], 1.0)
    found = least_squares(misfit, start, bounds=([-np.inf, -np.inf, 0.5], [np.inf, np.inf, 3.0]))
    if not found.success:
        raise MeasurementError(f"current fit did not converge: {found.message}")
    quiescent, growth, exponent = (float(value) for value in found.x)
    return quiescent, growth, exponent, float(np.max(np.abs(found.fun)))


def rapp_compression_drive(gain_db, psat_dbm, smooth, compression_db=1.0):
    """Drive in dBm at which the Rapp law's gain has fallen by compression_db from its small-signal gain."""
    if not (smooth > 0 and compression_db > 0):
        raise MeasurementError(f"no compression point for smoothness {smooth} and compression {compression_db} dB")
    ratio = (10 ** (smooth * compression_db / 10) - 1) ** (1 / smooth)
    return psat_dbm + 10 * math.log10(ratio) - gain_db
