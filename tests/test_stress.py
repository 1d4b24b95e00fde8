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
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "stress.py"
    spec = importlib.util.spec_from_file_location("stress_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
