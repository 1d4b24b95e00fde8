import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from runs import DPI, SIZE, PlotError, conditions, describe, limit, run_folder, source_line  # noqa: E402

from measure.errors import MeasurementError  # noqa: E402
from measure.sp import BAND_HZ, EDGE_TOLERANCE, STABILITY_HZ, band_values, db, read_network, stability  # noqa: E402

COLOURS = {"high": "tab:blue", "low": "tab:orange"}
STYLES = ["-", "--", ":", "-."]


def read_corner(run, corner):
    folder = run_folder(run, "sp", corner)
    ranges = {}
    for name in ("high", "low"):
        path = folder / f"{name}.s2p"
        network = read_network(path)
        band_path = folder / f"{name}_band.s2p"
        band = read_network(band_path)
        rollett, delta = stability(network, path)
        # the same points as measure.sp takes for K and |delta|
        start, stop = STABILITY_HZ
        keep = (network.f >= start * (1 - EDGE_TOLERANCE)) & (network.f <= stop * (1 + EDGE_TOLERANCE))
        ranges[name] = {
            "frequency": network.f,
            "s21": db(network.s[:, 1, 0]),
            "s11": db(network.s[:, 0, 0]),
            "stability_frequency": network.f[keep],
            "rollett": rollett,
            "delta": delta,
            "gain_band": band_values(band.f, db(band.s[:, 1, 0]), BAND_HZ, band_path).min(),
            "s11_band": band_values(band.f, db(band.s[:, 0, 0]), BAND_HZ, band_path).max(),
        }
        if not np.any(np.isfinite(rollett)):
            raise PlotError(f"{path}: Rollett K has no finite value")
    return {"ranges": ranges, "folder": folder, "conditions": conditions(folder / "run.sp")}


def plot(run, corners, out):
    data = {corner: read_corner(run, corner) for corner in corners}
    source = source_line([data[corner]["folder"] for corner in corners])
    gain_limit = limit("gain_high", "min")
    s11_limit = max(limit("s11_high", "max"), limit("s11_low", "max"))
    k_limit = limit("stability_k", "min")
    delta_limit = limit("stability_delta", "max")

    figure, axes = plt.subplots(2, 2, figsize=SIZE, dpi=DPI, sharex=True)
    (s21_axis, s11_axis), (k_axis, delta_axis) = axes

    for index, corner in enumerate(corners):
        style = STYLES[index % len(STYLES)]
        for name, values in data[corner]["ranges"].items():
            colour = COLOURS[name]
            label = f"{corner}, {name} range"
            s21_axis.plot(values["frequency"] / 1e9, values["s21"], style, color=colour, linewidth=1, label=label)
            s11_axis.plot(values["frequency"] / 1e9, values["s11"], style, color=colour, linewidth=1)
            k_axis.plot(values["stability_frequency"] / 1e9, values["rollett"], style, color=colour, linewidth=1)
            delta_axis.plot(values["stability_frequency"] / 1e9, values["delta"], style, color=colour, linewidth=1)

    # band and limits
    for axis in axes.flat:
        axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="gold", alpha=0.6, linewidth=0)
        axis.set_xscale("log")
        axis.set_xlim(STABILITY_HZ[0] / 1e9, STABILITY_HZ[1] / 1e9)
        axis.grid(True, which="major", linewidth=0.4)
        axis.grid(True, which="minor", axis="x", linewidth=0.2)
        axis.tick_params(labelsize=8)
    s21_axis.axhline(gain_limit, color="grey", linestyle=":", linewidth=1)
    s11_axis.axhline(s11_limit, color="grey", linestyle=":", linewidth=1)
    k_axis.axhline(k_limit, color="grey", linestyle=":", linewidth=1)
    delta_axis.axhline(delta_limit, color="grey", linestyle=":", linewidth=1)
    k_axis.set_yscale("log")
    k_axis.set_ylim(bottom=0.3)
    delta_axis.set_ylim(0, 1.1 * max(delta_limit, max(values["delta"].max() for corner in corners
                                                       for values in data[corner]["ranges"].values())))

    # worst figures, in band for gain and match, over the sweep for stability
    lines = {"s21": [], "s11": [], "k": [], "delta": []}
    for corner in corners:
        ranges = data[corner]["ranges"]
        lines["s21"].append(f"{corner} high {ranges['high']['gain_band']:.1f} dB")
        lines["s11"].append(f"{corner} {ranges['high']['s11_band']:.1f} / {ranges['low']['s11_band']:.1f} dB")
        lines["k"].append(f"{corner} {min(np.nanmin(values['rollett']) for values in ranges.values()):.2f}")
        lines["delta"].append(f"{corner} {max(values['delta'].max() for values in ranges.values()):.3f}")
    notes = (
        (s21_axis, "s21", f"least in band (limit {gain_limit:g} dB)", (0.03, 0.05), "bottom"),
        (s11_axis, "s11", f"worst in band, high / low (limit {s11_limit:g} dB)", (0.03, 0.05), "bottom"),
        (k_axis, "k", f"least K (limit {k_limit:g})", (0.03, 0.08), "bottom"),
        (delta_axis, "delta", f"greatest |delta| (limit {delta_limit:g})", (0.38, 0.88), "top"),
    )
    for axis, key, heading, place, anchor in notes:
        axis.text(*place, "\n".join([heading, *lines[key]]), transform=axis.transAxes, fontsize=6.5,
                  verticalalignment=anchor, bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})

    s21_axis.set_ylabel("|S21| (dB)", fontsize=9)
    s11_axis.set_ylabel("|S11| (dB)", fontsize=9)
    k_axis.set_ylabel("Rollett K", fontsize=9)
    delta_axis.set_ylabel("|delta|", fontsize=9)
    for axis in (k_axis, delta_axis):
        axis.set_xlabel("Frequency (GHz)", fontsize=9)
    s21_axis.legend(fontsize=6.5, loc="lower right")

    figure.suptitle("S-parameters and stability in both ranges, 2.40 to 2.48 GHz shaded", fontsize=10)
    runs = ", ".join(describe(corner, data[corner]["conditions"]) for corner in corners)
    figure.text(0.01, 0.015, f"Small-signal bench sp at {runs}.\n{source}. Run {run}.", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.07, 1, 0.95))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)

    for corner in corners:
        ranges = data[corner]["ranges"]
        print(f"{corner}: gain {ranges['high']['gain_band']:.2f} dB (high range, least in band), "
              f"low-range S21 {ranges['low']['gain_band']:.2f} dB, "
              f"S11 {ranges['high']['s11_band']:.2f} dB high and {ranges['low']['s11_band']:.2f} dB low (worst in band)")
        for name, values in ranges.items():
            print(f"{corner}: {name} range, least K {np.nanmin(values['rollett']):.3f}, "
                  f"greatest |delta| {values['delta'].max():.4f} over 0.1 to 10 GHz")


def main():
    parser = argparse.ArgumentParser(description="S21, S11, Rollett K and |delta| in both ranges")
    parser.add_argument("run", help="the --out folder of signoff sim ... sp")
    parser.add_argument("--corners", default="tt,ff_cold")
    parser.add_argument("--out", default="doc/plot_sparameters.png")
    options = parser.parse_args()
    try:
        plot(options.run, options.corners.split(","), options.out)
    except (PlotError, MeasurementError) as error:
        sys.exit(f"sparameters: {error}")


if __name__ == "__main__":
    main()
