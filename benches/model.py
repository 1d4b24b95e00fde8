import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasurementError  # noqa: E402
from measure.model import (check_settled, error_db, error_percent, fit_current, fit_phase, fit_rapp, instance,  # noqa: E402
                           larger_error, offset_steps, rapp_compression_drive, rapp_dbm, read_printed, series_element, single_drive,
                           split_top, step_windows, thevenin, within_steps)
from measure.netlist import read_subcircuits  # noqa: E402
from measure.ramp_codes import parse_codes, ramp_figures  # noqa: E402
from measure.staircase import COLUMNS, CYCLES_PER_STEP, at_drive, compression_point, measure_steps  # noqa: E402
from measure.stress import check_supplies  # noqa: E402
from measure.waveform import F0, Z0, dbm, read_table  # noqa: E402
from stress import check_corner_supplies, expected_supplies, simulate, staircase_deck  # noqa: E402

# fitting steps half a dB off the reference staircase's, up to -1.5 dBm so that 3 dB beyond the
# transistors' P1dB drive (-2.96 dBm at ff_hot) lies well inside them; 1 dB apart where the P1dB
# drive falls at some corner, and further apart below and above it
FIT_STEPS_DBM = (-24.5, -10.5, -9.5, -8.5, -7.5, -6.5, -5.5, -3.5, -1.5)

# the reference staircase holds the small-signal step and four whole-dBm steps 1 dB apart around
# the model's own P1dB drive, so that it brackets the transistors' with three steps fewer than the
# compression bench's eight
SMALL_SIGNAL_DBM = -25.0
REFERENCE_STEPS = 4

# the low range is fitted up to -4.5 dBm, 3.7 dB and more beyond its own P1dB drive, which saves
# the back chain's three costliest steps
TOP_STEP_DBM = {"high": -1.5, "low": -4.5}
LEAST_OFFSET_DB = 0.25
OVERDRIVE_DB = 3.0

# the back chain's output over cycles 16 to 25 of a step lies within 0.01 dB of cycles 21 to 30
# (tt, after the jump from the small-signal step), so its steps are 25 cycles with the last 10 measured
FRONT_CYCLES = 60
FRONT_MEASURED = 20
BACK_CYCLES = 25
BACK_MEASURED = 10
SINGLE_CYCLES = 60
SETTLING_LIMIT_DB = 0.05

# ramp codes run on the whole amplifier at the P1dB drive and fitted by the halves at every corner: both ends, the
# ceilings of pwr 0 to 2, and codes 1 and 2, because the output jumps by 17 to 26 dB from code 0 to code 1 and a line
# from code 0 would miss codes 1 to 4 by up to 20 dB (tt), and at ff_hot the steps narrow from 3.0 to 2.2 dB between
# codes 1 and 5, so that a line from code 1 would miss code 3 by 0.4 dB
RAMP_CODES = (0, 1, 2, 5, 8, 11, 15)

# each corner also runs the whole amplifier at the neighbouring pair with its largest step within 20 dB of full output
# in make ramp-sweep (2.18 dB at codes 7 and 8 at ff_hot, the largest of all), where the model is compared but not fitted.
# RAMP_CODES in the environment (a comma list or all) takes the place of both, and the model is fitted at all its codes
RAMP_PAIRS = {"tt": (14, 15), "ss_cold": (14, 15), "ss_hot": (14, 15), "ff_hot": (7, 8), "ff_cold": (11, 12)}

# 40 cycles leave code 4 moving by 0.25 dB from cycles 11-20 to 21-40 (tt), and from code 1 up the last 20 of 60 lie
# within 0.042 dB of the 20 before (codes 10 to 12 at ff_hot), so the runs take thirds of 60
RAMP_CYCLES = 60
RAMP_MEASURED = 20
RAMP_COMPARED = 20

# below full code the driver is starved and compresses, so the model's code runs join the halves at the cut rather
# than through a small-signal source and load, which were 0.5 to 1.2 dB off at codes 4 to 8 (tt). From code 3 up
# their output moves by 0.043 dB or less between cycles 21-30 and 31-40 (code 3 at ss_hot), so they run 40 cycles
# with the last 20 measured
RAMP_HALVES_CYCLES = 40
RAMP_HALVES_MEASURED = 20

# the lowest codes settle slower, so both runs take longer there. At code 0 the output still rises by 0.04 dB from
# cycles 61-80 to 81-100, and at codes 1 and 2 the halves move by 0.077 dB from cycles 21-30 to 31-40 (ss_hot)
SLOW_CODE_CYCLES = {0: 120, 1: 60, 2: 60}

TOP = "tropa_rf"
DRIVER = "tropa_drv"
SHARED = ("tropa_bias", "tropa_ramp")
CUT = "drv_out"
FULL_CODE = 15
STEPS = 15
RANGES = {"high": 1, "low": 0}
OWNERS = {"transistors": "transistors'", "model": "model's"}

CONTROLS = """vben{s} ben{s}_drive 0 {{vdd*{on}}}
rben{s} ben{s}_drive bias_en{s} 1k
vbenn{s} benn{s}_drive 0 {{vdd*(1-{on})}}
rbenn{s} benn{s}_drive bias_en_n{s} 1k
vhen{s} hen{s}_drive 0 {{vdd*{high}}}
rhen{s} hen{s}_drive high_en{s} 1k
vhenn{s} henn{s}_drive 0 {{vdd*(1-{high})}}
rhenn{s} henn{s}_drive high_en_n{s} 1k
iiref{s} {supply} iref{s} 50u
"""

OFF = """vvdd_off vdd_off 0 {{vdd}}
vvpa_off vdd_pa_off 0 {{vdd_pa}}
vsrc_off src_off 0 dc 0 ac 1
rsrc_off src_off rf_in_off 50
xoff rf_in_off rf_out_off vdd_pa_off vdd_off 0 iref_off bias_en_off bias_en_n_off high_en_off high_en_n_off
+ {steps} tropa_rf
rload_off rf_out_off 0 50
"""

SMALL_SIGNAL = """TROPA model blocks, small signal
.include {header}
.include {netlist}
.include {root}/spice/tropa_rf.spice
{halves}
.param f0=2.45e9
vvdd vdd 0 {{vdd}}
vvpa vdd_pa 0 {{vdd_pa}}
{blocks}
.control
set num_threads=1
op
{currents}
ac lin 1 2.45e9 2.45e9
{impedances}
.endc
.end
"""

TRANSIENT = """TROPA model blocks, {what}
.include {header}
.include {netlist}
{halves}
.param f0=2.45e9
vvdd vdd 0 {{vdd}}
vvpa vdd_pa 0 {{vdd_pa}}
{blocks}
.save {saves}
.control
set num_threads=1
tran 6.4p {stop}
{lets}
set wr_singlescale
set wr_vecnames
wrdata {table} {columns}
.endc
.end
"""

SINGLE = """TROPA model reference, whole amplifier, {name} range, code {code}, at {drive:.3f} dBm
.include {header}
.include {netlist}
.include {root}/spice/tropa_rf.spice
.param f0=2.45e9 high={high} code={code}
.include {root}/benches/rf_fixture.spice
bsrc src 0 v={amplitude:.6g}*sin(2*pi*f0*time)
rsrc src rf_in 50
rload rf_out 0 50
.save v(src) v(rf_out) v(vdd) i(vvdd) v(vdd_pa) i(vvpa)
.control
set num_threads=1
tran 6.4p {stop}
let vsrc = v(src)
let vout = v(rf_out)
let vdd = v(vdd)
let idd = -i(vvdd)
let vpa = v(vdd_pa)
let ipa = -i(vvpa)
set wr_singlescale
set wr_vecnames
wrdata {table} vsrc vout vdd idd vpa ipa
.endc
.end
"""


def model_parameters():
    """Names of the model's parameters that the block runs give, in the order printed."""
    names = ["ISOLATION_DB", "IOFF_VDD", "IOFF_VDD_PA"]
    for label in ("HIGH", "LOW"):
        names += [f"GAIN_{label}_DB", f"PSAT_{label}_DBM", f"SMOOTH_{label}", f"PHASE_{label}_DEG"]
        names += [f"{part}_{rail}_{label}" for rail in ("VDD", "VDD_PA") for part in ("IQ", "K", "N")]
    return names


def ramp_parameters(offsets):
    """The model's ramp parameters from the output at each fitted code against code 15, dB."""
    codes = sorted(offsets) + [FULL_CODE]
    if 0 not in offsets or FULL_CODE in offsets:
        raise MeasurementError(f"the ramp is fitted at codes {codes}; code 0 must be among them and code {FULL_CODE} is the law itself")
    parameters = {"RAMP_FITTED": float(sum(1 << code for code in codes))}
    parameters.update({f"RAMP_DB_{code}": float(value) for code, value in offsets.items()})
    return parameters


def read_ramp_parameters(printed):
    """The ramp parameters that a model bench log printed, by their model names."""
    if "ramp_fitted" not in printed:
        raise MeasurementError("no printed value for ramp_fitted")
    mask = int(printed["ramp_fitted"])
    codes = [code for code in range(FULL_CODE) if mask >> code & 1]
    missing = [f"ramp_db_{code}" for code in codes if f"ramp_db_{code}" not in printed]
    if missing or not mask >> FULL_CODE & 1:
        raise MeasurementError(f"ramp_fitted {mask:#x} names codes without a printed ramp_db ({', '.join(missing) or 'code 15'})")
    return ramp_parameters({code: printed[f"ramp_db_{code}"] for code in codes})


def step_names(suffix=""):
    """The ramp's thermometer lines in tropa_rf's order, step1 to step15 and then their complements."""
    return [f"step{k}{suffix}" for k in range(1, STEPS + 1)] + [f"step{k}_n{suffix}" for k in range(1, STEPS + 1)]


def step_drive(suffix, code):
    """The ramp's lines of one instance held at a code, through 1 kohm from logic levels as the control block drives them."""
    if not (isinstance(code, int) and 0 <= code <= STEPS):
        raise MeasurementError(f"ramp code {code!r} is not a whole number from 0 to {STEPS}")
    lines = [f"vstep_hi{suffix} step_hi{suffix} 0 {{vdd}}", f"vstep_lo{suffix} step_lo{suffix} 0 0"]
    for k in range(1, STEPS + 1):
        on, off = ("hi", "lo") if code >= k else ("lo", "hi")
        lines += [f"rstep{k}{suffix} step_{on}{suffix} step{k}{suffix} 1k", f"rstep{k}_n{suffix} step_{off}{suffix} step{k}_n{suffix} 1k"]
    return "\n".join(lines)


def amplitude(drive_dbm):
    """Peak open-circuit voltage of a 50 ohm source of the given available power."""
    return (8 * Z0 * 1e-3 * 10 ** (drive_dbm / 10)) ** 0.5


def pwl(amplitudes, cycles, edge=10e-12):
    """Envelope that holds each amplitude for a step of whole cycles."""
    step = cycles / F0
    points = [(0.0, amplitudes[0])]
    for index in range(1, len(amplitudes)):
        points += [(index * step - edge, amplitudes[index - 1]), (index * step + edge, amplitudes[index])]
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def split(netlist):
    """The driver with its bias, and the blocks from the driver's drain to rf_out with theirs, from tropa_rf."""
    text = (ROOT / "spice/tropa_rf.spice").read_text()
    cells = read_subcircuits([Path(netlist).read_text(), text])
    return split_top(text, TOP, cells, DRIVER, SHARED, CUT)


def nodes(half, suffix, shared):
    """Nodes of a half's ports in a deck: vss on ground, shared nets as named, the rest with a suffix."""
    return {port: "0" if port == "vss" else shared.get(port, f"{port}{suffix}") for port in half.ports}


def run(folder, name, text, header):
    """One ngspice run, refused on a failed operating point, with its time printed."""
    check_corner_supplies(text, folder / f"{name}.sp", header)
    start = time.monotonic()
    simulate(folder, name, text)
    print(f"ngspice run {name}: {time.monotonic() - start:.1f} s")


def small_signal(folder, header, netlist, halves):
    """Output impedance of the driver, input impedance of the back chain in each range, isolation when off."""
    front, back = halves["front"], halves["back"]
    blocks = [CONTROLS.format(s="_z", on=1, high=1, supply="vdd"), step_drive("_z", FULL_CODE),
              instance(front, "xfront_z", nodes(front, "_z", {"vdd": "vdd", "vdd_pa": "vdd_pa"})),
              "rsrc_z rf_in_z 0 50\niinj_z 0 drv_out_z dc 0 ac 1\n"]
    for name, high in RANGES.items():
        s = f"_{name}"
        blocks += [CONTROLS.format(s=s, on=1, high=high, supply="vdd"), step_drive(s, FULL_CODE),
                   instance(back, f"xback{s}", nodes(back, s, {"vdd": "vdd", "vdd_pa": "vdd_pa"})),
                   f"rload{s} rf_out{s} 0 50\niinj{s} 0 drv_out{s} dc 0 ac 1\nrdc{s} drv_out{s} 0 1g\n"]

    # the amplifier off, for the isolation and the off currents
    blocks += [CONTROLS.format(s="_off", on=0, high=0, supply="vdd"), step_drive("_off", 0), OFF.format(steps=" ".join(step_names("_off")))]
    impedances = "\n".join(
        f"let {name}_re = real(v({node}))\nlet {name}_im = imag(v({node}))\nprint {name}_re {name}_im"
        for name, node in (("zout", "drv_out_z"), ("zin_high", "drv_out_high"), ("zin_low", "drv_out_low"), ("off", "rf_out_off"))
    )
    currents = "let ioff_vdd = -i(vvdd_off)\nlet ioff_vdd_pa = -i(vvpa_off)\nprint ioff_vdd ioff_vdd_pa"
    text = SMALL_SIGNAL.format(root=ROOT, header=header, netlist=netlist, halves=front.text + "\n" + back.text,
                               blocks="\n".join(blocks), currents=currents, impedances=impedances)
    run(folder, "small_signal", text, header)
    needed = ["ioff_vdd", "ioff_vdd_pa"] + [f"{name}_{part}" for name in ("zout", "zin_high", "zin_low", "off") for part in ("re", "im")]
    return read_printed((folder / "small_signal.log").read_text(), needed)


def front(folder, header, netlist, halves, loads):
    """The driver of each range with its bias, through the fitting steps into the back chain's input impedance."""
    half = halves["front"]
    blocks = [f"venv env 0 {pwl([amplitude(drive) for drive in FIT_STEPS_DBM], FRONT_CYCLES)}",
              "bsrc src 0 v=v(env)*sin(2*pi*f0*time)"]
    for name, high in RANGES.items():
        s = f"_{name}"
        blocks += [CONTROLS.format(s=s, on=1, high=high, supply=f"vdd{s}"), step_drive(s, FULL_CODE), f"vvdd{s} vdd{s} 0 {{vdd}}",
                   f"rsrc{s} src rf_in{s} 50", instance(half, f"xfront{s}", nodes(half, s, {"vdd_pa": "vdd_pa"})),
                   series_element(f"load{s}", f"drv_out{s}", "0", loads[name])]
    columns = {"vsrc": "v(src)", "vdd": "v(vdd_high)"}
    for name in RANGES:
        columns[f"vdrv_{name}"] = f"v(drv_out_{name})"
        columns[f"idd_{name}"] = f"-i(vvdd_{name})"
    return transient(folder, header, netlist, halves, "front", blocks, columns, len(FIT_STEPS_DBM) * FRONT_CYCLES)


def back(folder, header, netlist, halves, name, zout, amplitudes):
    """The back chain of one range with its bias, driven through the driver's output impedance."""
    half, s = halves["back"], f"_{name}"

    # drv_out meets only capacitors here: the series element's DC block, Cs and its wire load
    blocks = [CONTROLS.format(s=s, on=1, high=RANGES[name], supply="vdd"), step_drive(s, FULL_CODE), f"vvpa{s} vdd_pa{s} 0 {{vdd_pa}}",
              instance(half, f"xback{s}", nodes(half, s, {"vdd": "vdd"})),
              f"rload{s} rf_out{s} 0 50", f"rdc{s} drv_out{s} 0 1g",
              f"venv{s} env{s} 0 {pwl(amplitudes, BACK_CYCLES)}",
              f"bsrc{s} th{s} 0 v=v(env{s})*sin(2*pi*f0*time)",
              series_element(f"source{s}", f"th{s}", f"drv_out{s}", zout)]
    columns = {"vpa": f"v(vdd_pa{s})", f"vth{s}": f"v(th{s})", f"vout{s}": f"v(rf_out{s})", f"ipa{s}": f"-i(vvpa{s})"}
    return transient(folder, header, netlist, halves, f"back_{name}", blocks, columns, len(amplitudes) * BACK_CYCLES)


def transient(folder, header, netlist, halves, what, blocks, columns, cycles):
    """One transient of the blocks in a folder of its own."""
    folder = folder / what
    folder.mkdir(parents=True, exist_ok=True)
    lets = "\n".join(f"let {name} = {vector}" for name, vector in columns.items())
    saves = sorted({re.sub(r"^-", "", vector) for vector in columns.values()})
    text = TRANSIENT.format(what=what, header=header, netlist=netlist, halves=halves["front"].text + "\n" + halves["back"].text,
                            blocks="\n".join(blocks), saves=" ".join(saves), stop=f"{(cycles + 0.5) / F0:.6g}", lets=lets,
                            table=f"{what}.dat", columns=" ".join(columns))
    run(folder, what, text, header)
    return read_table(folder / f"{what}.dat", tuple(columns))


def whole_cycles(code):
    """Length of the whole amplifier's run at a ramp code, cycles."""
    return max(RAMP_CYCLES, SLOW_CODE_CYCLES.get(code, 0))


def halves_cycles(code):
    """Length of the halves' run at a ramp code, cycles."""
    return max(RAMP_HALVES_CYCLES, SLOW_CODE_CYCLES.get(code, 0))


def ramp_halves(folder, header, netlist, halves, code, drive):
    """Output power of the high range's front and back halves at one ramp code and drive, the back on the front's drain.

    Each half has its own bias, ramp DAC and reference, as in the fit at full code, and the halves meet at the cut alone.
    """
    front, back = halves["front"], halves["back"]
    f, b = "_front", "_back"
    blocks = [f"bsrc src 0 v={amplitude(drive):.6g}*sin(2*pi*f0*time)", f"rsrc src rf_in{f} 50",
              CONTROLS.format(s=f, on=1, high=1, supply="vdd"), step_drive(f, code),
              instance(front, f"xfront{f}", nodes(front, f, {"vdd": "vdd", "vdd_pa": "vdd_pa", CUT: CUT})),
              CONTROLS.format(s=b, on=1, high=1, supply="vdd"), step_drive(b, code),
              instance(back, f"xback{b}", nodes(back, b, {"vdd": "vdd", "vdd_pa": "vdd_pa", CUT: CUT})),
              f"rload{b} rf_out{b} 0 50"]
    columns = {"vsrc": "v(src)", "vout": f"v(rf_out{b})", "vdd": "v(vdd)", "vpa": "v(vdd_pa)"}
    cycles = halves_cycles(code)
    table = transient(folder / "ramp_halves", header, netlist, halves, f"halves_code_{code}", blocks, columns, cycles)
    check_supplies(table, {"vdd": float(os.environ["SIGNOFF_VDD"]), "vpa": float(os.environ["SIGNOFF_VDD_PA"])})
    windows = step_windows(table, 1, cycles, RAMP_HALVES_MEASURED)
    check_settled(table, windows, "vout", SETTLING_LIMIT_DB)
    found = dbm(windows[0].available_power())
    if abs(found - drive) > 0.02:
        raise MeasurementError(f"{table.path}: drive {found:.3f} dBm, not the {drive:.3f} dBm set")
    return dbm(windows[0].output_power())


def reference_drives(drive_model):
    """Drive steps of the reference staircase, dBm: the small-signal step, then whole dBm around the model's P1dB drive."""
    first = np.floor(drive_model) - 1
    return [SMALL_SIGNAL_DBM] + [float(first + index) for index in range(REFERENCE_STEPS)]


def reference_deck(header, netlist, drives):
    """The compression bench's deck with a staircase of the given steps in place of its own."""
    source = "\n".join([
        f"vamp envelope 0 {pwl([amplitude(drive) for drive in drives], CYCLES_PER_STEP)}",
        "bsrc src 0 v=v(envelope)*sin(2*pi*f0*time)",
        "rsrc src rf_in_s 50",
        "vsense rf_in_s rf_in 0",
        "rload rf_out 0 50",
    ])
    stop = f"{(len(drives) * CYCLES_PER_STEP + 0.08) / F0:.6g}"
    text, count = re.subn(r"(?m)^\.include \S*/benches/staircase\.spice$", source, staircase_deck(header, netlist))
    text, stops = re.subn(r"(?m)^tran 6\.4p \S+$", f"tran 6.4p {stop}", text)
    if count != 1 or stops != 1:
        raise MeasurementError("the compression deck has no single staircase include and tran line to replace")
    return text


def blocks_at_drive(folder, header, netlist, halves):
    """Fitted model parameters of both ranges, from the block runs at this corner."""
    supplies = expected_supplies()
    printed = small_signal(folder, header, netlist, halves)
    zout = complex(printed["zout_re"], printed["zout_im"])
    zin = {name: complex(printed[f"zin_{name}_re"], printed[f"zin_{name}_im"]) for name in RANGES}
    off = complex(printed["off_re"], printed["off_im"])
    print(f"driver output impedance {zout:.2f} ohm, back chain input {zin['high']:.2f} ohm high and {zin['low']:.2f} ohm low")

    table = front(folder, header, netlist, halves, zin)
    measured = check_supplies(table, {"vdd": supplies["vdd"]})
    print(f"vdd_v = {measured['vdd']:.4f}")
    windows = step_windows(table, len(FIT_STEPS_DBM), FRONT_CYCLES, FRONT_MEASURED)
    for name in RANGES:
        check_settled(table, windows, f"vdrv_{name}", SETTLING_LIMIT_DB)
    drive = np.array([dbm(window.available_power()) for window in windows])
    if np.max(np.abs(drive - np.array(FIT_STEPS_DBM))) > 0.02:
        raise MeasurementError(f"{table.path}: the steps' drive {np.round(drive, 3)} dBm is not the one set")
    source = [window.phasor("vsrc") / 2 for window in windows]
    thevenins = {name: [thevenin(window.phasor(f"vdrv_{name}"), zin[name], zout) for window in windows] for name in RANGES}
    supply_current = {name: np.array([np.mean(window.samples(f"idd_{name}")) for window in windows]) for name in RANGES}

    parameters = {"ISOLATION_DB": 10 * np.log10(4 * abs(off) ** 2), "IOFF_VDD": printed["ioff_vdd"], "IOFF_VDD_PA": printed["ioff_vdd_pa"]}
    for name in RANGES:
        count = sum(step <= TOP_STEP_DBM[name] for step in FIT_STEPS_DBM)
        table = back(folder, header, netlist, halves, name, zout, [abs(value) for value in thevenins[name][:count]])
        measured = check_supplies(table, {"vpa": supplies["vdd_pa"]})
        if name == "high":
            print(f"vdd_pa_v = {measured['vpa']:.4f}")
        windows = step_windows(table, count, BACK_CYCLES, BACK_MEASURED)
        check_settled(table, windows, f"vout_{name}", SETTLING_LIMIT_DB)

        label = name.upper()
        output = np.array([window.phasor(f"vout_{name}") / window.phasor(f"vth_{name}") * thevenins[name][index] for index, window in enumerate(windows)])
        pout = np.array([dbm(abs(value) ** 2 / (2 * Z0)) for value in output])
        phase = np.degrees(np.angle(output / np.array(source[:count])))
        phase = phase - phase[0]
        gain, saturation, smooth, misfit = fit_rapp(drive[:count], pout)
        parameters.update({f"GAIN_{label}_DB": gain, f"PSAT_{label}_DBM": saturation, f"SMOOTH_{label}": smooth,
                           f"PHASE_{label}_DEG": fit_phase(drive[:count], phase, gain, saturation)})
        pa_current = np.array([np.mean(window.samples(f"ipa_{name}")) for window in windows])
        misfits = {"Rapp": f"{misfit:.3f} dB"}
        for rail, current in (("VDD", supply_current[name][:count]), ("VDD_PA", pa_current)):
            found = fit_current(np.abs(output), current)
            parameters[f"IQ_{rail}_{label}"], parameters[f"K_{rail}_{label}"], parameters[f"N_{rail}_{label}"] = found[:3]
            misfits[rail.lower()] = f"{found[3] * 1e3:.3f} mA"
        steps_text = ", ".join(f"{d:.2f}:{p:.3f}" for d, p in zip(drive, pout))
        print(f"{name} range, drive:output of the block cascade, dBm: {steps_text}")
        print(f"{name} range, largest misfits: " + ", ".join(f"{law} {value}" for law, value in misfits.items()))
    return parameters


def run_model(folder, parameters, drive, label, codes=()):
    """Model outputs at one drive in each state and at the given codes of the ramp-down, from Icarus."""
    options = [f"-Pmodel_tb.DRIVE_DBM={drive:.9g}", f"-Pmodel_tb.VDD={float(os.environ['SIGNOFF_VDD']):.6g}",
               f"-Pmodel_tb.VDD_PA={float(os.environ['SIGNOFF_VDD_PA']):.6g}"]
    compile_and_run(folder, f"model_{label}", options, parameters)
    needed = [f"{state}_{figure}" for state in ("off", "high", "low") for figure in ("pout_dbm", "phase_deg", "i_vdd_ma", "i_vdd_pa_ma")]
    needed += [f"code_{code}_pout_dbm" for code in codes]
    return read_printed((folder / f"model_{label}.log").read_text(), needed)


def compile_and_run(folder, name, options, parameters):
    """The model's testbench in Icarus, with the fitted parameters set on the model by defparam."""
    fitted = folder / f"{name}_fit.sv"
    lines = [f"    defparam model_tb.dut.{key} = {value:.9g};" for key, value in parameters.items()]
    fitted.write_text("module model_fit;\n" + "\n".join(lines) + "\nendmodule\n")
    binary = (folder / f"{name}.vvp").resolve()
    sources = [ROOT / "benches/model_tb.sv", ROOT / "model/tropa_model.sv", ROOT / "rtl/tropa_ctrl.sv", fitted]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "model_tb", "-s", "model_fit", *options, *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode or not binary.is_file():
        raise MeasurementError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?i)\berror\b", done.stdout + done.stderr):
        raise MeasurementError(f"vvp {name} failed: {(done.stderr or done.stdout).strip()[:400]}")


def transistors(folder, header, netlist, drives):
    """High-range compression staircase of the whole amplifier at the given steps, with each step's rail currents."""
    folder = folder / "staircase"
    folder.mkdir(exist_ok=True)
    offset_steps(FIT_STEPS_DBM, drives, LEAST_OFFSET_DB)
    run(folder, "staircase", reference_deck(header, netlist, drives), header)
    table = read_table(folder / "pcomp.dat", COLUMNS)
    check_supplies(table, {"vdd": float(os.environ["SIGNOFF_VDD"]), "vpa": float(os.environ["SIGNOFF_VDD_PA"])})
    found = measure_steps(table)
    windows = step_windows(table, len(found.drive_dbm), CYCLES_PER_STEP, CYCLES_PER_STEP // 3)
    currents = {name: np.array([np.mean(window.samples(name)) for window in windows]) for name in ("idd", "ipa")}
    return found, currents


def single(folder, header, netlist, name, drive, code=FULL_CODE, label=None, cycles=SINGLE_CYCLES, measured=None, compared=None):
    """The whole amplifier in one range at one drive and ramp code, settled over its last third unless told otherwise."""
    label = label or f"single_{name}"
    folder = folder / label
    folder.mkdir(exist_ok=True)
    text = SINGLE.format(name=name, drive=drive, header=header, netlist=netlist, root=ROOT, high=RANGES[name], code=code,
                         amplitude=amplitude(drive), stop=f"{(cycles + 0.5) / F0:.6g}", table=f"{label}.dat")
    run(folder, label, text, header)
    table = read_table(folder / f"{label}.dat", ("vsrc", "vout", "vdd", "idd", "vpa", "ipa"))
    check_supplies(table, {"vdd": float(os.environ["SIGNOFF_VDD"]), "vpa": float(os.environ["SIGNOFF_VDD_PA"])})
    found = single_drive(table, cycles, SETTLING_LIMIT_DB, measured=measured, compared=compared)
    if abs(found["drive_dbm"] - drive) > 0.02:
        raise MeasurementError(f"{table.path}: drive {found['drive_dbm']:.3f} dBm, not the {drive:.3f} dBm set")
    return found


def ramp_codes(environ=os.environ):
    """The ramp codes of this run and those of them at which the model is fitted, from RAMP_CODES in the environment
    if it is set, else from the corner that signoff names."""
    text = environ.get("RAMP_CODES")
    if text is not None:
        codes = parse_codes(text)
        return codes, codes
    corner = environ.get("SIGNOFF_CORNER")
    if corner not in RAMP_PAIRS:
        raise MeasurementError(f"no ramp pair is recorded for corner {corner!r}; make ramp-sweep finds it")
    return parse_codes(",".join(map(str, sorted(set(RAMP_CODES) | set(RAMP_PAIRS[corner]))))), RAMP_CODES


def ramp_outputs(folder, header, netlist, codes, drive):
    """Output power of the whole amplifier, high range, at each ramp code and one drive."""
    folder = folder / "ramp"
    folder.mkdir(exist_ok=True)
    return {code: single(folder, header, netlist, "high", drive, code, f"ramp_code_{code}", whole_cycles(code), RAMP_MEASURED,
                         RAMP_COMPARED)["pout_dbm"]
            for code in codes}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    halves = split(netlist)
    codes, fitted = ramp_codes()

    parameters = blocks_at_drive(folder, header, netlist, halves)
    if sorted(parameters) != sorted(model_parameters()):
        raise MeasurementError("the block runs gave other parameters than the model takes")
    drive_model = rapp_compression_drive(parameters["GAIN_HIGH_DB"], parameters["PSAT_HIGH_DBM"], parameters["SMOOTH_HIGH"])

    # the transistors' P1dB drive; a slip that moves their compression out of the steps leaves the model's alone
    drives = reference_drives(drive_model)
    print(f"reference staircase at {', '.join(f'{drive:g}' for drive in drives)} dBm")
    staircase, staircase_currents = transistors(folder, header, netlist, drives)
    try:
        drive_transistors = compression_point(staircase, "staircase")
    except MeasurementError as problem:
        drive_transistors = None
        print(f"the transistors' staircase gives no P1dB drive: {problem}")
    drive = drive_model if drive_transistors is None else drive_transistors
    overdrive = within_steps(drive + OVERDRIVE_DB, FIT_STEPS_DBM, f"{OVERDRIVE_DB:g} dB beyond the P1dB drive")
    low_steps = [step for step in FIT_STEPS_DBM if step <= TOP_STEP_DBM["low"]]
    within_steps(drive, low_steps, "the P1dB drive")

    # output power at each P1dB drive that exists, against the staircase there
    errors, outputs = {}, {}
    for label, at in (("transistors", drive_transistors), ("model", drive_model)):
        if at is None:
            errors[label] = None
            continue
        outputs[label] = run_model(folder, parameters, at, f"{label}_p1db")
        reference = at_drive(staircase, staircase.pout_dbm, at, "staircase")
        errors[label] = error_db(outputs[label]["high_pout_dbm"], reference)
        print(f"at the {OWNERS[label]} P1dB drive {at:.3f} dBm: model {outputs[label]['high_pout_dbm']:.3f} dBm, "
              f"transistors {reference:.3f} dBm, error {errors[label]:+.4f} dB")
    worst, error = larger_error(errors)
    at_reference = outputs["transistors" if drive_transistors is not None else "model"]
    pout_reference = at_drive(staircase, staircase.pout_dbm, drive, "staircase")

    # 3 dB beyond, and the low range at the P1dB drive, against the whole amplifier at those drives
    high = single(folder, header, netlist, "high", overdrive)
    low = single(folder, header, netlist, "low", drive)
    beyond = run_model(folder, parameters, overdrive, "overdrive")
    overdrive_error = error_db(beyond["high_pout_dbm"], high["pout_dbm"])
    low_error = error_db(at_reference["low_pout_dbm"], low["pout_dbm"])

    # rail currents at the P1dB drive, high range from the staircase's steps, low range from its own run
    currents = {
        "idd": (at_reference["high_i_vdd_ma"], 1e3 * at_drive(staircase, staircase_currents["idd"], drive, "staircase")),
        "ipa": (at_reference["high_i_vdd_pa_ma"], 1e3 * at_drive(staircase, staircase_currents["ipa"], drive, "staircase")),
        "idd_low": (at_reference["low_i_vdd_ma"], 1e3 * low["idd"]),
        "ipa_low": (at_reference["low_i_vdd_pa_ma"], 1e3 * low["ipa"]),
    }

    for name in model_parameters():
        print(f"{name.lower()} = {parameters[name]:.6g}")
    print(f"drive_p1db_dbm = {drive:.4f}")
    print(f"drive_p1db_model_dbm = {drive_model:.4f}")
    print(f"pout_transistors_dbm = {pout_reference:.4f}")
    print(f"pout_model_dbm = {at_reference['high_pout_dbm']:.4f}")
    for label, value in errors.items():
        if value is not None:
            print(f"pout_error_{label}_drive_db = {value:.4f}")
    print(f"the larger error is at the {OWNERS[worst]} P1dB drive")
    print(f"pout_error_signed_db = {error:.4f}")
    print(f"pout_error_db = {abs(error):.4f}")
    print(f"drive_overdrive_dbm = {overdrive:.4f}")
    print(f"pout_overdrive_transistors_dbm = {high['pout_dbm']:.4f}")
    print(f"pout_overdrive_model_dbm = {beyond['high_pout_dbm']:.4f}")
    print(f"pout_error_overdrive_signed_db = {overdrive_error:.4f}")
    print(f"pout_error_overdrive_db = {abs(overdrive_error):.4f}")
    print(f"low_pout_transistors_dbm = {low['pout_dbm']:.4f}")
    print(f"low_pout_model_dbm = {at_reference['low_pout_dbm']:.4f}")
    print(f"low_error_signed_db = {low_error:.4f}")
    print(f"low_error_db = {abs(low_error):.4f}")
    for name, (model, whole) in currents.items():
        signed = error_percent(model, whole)
        print(f"{name}_transistors_ma = {whole:.4f}")
        print(f"{name}_model_ma = {model:.4f}")
        print(f"{name}_error_signed_pct = {signed:.3f}")
        print(f"{name}_error_pct = {abs(signed):.3f}")

    # the ramp codes on the whole amplifier, then the block cascade at each of them for the model
    print(f"ramp codes {', '.join(map(str, codes))} at {drive:.3f} dBm")
    outputs = ramp_outputs(folder, header, netlist, codes, drive)
    figures = ramp_figures(outputs)
    for code, value in outputs.items():
        print(f"ramp_code_{code}_dbm = {value:.4f}")
    print(f"the largest step near full output is between codes {figures['step_codes'][0]} and {figures['step_codes'][1]}")
    if figures["falls"]:
        print("the output falls between codes " + ", ".join(f"{first} and {second}" for first, second in figures["falls"]))
    print(f"ramp_span_db = {figures['span_db']:.4f}")
    print(f"ramp_step_db = {figures['step_db']:.4f}")
    print(f"ramp_falls = {len(figures['falls'])}")

    # the model's output at each fitted code below full code, as an offset in dB from the full code's law at this drive
    print(f"the model is fitted at codes {', '.join(map(str, fitted))}")
    full = float(rapp_dbm(drive, parameters["GAIN_HIGH_DB"], parameters["PSAT_HIGH_DBM"], parameters["SMOOTH_HIGH"]))
    offsets = {}
    for code in fitted:
        if code == FULL_CODE:
            continue
        blocks = ramp_halves(folder, header, netlist, halves, code, drive)
        offsets[code] = blocks - full
        print(f"code {code}: halves {blocks:.3f} dBm, whole amplifier {outputs[code]:.3f} dBm")
    ramp = ramp_parameters(offsets)
    print(f"ramp_fitted = {int(ramp['RAMP_FITTED'])}")
    for code, value in offsets.items():
        print(f"ramp_db_{code} = {value:.6g}")

    # the model at every code run but 0
    model = run_model(folder, {**parameters, **ramp}, drive, "ramp", codes)
    errors = {code: error_db(model[f"code_{code}_pout_dbm"], outputs[code]) for code in codes if code != 0}
    for code, value in errors.items():
        print(f"code {code}: model {model[f'code_{code}_pout_dbm']:.3f} dBm, transistors {outputs[code]:.3f} dBm")
        print(f"ramp_error_{code}_signed_db = {value:.4f}")
    worst, error = larger_error({str(code): value for code, value in errors.items()})
    print(f"the largest ramp error is at code {worst}")
    print(f"ramp_error_signed_db = {error:.4f}")
    print(f"ramp_error_db = {abs(error):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
