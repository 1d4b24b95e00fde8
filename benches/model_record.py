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
    """The parameters that the model bench fitted at one corner, by their model names, the corner's supplies and its P1dB drive."""
    log = folder / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file; did the model bench run?")
    names = [name for name in bench.model_parameters()]
    printed = read_printed(log.read_text(), [name.lower() for name in names] + ["vdd_v", "vdd_pa_v", "drive_p1db_dbm"])
    parameters = {name: printed[name.lower()] for name in names}
    parameters.update(bench.read_ramp_parameters(printed))
    return parameters, printed["vdd_v"], printed["vdd_pa_v"], printed["drive_p1db_dbm"]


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


def envelope(folder, parameters, vdd, vdd_pa, drive):
    """The model's output over the ramp up and down at one drive: time from the edge that takes en in, ns, output, code."""
    options = ["-Pmodel_tb.ENVELOPE=1", f"-Pmodel_tb.DRIVE_DBM={drive:.9g}", f"-Pmodel_tb.VDD={vdd:.6g}", f"-Pmodel_tb.VDD_PA={vdd_pa:.6g}"]
    bench.compile_and_run(folder, "model_envelope", options, parameters)
    rows = []
    for line in (folder / "model_envelope.log").read_text().split("\n"):
        if not line.startswith("envelope "):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise MeasurementError(f"{folder / 'model_envelope.log'}: cannot read '{line}'")
        rows.append((float(fields[1]), float(fields[2]), int(fields[3]), int(fields[4])))
    if not any(row[2] == 15 for row in rows) or rows[-1][3] != 0:
        raise MeasurementError(f"{folder / 'model_envelope.log'}: the envelope does not reach code 15 and the release")
    return rows


def plot_ramp(rows, corner, drive, picture, commit):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (power, code) = plt.subplots(2, 1, figsize=(8.0, 4.8), dpi=100, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    time = [row[0] / 1e3 for row in rows]
    power.step(time, [row[1] for row in rows], where="post", color="tab:blue", linewidth=1.2, label=f"model's output, {corner}, drive {drive:.2f} dBm")
    code.step(time, [row[2] for row in rows], where="post", color="tab:gray", linewidth=1.0, label="code")
    code.step(time, [15 * row[3] for row in rows], where="post", color="tab:orange", linewidth=0.8, linestyle="--", label="bias_en (15 when high)")
    power.set_ylabel("output power (dBm)", fontsize=8)
    code.set_ylabel("code", fontsize=8)
    code.set_xlabel("time from the clock edge that samples en high (us)", fontsize=8)
    for axes in (power, code):
        axes.grid(True, linewidth=0.4)
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=7, loc="upper right")
    figure.suptitle(f"The TROPA real-number model's ramp envelope up and down at {corner}, high range\n"
                    f"parameters fitted by the model bench (make model-record, {commit})", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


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
    parser.add_argument("--ramp-corner", default="tt")
    parser.add_argument("--ramp-picture", default="doc/plot_ramp.png")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    corners = arguments.corners.split(",")
    command = ["signoff", "sim", "signoff/tropa.toml", "model", "--corner", arguments.corners, "-j", str(len(corners)), "--out", str(out / "sim")]
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode:
        raise MeasurementError(f"{' '.join(command)} exited with {done.returncode}")

    if arguments.ramp_corner not in corners:
        raise MeasurementError(f"the ramp corner {arguments.ramp_corner} is not among the corners {arguments.corners}")
    records = {}
    for corner in corners:
        folder = out / "sim/spec/model" / corner
        parameters, vdd, vdd_pa, drive = fitted(folder)
        records[corner] = record(folder, parameters, vdd, vdd_pa)
        if corner == arguments.ramp_corner:
            ramp = envelope(folder, parameters, vdd, vdd_pa, drive)
            ramp_drive = drive
            with (out / f"{corner}_ramp.csv").open("w", newline="") as stream:
                writer = csv.writer(stream)
                writer.writerow(("time_ns", "pout_dbm", "code", "bias_en"))
                writer.writerows(ramp)
        with (out / f"{corner}.csv").open("w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(FIELDS)
            writer.writerows(records[corner])
        print(f"{corner}: {len(records[corner])} model points in {out / f'{corner}.csv'}")

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip() or "no commit"
    plot(records, ROOT / arguments.picture, commit)
    print(f"wrote {arguments.picture}")
    plot_ramp(ramp, arguments.ramp_corner, ramp_drive, ROOT / arguments.ramp_picture, commit)
    print(f"wrote {arguments.ramp_picture}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"model-record: {problem}", file=sys.stderr)
        sys.exit(1)
