import math
import os
import sys
from pathlib import Path

from .errors import MeasurementError


def run_dir_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError(f"SIGNOFF_DIR is not set and no path was given for {name}")
    return Path(folder) / name


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(program, measure, argv):
    """Call measure(argv) and turn a refusal into a message and exit status 1."""
    try:
        figures = measure(argv)
        print_figures(figures)
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    return 0
