import numpy as np
import pytest

from measure import MeasurementError
from measure.netlist import flatten, read_subcircuits
from measure.stress import cycle_worst, device_peaks, excursion, worst
from measure.waveform import F0, Table

CELL = """
.subckt pair d g vcg vss
XM2 d cg mid vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=48
+ nf=8
XM1 mid g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=16
XR1 cg vcg vss sky130_fd_pr__res_high_po W=0.35 L=20
.ends
"""

TOP = """
* two cells on one drain
.subckt block out in_a in_b vcg vss
x0 out in_a vcg vss pair
x1 out in_b vcg vss pair
cwire out vss 10f
.ends block
"""


def devices():
    return flatten(read_subcircuits([CELL, TOP]), "xdut", ["drain", "ga", "gb", "bias", "0"], "block")


def test_flatten_names_nets_as_ngspice_does():
    found = {device.path: device for device in devices()}
    assert sorted(found) == ["xdut.x0.xm1", "xdut.x0.xm2", "xdut.x1.xm1", "xdut.x1.xm2"]
    thick = found["xdut.x1.xm2"]
    assert (thick.drain, thick.gate, thick.source) == ("drain", "xdut.x1.cg", "xdut.x1.mid")
    thin = found["xdut.x0.xm1"]
    assert (thin.drain, thin.gate, thin.source) == ("xdut.x0.mid", "ga", "0")
    assert thin.model == "sky130_fd_pr__nfet_01v8"


def test_flatten_refuses_unknown_cell_and_wrong_ports():
    with pytest.raises(MeasurementError, match="no netlist defines"):
        flatten(read_subcircuits([TOP]), "xdut", ["drain", "ga", "gb", "bias", "0"], "block")
    with pytest.raises(MeasurementError, match="ports"):
        flatten(read_subcircuits([CELL, TOP]), "xdut", ["drain", "ga", "gb", "0"], "block")
    with pytest.raises(MeasurementError, match=r"no \.ends"):
        read_subcircuits([".subckt pair d g\nXM1 d g 0 0 sky130_fd_pr__nfet_01v8\n"])


def table(columns):
    names = list(columns)
    return Table("synthetic", names, np.column_stack([columns[name] for name in names]))


def waveforms(mid_peak=1.5, drain_swing=2.0):
    time = np.linspace(0, 20 / F0, 2001)
    phase = 2 * np.pi * F0 * time
    return {
        "time": time,
        "v(drain)": 3.3 + drain_swing * np.sin(phase),
        "v(ga)": 0.75 - 0.4 * np.sin(phase),
        "v(gb)": np.zeros_like(time),
        "v(xdut.x0.cg)": 2.2 + 0.3 * np.sin(phase),
        "v(xdut.x1.cg)": 2.2 + 0.3 * np.sin(phase),
        "v(xdut.x0.mid)": 1.0 + (mid_peak - 1.0) * np.sin(phase),
        "v(xdut.x1.mid)": 1.0 + 0.2 * np.sin(phase),
    }


def test_peaks_have_known_values():
    peaks = {peak.device: peak for peak in device_peaks(table(waveforms()), devices(), 0, 20 / F0)}
    # thin device of x0: a 1.5 V mid-node peak over ground beats the 1.15 V gate-drain peak
    assert peaks["xdut.x0.xm1"].volts == pytest.approx(1.5, abs=2e-3)
    assert peaks["xdut.x0.xm1"].what == "vds"
    # thick device of x1: drain 5.3 V against a mid node at 0.8 V at the same instant
    assert peaks["xdut.x1.xm2"].volts == pytest.approx(5.3 - 1.2, abs=2e-3)
    assert peaks["xdut.x1.xm2"].what == "vds"
    # thin device of x1: gate held at 0 below a mid node of 1.2 V
    assert peaks["xdut.x1.xm1"].volts == pytest.approx(1.2, abs=2e-3)


def test_gate_above_drain_counts_by_magnitude():
    columns = waveforms(mid_peak=1.0)
    columns["v(ga)"] = np.full_like(columns["time"], 1.6)
    columns["v(xdut.x0.mid)"] = np.full_like(columns["time"], 0.1)
    peaks = {peak.device: peak for peak in device_peaks(table(columns), devices(), 0, 20 / F0)}
    assert peaks["xdut.x0.xm1"].volts == pytest.approx(1.5, abs=1e-6)
    assert peaks["xdut.x0.xm1"].what == "vgd"


@pytest.mark.parametrize("first, second", [(1.7, 1.4), (1.4, 1.7)])
def test_worst_picks_the_greater_in_either_order(first, second):
    columns = waveforms()
    columns["v(xdut.x0.mid)"] = np.full_like(columns["time"], first)
    columns["v(xdut.x1.mid)"] = np.full_like(columns["time"], second)
    columns["v(ga)"] = np.zeros_like(columns["time"])
    chosen = worst(device_peaks(table(columns), devices(), 0, 20 / F0), thin=True)
    assert chosen.volts == pytest.approx(max(first, second), abs=1e-6)
    assert chosen.device == ("xdut.x0.xm1" if first > second else "xdut.x1.xm1")


def test_missing_node_and_empty_window_fail():
    columns = waveforms()
    del columns["v(xdut.x1.cg)"]
    with pytest.raises(MeasurementError, match="no column"):
        device_peaks(table(columns), devices(), 0, 20 / F0)
    with pytest.raises(MeasurementError, match="fewer than ten"):
        device_peaks(table(waveforms()), devices(), 30 / F0, 40 / F0)


def test_first_cycles_above_the_limit():
    # the drain's swing falls from 2.6 V to 2.0 V over the first 8 of 20 cycles, as a loop that takes over
    columns = waveforms()
    envelope = np.interp(columns["time"], [0, 8 / F0, 20 / F0], [2.6, 2.0, 2.0])
    columns["v(drain)"] = 3.3 + envelope * np.sin(2 * np.pi * F0 * columns["time"])
    starts, peaks = cycle_worst(table(columns), devices(), thin=False)
    assert len(starts) == 20
    # thick device of x1: drain less its mid node, 5.9 V in the first cycle and 5.3 V once settled
    assert peaks[0] == pytest.approx(5.9 - 1.2, abs=0.05)
    assert peaks[-1] == pytest.approx(5.3 - 1.2, abs=2e-3)
    over, highest = excursion(starts, peaks, 4.4)
    # above 4.4 V while the swing exceeds 2.3 V, that is for the first four cycles
    assert over == pytest.approx(4 / F0, abs=1e-15)
    assert highest == pytest.approx(peaks[0])
    assert excursion(starts, peaks, 5.0) == (0.0, pytest.approx(peaks[0]))
    # from a later start only the cycles after it count
    later, _ = cycle_worst(table(columns), devices(), thin=False, start=10 / F0)
    assert len(later) == 10 and later[0] == pytest.approx(10 / F0)


def test_cycles_need_a_device_and_a_whole_cycle():
    with pytest.raises(MeasurementError, match="no whole cycle"):
        cycle_worst(table(waveforms()), devices(), thin=True, start=19.5 / F0)
    thick_only = [device for device in devices() if device.model.endswith("g5v0d10v5")]
    with pytest.raises(MeasurementError, match="no thin-oxide device"):
        cycle_worst(table(waveforms()), thick_only, thin=True)


def test_settling_of_a_driven_run():
    from measure.stress import check_settled

    time = np.linspace(0, 80 / F0, 80 * 64 + 1)
    steady = 1.2 * np.sin(2 * np.pi * F0 * time)
    assert abs(check_settled(table({"time": time, "v(rf_out)": steady}), "v(rf_out)")) < 0.01
    drifting = steady * np.where(time > 60 / F0, 1.02, 1.0)
    with pytest.raises(MeasurementError, match="moves by"):
        check_settled(table({"time": time, "v(rf_out)": drifting}), "v(rf_out)")


def bench_module():
    from modules import load

    return load("stress_bench", "benches/stress.py")


def corner_files(tmp_path):
    header = tmp_path / "header.spice"
    # the kit's model files lie outside the project and the run folder, and are not read
    header.write_text(".include /nokit/models.spice\n.temp -40\n.param vdd=1.62\n.param vdd_pa=3.6\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tropa_cell d g vcg vss\n.ends\n")
    return header, netlist


def test_staircase_deck_runs_at_the_corner_supplies(tmp_path):
    from measure.netlist import parameter_sources

    stress = bench_module()
    header, netlist = corner_files(tmp_path)
    deck = stress.staircase_deck(str(header), str(netlist))
    sources = parameter_sources(deck, tmp_path / "staircase.sp", lambda path: path.parts[1] != "nokit")
    assert sources["vdd"] == str(header.resolve())
    assert sources["vdd_pa"] == str(header.resolve())
    assert sources["f0"] == str((tmp_path / "staircase.sp").resolve())
    stress.check_corner_supplies(deck, tmp_path / "staircase.sp", str(header))


@pytest.mark.parametrize("where", ["deck", "include"])
def test_supply_after_the_header_is_refused(tmp_path, where):
    stress = bench_module()
    header, netlist = corner_files(tmp_path)
    fixture = tmp_path / "fixture.spice"
    fixture.write_text("vvpa vdd_pa 0 {vdd_pa}\n" + (".param vdd_pa=3.3\n" if where == "include" else ""))
    deck = f"title\n.include {header}\n.include {netlist}\n" + (".param f0=2.45e9 vdd_pa=3.3\n" if where == "deck" else "")
    deck += f".include {fixture}\n.end\n"
    with pytest.raises(MeasurementError, match="vdd_pa is set last"):
        stress.check_corner_supplies(deck, tmp_path / "stress.sp", str(header))


def test_missing_include_is_refused(tmp_path):
    from measure.netlist import parameter_sources

    with pytest.raises(MeasurementError, match="does not exist"):
        parameter_sources(f"title\n.include {tmp_path / 'absent.spice'}\n", tmp_path / "deck.sp")


def test_supplies_against_the_corner():
    from measure.stress import check_supplies

    time = np.linspace(0, 1e-9, 11)
    columns = table({"time": time, "vdd": np.full_like(time, 1.62), "vpa": np.full_like(time, 3.6)})
    assert check_supplies(columns, {"vdd": 1.62, "vpa": 3.6}) == pytest.approx({"vdd": 1.62, "vpa": 3.6})
    with pytest.raises(MeasurementError, match="vpa averages 3.6000 V, the corner sets 3.3000 V"):
        check_supplies(columns, {"vdd": 1.62, "vpa": 3.3})
    with pytest.raises(MeasurementError, match="no column"):
        check_supplies(columns, {"v(vdd)": 1.62})


def test_cascode_gate_swing_against_drain():
    from measure.stress import swing_ratio

    columns = table(waveforms())
    # cascode gate 0.3 V against a 2.0 V drain swing, and the other way round
    assert swing_ratio(columns, "v(xdut.x0.cg)", "v(drain)") == pytest.approx(0.15, rel=1e-3)
    assert swing_ratio(columns, "v(drain)", "v(xdut.x0.cg)") == pytest.approx(2.0 / 0.3, rel=1e-3)
    with pytest.raises(MeasurementError, match="no swing"):
        swing_ratio(columns, "v(drain)", "v(gb)")
    with pytest.raises(MeasurementError, match="no column"):
        swing_ratio(columns, "v(xdut.x2.cg)", "v(drain)")


def test_levels_settled_finds_the_node_that_creeps():
    from measure.stress import check_levels_settled

    time = np.linspace(0, 100 / F0, 100 * 64 + 1)
    carrier = 0.8 * np.sin(2 * np.pi * F0 * time)
    creep = 3e-3 * time * F0 / 10
    columns = {"time": time, "v(a)": 1.0 + carrier, "v(b)": 2.5 + carrier + creep, "v(c)": 0.5 - creep / 3}
    column, change = check_levels_settled(table(columns), ["v(a)", "v(b)", "v(c)"], 5e-3)
    assert column == "v(b)"
    assert change == pytest.approx(3e-3, rel=0.01)

    # the same creep in either order of the columns, and falling as well as rising
    columns["v(b)"], columns["v(c)"] = 0.5 - creep / 3, 2.5 + carrier - creep
    column, change = check_levels_settled(table(columns), ["v(c)", "v(b)", "v(a)"], 5e-3)
    assert column == "v(c)"
    assert change == pytest.approx(-3e-3, rel=0.01)

    with pytest.raises(MeasurementError, match=r"v\(c\) moves by -3.00 mV"):
        check_levels_settled(table(columns), ["v(a)", "v(b)", "v(c)"], 2e-3)


def test_levels_settled_refuses_missing_and_short_input():
    from measure.stress import check_levels_settled

    time = np.linspace(0, 100 / F0, 100 * 64 + 1)
    with pytest.raises(MeasurementError, match="no column"):
        check_levels_settled(table({"time": time, "v(a)": np.ones_like(time)}), ["v(b)"], 2e-3)
    with pytest.raises(MeasurementError, match="no column to check"):
        check_levels_settled(table({"time": time, "v(a)": np.ones_like(time)}), [], 2e-3)
    short = np.linspace(0, 15 / F0, 200)
    with pytest.raises(MeasurementError, match="outside the table"):
        check_levels_settled(table({"time": short, "v(a)": np.ones_like(short)}), ["v(a)"], 2e-3)


def test_fixture_nodes_join_the_continuation_lines():
    stress = bench_module()
    text = "* title\nxdut a b\n+ c d\n* note\n+ e tropa_rf\nvvdd vdd 0 1.8\n"
    assert stress.fixture_nodes(text) == ["a", "b", "c", "d", "e"]
    for broken in ("vvdd vdd 0 1.8\n", "xdut a b tropa_rf\nxdut c d tropa_rf\n", "xdut a b tropa_drv\n"):
        with pytest.raises(MeasurementError, match="no single xdut line"):
            stress.fixture_nodes(broken)


def test_fixture_gives_every_port_of_tropa_rf():
    from pathlib import Path

    stress = bench_module()
    ports = read_subcircuits([(Path(stress.ROOT) / "spice/tropa_rf.spice").read_text()])["tropa_rf"].ports
    nodes = stress.fixture_nodes(stress.FIXTURE.read_text())
    assert len(nodes) == len(ports) == 40
    assert nodes[:5] == ["rf_in", "rf_out", "vdd_pa", "vdd", "0"]


def test_every_mos_of_tropa_rf_is_read(tmp_path):
    from collections import Counter
    from pathlib import Path

    from measure.netlist import THICK, THIN, logical_lines

    stress = bench_module()
    folder = Path(stress.ROOT) / "build/xschem"
    blocks = ["tropa_drv", "tropa_ism", "tropa_cell", "tropa_osm", "tropa_hf", "tropa_bias", "tropa_ovp", "tropa_ramp"]
    missing = [block for block in blocks if not (folder / f"{block}.spice").is_file()]
    assert not missing, f"make netlists first, {folder} lacks {', '.join(missing)}"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((folder / f"{block}.spice").read_text() for block in blocks))

    # counted line by line: each block is placed once in tropa_rf, and tropa_core places its cells
    texts = {block: (folder / f"{block}.spice").read_text() for block in blocks}
    texts["tropa_core"] = (Path(stress.ROOT) / "spice/tropa_core.spice").read_text()
    cells = sum(1 for line in logical_lines(texts["tropa_core"]) if line.lower().startswith("x") and line.split()[-1] == "tropa_cell")
    expected = Counter()
    for block, text in texts.items():
        copies = cells if block == "tropa_cell" else 1
        for line in logical_lines(text):
            model = next((word for word in line.split() if word.lower() in THIN + THICK), None)
            if line.lower().startswith("x") and model:
                expected[model.lower()] += copies

    devices = stress.amplifier_devices(str(netlist))
    found = Counter(device.model for device in devices)
    assert found == expected
    assert len({device.path for device in devices}) == len(devices)
    for kind in ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_g5v0d10v5"):
        assert found[kind] > 0
    assert cells == 16


PFETS = """
.subckt load out seg vdd vss
XML1 out seg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.6 W=84 nf=70
XM4 half out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XM5 hv seg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=16 nf=2
XM6 half seg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
.ends
"""


def test_pfets_are_judged_against_their_own_oxide():
    devices = flatten(read_subcircuits([PFETS]), "xdut", ["out", "seg", "vdd", "0"], "load")
    time = np.linspace(0, 20 / F0, 2001)
    phase = 2 * np.pi * F0 * time
    columns = table({
        "time": time,
        "v(out)": 1.0 + 0.95 * np.sin(phase),
        "v(seg)": np.full_like(time, 1.98),
        "v(vdd)": np.full_like(time, 1.98),
        "v(xdut.hv)": np.full_like(time, -3.2),
        "v(xdut.half)": np.full_like(time, 1.0),
    })
    peaks = device_peaks(columns, devices, 0, 20 / F0)
    # the load's gate and source held at vdd over the drain's trough, 1.98 - 0.05 V
    thin = worst(peaks, thin=True)
    assert thin.device == "xdut.xml1"
    assert thin.volts == pytest.approx(1.93, abs=2e-3)
    thick = worst(peaks, thin=False)
    assert thick.device == "xdut.xm5" and thick.volts == pytest.approx(5.18, abs=1e-6)


def test_mismatch_runs_are_left_out_only_where_asked():
    stress = bench_module()
    assert stress.mismatch_wanted({}) is True
    assert stress.mismatch_wanted({"STRESS_MISMATCH": "on"}) is True
    assert stress.mismatch_wanted({"STRESS_MISMATCH": "off"}) is False
    with pytest.raises(MeasurementError, match="on or off"):
        stress.mismatch_wanted({"STRESS_MISMATCH": "0"})


def test_stress_codes_from_the_environment():
    stress = bench_module()
    assert stress.stress_codes({}) == stress.STRESS_CODES
    assert stress.stress_codes({"STRESS_CODES": "all"}) == tuple(range(15))
    assert stress.stress_codes({"STRESS_CODES": "3, 12"}) == (3, 12)
    for text in ("15", "a,b", "-1"):
        with pytest.raises(MeasurementError, match="STRESS_CODES"):
            stress.stress_codes({"STRESS_CODES": text})


def stress_log(folder, corner, skip=()):
    run = folder / "spec" / "stress" / f"{corner}_vdd_pa_3.6"
    run.mkdir(parents=True)
    lines = ["drive_dbm = -3.8432", "high_lv_peak_v = 1.7580", "high_hv_peak_v = 4.6190"]
    for code in range(15):
        if code not in skip:
            lines += [f"code{code}_lv_peak_v = {1.6 + code / 100:.4f}", f"code{code}_hv_peak_v = {3.0 + code / 10:.4f}"]
    (run / "command.log").write_text("\n".join(lines) + "\n")


def run_table(tmp_path, sweeps, corners):
    import subprocess
    import sys
    from pathlib import Path

    script = Path(bench_module().ROOT) / "benches/stress_table.py"
    out = tmp_path / "table.csv"
    done = subprocess.run([sys.executable, str(script), *map(str, sweeps), "--corners", corners, "--out", str(out)],
                          capture_output=True, text=True)
    return done, out


def test_stress_table_has_every_code_of_every_corner(tmp_path):
    stress_log(tmp_path / "first", "ff_hot")
    stress_log(tmp_path / "second", "ss_hot")
    done, out = run_table(tmp_path, [tmp_path / "first", tmp_path / "second"], "ff_hot,ss_hot")
    assert done.returncode == 0, done.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "code,ff_hot_thin_v,ff_hot_thick_v,ss_hot_thin_v,ss_hot_thick_v"
    assert lines[13] == "12,1.720,4.200,1.720,4.200"
    assert lines[16] == "15,1.758,4.619,1.758,4.619"
    assert len(lines) == 17


def test_stress_table_refuses_a_corner_without_a_code(tmp_path):
    stress_log(tmp_path, "ff_hot", skip=(12,))
    stress_log(tmp_path, "ff_cold")
    done, out = run_table(tmp_path, [tmp_path], "ff_hot,ff_cold,tt")
    assert done.returncode == 1
    assert "ff_hot: no printed value for code12_lv_peak_v" in done.stderr
    assert "tt: 0 of the sweep folders hold a stress run at tt" in done.stderr
    assert out.read_text().splitlines()[13] == "12,,,1.720,4.200,,"
