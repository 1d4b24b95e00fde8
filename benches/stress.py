import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasurementError  # noqa: E402
from measure.netlist import THICK, THIN, flatten, read_subcircuits  # noqa: E402
from measure.staircase import compression_point, measure_steps, COLUMNS  # noqa: E402
from measure.stress import check_settled, device_peaks, last_cycles, worst  # noqa: E402
from measure.waveform import F0, Window, read_table  # noqa: E402

LEVELS = ["spice/tropa_core.spice", "spice/tropa_rf.spice"]
OVERDRIVE_DB = 3.0
CYCLES = 80

DRIVEN = """TROPA stress run, {label}
.include {header}
.include {netlist}
{levels}
.param f0=2.45e9 high={high} arf={amplitude}
.include {root}/benches/rf_fixture.spice
bsrc src 0 v={{arf}}*sin(2*pi*f0*time)
rsrc src rf_in 50
rload rf_out 0 50
.save {saves}
.control
tran 6.4p {stop}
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
    trouble = [line for line in log.split("\n") if re.match(r"\s*(error|fatal)\b", line, re.I) or "aborted" in line or "Timestep too small" in line]
    if done.returncode or trouble:
        raise MeasurementError(f"ngspice run {name} failed: {(trouble or ['exit code %d' % done.returncode])[0].strip()}")


def staircase_deck(header, netlist):
    """The compression bench's own staircase, with the cells and models that this run is given."""
    lines = []
    for line in (ROOT / "benches/pcomp.sp").read_text().split("\n"):
        match = re.match(r"\.include\s+(\S+)", line)
        if match and "build/xschem/" in match[1]:
            continue
        if match:
            line = f".include {(ROOT / 'benches' / match[1]).resolve()}"
        lines.append(line)
    lines.insert(1, f".include {header}\n.include {netlist}")
    return "\n".join(lines)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    simulate(folder, "staircase", staircase_deck(header, netlist))
    steps = measure_steps(read_table(folder / "pcomp.dat", COLUMNS))
    drive = compression_point(steps, "staircase") + OVERDRIVE_DB
    print(f"drive_p1db_dbm = {drive - OVERDRIVE_DB:.4f}")

    texts = [Path(netlist).read_text()] + [(ROOT / level).read_text() for level in LEVELS]
    dut = re.search(r"(?m)^xdut (.*) tropa_rf$", (ROOT / "benches/rf_fixture.spice").read_text())[1].split()
    devices = flatten(read_subcircuits(texts), "xdut", dut, "tropa_rf", THIN + THICK)
    nodes = sorted({node for device in devices for node in (device.drain, device.gate, device.source)} - {"0"} | {"rf_out"})
    levels = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    amplitude = (0.4 * 10 ** (drive / 10)) ** 0.5

    peaks = []
    for label, high in (("high", 1), ("low", 0)):
        table = f"stress_{label}.dat"
        simulate(folder, f"stress_{label}", DRIVEN.format(
            label=f"{label} range at {drive:.2f} dBm", header=header, netlist=netlist, levels=levels, high=high,
            amplitude=f"{amplitude:.6g}", root=ROOT, saves=" ".join(f"v({node})" for node in nodes),
            stop=f"{CYCLES / F0:.6g}", table=table, columns=" ".join(f"v({node})" for node in nodes)))
        data = read_table(folder / table)
        check_settled(data, "v(rf_out)")
        if label == "low":
            swing = abs(Window(data, data.time[-1] - 20 / F0, 20).phasor("v(xdut.gate_b)"))
        found = device_peaks(data, devices, *last_cycles(data, 20))
        for peak in found:
            peak.device = f"{peak.device} ({label} range)"
        peaks += found

    thin, thick = worst(peaks, thin=True), worst(peaks, thin=False)
    print(f"worst thin-oxide device {thin.device}, {thin.what} {thin.volts:.3f} V, of {sum(p.model in THIN for p in peaks)} device runs")
    print(f"worst thick-oxide device {thick.device}, {thick.what} {thick.volts:.3f} V, of {sum(p.model in THICK for p in peaks)} device runs")
    print(f"low_gate_b_swing_v = {swing:.4f}")
    print(f"lv_peak_v = {thin.volts:.4f}")
    print(f"hv_peak_v = {thick.volts:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as problem:
        print(f"stress: {problem}", file=sys.stderr)
        sys.exit(1)
