from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import MeasurementError
from measure import sp

CASES = Path(__file__).parent / "cases"

# grid that misses the band edges: 2.38 and 2.41 GHz bracket 2.40 GHz, 2.47 and 2.50 GHz bracket 2.48 GHz
FREQUENCY = np.round(np.arange(0.1e9, 10.0e9 + 1, 0.03e9) / 1e6) * 1e6


def write_network(path, s11_db=-12.0, s21_db=15.0, s12_db=-30.0, s22_db=-10.0, frequency=FREQUENCY, changes=()):
    """Constant S-parameters with a few points replaced; changes holds (frequency, row, column, dB) entries."""
    values = np.zeros((frequency.size, 2, 2), complex)
    for (row, column), level in {(0, 0): s11_db, (1, 0): s21_db, (0, 1): s12_db, (1, 1): s22_db}.items():
        values[:, row, column] = 10 ** (level / 20) * np.exp(1j * (0.3 + row - column))
    for point, row, column, level in changes:
        index = np.argmin(np.abs(frequency - point))
        values[index, row, column] = 10 ** (level / 20) * np.exp(1j * 0.3)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=values, z0=50)
    network.write_touchstone(str(path))
    return str(path)


def rc_network(frequency):
    """Series 20 ohm, shunt 1 pF, series 30 ohm, between 50 ohm ports."""
    admittance = 2j * np.pi * frequency * 1e-12
    a = 1 + 20 * admittance
    b = 20 + 30 + 20 * 30 * admittance
    c = admittance
    d = 1 + 30 * admittance
    total = a + b / 50 + c * 50 + d
    s11 = (a + b / 50 - c * 50 - d) / total
    s21 = 2 / total
    s22 = (-a + b / 50 - c * 50 + d) / total
    return s11, s21, s22


def test_ngspice_file():
    path = str(CASES / "rc_ngspice.s2p")
    figures = sp.measure([path, path])

    band = np.linspace(2.40e9, 2.48e9, 81)
    s11, s21, _ = rc_network(band)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(np.abs(s21)).min(), abs=0.01)
    assert figures["s11_high_db"] == pytest.approx(20 * np.log10(np.abs(s11)).max(), abs=0.05)
    assert figures["s11_low_db"] == figures["s11_high_db"]

    grid = np.linspace(0.1e9, 10e9, 100)
    s11, s21, s22 = rc_network(grid)
    delta = np.abs(s11 * s22 - s21 * s21)
    rollett = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2) / (2 * np.abs(s21 * s21))
    assert figures["k_min"] == pytest.approx(rollett.min(), abs=1e-4)
    assert figures["delta_max"] == pytest.approx(delta.max(), abs=1e-5)


def test_known_figures(tmp_path):
    figures = sp.measure([write_network(tmp_path / "high.s2p"), write_network(tmp_path / "low.s2p", s11_db=-9.0)])
    assert figures["gain_db"] == pytest.approx(15.0, abs=1e-6)
    assert figures["s11_high_db"] == pytest.approx(-12.0, abs=1e-6)
    assert figures["s11_low_db"] == pytest.approx(-9.0, abs=1e-6)

    # products of equal phase, so the magnitudes give delta directly
    s21, s12, s22 = (10 ** (level / 20) for level in (15.0, -30.0, -10.0))
    s11 = np.array([10 ** (-12 / 20), 10 ** (-9 / 20)])
    delta = np.abs(s11 * s22 - s12 * s21)
    rollett = (1 - s11**2 - s22**2 + delta**2) / (2 * s12 * s21)
    assert figures["k_min"] == pytest.approx(rollett.min(), rel=1e-6)
    assert figures["delta_max"] == pytest.approx(delta.max(), rel=1e-6)
    assert rollett.argmin() != delta.argmax()


@pytest.mark.parametrize("point, edge", [(2.38e9, "lower"), (2.50e9, "upper")])
def test_gain_dip_at_band_edge(tmp_path, point, edge):
    # 9 dB just outside the band reaches each edge as 13 dB through interpolation
    high = write_network(tmp_path / "high.s2p", changes=[(point, 1, 0, 9.0)])
    figures = sp.measure([high, write_network(tmp_path / "low.s2p")])
    assert figures["gain_db"] == pytest.approx(13.0, abs=1e-6), edge


@pytest.mark.parametrize("point", [2.38e9, 2.50e9])
def test_match_peak_at_band_edge(tmp_path, point):
    high = write_network(tmp_path / "high.s2p", changes=[(point, 0, 0, -3.0)])
    low = write_network(tmp_path / "low.s2p", changes=[(point, 0, 0, -6.0)])
    figures = sp.measure([high, low])
    assert figures["s11_high_db"] == pytest.approx(-12.0 + 9.0 / 3, abs=1e-6)
    assert figures["s11_low_db"] == pytest.approx(-12.0 + 6.0 / 3, abs=1e-6)


def test_points_inside_band(tmp_path):
    high = write_network(tmp_path / "high.s2p", changes=[(2.44e9, 1, 0, 11.0), (2.44e9, 0, 0, -5.0)])
    figures = sp.measure([high, write_network(tmp_path / "low.s2p")])
    assert figures["gain_db"] == pytest.approx(11.0, abs=1e-6)
    assert figures["s11_high_db"] == pytest.approx(-5.0, abs=1e-6)


def test_reverse_gain_is_not_gain(tmp_path):
    high = write_network(tmp_path / "high.s2p", s21_db=15.0, s12_db=-30.0)
    figures = sp.measure([high, high])
    assert figures["gain_db"] == pytest.approx(15.0, abs=1e-6)


def stability_pair(tmp_path, worse_in_high):
    # |S12 S21| of 0.5 at 7 GHz in one file, 0.25 everywhere else: K = 1.25 there, 2.125 elsewhere
    common = dict(s11_db=-80.0, s22_db=-80.0, s21_db=20 * np.log10(2.5), s12_db=20 * np.log10(0.1))
    worse = dict(common, changes=[(7.0e9, 1, 0, 20 * np.log10(5.0))])
    high = write_network(tmp_path / "high.s2p", **(worse if worse_in_high else common))
    low = write_network(tmp_path / "low.s2p", **(common if worse_in_high else worse))
    return sp.measure([high, low])


@pytest.mark.parametrize("worse_in_high", [True, False])
def test_worst_stability_from_either_file(tmp_path, worse_in_high):
    figures = stability_pair(tmp_path, worse_in_high)
    assert figures["k_min"] == pytest.approx(1.25, rel=1e-4)
    assert figures["delta_max"] == pytest.approx(0.5, rel=1e-4)


def test_stability_outside_range_ignored(tmp_path):
    frequency = np.concatenate([[0.05e9], FREQUENCY, [12e9]])
    bad = [(0.05e9, 1, 0, 20 * np.log10(9.0)), (12e9, 1, 0, 20 * np.log10(9.0))]
    high = write_network(tmp_path / "high.s2p", frequency=frequency, changes=bad)
    figures = sp.measure([high, write_network(tmp_path / "low.s2p")])
    reference = sp.measure([write_network(tmp_path / "plain.s2p"), write_network(tmp_path / "low.s2p")])
    assert figures["k_min"] == pytest.approx(reference["k_min"], rel=1e-9)
    assert figures["delta_max"] == pytest.approx(reference["delta_max"], rel=1e-9)


def test_sweep_short_of_stability_range(tmp_path):
    short = write_network(tmp_path / "high.s2p", frequency=FREQUENCY[FREQUENCY <= 8e9])
    with pytest.raises(MeasurementError, match="does not cover"):
        sp.measure([short, write_network(tmp_path / "low.s2p")])


def test_sweep_short_of_band(tmp_path):
    short = write_network(tmp_path / "low.s2p", frequency=np.linspace(2.0e9, 2.46e9, 24))
    with pytest.raises(MeasurementError, match="does not cover"):
        sp.measure([write_network(tmp_path / "high.s2p"), short])


def test_missing_file(tmp_path, monkeypatch, capsys):
    write_network(tmp_path / "high.s2p")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sp.main([]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "low.s2p" in captured.err


def test_garbled_file(tmp_path):
    path = Path(write_network(tmp_path / "high.s2p"))
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("0", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="Touchstone"):
        sp.measure([str(path), write_network(tmp_path / "low.s2p")])


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_network(tmp_path / "high.s2p")
    write_network(tmp_path / "low.s2p")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sp.main([]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["gain_db", "s11_high_db", "s11_low_db", "k_min", "delta_max"]
