import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.netlist import THICK, THIN, flatten, read_subcircuits
from measure.stress import Peak
from measure.vswr import Run, line_delay, load_lines, load_power, parse_phases, read_runs, worst_run
from measure.waveform import F0, Table, dbm

ROOT = Path(__file__).resolve().parent.parent


def table(columns):
    names = list(columns)
    return Table("synthetic", names, np.column_stack([columns[name] for name in names]))


def reflection(delay, f0=F0):
    """Reflection at rf_out of 150 ohm behind a lossless 50 ohm line of this delay."""
    return 0.5 * cmath.exp(-2j * 2 * math.pi * f0 * delay)


@pytest.mark.parametrize("phase, delay", [(315, 25.51e-12), (270, 51.02e-12), (90, 153.06e-12), (45, 178.57e-12)])
def test_line_delay_has_known_values(phase, delay):
    assert line_delay(phase) == pytest.approx(delay, rel=1e-3)


@pytest.mark.parametrize("phase", range(0, 360, 45))
def test_line_turns_the_reflection_to_the_phase(phase):
    gamma = reflection(line_delay(phase))
    assert abs(gamma) == pytest.approx(0.5)
    # the angle of the reflection against the phase asked for, wrapped to +-180 degrees
    assert (math.degrees(cmath.phase(gamma)) - phase + 180) % 360 - 180 == pytest.approx(0, abs=1e-9)
    # the line is shorter than a half wave, and no line stands at phase 0
    assert 0 <= line_delay(phase) < 1 / (2 * F0)


def test_load_lines_at_phase_zero_and_beyond():
    lines, node = load_lines(0)
    assert (lines, node) == ("rload rf_out 0 150", "rf_out")
    lines, node = load_lines(315)
    assert node == "tl"
    assert lines.split("\n") == ["tline rf_out 0 tl 0 z0=50 td=2.55102e-11", "rload tl 0 150"]


def sine_table(amplitude, offset=0.0, cycles=40):
    time = np.linspace(0, cycles / F0, cycles * 256 + 1)
    return table({"time": time, "v(tl)": offset + amplitude * np.sin(2 * np.pi * F0 * time)})


def test_load_power_has_known_value():
    # 5 V peak across 150 ohm: 25 / 300 = 83.3 mW, 19.21 dBm
    power = load_power(sine_table(5.0), "v(tl)")
    assert power == pytest.approx(25 / 300, rel=1e-3)
    assert dbm(power) == pytest.approx(19.208, abs=0.005)
    # a DC level adds its own power, as a mean of v^2 does
    assert load_power(sine_table(1.0, offset=1.0), "v(tl)") == pytest.approx(1.5 / 150, rel=1e-3)


def test_load_power_reads_only_the_last_cycles():
    time = np.linspace(0, 40 / F0, 40 * 64 + 1)
    amplitude = np.where(time < 20 / F0, 2.0, 4.0)
    data = table({"time": time, "v(tl)": amplitude * np.sin(2 * np.pi * F0 * time)})
    assert load_power(data, "v(tl)") == pytest.approx(16 / 300, rel=1e-2)


def test_load_power_refuses_missing_and_short_input():
    with pytest.raises(MeasurementError, match="no column"):
        load_power(sine_table(1.0), "v(rf_out)")
    with pytest.raises(MeasurementError, match="outside the table"):
        load_power(sine_table(1.0, cycles=10), "v(tl)")
    with pytest.raises(MeasurementError, match="no value in dBm"):
        dbm(load_power(sine_table(0.0), "v(tl)"))


def test_phases_are_read_in_order():
    assert parse_phases("0,315") == [0, 315]
    assert parse_phases(" 315 , 0,45") == [315, 0, 45]
    assert parse_phases("90") == [90]


@pytest.mark.parametrize("text, message", [
    ("", "not a whole number"),
    ("0,,315", "not a whole number"),
    ("0;315", "not a whole number"),
    ("45.5", "not a whole number"),
    ("-45", "not a whole number"),
    ("north", "not a whole number"),
    ("360", "not below 360"),
    ("0,315,0", "named twice"),
])
def test_garbled_phases_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        parse_phases(text)


def run(label, phase, thin, thick):
    return Run(label, phase, [Peak(f"xdut.{label}{phase}.xm1", "sky130_fd_pr__pfet_01v8_lvt", thin, "vds"),
                              Peak(f"xdut.{label}{phase}.xm2", "sky130_fd_pr__nfet_g5v0d10v5", thick, "vgd")])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_run_picks_the_greater_in_either_order(order):
    runs = [run("high", 0, 1.70, 5.94), run("low", 315, 1.90, 5.60)][::order]
    chosen, peak = worst_run(runs, thin=False)
    assert (chosen.label, chosen.phase, peak.volts) == ("high", 0, 5.94)
    assert peak.device == "xdut.high0.xm2"
    chosen, peak = worst_run(runs, thin=True)
    assert (chosen.label, chosen.phase, peak.volts) == ("low", 315, 1.90)
    assert peak.model == "sky130_fd_pr__pfet_01v8_lvt"


def test_worst_run_refuses_no_runs_and_a_missing_oxide():
    with pytest.raises(MeasurementError, match="no run"):
        worst_run([], thin=True)
    lone = Run("high", 0, [Peak("xdut.x1", "sky130_fd_pr__nfet_g5v0d10v5", 5.0, "vds")])
    with pytest.raises(MeasurementError, match="no thin-oxide device"):
        worst_run([lone], thin=True)


DRIVER = """
.subckt drv in en idrv out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=240 nf=24
XM2 idrv idrv vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2
XM3 out idrv vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=720 nf=180
XM4 idrv en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XM5 idrv en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1
XC1 in vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends
"""


def test_flatten_reads_the_thin_pfets_by_their_oxide():
    devices = {device.path: device for device in flatten(read_subcircuits([DRIVER]), "xdut", ["a", "b", "c", "d", "vdd", "0"], "drv")}
    assert sorted(devices) == ["xdut.xm1", "xdut.xm2", "xdut.xm3", "xdut.xm4", "xdut.xm5"]
    assert [devices[path].model in THIN for path in sorted(devices)] == [True, True, True, True, False]
    assert devices["xdut.xm5"].model in THICK
    source = devices["xdut.xm3"]
    assert (source.drain, source.gate, source.source) == ("d", "c", "vdd")


def test_flatten_refuses_a_mos_of_unknown_oxide():
    text = DRIVER.replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__nfet_03v3_nvt ")
    with pytest.raises(MeasurementError, match="nfet_03v3_nvt, a MOS of neither known oxide"):
        flatten(read_subcircuits([text]), "xdut", ["a", "b", "c", "d", "vdd", "0"], "drv")


def bench_module():
    from modules import load

    return load("vswr_bench", "benches/vswr.py")


def test_phases_from_option_then_environment_then_the_corner():
    vswr = bench_module()
    both = lambda phases: {"high": phases, "low": phases}  # noqa: E731
    assert vswr.chosen_phases(["--phases", "45,90"], {"VSWR_PHASES": "0"}) == (both([45, 90]), "--phases")
    assert vswr.chosen_phases([], {"VSWR_PHASES": "all"}) == (both([0, 45, 90, 135, 180, 225, 270, 315]), "VSWR_PHASES")
    phases, source = vswr.chosen_phases([], {"SIGNOFF_CORNER": "ff_hot"})
    assert phases == {label: list(chosen) for label, chosen in vswr.WORST_PHASES["ff_hot"].items()}
    assert source == "the worst phases of ff_hot"
    with pytest.raises(MeasurementError, match="not a whole number"):
        vswr.chosen_phases([], {"VSWR_PHASES": ""})


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_CORNER": "nokit_corner"}])
def test_a_corner_without_recorded_phases_is_refused(environment):
    with pytest.raises(ValueError, match="no worst phases are recorded"):
        bench_module().chosen_phases([], environment)


def test_every_corner_has_worst_phases_in_both_ranges():
    vswr = bench_module()
    for corner, ranges in vswr.WORST_PHASES.items():
        assert sorted(ranges) == ["high", "low"], corner
        for phases in ranges.values():
            assert phases and all(phase in vswr.ALL_PHASES for phase in phases), corner


def test_runs_read_from_a_bench_log():
    log = (ROOT / "tests/cases/vswr_tt_command.log").read_text()
    found, refused = read_runs(log, [0, 315])
    assert refused == []
    rows = {(row["range"], row["phase_deg"]): row for row in found}
    assert sorted(rows) == [("high", 0), ("high", 315), ("low", 0), ("low", 315)]
    assert rows["high", 0]["hv_peak_v"] == pytest.approx(5.8258)
    assert rows["high", 0]["hv_device"] == "xdut.xcore.x93"
    assert rows["low", 315]["lv_device"] == "xdut.xcore.x30"
    assert rows["low", 315]["pout_dbm"] == pytest.approx(8.9398)
    assert rows["high", 315]["drive_dbm"] == pytest.approx(-4.785)


def refusals(log, phases):
    found, refused = read_runs(log, phases)
    return {(row["range"], row["phase_deg"]) for row in found}, refused


def test_runs_refuse_a_missing_or_garbled_run():
    log = (ROOT / "tests/cases/vswr_tt_command.log").read_text()
    found, refused = refusals(log, [0, 45])
    assert found == {("high", 0), ("low", 0)}
    assert refused == ["high range at 45 degrees: no printed value for lv_high_p45_v, hv_high_p45_v, pout_high_p45_dbm",
                       "low range at 45 degrees: no printed value for lv_low_p45_v, hv_low_p45_v, pout_low_p45_dbm"]
    found, refused = refusals(log.replace("pout_low_p315_dbm = 8.9398", "pout_low_p315_dbm = n/a"), [0, 315])
    assert ("low", 315) not in found and refused == ["low range at 315 degrees: no printed value for pout_low_p315_dbm"]
    found, refused = refusals(log.replace("low range at 0 degrees:", "low range at zero degrees:"), [0, 315])
    assert ("low", 0) not in found and refused == ["low range at 0 degrees: no line names its worst devices"]
    found, refused = refusals(log.replace("hv_high_p0_v = 5.8258", "hv_high_p0_v = 2.9129"), [0, 315])
    assert ("high", 0) not in found and len(refused) == 1 and "names a device at 5.826 V" in refused[0]
    with pytest.raises(MeasurementError, match="no printed value for drive_dbm"):
        read_runs(log.replace("drive_dbm = -4.7850", ""), [0, 315])


def test_ranges_and_length_from_the_environment():
    vswr = bench_module()
    assert vswr.chosen_runs({}) == ([("high", 1), ("low", 0)], vswr.CYCLES)
    assert vswr.chosen_runs({"VSWR_RANGES": "low", "VSWR_CYCLES": "900"}) == ([("low", 0)], 900)
    with pytest.raises(ValueError, match="high, low or both"):
        vswr.chosen_runs({"VSWR_RANGES": "middle"})
    with pytest.raises(ValueError, match="at least 40 cycles"):
        vswr.chosen_runs({"VSWR_CYCLES": "30"})


def test_range_change_only_where_asked_and_inside_the_run():
    vswr = bench_module()
    assert vswr.chosen_change({}, 900) is None
    assert vswr.chosen_change({"VSWR_CHANGE_AT": "200"}, 900) == 200
    for cycle in ("0", "861"):
        with pytest.raises(ValueError, match="must lie between 0 and 860"):
            vswr.chosen_change({"VSWR_CHANGE_AT": cycle}, 900)


def test_change_fixture_moves_the_range_at_the_change(tmp_path):
    vswr = bench_module()
    text = vswr.change_fixture(tmp_path, 200).read_text()
    at = 200 / F0
    assert f"vhen hen_drive 0 pwl(0 0 {at:.6g} 0 {at + 100e-12:.6g} {{vdd}})" in text
    assert f"vhenn henn_drive 0 pwl(0 {{vdd}} {at:.6g} {{vdd}} {at + 100e-12:.6g} 0)" in text
    assert "{vdd*high}" not in text and "{vdd*(1-high)}" not in text
    # every other line of the fixture stays as it is
    kept = [line for line in vswr.FIXTURE.read_text().split("\n") if not line.startswith(("vhen ", "vhenn "))]
    assert [line for line in text.split("\n") if not line.startswith(("vhen ", "vhenn "))] == kept


def test_change_fixture_refuses_a_fixture_without_the_range_lines(tmp_path, monkeypatch):
    vswr = bench_module()
    fixture = tmp_path / "fixture.spice"
    fixture.write_text("* a fixture whose range is set elsewhere\nvhen hen_drive 0 1.8\n")
    monkeypatch.setattr(vswr, "FIXTURE", fixture)
    with pytest.raises(MeasurementError, match="no single line"):
        vswr.change_fixture(tmp_path, 200)


def test_worst_phases_cover_the_corners_of_the_rows():
    import tomllib

    limits = tomllib.loads((ROOT / "signoff/tropa.limits.toml").read_text())
    assert sorted(bench_module().WORST_PHASES) == sorted(corner["name"] for corner in limits["corner"])


def test_mismatch_runs_refuse_a_supply_other_than_the_top_of_the_range(tmp_path):
    vswr = bench_module()
    with pytest.raises(MeasurementError, match="judged at vdd_pa = 3.6 V"):
        vswr.mismatch_runs(tmp_path, -5.0, [], {"high": [45]}, [("high", 1)], 700, {"vdd": 1.8, "vdd_pa": 3.3}, "h", "n")


def test_ramp_code_from_the_environment():
    vswr = bench_module()
    assert vswr.chosen_code({}) == 15
    assert vswr.chosen_code({"VSWR_CODE": "12"}) == 12
    for text in ("16", "-1", "twelve", ""):
        with pytest.raises(ValueError, match="VSWR_CODE"):
            vswr.chosen_code({"VSWR_CODE": text})
