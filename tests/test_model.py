import math
import re

import numpy as np
import pytest

from measure.errors import MeasurementError
from measure.model import (check_settled, error_db, error_percent, fit_current, fit_phase, fit_rapp, instance, larger_error,
                           offset_steps, rapp_compression_drive, rapp_dbm, read_printed, series_element, single_drive, split_top,
                           step_windows, thevenin, within_steps)
from measure.netlist import read_subcircuits
from measure.waveform import F0, Table
from test_waveform import staircase, write_table

DRIVES = np.array([-25.0, -11.0, -10.0, -9.0, -8.0, -7.0, -6.0, -5.0])


def test_printed_values_are_read_and_a_missing_one_fails():
    log = "Note: something\nzout_re = 2.7521e+01\nzout_im = -9.3e-01\nioff = garbled\n"
    values = read_printed(log, ["zout_re", "zout_im"])
    assert values == {"zout_re": 27.521, "zout_im": -0.93}
    with pytest.raises(MeasurementError, match="ioff"):
        read_printed(log, ["ioff"])


def test_series_element_is_inductive_or_capacitive_at_f0():
    omega = 2 * math.pi * 2.45e9
    inductive = series_element("load", "a", "0", complex(116, 41))
    assert "rload a load_r 116" in inductive
    inductance = float(inductive.split("\n")[-1].split()[-1])
    assert inductance == pytest.approx((41 + 1 / (omega * 100e-12)) / omega, rel=1e-5)

    capacitive = series_element("load", "a", "0", complex(27.5, -40))
    capacitance = float(capacitive.split("\n")[-1].split()[-1])
    assert capacitive.split("\n")[-1].startswith("cload ")
    assert -1 / (omega * capacitance) == pytest.approx(-40 + 1 / (omega * 100e-12), rel=1e-5)

    with pytest.raises(MeasurementError):
        series_element("load", "a", "0", complex(-5, 10))


def test_series_element_gives_its_inner_node_a_dc_path():
    for impedance in (complex(116, 41), complex(27.5, -800)):
        lines = series_element("source", "th", "drv_out", impedance).split("\n")
        assert "rsource_dc source_x 0 1g" in lines
        assert lines[1] == "csource_block source_r source_x 1e-10"


def test_thevenin_voltage_takes_load_and_source_in_order():
    assert thevenin(1.0, 100.0, 50.0) == pytest.approx(1.5)
    assert thevenin(1.0, 50.0, 100.0) == pytest.approx(3.0)


def test_rapp_fit_recovers_known_parameters():
    pout = rapp_dbm(DRIVES, 22.0, 15.5, 1.8)
    gain, saturation, smooth, misfit = fit_rapp(DRIVES, pout)
    assert gain == pytest.approx(22.0, abs=0.01)
    assert saturation == pytest.approx(15.5, abs=0.02)
    assert smooth == pytest.approx(1.8, abs=0.02)
    assert misfit < 1e-3


def test_rapp_law_compresses_by_its_saturation():
    # far below saturation the gain is the small-signal gain, and the output never passes saturation
    assert rapp_dbm(-60.0, 20.0, 15.0, 2.0) == pytest.approx(-40.0, abs=1e-6)
    assert rapp_dbm(20.0, 20.0, 15.0, 2.0) < 15.0
    assert rapp_dbm(20.0, 20.0, 15.0, 2.0) == pytest.approx(15.0, abs=0.01)


def test_rapp_fit_refuses_falling_or_too_few_steps():
    with pytest.raises(MeasurementError):
        fit_rapp(DRIVES[::-1], rapp_dbm(DRIVES, 22.0, 15.5, 1.8))
    with pytest.raises(MeasurementError):
        fit_rapp(DRIVES[:3], rapp_dbm(DRIVES[:3], 22.0, 15.5, 1.8))


def test_phase_fit_keeps_its_sign():
    linear = 10 ** ((DRIVES + 22.0) / 10) / 10 ** (15.5 / 10)
    for saturated in (-12.0, 7.0):
        phase = saturated * linear / (1 + linear)
        assert fit_phase(DRIVES, phase, 22.0, 15.5) == pytest.approx(saturated, rel=1e-9)


def test_current_fit_recovers_quiescent_part_growth_and_exponent():
    amplitude = np.array([0.2, 0.5, 1.0, 1.2, 1.5, 2.0])
    quiescent, growth, exponent, misfit = fit_current(amplitude, 5e-3 + 0.02 * amplitude ** 1.5)
    assert quiescent == pytest.approx(5e-3, rel=1e-4)
    assert growth == pytest.approx(0.02, rel=1e-4)
    assert exponent == pytest.approx(1.5, rel=1e-4)
    assert misfit < 1e-8
    with pytest.raises(MeasurementError):
        fit_current([1.0, 2.0], [5e-3, 6e-3])
    with pytest.raises(MeasurementError):
        fit_current([0.0, 1.0, 2.0], [5e-3, 6e-3, 7e-3])


def test_compression_drive_lies_where_the_law_loses_one_db():
    for gain, saturation, smooth in ((22.0, 14.7, 2.5), (16.0, 8.8, 1.2)):
        drive = rapp_compression_drive(gain, saturation, smooth)
        assert rapp_dbm(drive, gain, saturation, smooth) == pytest.approx(drive + gain - 1.0, abs=1e-9)
        # a higher saturation needs more drive, a higher gain less
        assert rapp_compression_drive(gain, saturation + 1.0, smooth) == pytest.approx(drive + 1.0)
        assert rapp_compression_drive(gain + 1.0, saturation, smooth) == pytest.approx(drive - 1.0)
    with pytest.raises(MeasurementError):
        rapp_compression_drive(22.0, 14.7, 0.0)


CELLS = """
.subckt drv rf_in bias_en idrv drv_out vdd vss
.ends
.subckt ism drv_out vbias high_en_n gate vss
.ends
.subckt core gate drain vss
.ends
.subckt osm drain vdd_pa rf_out
.ends
.subckt bias iref vdd vss bias_en high_en_n vbias idrv
.ends
"""

TOP = """
.subckt top rf_in rf_out vdd_pa vdd vss iref bias_en high_en_n
xdrv rf_in bias_en idrv drv_out vdd vss drv
xism drv_out vbias high_en_n gate vss ism
xcore gate drain vss core
xosm drain vdd_pa rf_out osm
xbias iref vdd vss bias_en high_en_n vbias idrv bias
cw_drv_out drv_out vss 17.3f
cw_gate gate vss 14.4f
cw_rf_out rf_out vss 23.6f
.ends top
"""


def halves(top=TOP, cells=CELLS):
    return split_top(top, "top", read_subcircuits([cells, top]), "drv", ("bias",), "drv_out")


def test_split_puts_the_driver_and_bias_in_front_and_the_rest_behind():
    found = halves()
    front, back = found["front"], found["back"]
    assert front.ports == ["rf_in", "vdd", "vss", "iref", "bias_en", "high_en_n", "drv_out"]
    assert back.ports == ["rf_out", "vdd_pa", "vdd", "vss", "iref", "bias_en", "high_en_n", "drv_out"]
    assert front.text.split("\n") == [
        ".subckt top_front rf_in vdd vss iref bias_en high_en_n drv_out",
        "xdrv rf_in bias_en idrv drv_out vdd vss drv",
        "xbias iref vdd vss bias_en high_en_n vbias idrv bias",
        ".ends top_front",
    ]
    # the wire load on the cut belongs to the back chain's input, once
    assert "cw_drv_out drv_out vss 17.3f" in back.text and "cw_drv_out" not in front.text
    assert "cw_gate gate vss 14.4f" in back.text and "cw_rf_out rf_out vss 23.6f" in back.text
    assert "xcore gate drain vss core" in back.text and "xdrv" not in back.text


def test_split_joins_ports_by_name_whatever_the_top_wires():
    # a switch wired to the wrong control gives the same halves, so the whole amplifier differs from them
    slipped = TOP.replace("xism drv_out vbias high_en_n gate vss ism", "xism drv_out vbias bias_en gate vss ism")
    assert halves(slipped)["back"].text == halves()["back"].text


def test_split_takes_a_block_added_between_match_and_output():
    cells = CELLS.replace(".subckt osm drain vdd_pa rf_out", ".subckt osm drain vdd_pa co_out") + ".subckt hf co_out rf_out vss\n.ends\n"
    top = TOP.replace("xosm drain vdd_pa rf_out osm", "xosm drain vdd_pa co_out osm\nxhf co_out rf_out vss hf\ncw_co_out co_out vss 5f")
    back = halves(top, cells)["back"].text
    assert "xhf co_out rf_out vss hf" in back and "cw_co_out co_out vss 5f" in back


def test_split_refuses_ports_that_meet_nothing_and_loads_on_no_block():
    cells = CELLS + ".subckt hf hf_in rf_out vss\n.ends\n"
    top = TOP.replace("xosm drain vdd_pa rf_out osm", "xosm drain vdd_pa co_out osm\nxhf co_out rf_out vss hf")
    with pytest.raises(MeasurementError, match="port hf_in of hf meets no other block"):
        halves(top, cells)
    # an input port named like the amplifier's would reach the driver's net
    cells = CELLS + ".subckt hf rf_in rf_out vss\n.ends\n"
    top = TOP.replace("xosm drain vdd_pa rf_out osm", "xosm drain vdd_pa co_out osm\nxhf co_out rf_out vss hf")
    with pytest.raises(MeasurementError, match="rf_in joins both halves"):
        halves(top, cells)
    with pytest.raises(MeasurementError, match="load cw_wire sits on a net"):
        halves(TOP.replace("cw_gate gate", "cw_wire wire"))
    with pytest.raises(MeasurementError, match="0 instances of drv"):
        halves(TOP.replace("xdrv rf_in bias_en idrv drv_out vdd vss drv\n", ""))
    with pytest.raises(MeasurementError, match="no .subckt for osm"):
        halves(TOP, CELLS.replace("osm", "other"))
    with pytest.raises(MeasurementError, match="neither a block nor"):
        halves(TOP.replace("cw_gate gate vss 14.4f", "vtest gate vss"))
    with pytest.raises(MeasurementError, match="no .subckt other"):
        split_top(TOP, "other", read_subcircuits([CELLS, TOP]), "drv", ("bias",), "drv_out")
    with pytest.raises(MeasurementError, match="appears more than once"):
        halves(TOP.replace("xcore gate drain vss core", "xcore gate drain vss core\nxcore2 gate drain vss core"))


def test_instance_needs_a_node_for_every_port():
    back = halves()["back"]
    nets = {port: f"{port}_high" for port in back.ports}
    assert instance(back, "xback", nets) == (
        "xback rf_out_high vdd_pa_high vdd_high vss_high iref_high bias_en_high high_en_n_high drv_out_high top_back")
    del nets["drv_out"]
    with pytest.raises(MeasurementError, match="port drv_out"):
        instance(back, "xback", nets)


def sine(cycles, amplitude, points=128):
    time = np.arange(cycles * points + 1) / (points * F0)
    return Table("sine.dat", ["time", "v"], np.column_stack([time, amplitude(time) * np.sin(2 * np.pi * F0 * time)]))


def test_settling_compares_the_halves_of_each_window():
    steady = sine(80, lambda time: np.where(time < 40 / F0, 0.5, 1.0))
    windows = step_windows(steady, 2, 40, 20)
    assert [window.start * F0 for window in windows] == pytest.approx([20.0, 60.0])
    check_settled(steady, windows, "v", 0.05)
    # a 1 % rise in the last 10 cycles of the second step
    drifting = sine(80, lambda time: np.where(time < 40 / F0, 0.5, np.where(time < 70 / F0, 1.0, 1.01)))
    with pytest.raises(MeasurementError, match="step 1 has not settled"):
        check_settled(drifting, step_windows(drifting, 2, 40, 20), "v", 0.05)


def test_single_drive_reads_power_and_each_rail(tmp_path):
    path = write_table(tmp_path / "single.dat", staircase([-4.5], [16.0], ipa=[0.031], idd=0.0072))
    from measure.waveform import read_table

    found = single_drive(read_table(path))
    assert found["drive_dbm"] == pytest.approx(-4.5, abs=0.01)
    assert found["pout_dbm"] == pytest.approx(11.5, abs=0.01)
    assert found["idd"] == pytest.approx(0.0072, rel=1e-6)
    assert found["ipa"] == pytest.approx(0.031, rel=1e-6)


def test_single_drive_refuses_an_unsettled_short_or_unpowered_run(tmp_path):
    from measure.waveform import read_table

    unsettled = write_table(tmp_path / "unsettled.dat", staircase([-4.5], [16.0], unsettled=(0, 45, 60, 1.02)))
    with pytest.raises(MeasurementError, match="has not settled"):
        single_drive(read_table(unsettled))
    short = write_table(tmp_path / "short.dat", staircase([-4.5], [16.0], cycles=45))
    with pytest.raises(MeasurementError, match="before its 60 cycles"):
        single_drive(read_table(short))
    unpowered = write_table(tmp_path / "unpowered.dat", staircase([-4.5], [16.0], ipa=[0.0]))
    with pytest.raises(MeasurementError, match="ipa averages"):
        single_drive(read_table(unpowered))
    with pytest.raises(MeasurementError, match="thirds"):
        single_drive(read_table(unpowered), cycles=40)


def test_single_drive_compares_the_cycles_just_before_its_measured_ones(tmp_path):
    from measure.waveform import read_table

    # 1 % low over cycles 10 to 20 of 40: seen against cycles 11-20, not against 1-20 alone
    early = read_table(write_table(tmp_path / "early.dat", staircase([-8.0], [20.0], cycles=40, unsettled=(0, 10, 20, 0.99))))
    with pytest.raises(MeasurementError, match="cycles 11-20 to the last 20"):
        single_drive(early, 40, measured=20, compared=10)
    found = single_drive(early, 40, measured=20, compared=20, limit_db=0.1)
    assert found["pout_dbm"] == pytest.approx(12.0, abs=0.01)
    # the same slip early in a run of 60 lies before both thirds
    late = read_table(write_table(tmp_path / "late.dat", staircase([-8.0], [20.0], cycles=60, unsettled=(0, 10, 20, 0.99))))
    assert single_drive(late)["pout_dbm"] == pytest.approx(12.0, abs=0.01)
    with pytest.raises(MeasurementError, match="cannot hold"):
        single_drive(late, 60, measured=40, compared=30)


def test_errors_keep_their_sign_and_refuse_garbled_values():
    assert error_percent(17.0, 20.0) == pytest.approx(-15.0)
    assert error_percent(20.0, 17.0) == pytest.approx(300.0 / 17.0)
    assert error_db(13.3, 13.1) == pytest.approx(0.2)
    assert error_db(13.1, 13.3) == pytest.approx(-0.2)
    for model, reference in ((1.0, 0.0), (1.0, -2.0), (math.nan, 1.0), (1.0, math.inf)):
        with pytest.raises(MeasurementError):
            error_percent(model, reference)
    with pytest.raises(MeasurementError):
        error_db(math.nan, 13.0)


def test_larger_error_is_picked_by_size_in_either_order():
    assert larger_error({"transistors": 0.1, "model": -0.3}) == ("model", -0.3)
    assert larger_error({"transistors": -0.3, "model": 0.1}) == ("transistors", -0.3)
    assert larger_error({"transistors": None, "model": 0.02}) == ("model", 0.02)
    with pytest.raises(MeasurementError, match="no error"):
        larger_error({"transistors": None, "model": None})
    with pytest.raises(MeasurementError, match="nan"):
        larger_error({"transistors": math.nan, "model": 0.1})


def test_fitting_steps_stay_off_the_reference_steps():
    reference = [-25, -11, -10, -9, -8, -7, -6, -5]
    steps = offset_steps([-24.5, -10.5, -9.5, -8.5, -4.5, -2.5], reference, 0.25)
    assert list(steps) == [-24.5, -10.5, -9.5, -8.5, -4.5, -2.5]
    with pytest.raises(MeasurementError, match="-8.10"):
        offset_steps([-24.5, -10.5, -9.5, -8.1, -4.5], reference, 0.25)
    with pytest.raises(MeasurementError, match="rise"):
        offset_steps([-24.5, -9.5, -10.5, -8.5], reference, 0.25)
    assert within_steps(-3.2, [-24.5, -2.5], "overdrive") == -3.2
    with pytest.raises(MeasurementError, match="outside the fitted steps"):
        within_steps(-2.4, [-24.5, -2.5], "overdrive")


def bench_module():
    from modules import load

    return load("model_bench", "benches/model.py")


def test_bench_amplitude_and_reference_steps():
    bench = bench_module()
    assert bench.amplitude(-10.0) == pytest.approx(0.2)
    assert bench.amplitude(0.0) == pytest.approx(0.4 ** 0.5)

    # whole dBm around the model's drive, the drive itself between the second and third steps
    assert bench.reference_drives(-7.7) == [-25.0, -9.0, -8.0, -7.0, -6.0]
    assert bench.reference_drives(-9.0) == [-25.0, -10.0, -9.0, -8.0, -7.0]
    assert bench.reference_drives(-6.07) == [-25.0, -8.0, -7.0, -6.0, -5.0]
    offset_steps(bench.FIT_STEPS_DBM, bench.reference_drives(-7.7), bench.LEAST_OFFSET_DB)


def test_reference_deck_holds_its_own_steps():
    from measure.waveform import F0

    bench = bench_module()
    deck = bench.reference_deck("/corner/header.spice", "/run/cells.spice", [-25.0, -9.0, -8.0])
    assert "staircase.spice" not in deck
    assert deck.count("vamp envelope 0 pwl(") == 1
    assert f"{bench.amplitude(-9.0):.6g}" in deck and f"{bench.amplitude(-8.0):.6g}" in deck
    stop = float(re.search(r"(?m)^tran 6\.4p (\S+)$", deck)[1])
    assert stop * F0 == pytest.approx(180.08, abs=1e-3)


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node drv_out_high",
    "Warning: Dynamic gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Transient op started",
])
def test_bench_refuses_a_run_from_a_failed_operating_point(tmp_path, monkeypatch, line):
    import subprocess

    bench = bench_module()
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param vdd_pa=3.3\n")
    text = f"TROPA model blocks, test\n.include {header}\nr1 a 0 1k\n.end\n"

    def ngspice(command, **options):
        return subprocess.CompletedProcess(command, 0, "Circuit: TROPA model blocks, test\n" + line + "\nNo. of Data Rows : 10\n", "")

    monkeypatch.setattr(subprocess, "run", ngspice)
    with pytest.raises(MeasurementError, match="operating point"):
        bench.run(tmp_path, "test", text, str(header))
    assert line in (tmp_path / "test.log").read_text()


def test_step_lines_hold_the_code_as_a_thermometer():
    bench = bench_module()
    lines = bench.step_drive("_b", 5).split("\n")
    assert "vstep_hi_b step_hi_b 0 {vdd}" in lines and "vstep_lo_b step_lo_b 0 0" in lines
    assert "rstep5_b step_hi_b step5_b 1k" in lines and "rstep5_n_b step_lo_b step5_n_b 1k" in lines
    assert "rstep6_b step_lo_b step6_b 1k" in lines and "rstep6_n_b step_hi_b step6_n_b 1k" in lines
    for code in (0, 15):
        text = bench.step_drive("", code)
        high = sum(f"step_hi step{k} 1k" in text for k in range(1, 16))
        assert high == code
    assert bench.step_names("_x")[0] == "step1_x" and bench.step_names("_x")[15] == "step1_n_x" and len(bench.step_names()) == 30
    for code in (-1, 16, 7.0, "7"):
        with pytest.raises(MeasurementError, match="ramp code"):
            bench.step_drive("", code)


def test_ramp_codes_hold_the_corner_pair_unless_the_environment_names_them():
    bench = bench_module()
    assert bench.ramp_codes({"SIGNOFF_CORNER": "ff_hot"}) == ((0, 1, 2, 5, 7, 8, 11, 15), bench.RAMP_CODES)
    assert bench.ramp_codes({"SIGNOFF_CORNER": "ff_cold"}) == ((0, 1, 2, 5, 8, 11, 12, 15), bench.RAMP_CODES)
    assert bench.ramp_codes({"SIGNOFF_CORNER": "ss_hot"}) == ((0, 1, 2, 5, 8, 11, 14, 15), bench.RAMP_CODES)
    for corner, pair in bench.RAMP_PAIRS.items():
        codes, fitted = bench.ramp_codes({"SIGNOFF_CORNER": corner})
        assert set(fitted) <= set(codes) and pair[1] == pair[0] + 1 and set(pair) <= set(codes)
    assert bench.ramp_codes({"RAMP_CODES": "all", "SIGNOFF_CORNER": "tt"}) == (tuple(range(16)), tuple(range(16)))
    assert bench.ramp_codes({"RAMP_CODES": "0,7,15"}) == ((0, 7, 15), (0, 7, 15))
    with pytest.raises(MeasurementError):
        bench.ramp_codes({"RAMP_CODES": "0,7"})
    for environ in ({}, {"SIGNOFF_CORNER": "tt_rchigh"}):
        with pytest.raises(MeasurementError, match="make ramp-sweep"):
            bench.ramp_codes(environ)


def test_slow_codes_run_longer_in_both_runs():
    bench = bench_module()
    assert bench.whole_cycles(0) == 120 and bench.halves_cycles(0) == 120
    assert bench.whole_cycles(1) == bench.halves_cycles(1) == 60
    assert bench.whole_cycles(8) == bench.RAMP_CYCLES and bench.halves_cycles(8) == bench.RAMP_HALVES_CYCLES


def test_split_places_the_ramp_in_both_halves():
    cells = CELLS + ".subckt ramp iref idrv bias_en step1 step1_n seg1 vdd vss\n.ends\n"
    cells = cells.replace(".subckt drv rf_in bias_en idrv drv_out vdd vss", ".subckt drv rf_in bias_en idrv drv_out vdd vss seg1")
    top = TOP.replace(".subckt top rf_in rf_out vdd_pa vdd vss iref bias_en high_en_n", ".subckt top rf_in rf_out vdd_pa vdd vss iref bias_en high_en_n step1 step1_n")
    top = top.replace("xdrv rf_in bias_en idrv drv_out vdd vss drv", "xdrv rf_in bias_en idrv drv_out vdd vss seg1 drv\nxramp iref idrv bias_en step1 step1_n seg1 vdd vss ramp")
    found = split_top(top, "top", read_subcircuits([cells, top]), "drv", ("bias", "ramp"), "drv_out")
    for half in found.values():
        assert "xramp iref idrv bias_en step1 step1_n seg1 vdd vss ramp" in half.text
        assert half.ports[-3:] == ["step1", "step1_n", "drv_out"]
    # with the bias alone shared, the segments join both halves
    with pytest.raises(MeasurementError, match="seg1 joins both halves"):
        split_top(top, "top", read_subcircuits([cells, top]), "drv", ("bias",), "drv_out")


def test_ramp_parameters_name_their_codes_and_refuse_a_gap():
    bench = bench_module()
    found = bench.ramp_parameters({0: -20.0, 4: -17.0})
    assert found == {"RAMP_FITTED": float(1 + (1 << 4) + (1 << 15)), "RAMP_DB_0": -20.0, "RAMP_DB_4": -17.0}
    with pytest.raises(MeasurementError, match="code 0"):
        bench.ramp_parameters({4: -17.0})
    with pytest.raises(MeasurementError):
        bench.ramp_parameters({0: -20.0, 15: 0.0})
    printed = {"ramp_fitted": float(1 + (1 << 4) + (1 << 15)), "ramp_db_0": -20.0, "ramp_db_4": -17.0}
    assert bench.read_ramp_parameters(printed) == found
    del printed["ramp_db_4"]
    with pytest.raises(MeasurementError, match="ramp_db_4"):
        bench.read_ramp_parameters(printed)
    with pytest.raises(MeasurementError, match="code 15"):
        bench.read_ramp_parameters({"ramp_fitted": 1.0, "ramp_db_0": -20.0})


def test_model_interpolates_the_ramp_in_db_between_fitted_codes(tmp_path):
    bench = bench_module()
    parameters = bench.ramp_parameters({0: -30.0, 10: -4.0})
    bench.compile_and_run(tmp_path, "ramp", ["-Pmodel_tb.DRIVE_DBM=-8"], parameters)
    printed = read_printed((tmp_path / "ramp.log").read_text(), [f"code_{code}_pout_dbm" for code in range(16)])
    full = printed["code_15_pout_dbm"]
    assert printed["high_pout_dbm"] == pytest.approx(full, abs=1e-6)
    assert printed["code_10_pout_dbm"] - full == pytest.approx(-4.0, abs=1e-6)
    assert printed["code_0_pout_dbm"] - full == pytest.approx(-30.0, abs=1e-6)
    # a fifth of the way from code 10 to 15, and half of the way from 0 to 10
    assert printed["code_11_pout_dbm"] - full == pytest.approx(-3.2, abs=1e-6)
    assert printed["code_5_pout_dbm"] - full == pytest.approx(-17.0, abs=1e-6)


def test_model_refuses_a_ramp_without_code_0(tmp_path):
    bench = bench_module()
    with pytest.raises(MeasurementError, match="failed"):
        bench.compile_and_run(tmp_path, "ramp", [], {"RAMP_FITTED": float(1 << 15)})


def test_sweep_table_draws_the_model_line_as_the_model_does(tmp_path):
    from modules import load

    bench = bench_module()
    table = load("ramp_table", "benches/ramp_table.py")

    # a sweep whose transistors follow a curve that no straight line between codes meets
    offsets = {code: -30.0 + 2.0 * code - 0.05 * code ** 2 for code in range(15)}
    fitted = (0, 1, 2, 5, 8, 11, 15)
    parameters = bench.ramp_parameters({code: offsets[code] for code in fitted if code != 15})
    bench.compile_and_run(tmp_path, "ramp", ["-Pmodel_tb.DRIVE_DBM=-8"], parameters)
    model = read_printed((tmp_path / "ramp.log").read_text(), [f"code_{code}_pout_dbm" for code in range(16)])
    full = model["code_15_pout_dbm"]
    printed = {"pout_model_dbm": full, "ramp_code_15_dbm": full + 0.1}
    printed.update({f"ramp_code_{code}_dbm": full + value + 0.1 for code, value in offsets.items()})
    printed.update({f"ramp_db_{code}": value for code, value in offsets.items()})

    errors = table.model_errors(printed, fitted)
    for code in range(16):
        assert errors[code] == pytest.approx(model[f"code_{code}_pout_dbm"] - printed[f"ramp_code_{code}_dbm"], abs=1e-5)
    assert errors[8] == pytest.approx(-0.1, abs=1e-9) and errors[3] == pytest.approx(-0.2, abs=1e-9)
