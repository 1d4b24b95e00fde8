import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from runs import COLOURS, DPI, ROOT, SIZE, PlotError, conditions, limit, run_folder, source_line  # noqa: E402

COLUMNS = ["cg", "corner", "p1db_dbm", "pae_pct", "lv_peak_v", "hv_peak_v",
           "high_coupling_a", "high_coupling_b", "low_coupling_a", "low_coupling_b"]
MARKERS = {"tt": "o", "ss_hot": "s", "ss_cold": "v", "ff_hot": "^", "ff_cold": "D"}
REFUSED = "refused"


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file, run make cgsweep first (about 25 minutes, outside CI)")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != COLUMNS:
            raise PlotError(f"{path}: header is {header}, expected {','.join(COLUMNS)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise PlotError(f"{path}:{number}: {len(fields)} fields, header has {len(COLUMNS)}")
            row = dict(zip(COLUMNS, fields))
            match = re.fullmatch(r"([0-9.]+)pF", row["cg"])
            if not match:
                raise PlotError(f"{path}:{number}: Cg '{row['cg']}' is not a value in pF")
            row["cg_pf"] = float(match[1])
            for name in COLUMNS[2:]:
                if row[name] == REFUSED:
                    row[name] = None
                    continue
                try:
                    row[name] = float(row[name])
                except ValueError:
                    raise PlotError(f"{path}:{number}: {name} is '{row[name]}', neither a number nor '{REFUSED}'") from None
                if not math.isfinite(row[name]):
                    raise PlotError(f"{path}:{number}: {name} is {row[name]}")
            rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def capacitor(path):
    """Side lengths of the cascode-gate capacitor in a tropa_cell netlist."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = re.findall(r"^XC1 vss cg_cap sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)", path.read_text(), flags=re.M)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} cascode-gate capacitors (XC1), one is needed")
    return found[0]


def chosen_point(folder, names):
    """The sweep point whose capacitor is the design's own."""
    design = capacitor(ROOT / "build/xschem/tropa_cell.spice")
    matches = [name for name in names if capacitor(folder / name / "tropa_cell.spice") == design]
    if len(matches) != 1:
        raise PlotError(f"the design's Cg (W={design[0]} L={design[1]}) matches {len(matches)} points of the sweep")
    return matches[0]


def plot(table, out):
    rows = read_sweep(table)
    folder = Path(table).parent
    names = list(dict.fromkeys(row["cg"] for row in rows))
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    chosen = chosen_point(folder, names)
    chosen_pf = next(row["cg_pf"] for row in rows if row["cg"] == chosen)

    # where the figures come from
    pcomp_runs = [run_folder(folder / name / "sim", "pcomp", corner) for name in names for corner in corners]
    source = source_line(pcomp_runs)
    stress_supply = {conditions(run_folder(folder / name / "sim", "stress", corner) / "header.spice")["vdd_pa"]
                     for name in names for corner in corners}
    if len(stress_supply) != 1:
        raise PlotError(f"{folder}: stress runs at several vdd_pa ({', '.join(sorted(stress_supply))})")
    stress_supply = stress_supply.pop()

    panels = (
        ("lv_peak_v", "Thin-oxide peak (V)", limit("stress_thin_oxide", "max"), "nfet_01v8"),
        ("hv_peak_v", "Thick-oxide peak (V)", limit("stress_thick_oxide", "max"), "nfet_g5v0d10v5"),
        ("p1db_dbm", "P1dB (dBm)", limit("p1db_high", "min"), "P1dB"),
        ("pae_pct", "PAE at P1dB (%)", limit("pae_at_p1db", "min"), "PAE"),
    )
    for name, label, _, _ in panels:
        if all(row[name] is None for row in rows):
            raise PlotError(f"{table}: every {name} was refused, so there is nothing to plot")
    refused = [f"{row['cg']} at {row['corner']}" for row in rows if any(row[name] is None for name in COLUMNS[2:])]

    figure, axes = plt.subplots(2, 2, figsize=SIZE, dpi=DPI, sharex=True)
    for axis, (name, label, bound, device) in zip(axes.flat, panels):
        for corner in corners:
            points = [(row["cg_pf"], row[name]) for row in rows if row["corner"] == corner and row[name] is not None]
            if points:
                axis.plot(*zip(*points), "-", marker=MARKERS.get(corner, "o"), markersize=4, linewidth=1,
                          color=COLOURS.get(corner, "black"), label=corner)
        axis.axhline(bound, color="grey", linestyle=":", linewidth=1)
        unit = label.split("(")[-1].rstrip(")")
        axis.annotate(f"{device} limit {bound:g} {unit}", (0.98, bound), xycoords=("axes fraction", "data"),
                      xytext=(0, 3), textcoords="offset points", ha="right", fontsize=7, color="grey")
        axis.axvline(chosen_pf, color="black", linestyle="--", linewidth=0.8)
        axis.set_ylabel(label, fontsize=9)
        axis.set_xscale("log")
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=8)

    # keep the limits in view
    for axis, (_, _, bound, _) in zip(axes.flat, panels):
        low, high = axis.get_ylim()
        span = max(high, bound) - min(low, bound)
        axis.set_ylim(min(low, bound) - 0.08 * span, max(high, bound) + 0.12 * span)

    ticks = sorted({row["cg_pf"] for row in rows})
    for axis in axes[1]:
        axis.set_xlabel("Cg (pF)", fontsize=9)
        axis.set_xticks(ticks)
        axis.set_xticklabels([f"{tick:g}" for tick in ticks])
        axis.minorticks_off()
    axes[0][0].text(chosen_pf * 1.05, 0.7, f"chosen {chosen_pf:g} pF", transform=axes[0][0].get_xaxis_transform(),
                    fontsize=7)
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, loc="upper center", ncol=len(labels), bbox_to_anchor=(0.5, 0.95), frameon=False)

    figure.suptitle("Cascode-gate capacitor Cg against stress peaks, P1dB and PAE", fontsize=10)
    note = (f"make cgsweep, table {table}. {source}. P1dB and PAE from pcomp at each corner's own supplies, "
            f"stress peaks from the stress command at vdd_pa = {stress_supply} V and 3 dB beyond the P1dB drive.")
    if refused:
        note += f"\nRefused by the measurement, so not drawn: {', '.join(refused)} (each point's sim.log gives the reason)."
    figure.text(0.01, 0.015, note, fontsize=6.5, color="dimgrey", wrap=True)
    figure.tight_layout(rect=(0, 0.08, 1, 0.93))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)

    for row in rows:
        if row["cg"] == chosen:
            print(f"{chosen} at {row['corner']}: P1dB {row['p1db_dbm']} dBm, PAE {row['pae_pct']} %, "
                  f"thin-oxide peak {row['lv_peak_v']} V, thick-oxide peak {row['hv_peak_v']} V")
    for point in refused:
        print(f"refused: {point}")


def main():
    parser = argparse.ArgumentParser(description="Cg sweep against stress peaks, P1dB and PAE")
    parser.add_argument("table", nargs="?", default="build/cgsweep/cgsweep.csv", help="cgsweep.csv of make cgsweep")
    parser.add_argument("--out", default="doc/plot_cgsweep.png")
    options = parser.parse_args()
    try:
        plot(options.table, options.out)
    except PlotError as error:
        sys.exit(f"cgsweep: {error}")


if __name__ == "__main__":
    main()
