import numpy as np
import pytest

from measure import MeasurementError
from measure import pcomp
from measure.waveform import F0
from test_waveform import staircase as bare_staircase, write_table

DRIVES = [-25, -4, -3, -2, -1, 0]
COMPRESSION = [0, 0.1, 0.4, 0.8, 1.4, 2.5]
GAIN = 12.0
P1DB = -2 + 1 / 3 + GAIN - 1
IPA = [0.010, 0.010, 0.010, 0.010, 0.020, 0.030]


# current of the protection into idrv at each step, uA; it rises over the last step's first two thirds
IOVP = [0.02, 0.02, 0.03, 0.05, 0.1, 0.4]


def with_protection(columns, iovp=IOVP, cycles=60, early_ua=5.0):
    time = columns["time"]
    step = np.minimum((time * F0 // cycles).astype(int), len(iovp) - 1)
    early = time * F0 - step * cycles < 2 * cycles // 3
    return {**columns, "iovp": 1e-6 * (np.asarray(iovp, float)[step] + np.where(early, early_ua, 0.0))}


def staircase(drives, gains, cycles=60, **options):
    return with_protection(bare_staircase(drives, gains, cycles=cycles, **options), (IOVP + [0.4] * len(drives))[: len(drives)], cycles)


def table(tmp_path, name="pcomp.dat", drives=DRIVES, compression=COMPRESSION, **options):
    gains = [GAIN - value for value in compression]
    options.setdefault("ipa", IPA[: len(drives)])
    return write_table(tmp_path / name, staircase(drives, gains, **options))


# harmonics of vout for each step, dBc; the fourth stands above both so that a wrong order shows
LEVELS = {2: [-40, -30, -28, -26, -23, -20], 3: [-60, -45, -42, -39, -33, -30], 4: [-12] * 6}


def with_harmonics(columns, levels=LEVELS, drives=DRIVES, compression=COMPRESSION, cycles=60, early_db=0.0):
    """The staircase's vout again, with each harmonic at its level against the step's fundamental.

    Before the last third of each step the harmonics stand early_db higher."""
    time = columns["time"]
    step = np.minimum((time * F0 // cycles).astype(int), len(drives) - 1)
    early = time * F0 - step * cycles < 2 * cycles // 3
    pout = 1e-3 * 10 ** ((np.asarray(drives, float) + GAIN - np.asarray(compression, float)) / 10)
    peak = np.sqrt(2 * 50 * pout)[step]
    phase = 2 * np.pi * F0 * time
    vout = peak * np.sin(phase - 0.7)
    for order, dbc in levels.items():
        level = np.asarray(dbc, float)[step] + np.where(early, early_db, 0.0)
        vout = vout + peak * 10 ** (level / 20) * np.cos(order * phase + 0.4 * order)
    return {**columns, "vout": vout}


def expected_pae(step):
    drive = DRIVES[step]
    pout = 10 ** ((drive + GAIN - COMPRESSION[step]) / 10)
    pin = 10 ** (drive / 10)
    pdc = 1.8 * 10 + 3.3 * IPA[step] * 1e3
    return 100 * (pout - pin) / pdc


def test_known_compression_point(tmp_path):
    figures = pcomp.measure([str(table(tmp_path))])

    # first crossing lies a third of the way from -2 dBm to -1 dBm
    assert figures["drive_p1db_dbm"] == pytest.approx(-2 + 1 / 3, abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(9.2 + 0.4 / 3, abs=0.01)
    assert figures["gain_ss_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["dc_power_p1db_mw"] == pytest.approx(18 + 3.3 * (10 + 10 / 3), rel=2e-3)
    assert (figures["bracket_lower_dbm"], figures["bracket_upper_dbm"]) == pytest.approx((-2, -1), abs=0.01)
    pae = expected_pae(3) + (expected_pae(4) - expected_pae(3)) / 3
    assert figures["pae_pct"] == pytest.approx(pae, rel=3e-3)


def test_harmonics_at_compression_point(tmp_path):
    columns = with_harmonics(staircase(DRIVES, [GAIN - value for value in COMPRESSION], ipa=IPA))
    figures = pcomp.measure([str(write_table(tmp_path / "harmonics.dat", columns))])

    # a third of the way from -2 dBm to -1 dBm, as the power figures are read
    assert figures["h2_dbc"] == pytest.approx(-26 + 3 / 3, abs=0.05)
    assert figures["h3_dbc"] == pytest.approx(-39 + 6 / 3, abs=0.05)


def test_harmonics_follow_their_own_steps(tmp_path):
    # h2 falls with drive and h3 rises, so a swapped order or a reversed interpolation shows
    levels = {2: [-20, -22, -24, -27, -33, -36], 3: [-50, -44, -40, -38, -32, -28]}
    columns = with_harmonics(staircase(DRIVES, [GAIN - value for value in COMPRESSION], ipa=IPA), levels)
    figures = pcomp.measure([str(write_table(tmp_path / "crossed.dat", columns))])

    assert figures["h2_dbc"] == pytest.approx(-27 - 6 / 3, abs=0.05)
    assert figures["h3_dbc"] == pytest.approx(-38 + 6 / 3, abs=0.05)


def test_harmonics_from_last_third(tmp_path):
    columns = with_harmonics(staircase(DRIVES, [GAIN - value for value in COMPRESSION], ipa=IPA), early_db=6.0)
    figures = pcomp.measure([str(write_table(tmp_path / "early.dat", columns))])
    assert figures["h2_dbc"] == pytest.approx(-25, abs=0.05)
    assert figures["h3_dbc"] == pytest.approx(-37, abs=0.05)


def test_harmonics_without_output(tmp_path):
    columns = staircase(DRIVES, [GAIN - value for value in COMPRESSION], ipa=IPA)
    columns["vout"] = np.zeros_like(columns["time"])
    assert pcomp.main([str(write_table(tmp_path / "silent.dat", columns))]) != 0


def test_garbled_harmonic_table(tmp_path, capsys):
    columns = with_harmonics(staircase(DRIVES, [GAIN - value for value in COMPRESSION], ipa=IPA))
    path = write_table(tmp_path / "garbled.dat", columns)
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000][:30] + " #" + lines[3000][32:]
    path.write_text("\n".join(lines) + "\n")
    assert pcomp.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert ":3001:" in captured.err


def test_first_crossing_is_used(tmp_path):
    compression = [0, 0.5, 1.2, 0.9, 2.0]
    figures = pcomp.measure([str(table(tmp_path, drives=DRIVES[:5], compression=compression))])

    # between -4 dBm (0.5 dB) and -3 dBm (1.2 dB), not the later crossing
    assert figures["drive_p1db_dbm"] == pytest.approx(-4 + 0.5 / 0.7, abs=0.01)


def test_step_length_option(tmp_path):
    figures = pcomp.measure([str(table(tmp_path, cycles=30)), "--cycles", "30"])
    assert figures["p1db_dbm"] == pytest.approx(P1DB, abs=0.01)


def test_start_option(tmp_path):
    columns = staircase(DRIVES, [GAIN - value for value in COMPRESSION], ipa=IPA)
    columns["time"] = columns["time"] + 5e-9
    path = write_table(tmp_path / "late.dat", columns)
    assert pcomp.measure([str(path), "--start", "5e-9"])["p1db_dbm"] == pytest.approx(P1DB, abs=0.01)
    with pytest.raises(MeasurementError):
        pcomp.measure([str(path)])


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    table(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pcomp.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "p1db_dbm",
        "pae_pct",
        "drive_p1db_dbm",
        "gain_ss_db",
        "dc_power_p1db_mw",
        "bracket_lower_dbm",
        "bracket_upper_dbm",
        "h2_dbc",
        "h3_dbc",
        *[f"ovp_step{step}_ua" for step in range(len(DRIVES))],
        "ovp_current_ua",
    ]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(P1DB, abs=0.01)


def test_main_fails_on_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pcomp.main([]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "pcomp.dat" in captured.err


def test_main_fails_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pcomp.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_unsettled_step(tmp_path):
    path = table(tmp_path, unsettled=(3, 20, 40, 10 ** (0.1 / 20)))
    with pytest.raises(MeasurementError, match="step 3 has not settled"):
        pcomp.measure([str(path)])


def test_settling_within_limit(tmp_path):
    # a large start-up error in the first 20 cycles is allowed, and 0.03 dB later on
    path = table(tmp_path, unsettled=(2, 0, 20, 2.0))
    assert pcomp.measure([str(path)])["p1db_dbm"] == pytest.approx(P1DB, abs=0.01)
    path = table(tmp_path, "small.dat", unsettled=(2, 20, 40, 10 ** (0.03 / 20)))
    assert pcomp.measure([str(path)])["p1db_dbm"] == pytest.approx(P1DB, abs=0.01)


def test_small_signal_step_below_crossing(tmp_path):
    # step 1 is already 1.2 dB compressed, so the crossing would lie between it and the reference
    compression = [0, 1.2, 1.6, 2.0, 2.5, 3.0]
    with pytest.raises(MeasurementError, match="small-signal"):
        pcomp.measure([str(table(tmp_path, compression=compression))])


@pytest.mark.parametrize("gap", [1.2, 2.0])
def test_bracketing_steps_too_far_apart(tmp_path, gap):
    drives = [-25, -4, -3, -2, -2 + gap, -1 + gap]
    with pytest.raises(MeasurementError, match=f"{gap:.3f} dB of drive apart"):
        pcomp.measure([str(table(tmp_path, drives=drives))])


def test_wide_steps_away_from_crossing(tmp_path):
    # 3 dB between the lower steps is fine while the crossing lies between 1 dB steps
    drives = [-25, -9, -6, -3, -2, -1]
    figures = pcomp.measure([str(table(tmp_path, drives=drives))])
    assert figures["drive_p1db_dbm"] == pytest.approx(-3 + 1 / 3, abs=0.01)


def test_no_compression(tmp_path):
    with pytest.raises(MeasurementError, match="no step reaches"):
        pcomp.measure([str(table(tmp_path, compression=[0, 0.1, 0.2, 0.3, 0.5, 0.9]))])


def test_single_step(tmp_path):
    with pytest.raises(MeasurementError, match="at least 2"):
        pcomp.measure([str(table(tmp_path, drives=[-10], compression=[0]))])


def test_too_many_steps(tmp_path):
    drives = list(range(-18, 0, 2))
    with pytest.raises(MeasurementError, match="at most 8"):
        pcomp.measure([str(table(tmp_path, drives=drives, compression=np.linspace(0, 3, 9), ipa=[0.02] * 9, points_per_cycle=40))])


def test_drive_not_rising(tmp_path):
    drives = [-20, -10, -12, -2, 0, 2]
    with pytest.raises(MeasurementError, match="drive does not rise"):
        pcomp.measure([str(table(tmp_path, drives=drives))])


def test_table_ends_inside_step(tmp_path):
    columns = staircase(DRIVES, [GAIN - value for value in COMPRESSION], ipa=IPA)
    keep = columns["time"] < (5 * 60 + 30) / 2.45e9
    path = write_table(tmp_path / "cut.dat", {name: values[keep] for name, values in columns.items()})
    with pytest.raises(MeasurementError, match="whole number"):
        pcomp.measure([str(path)])


def test_supply_current_sign(tmp_path):
    with pytest.raises(MeasurementError, match="supplies"):
        pcomp.measure([str(table(tmp_path, idd=-0.010, ipa=[-0.02] * 6))])


def test_input_current_sign(tmp_path):
    columns = staircase(DRIVES, [GAIN - value for value in COMPRESSION], ipa=IPA)
    columns["iin"] = -columns["iin"]
    with pytest.raises(MeasurementError, match="rf_in"):
        pcomp.measure([str(write_table(tmp_path / "iin.dat", columns))])


def test_missing_column(tmp_path):
    columns = staircase(DRIVES, [GAIN - value for value in COMPRESSION], ipa=IPA)
    del columns["idd"]
    assert pcomp.main([str(write_table(tmp_path / "noidd.dat", columns))]) != 0


def test_protection_current_of_each_step(tmp_path):
    figures = pcomp.measure([str(table(tmp_path))])

    # read over the last third only, where the early 5 uA is gone
    for step, value in enumerate(IOVP):
        assert figures[f"ovp_step{step}_ua"] == pytest.approx(value, abs=5e-3)
    assert figures["ovp_current_ua"] == pytest.approx(0.4, abs=5e-3)


def test_protection_current_worst_is_the_largest_step_wherever_it_stands(tmp_path):
    columns = bare_staircase(DRIVES, [GAIN - value for value in COMPRESSION], ipa=IPA)
    path = write_table(tmp_path / "pcomp.dat", with_protection(columns, [0.9, 0.02, 0.03, 0.05, 0.1, 0.4]))
    assert pcomp.measure([str(path)])["ovp_current_ua"] == pytest.approx(0.9, abs=5e-3)


def test_missing_protection_current_fails(tmp_path):
    columns = bare_staircase(DRIVES, [GAIN - value for value in COMPRESSION], ipa=IPA)
    path = write_table(tmp_path / "pcomp.dat", columns)
    with pytest.raises(MeasurementError, match="iovp"):
        pcomp.measure([str(path)])
