import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasurementError  # noqa: E402
from measure.runlog import check_log  # noqa: E402
from measure.netlist import THICK, THIN, flatten, logical_lines, parameter_sources, read_subcircuits  # noqa: E402
from measure.staircase import COLUMNS, bracket, compression_point, measure_steps  # noqa: E402
from measure.stress import check_levels_settled, check_settled, check_supplies, device_peaks, fundamental, last_cycles, swing_ratio, worst  # noqa: E402
from measure.waveform import F0, read_table  # noqa: E402

LEVELS = ["spice/tropa_core.spice", "spice/tropa_rf.spice"]
FIXTURE = ROOT / "benches/rf_fixture.spice"
OVERDRIVE_DB = 3.0

# the ramp code whose high-range peaks CI adds to code 15's: the highest code at the cells' low bias
STRESS_CODES = (12,)

# the bias settles with about a 16 ns time constant under RF, and the protection's integrator node, which
# rests on its clamp, with up to about 50 ns near the threshold (ff_cold), so the runs last 200 cycles
# and the level of every node read must move by 2 mV or less between the last two groups of 10 cycles
CYCLES = 200
LEVEL_LIMIT_V = 2e-3
SUPPLIES = {"vdd": "SIGNOFF_VDD", "vdd_pa": "SIGNOFF_VDD_PA"}
LOAD = "rload rf_out 0 50"

# cascode of the first cell of each group, whose gate swing against the drain shows the coupling through Cg
COUPLING_CELLS = {"a": "xdut.xcore.x0", "b": "xdut.xcore.x8"}

# the protection's valve, whose drain current is what tropa_ovp takes from the driver's reference
PROTECTION_CURRENT = "@m.xdut.xovp.xmv.msky130_fd_pr__pfet_01v8_lvt[id]"

# one run at a fixed drive from a 50 ohm source into the load's lines
DRIVEN = """TROPA {bench} run, {label}
.include {header}
.include {netlist}
{levels}
.param f0=2.45e9 high={high} code={code} arf={amplitude}
.include {fixture}
bsrc src 0 v={{arf}}*sin(2*pi*f0*time)
rsrc src rf_in 50
{load}
.save {saves} {protection}
.control
set num_threads=1
tran 6.4p {stop}
let iovp = abs({protection})
set wr_singlescale
set wr_vecnames
wrdata {table} {columns}
.endc
.end
"""


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, name)
    if done.returncode:
        raise MeasurementError(f"ngspice run {name} failed: exit code {done.returncode}")


def staircase_deck(header, netlist):
    """The compression bench's staircase with the cells, models and supplies that this run is given."""
    lines = []
    for line in (ROOT / "benches/pcomp.sp").read_text().split("\n"):
        match = re.match(r"\.include\s+(\S+)", line)
        if match and "build/xschem/" in match[1]:
            continue
        if match:
            line = f".include {(ROOT / 'benches' / match[1]).resolve()}"

        # the deck's own supplies would follow the header and win over the corner's
        if re.match(r"\.param\b", line, re.I):
            line = re.sub(r"\s(vdd|vdd_pa)\s*=\s*\S+", "", line, flags=re.I)
            if not line[len(".param"):].strip():
                continue
        lines.append(line)
        if line.strip().lower() == ".control":
            lines.append("set num_threads=1")
    lines.insert(1, f".include {header}\n.include {netlist}")
    return "\n".join(lines)


def check_corner_supplies(text, origin, header):
    """Refuse a deck in which any supply parameter is set last somewhere other than the corner header."""
    # the header may lie outside both the project and the deck's folder, as in a fault's copy;
    # the kit's model files, which it includes, are not read
    folders = [ROOT, Path(origin).resolve().parent, Path(header).resolve().parent]

    def follow(path):
        return any(path.is_relative_to(folder) for folder in folders)

    sources = parameter_sources(text, origin, follow)
    for name in SUPPLIES:
        source = sources.get(name)
        if source is None or Path(source) != Path(header).resolve():
            raise MeasurementError(f"{origin}: {name} is set last in {source}, not in the corner header {header}")


def expected_supplies():
    return {name: float(os.environ[variable]) for name, variable in SUPPLIES.items()}


def staircase_drive(folder, header, netlist, supplies):
    """Run the compression staircase at the corner's supplies, print what it found, and return the P1dB drive in dBm."""
    deck = staircase_deck(header, netlist)
    check_corner_supplies(deck, folder / "staircase.sp", header)
    simulate(folder, "staircase", deck)
    table = read_table(folder / "pcomp.dat", COLUMNS)
    measured = check_supplies(table, {"vdd": supplies["vdd"], "vpa": supplies["vdd_pa"]})
    steps = measure_steps(table)
    lower, upper = bracket(steps, "staircase")
    p1db_drive = compression_point(steps, "staircase")
    print(
        f"staircase at vdd {measured['vdd']:.3f} V, vdd_pa {measured['vpa']:.3f} V, {os.environ['SIGNOFF_TEMP']} C; "
        f"1 dB compression between {steps.drive_dbm[lower]:.2f} and {steps.drive_dbm[upper]:.2f} dBm"
    )
    print(f"staircase_vdd_v = {measured['vdd']:.4f}")
    print(f"staircase_vdd_pa_v = {measured['vpa']:.4f}")
    print(f"drive_p1db_dbm = {p1db_drive:.4f}")
    return p1db_drive


def fixture_nodes(text):
    """The nodes that the fixture gives tropa_rf, from its one xdut line and that line's continuations."""
    found = [line.split()[1:] for line in logical_lines(text) if line.split()[0].lower() == "xdut"]
    if len(found) != 1 or not found[0] or found[0][-1].lower() != "tropa_rf":
        raise MeasurementError(f"{FIXTURE}: no single xdut line that places tropa_rf")
    return found[0][:-1]


def amplifier_devices(netlist):
    """Every MOS of tropa_rf as the fixture places it, from the cells of this run and the levels above them."""
    texts = [Path(netlist).read_text()] + [(ROOT / level).read_text() for level in LEVELS]
    devices = flatten(read_subcircuits(texts), "xdut", fixture_nodes(FIXTURE.read_text()), "tropa_rf", THIN + THICK)
    for oxide, kinds in (("thin", THIN), ("thick", THICK)):
        counts = [f"{sum(device.model == kind for device in devices)} {kind.removeprefix('sky130_fd_pr__')}" for kind in kinds]
        print(f"{oxide}-oxide devices read: {', '.join(count for count in counts if not count.startswith('0 '))}")
    return devices


def probed_nodes(devices, extra=()):
    """The nodes of every device's drain, gate and source, with the output and both supplies."""
    return sorted({node for device in devices for node in (device.drain, device.gate, device.source)} - {"0"}
                  | {"rf_out", "vdd", "vdd_pa", *extra})


def driven_run(folder, bench, name, what, drive, high, load, nodes, cycles, supplies, header, netlist, fixture=FIXTURE, code=15):
    """One run at a fixed drive into the load's lines, refused unless its supplies are the corner's and it has settled;
    the fixture sets the range from the parameter high unless another one is given."""
    amplitude = (0.4 * 10 ** (drive / 10)) ** 0.5
    levels = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    probes = " ".join(f"v({node})" for node in nodes)
    deck = DRIVEN.format(
        bench=bench, label=f"{what} at {drive:.2f} dBm", header=header, netlist=netlist, levels=levels, high=high, code=code,
        amplitude=f"{amplitude:.6g}", fixture=fixture, load=load, saves=probes, stop=f"{cycles / F0:.6g}", table=f"{name}.dat",
        columns=probes + " iovp", protection=PROTECTION_CURRENT)
    check_corner_supplies(deck, folder / f"{name}.sp", header)
    simulate(folder, name, deck)
    data = read_table(folder / f"{name}.dat")
    check_supplies(data, {"v(vdd)": supplies["vdd"], "v(vdd_pa)": supplies["vdd_pa"]})
    check_settled(data, "v(rf_out)")
    node, change = check_levels_settled(data, [f"v({node})" for node in nodes], LEVEL_LIMIT_V)
    return data, node, change


def protection_ua(data, cycles=20):
    """Mean current of the over-voltage protection into idrv over the last cycles of a run, uA."""
    start, stop = last_cycles(data, cycles)
    inside = (data.time >= start) & (data.time <= stop)
    return 1e6 * float(np.mean(data.column("iovp")[inside]))


def stress_codes(environment):
    """The ramp codes run besides 15: STRESS_CODES as a comma list, or all for 0 to 14, else the CI default."""
    text = environment.get("STRESS_CODES", "").strip()
    if not text:
        return STRESS_CODES
    if text == "all":
        return tuple(range(15))
    try:
        codes = tuple(int(part) for part in text.split(","))
    except ValueError as error:
        raise MeasurementError(f"STRESS_CODES must list codes from 0 to 14, not {text!r}") from error
    if not all(0 <= code <= 14 for code in codes):
        raise MeasurementError(f"STRESS_CODES must list codes from 0 to 14, not {text!r}")
    return codes


def mismatch_wanted(environment):
    """Whether the 3:1 runs follow the 50 ohm runs: STRESS_MISMATCH=off leaves them out (outside CI), so that the
    vswr rows have no figure and fail."""
    text = environment.get("STRESS_MISMATCH", "on").strip()
    if text not in ("on", "off"):
        raise MeasurementError(f"STRESS_MISMATCH must be on or off, not {text!r}")
    return text == "on"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supplies = expected_supplies()
    codes, mismatch = stress_codes(os.environ), mismatch_wanted(os.environ)

    drive = staircase_drive(folder, header, netlist, supplies) + OVERDRIVE_DB
    print(f"drive_dbm = {drive:.4f}")

    devices = amplifier_devices(netlist)
    # the extraction is flat and names a cell's nets x0_cg where the schematic has x0.cg
    cascode_gates = {}
    for group, cell in COUPLING_CELLS.items():
        found = {device.gate for device in devices if device.model in THICK and device.gate in (f"{cell}.cg", f"{cell}_cg")}
        if len(found) != 1:
            raise MeasurementError(f"no single cascode gate for {cell} among the thick-oxide devices ({sorted(found)})")
        cascode_gates[group] = found.pop()
    nodes = probed_nodes(devices)

    peaks, protection = [], []
    for label, high in (("high", 1), ("low", 0)):
        data, node, change = driven_run(folder, "stress", f"stress_{label}", f"{label} range", drive, high, LOAD, nodes,
                                        CYCLES, supplies, header, netlist)
        print(f"{label} range: largest level change over the last 10 cycles {change * 1e3:+.2f} mV at {node}")
        print(f"{label}_level_change_mv = {abs(change) * 1e3:.4f}")
        protection.append(protection_ua(data))
        print(f"{label}_ovp_current_ua = {protection[-1]:.4f}")
        if label == "low":
            swing = fundamental(data, "v(xdut.gate_b)")
        for group, gate in cascode_gates.items():
            ratio = swing_ratio(data, f"v({gate})", "v(xdut.drain)")
            print(f"{label}_coupling_{group} = {ratio:.4f}")
        found = device_peaks(data, devices, *last_cycles(data, 20))
        print(f"{label}_lv_peak_v = {worst(found, thin=True).volts:.4f}")
        print(f"{label}_hv_peak_v = {worst(found, thin=False).volts:.4f}")
        for peak in found:
            peak.device = f"{peak.device} ({label} range)"
        peaks += found

    # lower ramp codes in the high range: the cells' bias falls to a quarter below code 13 while the driver still swings
    for code in codes:
        data, node, change = driven_run(folder, "stress", f"stress_code{code}", f"high range at code {code}", drive, 1, LOAD,
                                        nodes, CYCLES, supplies, header, netlist, code=code)
        found = device_peaks(data, devices, *last_cycles(data, 20))
        code_thin, code_thick = worst(found, thin=True), worst(found, thin=False)
        print(f"code {code}: largest level change over the last 10 cycles {change * 1e3:+.2f} mV at {node}; "
              f"worst thin-oxide device {code_thin.device}, {code_thin.what} {code_thin.volts:.3f} V; "
              f"worst thick-oxide device {code_thick.device}, {code_thick.what} {code_thick.volts:.3f} V")
        print(f"code{code}_lv_peak_v = {code_thin.volts:.4f}")
        print(f"code{code}_hv_peak_v = {code_thick.volts:.4f}")
        for peak in found:
            peak.device = f"{peak.device} (code {code})"
        peaks += found

    thin, thick = worst(peaks, thin=True), worst(peaks, thin=False)
    print(f"worst thin-oxide device {thin.device}, {thin.what} {thin.volts:.3f} V, of {sum(p.model in THIN for p in peaks)} device runs")
    print(f"worst thick-oxide device {thick.device}, {thick.what} {thick.volts:.3f} V, of {sum(p.model in THICK for p in peaks)} device runs")
    print(f"low_gate_b_swing_v = {swing:.4f}")
    print(f"ovp_current_ua = {max(protection):.4f}")
    print(f"lv_peak_v = {thin.volts:.4f}")
    print(f"hv_peak_v = {thick.volts:.4f}")

    if not mismatch:
        print("3:1 runs left out, from STRESS_MISMATCH")
        return

    # then the same drive into the 3:1 load, at the corner's worst phases in both ranges, as the vswr bench runs
    # them: sharing this staircase saves one a corner, and the stress rows come early in signoff's queue, so these
    # long runs start early. Their figures carry the prefix vswr_
    import vswr

    phases, source = vswr.chosen_phases([], os.environ)
    ranges, cycles = vswr.chosen_runs(os.environ)
    vswr.describe(phases, source, ranges, cycles)
    runs, refused = vswr.mismatch_runs(folder, drive, devices, phases, ranges, cycles, supplies, header, netlist)
    vswr.print_worst(runs, refused, prefix="vswr_")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError) as problem:
        print(f"stress: {problem}", file=sys.stderr)
        sys.exit(1)
