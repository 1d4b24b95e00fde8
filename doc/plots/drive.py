import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from runs import COLOURS, DPI, SIZE, PlotError, conditions, describe, limit, run_folder, source_line  # noqa: E402

from measure.errors import MeasurementError  # noqa: E402
from measure.staircase import COLUMNS, at_drive, compression_point, measure_steps  # noqa: E402
from measure.waveform import read_table  # noqa: E402

def read_corner(run, corner):
    pcomp = run_folder(run, "pcomp", corner)
    low = run_folder(run, "low", corner)
    high = measure_steps(read_table(pcomp / "pcomp.dat", COLUMNS))
    low_high = measure_steps(read_table(low / "low_high.dat", COLUMNS))
    low_low = measure_steps(read_table(low / "low_low.dat", COLUMNS))

    # P1dB and PAE as the pcomp row reads them, the drop as the low row reads it
    drive = compression_point(high, pcomp / "pcomp.dat")
    low_drive = compression_point(low_low, low / "low_low.dat")
    drop_drive = compression_point(low_high, low / "low_high.dat")
    figures = {
        "drive": drive,
        "p1db": at_drive(high, high.pout_dbm, drive),
        "pae": at_drive(high, high.pae_pct, drive),
        "gain_ss": float(high.gain_db[0]),
        "low_drive": low_drive,
        "low_p1db": at_drive(low_low, low_low.pout_dbm, low_drive),
        "low_pae_p1db": at_drive(low_low, low_low.pae_pct, low_drive),
        "low_gain_ss": float(low_low.gain_db[0]),
        "drop_drive": drop_drive,
        "low_pout": at_drive(low_low, low_low.pout_dbm, drop_drive),
        "low_gain": at_drive(low_low, low_low.gain_db, drop_drive),
        "low_pae": at_drive(low_low, low_low.pae_pct, drop_drive),
    }
    figures["drop"] = at_drive(low_high, low_high.pout_dbm, drop_drive) - figures["low_pout"]
    return {"high": high, "low": low_low, "figures": figures, "folders": [pcomp, low],
            "conditions": conditions(pcomp / "run.sp")}


def plot(run, corners, out):
    data = {corner: read_corner(run, corner) for corner in corners}
    source = source_line([folder for corner in corners for folder in data[corner]["folders"]])
    p1db_limit = limit("p1db_high", "min")
    pae_limit = limit("pae_at_p1db", "min")

    figure, grid = plt.subplots(2, 2, figsize=SIZE, dpi=DPI)
    (power_axis, gain_axis), (pae_axis, key_axis) = grid
    axes = (power_axis, gain_axis, pae_axis)

    # curves, high range solid and low range dashed
    rows, drops = [], []
    for corner in corners:
        high, low, figures = data[corner]["high"], data[corner]["low"], data[corner]["figures"]
        colour = COLOURS.get(corner, "black")
        for steps, style, marker, name in ((high, "-", "o", "high"), (low, "--", "s", "low")):
            label = f"{corner}, {name}"
            power_axis.plot(steps.drive_dbm, steps.pout_dbm, style, marker=marker, markersize=3, color=colour, label=label)
            gain_axis.plot(steps.drive_dbm, steps.gain_db, style, marker=marker, markersize=3, color=colour)
            pae_axis.plot(steps.drive_dbm, steps.pae_pct, style, marker=marker, markersize=3, color=colour)

        # P1dB of each range
        for drive, pout, gain, pae, face in ((figures["drive"], figures["p1db"], figures["gain_ss"], figures["pae"], colour),
                                             (figures["low_drive"], figures["low_p1db"], figures["low_gain_ss"],
                                              figures["low_pae_p1db"], "white")):
            star = {"marker": "*", "markersize": 11, "color": colour, "markerfacecolor": face,
                    "markeredgecolor": "black", "linestyle": "none", "zorder": 5}
            power_axis.plot(drive, pout, **star)
            gain_axis.plot(drive, gain - 1.0, **star)
            pae_axis.plot(drive, pae, **star)
        drops.append(f"{corner:<13}{figures['drop']:5.1f} dB at {figures['drop_drive']:.1f} dBm drive")
        rows.append(f"{corner + ', high':<13}{figures['p1db']:5.1f} dBm {figures['pae']:5.1f} %")
        rows.append(f"{corner + ', low':<13}{figures['low_p1db']:5.1f} dBm {figures['low_pae_p1db']:5.1f} %")

    key_axis.axis("off")
    drop_low, drop_high = limit("low_range_drop", "min"), limit("low_range_drop", "max")
    key = [f"{'At P1dB':<13}{'P1dB':>9} {'PAE':>7}", *rows, "",
           "Low-range drop at the high-range", f"P1dB drive (limit {drop_low:g} to {drop_high:g} dB)", *drops]
    key_axis.text(0.05, 0.62, "\n".join(key), transform=key_axis.transAxes, fontsize=7.5, family="monospace",
                  verticalalignment="top")

    # limits of the specification
    power_axis.axhline(p1db_limit, color="grey", linestyle=":", linewidth=1)
    power_axis.text(-25, p1db_limit + 0.4, f"P1dB limit {p1db_limit:g} dBm", fontsize=7, color="grey")
    pae_axis.axhline(pae_limit, color="grey", linestyle=":", linewidth=1)
    pae_axis.text(-25, pae_limit + 0.8, f"PAE limit {pae_limit:g} %", fontsize=7, color="grey")

    power_axis.set_ylabel("Output power (dBm)")
    gain_axis.set_ylabel("Gain (dB)")
    pae_axis.set_ylabel("PAE (%)")
    for axis in axes:
        axis.set_xticks(range(-25, -4, 5))
        axis.set_xlabel("Available drive (dBm)")
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
        axis.xaxis.label.set_size(9)
        axis.yaxis.label.set_size(9)
    handles, labels = power_axis.get_legend_handles_labels()
    key_axis.legend(handles, labels, fontsize=8, loc="upper left", bbox_to_anchor=(0.03, 1.0), ncol=2, frameon=False)

    figure.suptitle("Output power, gain and PAE against drive at 2.45 GHz, 1 dB compression starred (open in the low range)", fontsize=10)
    runs = ", ".join(describe(corner, data[corner]["conditions"]) for corner in corners)
    figure.text(0.01, 0.015, f"Transient benches pcomp (high range) and low (low range) at {runs}.\n"
                f"{source}. Run {run}.", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.07, 1, 0.95))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)

    for corner in corners:
        figures = data[corner]["figures"]
        print(f"{corner}: high range P1dB {figures['p1db']:.2f} dBm at {figures['drive']:.2f} dBm drive, "
              f"PAE {figures['pae']:.1f} %, small-signal gain {figures['gain_ss']:.2f} dB")
        print(f"{corner}: low range P1dB {figures['low_p1db']:.2f} dBm at {figures['low_drive']:.2f} dBm drive, "
              f"PAE {figures['low_pae_p1db']:.1f} %, small-signal gain {figures['low_gain_ss']:.2f} dB")
        print(f"{corner}: low range {figures['low_pout']:.2f} dBm at the high range's P1dB drive of "
              f"{figures['drop_drive']:.2f} dBm ({figures['drop']:.2f} dB lower), gain {figures['low_gain']:.2f} dB, "
              f"PAE {figures['low_pae']:.1f} %")


def main():
    parser = argparse.ArgumentParser(description="output power, gain and PAE against drive, both ranges")
    parser.add_argument("run", help="the --out folder of signoff sim ... pcomp low")
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--out", default="doc/plot_drive.png")
    options = parser.parse_args()
    try:
        plot(options.run, options.corners.split(","), options.out)
    except (PlotError, MeasurementError) as error:
        sys.exit(f"drive: {error}")


if __name__ == "__main__":
    main()
