from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import MeasurementError
from measure import sp

CASES = Path(__file__).parent / "cases"

# wide grid that misses the band edges: 2.38 and 2.41 GHz bracket 2.40 GHz, 2.47 and 2.50 GHz bracket 2.48 GHz
FREQUENCY = np.round(np.arange(0.1e9, 10.0e9 + 1, 0.03e9) / 1e6) * 1e6

# linear band sweep, 5 MHz apart with both edges
BAND = np.linspace(2.40e9, 2.48e9, 17)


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


def networks(tmp_path, high=None, low=None, high_band=None, low_band=None):
    """Paths of the four sweeps, each a plain network unless given."""
    return [
        high or write_network(tmp_path / "high.s2p"),
        low or write_network(tmp_path / "low.s2p"),
        high_band or write_network(tmp_path / "high_band.s2p", frequency=BAND),
        low_band or write_network(tmp_path / "low_band.s2p", frequency=BAND),
    ]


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
    band_path = str(CASES / "rc_ngspice_band.s2p")
    figures = sp.measure([path, path, band_path, band_path])

    s11, s21, _ = rc_network(np.array([2.40e9, 2.48e9]))
    assert figures["gain_db"] == pytest.approx(20 * np.log10(np.abs(s21[1])), abs=1e-4)
    assert figures["s11_high_db"] == pytest.approx(20 * np.log10(np.abs(s11)).max(), abs=1e-4)
    assert figures["s11_low_db"] == figures["s11_high_db"]

    grid = np.linspace(0.1e9, 10e9, 100)
    s11, s21, s22 = rc_network(grid)
    delta = np.abs(s11 * s22 - s21 * s21)
    rollett = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2) / (2 * np.abs(s21 * s21))
    assert figures["k_min"] == pytest.approx(rollett.min(), abs=1e-4)
    assert figures["delta_max"] == pytest.approx(delta.max(), abs=1e-5)


def test_known_figures(tmp_path):
    low_band = write_network(tmp_path / "low_band.s2p", s11_db=-9.0, frequency=BAND)
    figures = sp.measure(networks(tmp_path, low=write_network(tmp_path / "low.s2p", s11_db=-9.0), low_band=low_band))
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


@pytest.mark.parametrize("point", [2.40e9, 2.48e9])
def test_gain_dip_at_band_edge(tmp_path, point):
    high_band = write_network(tmp_path / "high_band.s2p", frequency=BAND, changes=[(point, 1, 0, 9.0)])
    figures = sp.measure(networks(tmp_path, high_band=high_band))
    assert figures["gain_db"] == pytest.approx(9.0, abs=1e-6)


@pytest.mark.parametrize("point", [2.40e9, 2.48e9])
def test_match_peak_at_band_edge(tmp_path, point):
    high_band = write_network(tmp_path / "high_band.s2p", frequency=BAND, changes=[(point, 0, 0, -3.0)])
    low_band = write_network(tmp_path / "low_band.s2p", frequency=BAND, changes=[(point, 0, 0, -6.0)])
    figures = sp.measure(networks(tmp_path, high_band=high_band, low_band=low_band))
    assert figures["s11_high_db"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["s11_low_db"] == pytest.approx(-6.0, abs=1e-6)


def test_points_inside_band(tmp_path):
    high_band = write_network(tmp_path / "high_band.s2p", frequency=BAND, changes=[(2.44e9, 1, 0, 11.0), (2.445e9, 0, 0, -5.0)])
    figures = sp.measure(networks(tmp_path, high_band=high_band))
    assert figures["gain_db"] == pytest.approx(11.0, abs=1e-6)
    assert figures["s11_high_db"] == pytest.approx(-5.0, abs=1e-6)


def test_band_is_read_from_the_band_sweep(tmp_path):
    # a dip just outside the band, and one inside it in the wide sweep only, do not count
    high = write_network(tmp_path / "high.s2p", changes=[(2.38e9, 1, 0, 9.0), (2.45e9, 1, 0, 9.0)])
    figures = sp.measure(networks(tmp_path, high=high))
    assert figures["gain_db"] == pytest.approx(15.0, abs=1e-6)


@pytest.mark.parametrize("frequency", [np.linspace(2.401e9, 2.48e9, 17), np.linspace(2.40e9, 2.479e9, 17)])
def test_band_sweep_without_its_edges_fails(tmp_path, frequency):
    low_band = write_network(tmp_path / "low_band.s2p", frequency=frequency)
    with pytest.raises(MeasurementError, match="band edge"):
        sp.measure(networks(tmp_path, low_band=low_band))


def test_coarse_band_sweep_fails(tmp_path):
    high_band = write_network(tmp_path / "high_band.s2p", frequency=np.linspace(2.40e9, 2.48e9, 5))
    with pytest.raises(MeasurementError, match="gap"):
        sp.measure(networks(tmp_path, high_band=high_band))


def test_reverse_gain_is_not_gain(tmp_path):
    high_band = write_network(tmp_path / "high_band.s2p", s21_db=15.0, s12_db=-30.0, frequency=BAND)
    figures = sp.measure(networks(tmp_path, high_band=high_band))
    assert figures["gain_db"] == pytest.approx(15.0, abs=1e-6)


def stability_pair(tmp_path, worse_in_high):
    # |S12 S21| of 0.5 at 7 GHz in one file, 0.25 everywhere else: K = 1.25 there, 2.125 elsewhere
    common = dict(s11_db=-80.0, s22_db=-80.0, s21_db=20 * np.log10(2.5), s12_db=20 * np.log10(0.1))
    worse = dict(common, changes=[(7.0e9, 1, 0, 20 * np.log10(5.0))])
    high = write_network(tmp_path / "high.s2p", **(worse if worse_in_high else common))
    low = write_network(tmp_path / "low.s2p", **(common if worse_in_high else worse))
    return sp.measure(networks(tmp_path, high=high, low=low))


@pytest.mark.parametrize("worse_in_high", [True, False])
def test_worst_stability_from_either_file(tmp_path, worse_in_high):
    figures = stability_pair(tmp_path, worse_in_high)
    assert figures["k_min"] == pytest.approx(1.25, rel=1e-4)
    assert figures["delta_max"] == pytest.approx(0.5, rel=1e-4)


def test_stability_outside_range_ignored(tmp_path):
    frequency = np.concatenate([[0.05e9], FREQUENCY, [12e9]])
    bad = [(0.05e9, 1, 0, 20 * np.log10(9.0)), (12e9, 1, 0, 20 * np.log10(9.0))]
    high = write_network(tmp_path / "high.s2p", frequency=frequency, changes=bad)
    figures = sp.measure(networks(tmp_path, high=high))
    reference = sp.measure(networks(tmp_path, high=write_network(tmp_path / "plain.s2p")))
    assert figures["k_min"] == pytest.approx(reference["k_min"], rel=1e-9)
    assert figures["delta_max"] == pytest.approx(reference["delta_max"], rel=1e-9)


def test_sweep_short_of_stability_range(tmp_path):
    short = write_network(tmp_path / "high.s2p", frequency=FREQUENCY[FREQUENCY <= 8e9])
    with pytest.raises(MeasurementError, match="does not cover"):
        sp.measure(networks(tmp_path, high=short))


def test_band_sweep_short_of_band(tmp_path):
    short = write_network(tmp_path / "low_band.s2p", frequency=np.linspace(2.36e9, 2.46e9, 21))
    with pytest.raises(MeasurementError, match="band edge"):
        sp.measure(networks(tmp_path, low_band=short))


@pytest.mark.parametrize("missing", ["low.s2p", "high_band.s2p"])
def test_missing_file(tmp_path, monkeypatch, capsys, missing):
    networks(tmp_path)
    (tmp_path / missing).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sp.main([]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert missing in captured.err


def test_garbled_file(tmp_path):
    path = Path(write_network(tmp_path / "high.s2p"))
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("0", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="Touchstone"):
        sp.measure(networks(tmp_path, high=str(path)))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    networks(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sp.main([]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["gain_db", "s11_high_db", "s11_low_db", "s11_high_ceiling_db", "s11_low_ceiling_db", "k_min", "delta_max"]


def ceiling(tmp_path, code, **levels):
    """The four sweeps of one pwr ceiling below full code, named as the sp deck writes them."""
    for name in ("high", "low"):
        write_network(tmp_path / f"{name}_c{code}.s2p", **levels)
        write_network(tmp_path / f"{name}_c{code}_band.s2p", frequency=BAND, **levels)


@pytest.mark.parametrize("worse", ["full", "ceiling"])
def test_worst_match_over_the_ceilings(tmp_path, worse):
    full_s11, ceiling_s11 = (-7.0, -11.0) if worse == "full" else (-11.0, -7.0)
    paths = networks(tmp_path, high_band=write_network(tmp_path / "high_band.s2p", s11_db=full_s11, frequency=BAND))
    ceiling(tmp_path, 11, s11_db=-13.0)
    ceiling(tmp_path, 5, s11_db=ceiling_s11)
    figures = sp.measure(paths + ["--ceilings", "11,5"])
    assert figures["s11_high_db"] == pytest.approx(full_s11, abs=1e-6)
    assert figures["s11_high_c11_db"] == pytest.approx(-13.0, abs=1e-6)
    assert figures["s11_high_c5_db"] == pytest.approx(ceiling_s11, abs=1e-6)
    assert figures["s11_low_c5_db"] == pytest.approx(ceiling_s11, abs=1e-6)
    assert figures["s11_high_ceiling_db"] == pytest.approx(-7.0, abs=1e-6)
    assert figures["s11_low_ceiling_db"] == pytest.approx(max(-12.0, ceiling_s11), abs=1e-6)


def test_stability_over_the_ceilings(tmp_path):
    paths = networks(tmp_path)
    ceiling(tmp_path, 8, s21_db=20.0, s12_db=-20.0)
    full = sp.measure(paths)
    both = sp.measure(paths + ["--ceilings", "8"])
    assert both["k_min"] < full["k_min"]
    assert both["delta_max"] > full["delta_max"]
    assert both["gain_db"] == full["gain_db"]
    assert both["gain_c8_db"] == pytest.approx(20.0, abs=1e-6)


def test_missing_ceiling_fails(tmp_path):
    paths = networks(tmp_path)
    ceiling(tmp_path, 11)
    (tmp_path / "low_c11_band.s2p").unlink()
    with pytest.raises(MeasurementError, match="low_c11_band.s2p: no such file"):
        sp.measure(paths + ["--ceilings", "11"])


@pytest.mark.parametrize("text", ["11,x", "15", "8,8", "-1"])
def test_garbled_ceilings_fail(tmp_path, text):
    with pytest.raises(SystemExit):
        sp.measure(networks(tmp_path) + ["--ceilings", text])
