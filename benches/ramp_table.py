import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc/plots"))

import model as bench  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.model import read_printed  # noqa: E402
from measure.ramp_codes import ALL_CODES, TOP_CODE, parse_codes  # noqa: E402
from runs import PlotError, refusals, run_folder, table_main, write_table  # noqa: E402


def corner_log(sweep, corner):
    log = run_folder(sweep, "model", corner) / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file")
    return log.read_text()


def corner_outputs(sweep, corner, codes):
    """The P1dB drive and the output at each code that the model bench printed for one corner."""
    names = ["drive_p1db_dbm"] + [f"ramp_code_{code}_dbm" for code in codes]
    printed = read_printed(corner_log(sweep, corner), names)
    return printed["drive_p1db_dbm"], {code: printed[f"ramp_code_{code}_dbm"] for code in codes}


def model_errors(printed, fitted):
    """Model less transistors at every code, dB, for a model fitted at some of the codes of a run that fitted them all.

    The model runs linearly in dB between the fitted codes, with code 15 on its full-code law.
    """
    offsets = {code: printed[f"ramp_db_{code}"] for code in fitted if code != TOP_CODE}
    offsets[TOP_CODE] = 0.0
    errors = {}
    for code in ALL_CODES:
        lower = max(known for known in offsets if known <= code)
        upper = min(known for known in offsets if known >= code)
        offset = offsets[lower] if lower == upper else offsets[lower] + (offsets[upper] - offsets[lower]) * (code - lower) / (upper - lower)
        errors[code] = printed["pout_model_dbm"] + offset - printed[f"ramp_code_{code}_dbm"]
    return errors


def corner_model(sweep, corner):
    """The model's error at every code when fitted at the codes that the model bench runs at one corner in CI."""
    names = ["pout_model_dbm"] + [f"ramp_code_{code}_dbm" for code in ALL_CODES] + [f"ramp_db_{code}" for code in ALL_CODES[:-1]]
    printed = read_printed(corner_log(sweep, corner), names)
    fitted = bench.ramp_codes({"SIGNOFF_CORNER": corner})[1]
    return fitted, model_errors(printed, fitted)


def main():
    parser = argparse.ArgumentParser(description="One table of the whole amplifier's output at each ramp code and corner")
    parser.add_argument("sweep", help="the --out folder of the signoff sim run of the model bench")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--codes", default="all", help="ramp codes, with commas between them, or all")
    parser.add_argument("--out", required=True, help="CSV file to write")
    parser.add_argument("--model-out", help="CSV file of the model's error at every code, fitted at the codes that CI runs (needs --codes all)")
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
    write_table(options.out, table)

    if options.model_out:
        if codes != ALL_CODES:
            raise MeasurementError("the model's error at every code needs a run of every code")
        errors = {}
        for corner in corners:
            try:
                fitted, errors[corner] = corner_model(options.sweep, corner)
            except (MeasurementError, PlotError) as problem:
                refused.append(f"{corner}: {problem}")
                continue
            between = [code for code in ALL_CODES if code not in fitted]
            worst = max(between, key=lambda code: abs(errors[corner][code]))
            print(f"{corner}: fitted at codes {', '.join(map(str, fitted))}, the model's largest error between them is "
                  f"{errors[corner][worst]:+.3f} dB at code {worst}")
        lines = [",".join(["code"] + [f"{corner}_db" for corner in corners])]
        for code in ALL_CODES:
            lines.append(",".join([str(code)] + ["" if corner not in errors else f"{errors[corner][code]:+.3f}" for corner in corners]))
        Path(options.model_out).write_text("\n".join(lines) + "\n")

    return refusals(refused)


if __name__ == "__main__":
    table_main(main, "ramp_table", MeasurementError)
