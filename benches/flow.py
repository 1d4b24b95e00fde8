import math
import os
import shutil
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.logic import logic_failures, reset_unknowns, run  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

CONFIG = ROOT / "flow/config.mk"
REPORT = ROOT / "flow/report.tcl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
COUNTS = ("route_drc", "antenna_nets", "unrouted_nets")
CORES = 2
GATE_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")

# an endpoint with no constrained path reads as a slack of about 1e30
UNCONSTRAINED_NS = 1.0e6


def read_figures(text):
    """Slack at each corner and the violation counts that flow/report.tcl writes."""
    slack = {}
    counts = {}
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) == 3 and words[0] in CHECKS and words[1] in CORNERS:
                key = (words[0], words[1])
                if key in slack:
                    raise MeasurementError(f"{words[0]} slack at {words[1]} is given twice")
                slack[key] = float(words[2])
                continue
            if len(words) == 2 and words[0] in COUNTS:
                if words[0] in counts:
                    raise MeasurementError(f"{words[0]} is given twice")
                counts[words[0]] = int(words[1])
                continue
        except ValueError as error:
            raise MeasurementError(f"unread figure: {line.strip()}") from error
        raise MeasurementError(f"unread line: {line.strip()}")

    for check in CHECKS:
        for corner in CORNERS:
            value = slack.get((check, corner))
            if value is None:
                raise MeasurementError(f"no {check} slack at the {corner} corner")
            if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
                raise MeasurementError(f"{check} slack at the {corner} corner is {value}, so no path is constrained")
    for name in COUNTS:
        if name not in counts:
            raise MeasurementError(f"no {name} count")
        if counts[name] < 0:
            raise MeasurementError(f"{name} is negative")
    return slack, counts


def worst(slack, check):
    return min(slack[(check, corner)] for corner in CORNERS)


def count_markers(text):
    """Items of a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasurementError(f"DRC report is not a report database: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasurementError("DRC report has no item list")
    total = 0
    for item in items.findall("item"):
        try:
            total += int(item.findtext("multiplicity", "1"))
        except ValueError as error:
            raise MeasurementError(f"DRC item has a multiplicity of {item.findtext('multiplicity')}") from error
    return total


def flow_make(work, target, log_name, prefix=(), **settings):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise MeasurementError("FLOW_HOME is not set")
    command = [*prefix, "make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    command += [f"{name}={value}" for name, value in settings.items()]
    command.append(target)
    run(command, work, log_name, env=flow_environment(os.environ))


def flow_environment(environment):
    """The environment without a calling make's flags: a make that runs this bench (make check runs the sign-off
    configurations with -j3) would hand the flow its job server, and the flow's stages must run in order."""
    return {name: value for name, value in environment.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def only(paths, what):
    if len(paths) != 1:
        raise MeasurementError(f"expected one {what}, found {len(paths)}")
    return paths[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/flow").resolve()
    work = folder / "orfs"
    try:
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        flow_make(work, "finish", "finish.log")

        # KLayout's deck asks for four threads, so the DRC step is held to two CPUs
        cpus = sorted(os.sched_getaffinity(0))[:CORES]
        flow_make(work, "drc", "drc.log", prefix=("taskset", "-c", ",".join(map(str, cpus))))

        # The run target pipes openroad through tee, which can hide a failed script's exit code.
        # The figures file is written on the script's last line and stands as proof of a good run.
        flow_make(work, "run", "report.log", RUN_SCRIPT=REPORT)

        results = only(list(work.glob("results/*/*/*/6_final.v")), "final netlist").parent
        reports = work / "reports" / results.relative_to(work / "results")
        figures = reports / "flow_figures.txt"
        if not figures.is_file():
            raise MeasurementError(f"flow/report.tcl wrote no figures, see {work / 'report.log'}")
        slack, counts = read_figures(figures.read_text())
        drc_report = reports / "6_drc.lyrdb"
        if not drc_report.is_file():
            raise MeasurementError("KLayout wrote no DRC report")
        gds_drc = count_markers(drc_report.read_text())

        kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
        library = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
        for path in library:
            if not path.is_file():
                raise MeasurementError(f"no {path}; PDK_ROOT must name the folder that holds sky130A")
        gate_failures, gate_checks = logic_failures(folder, "gate", [results / "6_final.v", *library], GATE_DEFINES)
        gate_unknowns, gate_observations = reset_unknowns(folder, "gate_reset", [results / "6_final.v", *library], GATE_DEFINES)
    except MeasurementError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    violations = counts["route_drc"] + counts["antenna_nets"] + counts["unrouted_nets"] + gds_drc
    print(f"setup_slack_ns = {worst(slack, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slack, 'hold'):.4f}")
    print(f"route_drc = {counts['route_drc']}")
    print(f"gds_drc = {gds_drc}")
    print(f"antenna_nets = {counts['antenna_nets']}")
    print(f"unrouted_nets = {counts['unrouted_nets']}")
    print(f"violations = {violations}")
    print(f"gate_checks = {gate_checks}")
    print(f"gate_failures = {gate_failures}")
    print(f"gate_reset_observations = {gate_observations}")
    print(f"gate_reset_unknowns = {gate_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
