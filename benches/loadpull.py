import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasurementError  # noqa: E402
from measure.staircase import measure_steps, compression_point, at_drive, COLUMNS  # noqa: E402
from measure.waveform import read_table  # noqa: E402

CORNERS = {"tt": (1.8, 3.3, 27), "ss": (1.62, 3.0, 27)}
F0 = 2.45e9

# gate swing of each 60-cycle step, volts peak: a small-signal step, then steps 1 dB apart
SWINGS = [0.02] + [round(0.32 * 10 ** (step / 20), 4) for step in range(7)]

DECK = """tropa_core load-pull point, {corner}, {resistance} ohm, {susceptance} mS
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.temp {temp}
.include {root}/build/xschem/tropa_bias.spice
.include {root}/build/extracted/tropa_core.spice
.param f0=2.45e9 ts={{60/f0}} te=10p
xcore gate gate drain vcg 0 tropa_core
xbias iref vdd vdd_pa 0 on off on off vbias_a vbias_b vcg vdd tropa_bias
vsupply vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0
iiref vdd iref 50u

* the tuner's inductor resonates {cdrain} pF plus the offset susceptance
vpa vdd_pa 0 {vdd_pa}
ltune vdd_pa drain {inductance}
cblock drain load 100p
rload load 0 {resistance}
vamp envelope 0 pwl({envelope})
bgate gate 0 v=v(vbias_a)+v(envelope)*sin(2*pi*f0*time)

.control
tran 6.4p {stop}
let vsrc = 2*v(envelope)*sin(2*pi*2.45e9*time)
let vin = v(envelope)*sin(2*pi*2.45e9*time)
let iin = v(envelope)*sin(2*pi*2.45e9*time)*1e-6
let vout = v(load)*sqrt(50/{resistance})
let vdd = 0*time+1
let idd = 0*time
let vpa = 0*time+{vdd_pa}
let ipa = -i(vpa)
set wr_singlescale
set wr_vecnames
wrdata point.dat vsrc vin iin vout vdd idd vpa ipa
.endc
.end
"""


def envelope():
    step = 60 / F0
    points = [f"0 {SWINGS[0]}"]
    for index in range(1, len(SWINGS)):
        points.append(f"{index * step - 10e-12:.6g} {SWINGS[index - 1]} {index * step + 10e-12:.6g} {SWINGS[index]}")
    return " ".join(points)


def point(folder, corner, resistance, susceptance, args):
    vdd, vdd_pa, temp = CORNERS[corner]
    omega = 2 * math.pi * F0
    inductance = 1 / (omega * (omega * args.cdrain * 1e-12 + susceptance * 1e-3))
    where = folder / f"{corner}_{resistance:g}_{susceptance:+g}"
    where.mkdir(parents=True, exist_ok=True)
    (where / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (where / "point.sp").write_text(DECK.format(
        corner=corner, resistance=resistance, susceptance=susceptance, pdk=os.environ["PDK_ROOT"], temp=temp,
        root=ROOT, cdrain=args.cdrain, vdd=vdd, vdd_pa=vdd_pa, inductance=f"{inductance:.5g}",
        envelope=envelope(), stop=f"{(len(SWINGS) * 60 + 0.5) / F0:.6g}"))
    done = subprocess.run(["ngspice", "-b", "point.sp"], cwd=where, capture_output=True, text=True)
    if done.returncode:
        raise MeasurementError(f"ngspice failed at {where.name}")
    steps = measure_steps(read_table(where / "point.dat", COLUMNS))
    try:
        drive = compression_point(steps, where.name)
    except MeasurementError:
        return corner, resistance, susceptance, None, None
    # the gates are driven by an ideal source with a token input current, so the efficiency printed is the drain efficiency
    return corner, resistance, susceptance, at_drive(steps, steps.pout_dbm, drive), at_drive(steps, steps.pae_pct, drive)


def main():
    parser = argparse.ArgumentParser(description="load-pull of tropa_core at 2.45 GHz")
    parser.add_argument("--out", default="build/loadpull")
    parser.add_argument("--cdrain", type=float, default=0.43, help="drain capacitance that the tuner resonates, pF")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    folder = ROOT / args.out
    grid = [(corner, resistance, susceptance) for corner in CORNERS for resistance in (70, 90, 110, 130, 150, 180)
            for susceptance in (-3, 0, 3)]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: point(folder, *job, args), grid))
    lines = ["corner,resistance_ohm,susceptance_ms,p1db_drain_dbm,pae_drain_pct"]
    lines += [f"{corner},{resistance},{susceptance}," + ("none,none" if pout is None else f"{pout:.3f},{pae:.2f}")
              for corner, resistance, susceptance, pout, pae in results]
    (folder / "loadpull.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for corner in CORNERS:
        compressed = [row for row in results if row[0] == corner and row[3] is not None]
        if not compressed:
            raise MeasurementError(f"no load at {corner} reached 1 dB compression within the staircase")
        best = max(compressed, key=lambda row: row[3])
        print(f"optimum at {corner}: {best[1]} ohm, {best[2]:+} mS, P1dB {best[3]:.2f} dBm at the drain, drain efficiency {best[4]:.1f} %")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"loadpull: {problem}", file=sys.stderr)
        sys.exit(1)
