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


def sweep_figures(paths):
    """Gain and input match in band, and Rollett K and abs(delta) over the stability band, of one state's four sweeps."""
    networks = {key: read_network(path) for key, path in paths.items()}
    high_band, low_band = networks["high_band"], networks["low_band"]
    figures = {
        "gain": band_values(high_band.f, db(high_band.s[:, 1, 0]), BAND_HZ, paths["high_band"]),
        "s11_high": band_values(high_band.f, db(high_band.s[:, 0, 0]), BAND_HZ, paths["high_band"]),
        "s11_low": band_values(low_band.f, db(low_band.s[:, 0, 0]), BAND_HZ, paths["low_band"]),
    }
    rollett, delta = zip(*(stability(networks[key], paths[key]) for key in ("high", "low")))
    figures["rollett"] = np.concatenate(rollett)
    figures["delta"] = np.concatenate(delta)
    return figures


def ceiling_paths(folder, code):
    """The sweeps that the sp deck writes for a pwr ceiling below full code."""
    return {key: Path(folder) / f"{key.replace('_band', '')}_c{code}{'_band' if key.endswith('_band') else ''}.s2p"
            for key in ("high", "low", "high_band", "low_band")}


def codes(text):
    try:
        values = [int(value) for value in text.split(",") if value.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma list of ramp codes") from None
    if any(not 0 <= value < 15 for value in values) or len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"{text!r} must name distinct codes from 0 to 14")
    return values


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sp", description="gain, match and stability from S-parameters")
    parser.add_argument("high", nargs="?", help="high-range Touchstone file at full code (default $SIGNOFF_DIR/high.s2p)")
    parser.add_argument("low", nargs="?", help="low-range Touchstone file at full code (default $SIGNOFF_DIR/low.s2p)")
    parser.add_argument("high_band", nargs="?", help="high-range linear band sweep (default $SIGNOFF_DIR/high_band.s2p)")
    parser.add_argument("low_band", nargs="?", help="low-range linear band sweep (default $SIGNOFF_DIR/low_band.s2p)")
    parser.add_argument("--ceilings", type=codes, default=[],
                        help="ramp ceilings below code 15 whose sweeps (high_cN.s2p, high_cN_band.s2p and the low range's) "
                             "lie beside the high-range file")
    return parser.parse_args(argv)


def measure(argv=None):
    options = arguments(argv)
    paths = {
        "high": options.high or run_dir_file("high.s2p"),
        "low": options.low or run_dir_file("low.s2p"),
        "high_band": options.high_band or run_dir_file("high_band.s2p"),
        "low_band": options.low_band or run_dir_file("low_band.s2p"),
    }
    full = sweep_figures(paths)
    states = [full]
    figures = {
        "gain_db": float(full["gain"].min()),
        "s11_high_db": float(full["s11_high"].max()),
        "s11_low_db": float(full["s11_low"].max()),
    }
    for code in options.ceilings:
        state = sweep_figures(ceiling_paths(Path(paths["high"]).parent, code))
        states.append(state)
        figures[f"s11_high_c{code}_db"] = float(state["s11_high"].max())
        figures[f"s11_low_c{code}_db"] = float(state["s11_low"].max())
        figures[f"gain_c{code}_db"] = float(state["gain"].min())

    rollett = np.concatenate([state["rollett"] for state in states])
    delta = np.concatenate([state["delta"] for state in states])
    if not np.any(np.isfinite(rollett)):
        raise MeasurementError("S12 S21 is zero at every point, so Rollett K has no value")

    # the ceilings' match and every state's stability
    figures["s11_high_ceiling_db"] = max(float(state["s11_high"].max()) for state in states)
    figures["s11_low_ceiling_db"] = max(float(state["s11_low"].max()) for state in states)
    figures["k_min"] = float(rollett.min())
    figures["delta_max"] = float(delta.max())
    return figures


def main(argv=None):
    return run("measure.sp", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
