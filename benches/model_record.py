import argparse
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model as bench  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.model import read_printed  # noqa: E402

STATES = ("high", "low")
FIELDS = ("state", "drive_dbm", "pout_dbm", "gain_db", "phase_deg", "i_vdd_ma", "i_vdd_pa_ma")


def fitted(folder):
    """The parameters that the model bench fitted at one corner, by their model names, and the corner's supplies."""
    log = folder / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file; did the model bench run?")
    names = [name for name in bench.model_parameters()]
    printed = read_printed(log.read_text(), [name.lower() for name in names] + ["vdd_v", "vdd_pa_v"])
    return {name: printed[name.lower()] for name in names}, printed["vdd_v"], printed["vdd_pa_v"]


def record(folder, parameters, vdd, vdd_pa):
    options = ["-Pmodel_tb.RECORD=1", f"-Pmodel_tb.VDD={vdd:.6g}", f"-Pmodel_tb.VDD_PA={vdd_pa:.6g}"]
    bench.compile_and_run(folder, "model_record", options, parameters)
    rows = []
    for line in (folder / "model_record.log").read_text().split("\n"):
        if not line.startswith("record "):
            continue
        fields = line.split()
        if len(fields) != 7:
            raise MeasurementError(f"{folder / 'model_record.log'}: cannot read '{line}'")
        state, values = fields[1], [float(field) for field in fields[2:]]
        drive, pout, phase, i_vdd, i_vdd_pa = values
        rows.append((state, drive, pout, pout - drive, phase, i_vdd * 1e3, i_vdd_pa * 1e3))
    if not any(row[0] == "high" for row in rows) or not any(row[0] == "low" for row in rows):
        raise MeasurementError(f"{folder / 'model_record.log'}: no record of both ranges")
    return rows


def plot(records, picture, commit):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8.0, 5.6), dpi=100)
    styles = {"tt": "-", "ss_hot": "--"}
    colours = {"high": "tab:blue", "low": "tab:orange"}
    for corner, rows in records.items():
        for state in STATES:
            chosen = [row for row in rows if row[0] == state]
            drive = [row[1] for row in chosen]
            label = f"{state}, {corner}"
            style = dict(linestyle=styles.get(corner, ":"), color=colours[state], linewidth=1.2)
            axes[0, 0].plot(drive, [row[2] for row in chosen], label=label, **style)
            axes[0, 1].plot(drive, [row[3] for row in chosen], **style)
            axes[1, 0].plot(drive, [row[4] for row in chosen], **style)
            axes[1, 1].plot(drive, [row[6] for row in chosen], **style)
    titles = (("output power (dBm)", "gain (dB)"), ("AM-PM (deg)", "vdd_pa current (mA)"))
    for row in range(2):
        for column in range(2):
            axes[row, column].set_ylabel(titles[row][column], fontsize=8)
            axes[row, column].grid(True, linewidth=0.4)
            axes[row, column].tick_params(labelsize=7)
    for column in range(2):
        axes[1, column].set_xlabel("drive, available power (dBm)", fontsize=8)
    axes[0, 0].legend(fontsize=7)
    figure.suptitle(f"TROPA real-number model, parameters fitted by the model bench at each corner (make model-record, {commit})", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


def main():
    parser = argparse.ArgumentParser(description="long record of the model at the corners that the model bench fits")
    parser.add_argument("--out", default="build/model/record")
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--picture", default="doc/plot_model.png")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    corners = arguments.corners.split(",")
    command = ["signoff", "sim", "signoff/tropa.toml", "model", "--corner", arguments.corners, "-j", str(len(corners)), "--out", str(out / "sim")]
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode:
        raise MeasurementError(f"{' '.join(command)} exited with {done.returncode}")

    records = {}
    for corner in corners:
        folder = out / "sim/spec/model" / corner
        parameters, vdd, vdd_pa = fitted(folder)
        records[corner] = record(folder, parameters, vdd, vdd_pa)
        with (out / f"{corner}.csv").open("w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(FIELDS)
            writer.writerows(records[corner])
        print(f"{corner}: {len(records[corner])} model points in {out / f'{corner}.csv'}")

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip() or "no commit"
    plot(records, ROOT / arguments.picture, commit)
    print(f"wrote {arguments.picture}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"model-record: {problem}", file=sys.stderr)
        sys.exit(1)
