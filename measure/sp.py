import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

from .cli import run, run_dir_file
from .errors import MeasurementError

BAND_HZ = (2.40e9, 2.48e9)
STABILITY_HZ = (0.1e9, 10e9)
Z0 = 50.0

# the sweep may miss the stability band edges by this fraction of the edge frequency
EDGE_TOLERANCE = 1e-3

# the band is read from a linear sweep of its own, whose points fall on both edges
BAND_STEP_HZ = 10e6
BAND_EDGE_HZ = 1e3


def read_network(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({error})") from None

    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, a 2-port is needed")
    if not np.allclose(network.z0, Z0):
        raise MeasurementError(f"{path}: reference impedance is not {Z0:g} ohm")
    if network.f.size < 2 or np.any(np.diff(network.f) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise from point to point")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: S-parameters hold nan or inf")
    return network


def band_values(frequency, values, band, path):
    """Values at the points of a linear band sweep that holds both edges and no gap wider than BAND_STEP_HZ."""
    low, high = band
    for edge in band:
        if np.min(np.abs(frequency - edge)) > BAND_EDGE_HZ:
            raise MeasurementError(f"{path}: the band sweep has no point at the band edge {edge:.6g} Hz")
    keep = (frequency >= low - BAND_EDGE_HZ) & (frequency <= high + BAND_EDGE_HZ)
    widest = np.max(np.diff(frequency[keep]))
    if widest > BAND_STEP_HZ * (1 + 1e-6):
        raise MeasurementError(f"{path}: the band sweep leaves a gap of {widest:.4g} Hz, at most {BAND_STEP_HZ:.4g} Hz is allowed")
    return values[keep]


def stability(network, path):
    low, high = STABILITY_HZ
    frequency = network.f
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasurementError(
            f"{path}: sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz"
        )
    keep = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))

    # scikit-rf gives K as inf where S12 S21 is zero
    rollett = network.stability[keep]
    delta = np.abs(np.linalg.det(network.s[keep]))
    return rollett, delta


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sp", description="gain, match and stability from S-parameters")
    parser.add_argument("high", nargs="?", help="high-range Touchstone file (default $SIGNOFF_DIR/high.s2p)")
    parser.add_argument("low", nargs="?", help="low-range Touchstone file (default $SIGNOFF_DIR/low.s2p)")
    parser.add_argument("high_band", nargs="?", help="high-range linear band sweep (default $SIGNOFF_DIR/high_band.s2p)")
    parser.add_argument("low_band", nargs="?", help="low-range linear band sweep (default $SIGNOFF_DIR/low_band.s2p)")
    return parser.parse_args(argv)


def measure(argv=None):
    options = arguments(argv)
    high_path = options.high or run_dir_file("high.s2p")
    low_path = options.low or run_dir_file("low.s2p")
    high_band_path = options.high_band or run_dir_file("high_band.s2p")
    low_band_path = options.low_band or run_dir_file("low_band.s2p")
    high = read_network(high_path)
    low = read_network(low_path)
    high_band = read_network(high_band_path)
    low_band = read_network(low_band_path)

    gain = band_values(high_band.f, db(high_band.s[:, 1, 0]), BAND_HZ, high_band_path)
    s11_high = band_values(high_band.f, db(high_band.s[:, 0, 0]), BAND_HZ, high_band_path)
    s11_low = band_values(low_band.f, db(low_band.s[:, 0, 0]), BAND_HZ, low_band_path)

    rollett = []
    delta = []
    for network, path in ((high, high_path), (low, low_path)):
        network_rollett, network_delta = stability(network, path)
        rollett.append(network_rollett)
        delta.append(network_delta)
    rollett = np.concatenate(rollett)
    delta = np.concatenate(delta)
    if not np.any(np.isfinite(rollett)):
        raise MeasurementError("S12 S21 is zero at every point, so Rollett K has no value")

    return {
        "gain_db": float(gain.min()),
        "s11_high_db": float(s11_high.max()),
        "s11_low_db": float(s11_low.max()),
        "k_min": float(rollett.min()),
        "delta_max": float(delta.max()),
    }


def main(argv=None):
    return run("measure.sp", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
