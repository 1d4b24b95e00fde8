import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc/plots"))

from measure.errors import MeasurementError  # noqa: E402
from measure.model import read_printed  # noqa: E402
from runs import PlotError, refusals, run_folder, table_main, write_table  # noqa: E402

CODES = tuple(range(15))


def corner_peaks(sweeps, corner):
    """Thin- and thick-oxide peaks at each ramp code, 15 from the high-range run, that the stress command printed
    for one corner, from the one sweep folder that holds its run."""
    folders = []
    for sweep in sweeps:
        try:
            folders.append(run_folder(sweep, "stress", corner))
        except PlotError:
            continue
    if len(folders) != 1:
        raise MeasurementError(f"{len(folders)} of the sweep folders hold a stress run at {corner}, one is needed")
    log = folders[0] / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file")
    names = {code: (f"code{code}_lv_peak_v", f"code{code}_hv_peak_v") for code in CODES}
    names[15] = ("high_lv_peak_v", "high_hv_peak_v")
    printed = read_printed(log.read_text(), [name for pair in names.values() for name in pair])
    return {code: (printed[thin], printed[thick]) for code, (thin, thick) in names.items()}


def main():
    parser = argparse.ArgumentParser(description="One table of the stress command's peaks at each ramp code and corner")
    parser.add_argument("sweeps", nargs="+", help="--out folders of signoff sim runs of the stress command")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--out", required=True, help="CSV file to write")
    options = parser.parse_args()
    corners = options.corners.split(",")

    # a corner whose log lacks a code keeps empty cells, and the table then fails
    peaks, refused = {}, []
    for corner in corners:
        try:
            peaks[corner] = corner_peaks(options.sweeps, corner)
        except MeasurementError as problem:
            refused.append(f"{corner}: {problem}")

    def cells(corner, code):
        if corner not in peaks:
            return ["", ""]
        return [f"{volts:.3f}" for volts in peaks[corner][code]]

    lines = [",".join(["code"] + [f"{corner}_{oxide}_v" for corner in corners for oxide in ("thin", "thick")])]
    for code in CODES + (15,):
        lines.append(",".join([str(code)] + [cell for corner in corners for cell in cells(corner, code)]))
    table = "\n".join(lines)
    write_table(options.out, table)
    return refusals(refused)


if __name__ == "__main__":
    table_main(main, "stress_table", MeasurementError)
