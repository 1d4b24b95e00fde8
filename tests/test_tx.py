import numpy as np
import pytest

from measure import MeasurementError
from measure import tx
from measure.waveform import F0
from test_waveform import uneven_time, write_table

SWITCH_CYCLE = 100


def table(tmp_path, columns=("time", "vsrc", "vout", "vdd", "idd", "vpa", "ipa"), drift_db=0.0, ipa_slope=0.0):
    """High range (12 dB) up to cycle 100, then the low range (4 dB), whose gain rises by drift_db a cycle.

    The rails draw 10 mA at 1.8 V and 20 mA at 3.3 V, and ipa changes by ipa_slope amperes a cycle.
    """
    time = uneven_time(200 / F0, 200 * 120, 3)
    phase = 2 * np.pi * F0 * time
    cycle = time * F0
    gain_db = np.where(cycle < SWITCH_CYCLE, 12.0, 4.0 + drift_db * (cycle - SWITCH_CYCLE))
    everything = {
        "time": time,
        "vsrc": 0.1125 * np.sin(phase),
        "vout": 10 ** (gain_db / 20) * 0.1125 / 2 * np.sin(phase - 0.5),
        "vdd": np.full_like(time, 1.8),
        "idd": np.full_like(time, 0.010),
        "vpa": np.full_like(time, 3.3),
        "ipa": 0.020 + ipa_slope * cycle,
    }
    return str(write_table(tmp_path / "tx.dat", {name: everything[name] for name in columns}))


def window(name, first, last):
    return ["--window", f"{name}={first / F0:.9e}:{last / F0:.9e}"]


def test_known_gains(tmp_path):
    figures = tx.measure([table(tmp_path), *window("high", 20, 60), *window("low", 140, 180)])
    assert figures["high_gain_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["low_gain_db"] == pytest.approx(4.0, abs=0.01)
    assert figures["low_settling_db"] == pytest.approx(0.0, abs=0.005)


def test_windows_kept_apart(tmp_path):
    figures = tx.measure([table(tmp_path), *window("high", 140, 180), *window("low", 20, 60)])
    assert figures["high_gain_db"] == pytest.approx(4.0, abs=0.01)
    assert figures["low_gain_db"] == pytest.approx(12.0, abs=0.01)


def test_gain_from_the_later_half(tmp_path):
    # 0.001 dB a cycle: the later half of cycles 140 to 180 centres on cycle 170
    figures = tx.measure([table(tmp_path, drift_db=0.001), *window("low", 140, 180)])
    assert figures["low_gain_db"] == pytest.approx(4.07, abs=0.005)
    assert figures["low_settling_db"] == pytest.approx(0.02, abs=0.002)


@pytest.mark.parametrize("drift_db", [0.003, -0.003])
def test_unsettled_window_fails(tmp_path, drift_db):
    # 20 cycles between the halves' centres give 0.06 dB, rising or falling
    with pytest.raises(MeasurementError, match="low window has not settled"):
        tx.measure([table(tmp_path, drift_db=drift_db), *window("high", 20, 60), *window("low", 140, 180)])


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    table(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tx.main([*window("high", 20, 60), *window("low", 140, 180), *window("again", 60, 100)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "high_gain_db",
        "low_gain_db",
        "again_gain_db",
        "high_settling_db",
        "low_settling_db",
        "again_settling_db",
    ]


@pytest.mark.parametrize("last", [60.5, 61])
def test_window_not_an_even_number_of_cycles(tmp_path, last):
    with pytest.raises(MeasurementError, match="not an even whole number"):
        tx.measure([table(tmp_path), *window("high", 20, last), *window("low", 140, 180)])


def test_window_past_table(tmp_path):
    with pytest.raises(MeasurementError, match="outside"):
        tx.measure([table(tmp_path), *window("high", 20, 60), *window("low", 180, 220)])


def test_reversed_window(tmp_path):
    with pytest.raises(MeasurementError, match="ends before it starts"):
        tx.measure([table(tmp_path), *window("high", 60, 20), *window("low", 140, 180)])


def test_repeated_window_name(tmp_path):
    with pytest.raises(MeasurementError, match="repeat"):
        tx.measure([table(tmp_path), *window("high", 20, 60), *window("high", 140, 180)])


def test_missing_window_option(tmp_path):
    with pytest.raises(SystemExit) as exit_status:
        tx.main([table(tmp_path)])
    assert exit_status.value.code != 0


@pytest.mark.parametrize("text", ["high=20n-60n", "20e-9:60e-9", "high=2x:3"])
def test_garbled_window(tmp_path, text):
    with pytest.raises(SystemExit) as exit_status:
        tx.main([table(tmp_path), "--window", text, *window("low", 140, 180)])
    assert exit_status.value.code != 0


def test_missing_column(tmp_path):
    path = table(tmp_path, columns=("time", "vsrc", "vdd"))
    with pytest.raises(MeasurementError, match="vout"):
        tx.measure([path, *window("high", 20, 60), *window("low", 140, 180)])


def power(name, first, last):
    return ["--power", f"{name}={first / F0:.9e}:{last / F0:.9e}"]


def test_known_power(tmp_path):
    figures = tx.measure([table(tmp_path), *window("high", 20, 60), *power("off", 120, 200)])
    assert figures["off_mw"] == pytest.approx(1.8 * 10 + 3.3 * 20, rel=1e-6)
    assert figures["off_settling_db"] == pytest.approx(0.0, abs=1e-6)


def test_power_from_the_later_half(tmp_path):
    # ipa rises 1 uA a cycle: the later half of cycles 120 to 200 averages 20.18 mA
    figures = tx.measure([table(tmp_path, ipa_slope=1e-6), *window("high", 20, 60), *power("off", 120, 200)])
    assert figures["off_mw"] == pytest.approx(1.8 * 10 + 3.3 * 20.18, rel=1e-5)


@pytest.mark.parametrize("slope", [2e-5, -2e-5])
def test_unsettled_power_fails(tmp_path, slope):
    # 40 cycles between the halves' centres move ipa by 0.8 mA of about 22 mA, 0.14 dB
    with pytest.raises(MeasurementError, match="off window has not settled"):
        tx.measure([table(tmp_path, ipa_slope=slope), *window("high", 20, 60), *power("off", 120, 200)])


def test_power_needs_supply_columns(tmp_path):
    path = table(tmp_path, columns=("time", "vsrc", "vout", "vdd", "vpa", "ipa"))
    with pytest.raises(MeasurementError, match="idd"):
        tx.measure([path, *window("high", 20, 60), *power("off", 120, 200)])
    assert "high_gain_db" in tx.measure([path, *window("high", 20, 60)])


def test_power_window_past_table(tmp_path):
    with pytest.raises(MeasurementError, match="outside"):
        tx.measure([table(tmp_path), *window("high", 20, 60), *power("off", 150, 210)])


def test_same_range_agrees(tmp_path):
    figures = tx.measure([table(tmp_path), *window("high", 20, 60), *window("again", 60, 100), "--same", "again=high"])
    assert figures["again_offset_db"] == pytest.approx(0.0, abs=0.005)


@pytest.mark.parametrize("pair", ["low=high", "high=low"])
def test_same_range_differs(tmp_path, pair):
    with pytest.raises(MeasurementError, match="bias has not settled"):
        tx.measure([table(tmp_path), *window("high", 20, 60), *window("low", 140, 180), "--same", pair])


def test_same_names_a_missing_window(tmp_path):
    with pytest.raises(MeasurementError, match="not given"):
        tx.measure([table(tmp_path), *window("high", 20, 60), "--same", "again=high"])
