import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc/plots"))

from measure.errors import MeasurementError  # noqa: E402
from measure.vswr import parse_phases, read_runs  # noqa: E402
from runs import PlotError, refusals, run_folder, table_main, write_table  # noqa: E402

COLUMNS = ("corner", "range", "phase_deg", "drive_dbm", "pout_dbm", "lv_peak_v", "lv_device", "hv_peak_v", "hv_device", "status")


def main():
    parser = argparse.ArgumentParser(description="One table of the peaks and powers of a vswr sweep, a row for each corner, range and phase")
    parser.add_argument("sweeps", nargs="+", help="the --out folders of the signoff sim runs, one for each group of phases or ranges")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--phases", required=True, help="phases in degrees, with commas between them")
    parser.add_argument("--out", required=True, help="CSV file to write")
    options = parser.parse_args()
    phases = parse_phases(options.phases)

    # each run is taken from the folder whose log measured it; a run or a corner that no log measured keeps a row
    # that says so, and the table then fails
    rows, refused = [], []
    for corner in options.corners.split(","):
        measured, problems = {}, []
        for sweep in options.sweeps:
            try:
                log = run_folder(sweep, "vswr", corner) / "command.log"
                if not log.is_file():
                    raise MeasurementError(f"{log}: no such file")
                text = log.read_text()
                found, _ = read_runs(text, phases)
            except (MeasurementError, PlotError) as problem:
                problems.append(f"{sweep}: {problem}")
                continue
            for row in found:
                if (row["range"], row["phase_deg"]) in measured:
                    raise MeasurementError(f"{corner}: {row['range']} range at {row['phase_deg']} degrees is measured in two folders")
                measured[row["range"], row["phase_deg"]] = row
            # the bench's own refusals, where it refused a run or stopped
            problems += [f"{sweep}: {line}" for line in text.split("\n") if line.startswith("vswr: ") or " refused: " in line]
        for label in ("high", "low"):
            for phase in phases:
                row = measured.get((label, phase))
                rows.append({"corner": corner, **row, "status": "measured"} if row else
                            {"corner": corner, "range": label, "phase_deg": phase, "status": "refused"})
                if not row:
                    refused.append(f"{corner}, {label} range at {phase} degrees: measured in no folder")
        refused += [f"{corner}, {line}" for line in problems if not measured]

    table = "\n".join([",".join(COLUMNS)] + [",".join(str(row.get(column, "")) for column in COLUMNS) for row in rows])
    write_table(options.out, table)
    return refusals(refused)


if __name__ == "__main__":
    table_main(main, "vswr_table", MeasurementError)
