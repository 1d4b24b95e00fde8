import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.waveform import F0, Window, dbm, read_table

COLUMNS = ("time", "vsrc", "vin", "iin", "vout", "vdd", "idd", "vpa", "ipa")


def uneven_time(stop, points, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4, 1.6, points)
    return np.concatenate([[0.0], np.cumsum(steps) * stop / steps.sum()])


def write_table(path, columns, names=None):
    names = names or list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " " + " ".join(f"{name:<15}" for name in names)
    np.savetxt(path, data, fmt="% .8e", delimiter=" ", header=header, comments="")
    return path


def staircase(
    drives_dbm,
    gains_db,
    ipa=None,
    idd=0.010,
    cycles=60,
    points_per_cycle=120,
    seed=1,
    unsettled=None,
):
    """Columns of a drive staircase: step k has the given drive and gain, a matched input and known supply currents."""
    steps = len(drives_dbm)
    time = uneven_time(steps * cycles / F0, steps * cycles * points_per_cycle, seed)
    step = np.minimum((time * F0 // cycles).astype(int), steps - 1)
    cycle = time * F0 - step * cycles

    pavs = 1e-3 * 10 ** (np.asarray(drives_dbm, float) / 10)
    pout = pavs * 10 ** (np.asarray(gains_db, float) / 10)
    source_peak = np.sqrt(8 * 50 * pavs)[step]
    output_peak = np.sqrt(2 * 50 * pout)[step]
    if unsettled:
        index, first, last, factor = unsettled
        output_peak = np.where((step == index) & (cycle >= first) & (cycle < last), output_peak * factor, output_peak)

    phase = 2 * np.pi * F0 * time
    vsrc = source_peak * np.sin(phase)
    vout = output_peak * np.sin(phase - 0.7) + 0.3 * output_peak * np.sin(2 * phase)
    ipa = np.full(steps, 0.020) if ipa is None else np.asarray(ipa, float)
    return {
        "time": time,
        "vsrc": vsrc,
        "vin": vsrc / 2,
        "iin": vsrc / 2 / 50,
        "vout": vout,
        "vdd": np.full_like(time, 1.8),
        "idd": np.full_like(time, idd),
        "vpa": np.full_like(time, 3.3),
        "ipa": ipa[step],
    }


def sine_table(cycles=30, points_per_cycle=100):
    time = uneven_time(cycles / F0, cycles * points_per_cycle, 7)
    phase = 2 * np.pi * F0 * time
    return {
        "time": time,
        "vsrc": 1.0 * np.sin(phase),
        "vin": 0.5 * np.sin(phase),
        "iin": 0.01 * np.sin(phase),
        "vout": 0.5 * np.cos(phase + 1.0),
        "vdd": np.full_like(time, 1.8),
        "idd": np.full_like(time, 0.010),
        "vpa": np.full_like(time, 3.3),
        "ipa": np.full_like(time, 0.020),
    }


def test_known_powers(tmp_path):
    table = read_table(write_table(tmp_path / "sine.dat", sine_table()))
    window = Window(table, 5 / F0, 20)

    assert window.output_power() == pytest.approx(2.5e-3, rel=1e-3)
    assert dbm(window.output_power()) == pytest.approx(3.98, abs=0.01)
    assert window.available_power() == pytest.approx(2.5e-3, rel=1e-3)
    assert window.input_power() == pytest.approx(2.5e-3, rel=1e-3)
    assert window.dc_power() == pytest.approx(0.018 + 0.066, rel=1e-9)


def test_harmonic_phasor(tmp_path):
    columns = sine_table()
    phase = 2 * np.pi * F0 * columns["time"]
    columns["vout"] = 0.5 * np.cos(phase + 1.0) + 0.05 * np.cos(2 * phase - 0.3) + 0.02 * np.cos(3 * phase + 0.6)
    window = Window(read_table(write_table(tmp_path / "harmonics.dat", columns)), 5 / F0, 20)

    assert window.phasor("vout") == pytest.approx(0.5 * np.exp(1.0j), abs=1e-3)
    assert window.phasor("vout", 2) == pytest.approx(0.05 * np.exp(-0.3j), abs=1e-3)
    assert window.phasor("vout", 3) == pytest.approx(0.02 * np.exp(0.6j), abs=1e-3)
    for order in (0, 1.5):
        with pytest.raises(MeasurementError, match="harmonic order"):
            window.phasor("vout", order)


def test_columns_by_name(tmp_path):
    columns = sine_table()
    columns["extra"] = np.full_like(columns["time"], 9.0)
    names = ["time", "extra", "vout", "ipa", "vpa", "idd", "vdd", "iin", "vin", "vsrc"]
    table = read_table(write_table(tmp_path / "shuffled.dat", columns, names))
    window = Window(table, 5 / F0, 20)

    assert window.output_power() == pytest.approx(2.5e-3, rel=1e-3)
    assert window.dc_power() == pytest.approx(0.084, rel=1e-9)


def test_dbm():
    assert dbm(1e-3) == 0.0
    assert dbm(2.5e-3) == pytest.approx(10 * math.log10(2.5))
    with pytest.raises(MeasurementError):
        dbm(0.0)
    with pytest.raises(MeasurementError):
        dbm(-1e-3)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(tmp_path / "absent.dat")


def test_missing_column(tmp_path):
    columns = sine_table()
    del columns["ipa"]
    with pytest.raises(MeasurementError, match="ipa"):
        read_table(write_table(tmp_path / "short.dat", columns), COLUMNS)


def test_text_in_number_field(tmp_path):
    path = write_table(tmp_path / "text.dat", sine_table())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=":41:"):
        read_table(path, COLUMNS)


def test_short_row(tmp_path):
    path = write_table(tmp_path / "row.dat", sine_table())
    lines = path.read_text().splitlines()
    lines[12] = " ".join(lines[12].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="fields"):
        read_table(path, COLUMNS)


def test_header_without_names(tmp_path):
    path = write_table(tmp_path / "bare.dat", sine_table())
    lines = path.read_text().splitlines()[1:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="vector names"):
        read_table(path, COLUMNS)


def test_nan_value(tmp_path):
    columns = sine_table()
    columns["vout"][50] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        read_table(write_table(tmp_path / "nan.dat", columns), COLUMNS)


def test_time_not_rising(tmp_path):
    columns = sine_table()
    columns["time"][20] = columns["time"][19]
    with pytest.raises(MeasurementError, match="time"):
        read_table(write_table(tmp_path / "time.dat", columns), COLUMNS)


def test_window_outside_table(tmp_path):
    table = read_table(write_table(tmp_path / "sine.dat", sine_table(cycles=30)))
    with pytest.raises(MeasurementError, match="outside"):
        Window(table, 15 / F0, 20)
