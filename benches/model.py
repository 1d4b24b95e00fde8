import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasurementError  # noqa: E402
from measure.model import fit_current, fit_phase, fit_rapp, rapp_compression_drive, read_printed, series_element, thevenin  # noqa: E402
from measure.staircase import COLUMNS, at_drive, compression_point, measure_steps  # noqa: E402
from measure.stress import check_supplies  # noqa: E402
from measure.waveform import F0, Z0, Window, db_ratio, dbm, read_table  # noqa: E402
from stress import check_corner_supplies, expected_supplies, simulate, staircase_deck  # noqa: E402

# the driver runs the compression staircase's own 60-cycle steps; the back chain settles within
# 0.01 dB in 20 cycles, so its steps are 40 cycles with the last 20 measured
STAIRCASE_CYCLES = 60
BACK_CYCLES = 40
MEASURED_CYCLES = 20
SETTLING_LIMIT_DB = 0.05

CONTROLS = """vben{s} ben{s}_drive 0 {{vdd*{on}}}
rben{s} ben{s}_drive bias_en{s} 1k
vbenn{s} benn{s}_drive 0 {{vdd*(1-{on})}}
rbenn{s} benn{s}_drive bias_en_n{s} 1k
vhen{s} hen{s}_drive 0 {{vdd*{high}}}
rhen{s} hen{s}_drive high_en{s} 1k
vhenn{s} henn{s}_drive 0 {{vdd*(1-{high})}}
rhenn{s} henn{s}_drive high_en_n{s} 1k
iiref{s} vdd iref{s} 50u
"""

# the driver with its bias, whose vbias and vcg outputs carry no load here
FRONT = """vvdd{s} vdd{s} 0 {{vdd}}
xbias{s} iref{s} vdd{s} vdd_pa 0 bias_en{s} bias_en_n{s} high_en{s} high_en_n{s} vbias_a{s} vbias_b{s} vcg{s} idrv{s} tropa_bias
xdrv{s} rf_in{s} bias_en{s} idrv{s} drv_out{s} vdd{s} 0 tropa_drv
"""

# the interstage, core and output match with their bias; the driver's current mirror ends on vdd
BACK = """vvpa{s} vdd_pa{s} 0 {{vdd_pa}}
xbias{s} iref{s} vdd vdd_pa{s} 0 bias_en{s} bias_en_n{s} high_en{s} high_en_n{s} vbias_a{s} vbias_b{s} vcg{s} vdd tropa_bias
xism{s} drv_out{s} vbias_a{s} vbias_b{s} high_en_n{s} gate_a{s} gate_b{s} 0 tropa_ism
xcore{s} gate_a{s} gate_b{s} drain{s} vcg{s} 0 tropa_core
xosm{s} drain{s} vdd_pa{s} rf_out{s} tropa_osm
rload{s} rf_out{s} 0 50
"""

OFF = """vvdd_off vdd_off 0 {vdd}
vvpa_off vdd_pa_off 0 {vdd_pa}
vsrc_off src_off 0 dc 0 ac 1
rsrc_off src_off rf_in_off 50
xoff rf_in_off rf_out_off vdd_pa_off vdd_off 0 iref_off bias_en_off bias_en_n_off high_en_off high_en_n_off tropa_rf
rload_off rf_out_off 0 50
"""

SMALL_SIGNAL = """TROPA model blocks, small signal
.include {header}
.include {netlist}
.include {root}/spice/tropa_rf.spice
.param f0=2.45e9
vvdd vdd 0 {{vdd}}
vvpa vdd_pa 0 {{vdd_pa}}
{blocks}
.control
set num_threads=1
op
let ioff_vdd = -i(vvdd_off)
let ioff_vdd_pa = -i(vvpa_off)
print ioff_vdd ioff_vdd_pa
ac lin 1 2.45e9 2.45e9
{impedances}
.endc
.end
"""

TRANSIENT = """TROPA model blocks, {what}
.include {header}
.include {netlist}
.param f0=2.45e9
vvdd vdd 0 {{vdd}}
vvpa vdd_pa 0 {{vdd_pa}}
{blocks}
.save {saves}
.control
set num_threads=1
tran 6.4p {stop}
set wr_singlescale
set wr_vecnames
wrdata {table} {columns}
.endc
.end
"""

RANGES = {"high": 1, "low": 0}


def model_parameters():
    """Names of the model's parameters that the block runs give, in the order printed."""
    names = ["ISOLATION_DB", "IOFF_VDD", "IOFF_VDD_PA"]
    for label in ("HIGH", "LOW"):
        names += [f"GAIN_{label}_DB", f"PSAT_{label}_DBM", f"SMOOTH_{label}", f"PHASE_{label}_DEG"]
        names += [f"{part}_{rail}_{label}" for rail in ("VDD", "VDD_PA") for part in ("IQ", "K", "N")]
    return names


def pwl(amplitudes, cycles=BACK_CYCLES, edge=10e-12):
    """Envelope that holds each amplitude for a step of whole cycles."""
    step = cycles / F0
    points = [(0.0, amplitudes[0])]
    for index in range(1, len(amplitudes)):
        points += [(index * step - edge, amplitudes[index - 1]), (index * step + edge, amplitudes[index])]
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def small_signal(folder, header, netlist):
    """Output impedance of the driver, input impedance of the back chain in each range, isolation when off."""
    blocks = [CONTROLS.format(s="_z", on=1, high=1), FRONT.format(s="_z"),
              "rsrc_z rf_in_z 0 50\niinj_z 0 drv_out_z dc 0 ac 1\n"]
    for name, high in RANGES.items():
        blocks += [CONTROLS.format(s=f"_{name}", on=1, high=high), BACK.format(s=f"_{name}"), f"iinj_{name} 0 drv_out_{name} dc 0 ac 1\nrdc_{name} drv_out_{name} 0 1g\n"]

    # the amplifier off, for the isolation and the off currents
    blocks += [CONTROLS.format(s="_off", on=0, high=0), OFF]
    impedances = "\n".join(
        f"let {name}_re = real(v({node}))\nlet {name}_im = imag(v({node}))\nprint {name}_re {name}_im"
        for name, node in (("zout", "drv_out_z"), ("zin_high", "drv_out_high"), ("zin_low", "drv_out_low"), ("off", "rf_out_off"))
    )
    text = SMALL_SIGNAL.format(root=ROOT, header=header, netlist=netlist, blocks="\n".join(blocks), impedances=impedances)
    check_corner_supplies(text, folder / "small_signal.sp", header)
    simulate(folder, "small_signal", text)
    needed = ["ioff_vdd", "ioff_vdd_pa"] + [f"{name}_{part}" for name in ("zout", "zin_high", "zin_low", "off") for part in ("re", "im")]
    return read_printed((folder / "small_signal.log").read_text(), needed)


def front(folder, header, netlist, loads):
    """The driver staircase into the back chain's input impedance of each range."""
    blocks = [f".include {ROOT / 'benches/staircase.spice'}", "rsrc_low src rf_in_low 50\nvsense_low rf_in_low rf_in_l 0"]
    for name, node in (("high", "rf_in"), ("low", "rf_in_l")):
        blocks += [CONTROLS.format(s=f"_{name}", on=1, high=RANGES[name]), FRONT.format(s=f"_{name}").replace(f"rf_in_{name} ", f"{node} ", 1),
                   series_element(f"load_{name}", f"drv_out_{name}", "0", loads[name])]
    columns = {"vsrc": "v(src)", "vdd": "v(vdd_high)"}
    for name in RANGES:
        columns[f"vdrv_{name}"] = f"v(drv_out_{name})"
        columns[f"idd_{name}"] = f"-i(vvdd_{name})"
    return transient(folder, header, netlist, "front", blocks, columns, steps(ROOT / "benches/staircase.spice"), STAIRCASE_CYCLES)


def back(folder, header, netlist, name, zout, amplitudes):
    """The interstage, core and output match of one range, driven through the driver's output impedance."""
    blocks = [CONTROLS.format(s=f"_{name}", on=1, high=RANGES[name]), BACK.format(s=f"_{name}"),
              f"venv_{name} env_{name} 0 {pwl(amplitudes)}",
              f"bsrc_{name} th_{name} 0 v=v(env_{name})*sin(2*pi*f0*time)",
              series_element(f"source_{name}", f"th_{name}", f"drv_out_{name}", zout)]
    columns = {"vpa": f"v(vdd_pa_{name})", f"vth_{name}": f"v(th_{name})", f"vout_{name}": f"v(rf_out_{name})", f"ipa_{name}": f"-i(vvpa_{name})"}
    return transient(folder, header, netlist, f"back_{name}", blocks, columns, len(amplitudes), BACK_CYCLES)


def transient(folder, header, netlist, what, blocks, columns, count, cycles):
    """One transient in a folder of its own, so that runs can go side by side."""
    folder = folder / what
    folder.mkdir(exist_ok=True)
    lets = "\n".join(f"let {name} = {vector}" for name, vector in columns.items())
    saves = sorted({re.sub(r"^-", "", vector) for vector in columns.values()})
    text = TRANSIENT.format(what=what, header=header, netlist=netlist, blocks="\n".join(blocks), saves=" ".join(saves),
                            stop=f"{count * cycles / F0 + 0.5 / F0:.6g}", table=f"{what}.dat",
                            columns=" ".join(columns)).replace("wrdata", lets + "\nwrdata")
    check_corner_supplies(text, folder / f"{what}.sp", header)
    simulate(folder, what, text)
    return read_table(folder / f"{what}.dat", tuple(columns))


def steps(path):
    """Number of drive steps that the staircase file defines."""
    names = re.findall(r"\bp(\d+)=", path.read_text())
    if not names:
        raise MeasurementError(f"{path}: no drive steps p0, p1, ...")
    return len(names)


def blocks_at_drive(folder, header, netlist, pool):
    """Fitted model parameters of both ranges, from the block runs at this corner."""
    supplies = expected_supplies()
    printed = small_signal(folder, header, netlist)
    zout = complex(printed["zout_re"], printed["zout_im"])
    zin = {name: complex(printed[f"zin_{name}_re"], printed[f"zin_{name}_im"]) for name in RANGES}
    off = complex(printed["off_re"], printed["off_im"])
    print(f"driver output impedance {zout:.2f} ohm, back chain input {zin['high']:.2f} ohm high and {zin['low']:.2f} ohm low")

    count = steps(ROOT / "benches/staircase.spice")
    table = front(folder, header, netlist, zin)
    measured = check_supplies(table, {"vdd": supplies["vdd"]})
    print(f"vdd_v = {measured['vdd']:.4f}")
    windows = [step_window(table, index, STAIRCASE_CYCLES) for index in range(count)]
    drive = np.array([dbm(window.available_power()) for window in windows])
    source = [window.phasor("vsrc") / 2 for window in windows]
    thevenins = {name: [thevenin(window.phasor(f"vdrv_{name}"), zin[name], zout) for window in windows] for name in RANGES}
    supply_current = {name: np.array([np.mean(window.samples(f"idd_{name}")) for window in windows]) for name in RANGES}

    runs = {name: pool.submit(back, folder, header, netlist, name, zout, [abs(value) for value in thevenins[name]]) for name in RANGES}
    parameters = {"ISOLATION_DB": 10 * np.log10(4 * abs(off) ** 2), "IOFF_VDD": printed["ioff_vdd"], "IOFF_VDD_PA": printed["ioff_vdd_pa"]}
    for name in RANGES:
        table = runs[name].result()
        measured = check_supplies(table, {"vpa": supplies["vdd_pa"]})
        if name == "high":
            print(f"vdd_pa_v = {measured['vpa']:.4f}")
        windows = [step_window(table, index, BACK_CYCLES) for index in range(count)]
        check_settled(table, windows, f"vout_{name}")

        label = name.upper()
        output = np.array([window.phasor(f"vout_{name}") / window.phasor(f"vth_{name}") * thevenins[name][index] for index, window in enumerate(windows)])
        pout = np.array([dbm(abs(value) ** 2 / (2 * Z0)) for value in output])
        phase = np.degrees(np.angle(output / np.array(source)))
        phase = phase - phase[0]
        gain, saturation, smooth, misfit = fit_rapp(drive, pout)
        parameters.update({f"GAIN_{label}_DB": gain, f"PSAT_{label}_DBM": saturation, f"SMOOTH_{label}": smooth,
                           f"PHASE_{label}_DEG": fit_phase(drive, phase, gain, saturation)})
        amplitude = np.abs(output)
        pa_current = np.array([np.mean(window.samples(f"ipa_{name}")) for window in windows])
        misfits = {"Rapp": f"{misfit:.3f} dB"}
        for rail, current in (("VDD", supply_current[name]), ("VDD_PA", pa_current)):
            found = fit_current(amplitude, current)
            parameters[f"IQ_{rail}_{label}"], parameters[f"K_{rail}_{label}"], parameters[f"N_{rail}_{label}"] = found[:3]
            misfits[rail.lower()] = f"{found[3] * 1e3:.3f} mA"
        steps_text = ", ".join(f"{d:.2f}:{p:.3f}" for d, p in zip(drive, pout))
        print(f"{name} range, drive:output of the block cascade, dBm: {steps_text}")
        print(f"{name} range, largest misfits: " + ", ".join(f"{law} {value}" for law, value in misfits.items()))
    return parameters


def check_settled(table, windows, column):
    """Refuse a back-chain step whose output moves between the halves of its measured cycles."""
    half = MEASURED_CYCLES // 2
    for index, window in enumerate(windows):
        first = Window(table, window.start, half)
        second = Window(table, window.start + half / F0, half)
        change = db_ratio(abs(second.phasor(column)), abs(first.phasor(column)))
        if abs(change) > SETTLING_LIMIT_DB:
            raise MeasurementError(f"{table.path}: step {index} has not settled, {column} moves by {change:+.3f} dB")


def run_model(folder, parameters, drive):
    """Model outputs at one drive in each state, from Icarus."""
    options = [f"-Pmodel_tb.DRIVE_DBM={drive:.9g}", f"-Pmodel_tb.VDD={float(os.environ['SIGNOFF_VDD']):.6g}",
               f"-Pmodel_tb.VDD_PA={float(os.environ['SIGNOFF_VDD_PA']):.6g}"]
    compile_and_run(folder, "model_tb", options, parameters)
    needed = [f"{state}_{figure}" for state in ("off", "high", "low") for figure in ("pout_dbm", "phase_deg", "i_vdd_ma", "i_vdd_pa_ma")]
    return read_printed((folder / "model_tb.log").read_text(), needed)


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


def transistors(folder, header, netlist):
    """High-range compression staircase of the whole amplifier, in a folder of its own."""
    folder = folder / "staircase"
    folder.mkdir(exist_ok=True)
    deck = staircase_deck(header, netlist)
    check_corner_supplies(deck, folder / "staircase.sp", header)
    simulate(folder, "staircase", deck)
    table = read_table(folder / "pcomp.dat", COLUMNS)
    check_supplies(table, {"vdd": float(os.environ["SIGNOFF_VDD"]), "vpa": float(os.environ["SIGNOFF_VDD_PA"])})
    return measure_steps(table)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # the whole amplifier's staircase runs beside the block runs, each ngspice on one thread
    with ThreadPoolExecutor(max_workers=3) as pool:
        staircase = pool.submit(transistors, folder, header, netlist)
        parameters = blocks_at_drive(folder, header, netlist, pool)
        found = staircase.result()
    if sorted(parameters) != sorted(model_parameters()):
        raise MeasurementError("the block runs gave other parameters than the model takes")

    # the drive at which the model, fitted from the blocks alone, compresses by 1 dB
    drive = rapp_compression_drive(parameters["GAIN_HIGH_DB"], parameters["PSAT_HIGH_DBM"], parameters["SMOOTH_HIGH"])
    reference = at_drive(found, found.pout_dbm, drive, "staircase")
    outputs = run_model(folder, parameters, drive)
    error = abs(outputs["high_pout_dbm"] - reference)
    try:
        own = f"{compression_point(found, 'staircase'):.3f} dBm"
    except MeasurementError as problem:
        own = f"not found ({problem})"
    print(f"high-range P1dB drive of the model {drive:.3f} dBm, of the transistors {own}")
    print(f"at {drive:.3f} dBm: model {outputs['high_pout_dbm']:.3f} dBm, transistors {reference:.3f} dBm")

    for name in model_parameters():
        print(f"{name.lower()} = {parameters[name]:.6g}")
    print(f"drive_p1db_dbm = {drive:.4f}")
    print(f"pout_transistors_dbm = {reference:.4f}")
    print(f"pout_model_dbm = {outputs['high_pout_dbm']:.4f}")
    print(f"pout_error_db = {error:.4f}")


def step_window(table, index, cycles):
    """The measured cycles at the end of a step."""
    return Window(table, ((index + 1) * cycles - MEASURED_CYCLES) / F0, MEASURED_CYCLES)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
