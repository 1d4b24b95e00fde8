import re
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .model import read_printed
from .stress import worst
from .waveform import F0, Window

# a lossless 50 ohm line ahead of 150 ohm gives a VSWR of 3:1 at every harmonic, with the phase of the
# reflection at f0 set by the line's delay; at phase 0 the resistor stands alone, on the high-impedance side
LINE_OHM = 50.0
LOAD_OHM = 150.0


@dataclass
class Run:
    """The device peaks of one run into the mismatch, in one range at one phase."""

    label: str
    phase: int
    peaks: list


def line_delay(phase, f0=F0):
    """Delay of the line that turns the resistor's reflection to the phase in degrees at f0; zero at phase 0."""
    # the reflection travels the line twice, so a delay td turns it by -720 f0 td degrees
    return ((-phase) % 360) / 360 / (2 * f0)


def load_lines(phase, f0=F0):
    """SPICE lines of the load on rf_out at a phase, and the node across its resistor."""
    if phase == 0:
        return f"rload rf_out 0 {LOAD_OHM:g}", "rf_out"
    lines = [f"tline rf_out 0 tl 0 z0={LINE_OHM:g} td={line_delay(phase, f0):.6g}", f"rload tl 0 {LOAD_OHM:g}"]
    return "\n".join(lines), "tl"


def load_power(table, column, resistance=LOAD_OHM, cycles=20, f0=F0):
    """Mean power into a resistor from the voltage across it over the last cycles of the table, in watts."""
    window = Window(table, table.time[-1] - cycles / f0, cycles, f0)
    return float(np.mean(window.samples(column) ** 2)) / resistance


def parse_phases(text):
    """Phases in whole degrees from 0 to 359, from a list with commas between them."""
    phases = []
    for word in str(text).split(","):
        if not re.fullmatch(r"\s*\d+\s*", word):
            raise MeasurementError(f"phases '{text}': '{word.strip()}' is not a whole number of degrees")
        phase = int(word)
        if phase >= 360:
            raise MeasurementError(f"phases '{text}': {phase} degrees is not below 360")
        if phase in phases:
            raise MeasurementError(f"phases '{text}': {phase} degrees is named twice")
        phases.append(phase)
    return phases


def worst_run(runs, thin):
    """The run with the highest peak of one oxide, and that peak; the first such run where two are equal."""
    if not runs:
        raise MeasurementError("no run to pick the worst from")
    chosen = [(run, worst(run.peaks, thin)) for run in runs]
    return max(chosen, key=lambda pair: pair[1].volts)


RUN_LINE = re.compile(
    r"(?P<label>high|low) range at (?P<phase>\d+) degrees: .*; "
    r"worst thin-oxide device (?P<lv_device>\S+), (?:vds|vgd) (?P<lv>[0-9.]+) V; "
    r"worst thick-oxide device (?P<hv_device>\S+), (?:vds|vgd) (?P<hv>[0-9.]+) V")


def read_runs(log, phases, labels=("high", "low")):
    """Each run's peaks, worst devices and power into the load, from a vswr bench's log, for every range and phase
    asked; and for each run that the log lacks or garbles, why it is refused."""
    drive = read_printed(log, ["drive_dbm"])["drive_dbm"]
    devices = {}
    for line in log.split("\n"):
        match = RUN_LINE.fullmatch(line.strip())
        if match:
            devices[match["label"], int(match["phase"])] = match
    rows, refused = [], []
    for label in labels:
        for phase in phases:
            try:
                rows.append({"range": label, "phase_deg": phase, "drive_dbm": drive, **run_figures(log, devices, label, phase)})
            except MeasurementError as problem:
                refused.append(f"{label} range at {phase} degrees: {problem}")
    return rows, refused


def run_figures(log, devices, label, phase):
    name = f"{label}_p{phase}"
    figures = read_printed(log, [f"lv_{name}_v", f"hv_{name}_v", f"pout_{name}_dbm"])
    match = devices.get((label, phase))
    if match is None:
        raise MeasurementError("no line names its worst devices")
    for oxide in ("lv", "hv"):
        if abs(float(match[oxide]) - figures[f"{oxide}_{name}_v"]) > 1e-3:
            raise MeasurementError(f"it prints {oxide}_{name}_v = {figures[f'{oxide}_{name}_v']} but names a device at {match[oxide]} V")
    return {"pout_dbm": figures[f"pout_{name}_dbm"], "lv_peak_v": figures[f"lv_{name}_v"], "lv_device": match["lv_device"],
            "hv_peak_v": figures[f"hv_{name}_v"], "hv_device": match["hv_device"]}
