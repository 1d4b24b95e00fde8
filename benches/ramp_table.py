import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc/plots"))

from measure.errors import MeasurementError  # noqa: E402
from measure.model import read_printed  # noqa: E402
from measure.ramp_codes import parse_codes  # noqa: E402
from runs import PlotError, run_folder  # noqa: E402


def corner_outputs(sweep, corner, codes):
    """The P1dB drive and the output at each code that the model bench printed for one corner."""
    log = run_folder(sweep, "model", corner) / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file")
    names = ["drive_p1db_dbm"] + [f"ramp_code_{code}_dbm" for code in codes]
    printed = read_printed(log.read_text(), names)
    return printed["drive_p1db_dbm"], {code: printed[f"ramp_code_{code}_dbm"] for code in codes}


def main():
    parser = argparse.ArgumentParser(description="One table of the whole amplifier's output at each ramp code and corner")
    parser.add_argument("sweep", help="the --out folder of the signoff sim run of the model bench")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--codes", default="all", help="ramp codes, with commas between them, or all")
    parser.add_argument("--out", required=True, help="CSV file to write")
    options = parser.parse_args()
    codes = parse_codes(options.codes)
    corners = options.corners.split(",")

    # a corner whose log lacks a figure keeps empty cells, and the table then fails
    drives, outputs, refused = {}, {}, []
    for corner in corners:
        try:
            drives[corner], outputs[corner] = corner_outputs(options.sweep, corner, codes)
        except (MeasurementError, PlotError) as problem:
            refused.append(f"{corner}: {problem}")

    def cell(corner, value):
        return "" if corner not in outputs else f"{value(corner):.3f}"

    lines = [",".join(["code"] + [f"{corner}_dbm" for corner in corners])]
    lines.append(",".join(["drive"] + [cell(corner, lambda name: drives[name]) for corner in corners]))
    for code in codes:
        lines.append(",".join([str(code)] + [cell(corner, lambda name: outputs[name][code]) for corner in corners]))
    table = "\n".join(lines)
    Path(options.out).write_text(table + "\n")
    print(table)
    for line in refused:
        print(f"refused: {line}", file=sys.stderr)
    return 1 if refused else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as problem:
        print(f"ramp_table: {problem}", file=sys.stderr)
        sys.exit(1)
