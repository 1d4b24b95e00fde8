import pytest

from measure import MeasurementError
from measure import low
from test_waveform import staircase, write_table

DRIVES = [-25, -4, -3, -2, -1, 0]
HIGH_GAINS = [12.0, 11.9, 11.6, 11.2, 10.6, 9.5]
LOW_GAINS = [6.0, 6.0, 6.0, 5.9, 5.7, 5.5]


def tables(tmp_path, high_gains=HIGH_GAINS, low_gains=LOW_GAINS, low_options=None):
    high_path = write_table(tmp_path / "low_high.dat", staircase(DRIVES, high_gains))
    low_path = write_table(tmp_path / "low_low.dat", staircase(DRIVES, low_gains, seed=2, **(low_options or {})))
    return str(high_path), str(low_path)


def test_known_drop(tmp_path):
    figures = low.measure(list(tables(tmp_path)))

    # high P1dB at -5/3 dBm, low range there interpolated between 5.9 dB and 5.7 dB of gain
    drive = -2 + 1 / 3
    high_pout = 9.2 + 0.4 / 3
    low_pout = drive + 5.9 - 0.2 / 3
    assert figures["p1db_dbm"] == pytest.approx(high_pout, abs=0.01)
    assert figures["drop_db"] == pytest.approx(high_pout - low_pout, abs=0.01)


def test_drop_sign(tmp_path):
    # tables given the other way round: the low range does not compress, so nothing is measured
    high_path, low_path = tables(tmp_path)
    with pytest.raises(MeasurementError, match="no step reaches"):
        low.measure([low_path, high_path])


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    tables(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert low.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["drop_db", "p1db_dbm", "low_h2_dbc", "low_h3_dbc"]


def test_unsettled_low_table(tmp_path):
    paths = tables(tmp_path, low_options={"unsettled": (4, 25, 40, 10 ** (-0.08 / 20))})
    with pytest.raises(MeasurementError, match="low_low.dat: step 4 has not settled"):
        low.measure(list(paths))


def test_missing_low_table(tmp_path, monkeypatch, capsys):
    tables(tmp_path)
    (tmp_path / "low_low.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert low.main([]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "low_low.dat" in captured.err


def test_low_table_short_of_drive(tmp_path):
    high_path = write_table(tmp_path / "low_high.dat", staircase(DRIVES, HIGH_GAINS))
    low_path = write_table(tmp_path / "low_low.dat", staircase(DRIVES[:3], LOW_GAINS[:3], seed=2))
    with pytest.raises(MeasurementError, match="outside the steps"):
        low.measure([str(high_path), str(low_path)])


def test_low_range_harmonics(tmp_path):
    import numpy as np

    from measure.waveform import F0

    high_path, _ = tables(tmp_path)
    columns = staircase(DRIVES, LOW_GAINS, seed=2)
    time = columns["time"]
    step = np.minimum((time * F0 // 60).astype(int), len(DRIVES) - 1)
    peak = np.sqrt(2 * 50 * 1e-3 * 10 ** ((np.asarray(DRIVES, float) + np.asarray(LOW_GAINS)) / 10))[step]
    columns["vout"] = columns["vout"] + peak * 10 ** (-35 / 20) * np.cos(3 * 2 * np.pi * F0 * time + 0.2)
    low_path = write_table(tmp_path / "low_low.dat", columns)

    # the staircase carries its second harmonic at 0.3 of the fundamental
    figures = low.measure([high_path, str(low_path)])
    assert figures["low_h2_dbc"] == pytest.approx(20 * np.log10(0.3), abs=0.05)
    assert figures["low_h3_dbc"] == pytest.approx(-35.0, abs=0.05)
