import numpy as np
import pytest

from measure import MeasurementError
from measure import tx
from measure.waveform import F0
from test_waveform import uneven_time, write_table

SWITCH_CYCLE = 100


def table(tmp_path, columns=("time", "vsrc", "vout", "vdd")):
    time = uneven_time(200 / F0, 200 * 120, 3)
    phase = 2 * np.pi * F0 * time
    gain = np.where(time * F0 < SWITCH_CYCLE, 10 ** (12 / 20), 10 ** (4 / 20))
    everything = {
        "time": time,
        "vsrc": 0.1125 * np.sin(phase),
        "vout": gain * 0.1125 / 2 * np.sin(phase - 0.5),
        "vdd": np.full_like(time, 1.8),
    }
    return str(write_table(tmp_path / "tx.dat", {name: everything[name] for name in columns}))


def window(first, last):
    return f"{first / F0:.9e}:{last / F0:.9e}"


def test_known_gains(tmp_path):
    figures = tx.measure([table(tmp_path), "--high", window(20, 60), "--low", window(140, 180)])
    assert figures["high_gain_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["low_gain_db"] == pytest.approx(4.0, abs=0.01)


def test_windows_kept_apart(tmp_path):
    figures = tx.measure([table(tmp_path), "--high", window(140, 180), "--low", window(20, 60)])
    assert figures["high_gain_db"] == pytest.approx(4.0, abs=0.01)
    assert figures["low_gain_db"] == pytest.approx(12.0, abs=0.01)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    table(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tx.main(["--high", window(20, 60), "--low", window(140, 180)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["high_gain_db", "low_gain_db"]


def test_partial_cycle_window(tmp_path):
    with pytest.raises(MeasurementError, match="whole number"):
        tx.measure([table(tmp_path), "--high", window(20, 60.5), "--low", window(140, 180)])


def test_window_past_table(tmp_path):
    with pytest.raises(MeasurementError, match="outside"):
        tx.measure([table(tmp_path), "--high", window(20, 60), "--low", window(180, 220)])


def test_reversed_window(tmp_path):
    with pytest.raises(MeasurementError):
        tx.measure([table(tmp_path), "--high", window(60, 20), "--low", window(140, 180)])


def test_missing_window_option(tmp_path):
    with pytest.raises(SystemExit) as exit_status:
        tx.main([table(tmp_path), "--high", window(20, 60)])
    assert exit_status.value.code != 0


def test_garbled_window(tmp_path):
    with pytest.raises(SystemExit) as exit_status:
        tx.main([table(tmp_path), "--high", "20n-60n", "--low", window(140, 180)])
    assert exit_status.value.code != 0


def test_missing_column(tmp_path):
    path = table(tmp_path, columns=("time", "vsrc", "vdd"))
    with pytest.raises(MeasurementError, match="vout"):
        tx.measure([path, "--high", window(20, 60), "--low", window(140, 180)])
