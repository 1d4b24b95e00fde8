import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

LIMITS = ROOT / "signoff/tropa.limits.toml"

# 800 x 500 px for the datasheet
SIZE = (8.0, 5.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_hot": "tab:orange", "ff_cold": "tab:green"}


class PlotError(Exception):
    """Input that cannot give a plot."""


def write_table(path, table):
    """One CSV table, written and printed."""
    Path(path).write_text(table + "\n")
    print(table)


def refusals(refused):
    """Print each refused part of a table, and the exit status: 1 if any."""
    for line in refused:
        print(f"refused: {line}", file=sys.stderr)
    return 1 if refused else 0


def table_main(main, name, errors):
    """Run a table's main, turning a refusal into a message and exit status 1."""
    try:
        sys.exit(main())
    except errors as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        sys.exit(1)


def limit(row, side):
    """The min or max of a row of the locked limits."""
    try:
        rows = tomllib.loads(LIMITS.read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PlotError(f"{LIMITS}: no rows to read ({error})") from None
    for entry in rows:
        if entry.get("name") == row:
            if side not in entry:
                raise PlotError(f"{LIMITS}: row {row} has no {side}")
            return float(entry[side])
    raise PlotError(f"{LIMITS}: no row {row}")


def run_folder(out, bench, corner):
    """A bench's run folder for one corner under a signoff sim --out folder."""
    # a row's conditions join the corner in the folder's name (tt_vdd_pa_3.6)
    spec = Path(out) / "spec" / bench
    if not spec.is_dir():
        raise PlotError(f"{spec}: no such folder, run signoff sim with --out {out} first")
    found = [folder for folder in spec.iterdir()
             if folder.is_dir() and (folder.name == corner or folder.name.startswith(f"{corner}_vdd_pa"))]
    if len(found) != 1:
        raise PlotError(f"{spec}: {len(found)} run folders for corner {corner}, one is needed")
    return found[0]


def core_view(folder):
    """'extracted' or 'schematic', from the cells that signoff gave the run."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the core's view is unknown")
    views = set()
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\* tropa_core(, extracted by Magic)?", line.strip())
        if match:
            views.add("extracted" if match[1] else "schematic")
    if len(views) != 1:
        raise PlotError(f"{path}: tropa_core is listed {len(views)} ways, one is needed")
    return views.pop()


def source_line(folders):
    """How the runs simulated the amplifier, the same for every folder or an error."""
    views = {core_view(folder) for folder in folders}
    if len(views) != 1:
        raise PlotError(f"the runs mix views of tropa_core ({', '.join(sorted(views))})")
    if views == {"extracted"}:
        return "tropa_core extracted (Magic), other blocks schematic"
    return "all blocks schematic"


def conditions(deck):
    """Process, supplies and temperature of a run, as ngspice sees them (the last .param wins)."""
    path = Path(deck)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    values = {}
    match = re.match(r"\* run at (\w+),", lines[0]) if lines else None
    if match:
        values["process"] = match[1]
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".temp" and len(words) == 2:
            values["temp"] = words[1]
        elif words and words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if name in ("vdd", "vdd_pa"):
                    values[name] = value
    for name in ("temp", "vdd", "vdd_pa"):
        if name not in values:
            raise PlotError(f"{path}: no {name}")
        try:
            float(values[name])
        except ValueError:
            raise PlotError(f"{path}: {name} is '{values[name]}', not a number") from None
    return values


def describe(corner, values):
    if "process" not in values:
        raise PlotError(f"corner {corner}: the run's deck does not name its process")
    return f"{corner} ({values['process']}, {values['vdd']} V and {values['vdd_pa']} V, {values['temp']} C)"
