import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Cg side in um for each point; the last stands for a nearly AC-grounded cascode gate, at the
# largest Cg that the core's floorplan takes (24 um: at 30 um the cells' tracks short)
POINTS = {"0.1pF": 7, "0.15pF": 8.5, "0.2pF": 10, "0.42pF": 14, "1.2pF": 24}
CORNERS = "tt,ss_hot,ff_cold"
FIGURES = {
    "pcomp": ("p1db_dbm", "pae_pct"),
    "stress": ("lv_peak_v", "hv_peak_v", "high_coupling_a", "high_coupling_b", "low_coupling_a", "low_coupling_b"),
}


def replace_once(text, pattern, value, what):
    changed, count = re.subn(pattern, value, text, flags=re.M)
    if count != 1:
        raise SystemExit(f"cgsweep: {what}: expected one match of {pattern!r}, found {count}")
    return changed


def prepare(name, side, folder):
    folder.mkdir(parents=True, exist_ok=True)
    cell = (ROOT / "build/xschem/tropa_cell.spice").read_text()
    cell = replace_once(cell, r"^(XC1 vss cg_cap sky130_fd_pr__cap_mim_m3_1) W=\S+ L=\S+", rf"\g<1> W={side} L={side}", "tropa_cell")
    (folder / "tropa_cell.spice").write_text(cell)
    (folder / "tropa_core.spice").write_text(cell + (ROOT / "spice/tropa_core.spice").read_text())

    setup = (ROOT / "signoff/tropa.setup.toml").read_text()
    setup = replace_once(setup, r'^layout = "build/layout/tropa_core.gds"', f'layout = "{folder}/tropa_core.gds"', "setup")
    setup = replace_once(setup, r'^schematic = "build/layout/tropa_core.spice"', f'schematic = "{folder}/tropa_core.spice"', "setup")
    setup += f'\n[[cell]]\nname = "tropa_cell"\nschematic = "{folder}/tropa_cell.spice"\n'
    (folder / "setup.toml").write_text(setup)
    (folder / "sweep.toml").write_text(f'include = ["signoff/tropa.limits.toml", "{folder}/setup.toml"]\n')

    script = (ROOT / "layout/tropa_core.tcl").read_text()
    script = replace_once(script, r"^set cg_w .*$", f"set cg_w {side}", "layout")
    script = replace_once(script, r"^set cg_l .*$", f"set cg_l {side}", "layout")
    script = replace_once(script, r"^set out_dir .*$", f"set out_dir {folder}", "layout")
    (folder / "tropa_core.tcl").write_text(script)
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(folder / "tropa_core.tcl")],
                       cwd=ROOT, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if not (folder / "tropa_core.gds").is_file():
        raise SystemExit(f"cgsweep: magic wrote no layout for {name}, see {folder / 'magic.log'}")


def figures(log):
    found = {}
    for line in Path(log).read_text().split("\n"):
        match = re.match(r"\s*(\w+) = ([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def main():
    parser = argparse.ArgumentParser(description="Cg sweep of the core at the corners that limit the stress rows")
    parser.add_argument("--out", default="build/cgsweep")
    parser.add_argument("-j", "--jobs", default="6")
    options = parser.parse_args()
    out = ROOT / options.out
    if out.exists():
        shutil.rmtree(out)

    rows, refused = [], []
    for name, side in POINTS.items():
        folder = out / name
        prepare(name, side, folder.relative_to(ROOT))
        command = ["signoff", "sim", str(folder.relative_to(ROOT) / "sweep.toml"), "pcomp", "stress", "--corner", CORNERS,
                   "--samples", "0", "-j", options.jobs, "--out", str(folder.relative_to(ROOT) / "sim")]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / "sim.log").write_text(done.stdout + done.stderr)
        for corner in CORNERS.split(","):
            row = {"cg": name, "corner": corner}
            for bench, names in FIGURES.items():
                # a row's conditions join the corner in the run folder's name (tt_vdd_pa_3.6)
                runs = [run for run in (folder / "sim/spec" / bench).glob(f"{corner}*")
                        if run.name == corner or run.name.startswith(f"{corner}_vdd_pa")]
                if len(runs) != 1:
                    raise SystemExit(f"cgsweep: {bench} at {corner} for {name} has {len(runs)} run folders, see {folder / 'sim.log'}")
                log = runs[0] / ("post.log" if bench == "pcomp" else "command.log")
                if not log.is_file():
                    raise SystemExit(f"cgsweep: {bench} at {corner} for {name} left no log, see {folder / 'sim.log'}")
                values = figures(log)
                for figure in names:
                    row[figure] = values.get(figure, "refused")
                if any(figure not in values for figure in names):
                    # the measurement refused this point (for example P1dB outside the staircase); it stays in the table
                    refused.append(f"{bench} at {corner} for {name}: {log.read_text().strip().splitlines()[-1]}")
            rows.append(row)

    columns = ["cg", "corner"] + [figure for names in FIGURES.values() for figure in names]
    table = "\n".join([",".join(columns)] + [",".join(str(row[column]) for column in columns) for row in rows])
    (out / "cgsweep.csv").write_text(table + "\n")
    print(table)
    for line in refused:
        print(f"refused: {line}")
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
