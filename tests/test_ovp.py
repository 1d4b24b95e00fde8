import numpy as np
import pytest

from measure import MeasurementError
from measure import ovp
from measure.waveform import F0
from test_waveform import write_table

CYCLES = 600
FINAL = 20e-6


def current(time, overshoot=0.3, delay=10e-9, rise=30e-9, fall=60e-9):
    """Zero, a ramp to (1 + overshoot) of FINAL by rise, a fall to FINAL by fall, then FINAL."""
    peak = FINAL * (1 + overshoot)
    return np.interp(time, [0, delay, rise, fall, time[-1]], [0, 0, peak, FINAL, FINAL])


def columns(shape=current, cycles=CYCLES, points=64, **options):
    time = np.linspace(0, cycles / F0, cycles * points + 1)
    return {
        "time": time,
        "vout": 2 * np.sin(2 * np.pi * F0 * time),
        "vdd": np.full_like(time, 1.8),
        "vpa": np.full_like(time, 3.6),
        "iovp": shape(time, **options) * (1 + 0.01 * np.sin(2 * np.pi * F0 * time)),
    }


def measure(tmp_path, data):
    return ovp.measure([str(write_table(tmp_path / "ovp.dat", data))])


def test_known_response(tmp_path):
    figures = measure(tmp_path, columns())

    # the fall from 1.3 to 1.0 of FINAL between 30 and 60 ns enters the 5 % band at 55 ns
    assert figures["final_ua"] == pytest.approx(20.0, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(30.0, abs=0.5)
    assert figures["settle_ns"] == pytest.approx(55.0, abs=0.6)
    assert figures["vdd_pa_v"] == pytest.approx(3.6)


def test_overshoot_and_settling_follow_the_response(tmp_path):
    small = measure(tmp_path, columns(overshoot=0.1, fall=120e-9))

    # 1.1 to 1.0 between 30 and 120 ns leaves the band at 75 ns
    assert small["overshoot_pct"] == pytest.approx(10.0, abs=0.5)
    assert small["settle_ns"] == pytest.approx(75.0, abs=0.6)


def test_no_overshoot_reads_zero(tmp_path):
    def rise(time):
        return FINAL * (1 - np.exp(-time / 20e-9))

    figures = measure(tmp_path, columns(shape=rise))
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.6)

    # 5 % of the final value is reached at 20 ns ln 20
    assert figures["settle_ns"] == pytest.approx(20 * np.log(20), abs=0.6)


def test_unsettled_response_fails(tmp_path):
    def creep(time):
        return FINAL * time / time[-1]

    with pytest.raises(MeasurementError, match="still moves"):
        measure(tmp_path, columns(shape=creep))


def test_slow_tail_cut_short_fails(tmp_path):
    # a first-order rise of 80 ns seen for 600 cycles (245 ns): about 5 % remains at the end, and the last
    # two groups of 20 cycles differ by about 0.5 %, so the run is refused rather than read against that end
    def slow(time):
        return FINAL * (1 - np.exp(-time / 80e-9))

    with pytest.raises(MeasurementError, match="still moves"):
        measure(tmp_path, columns(shape=slow))


def test_no_action_fails(tmp_path):
    def idle(time):
        return np.full_like(time, 0.1e-6)

    with pytest.raises(MeasurementError, match="did not act"):
        measure(tmp_path, columns(shape=idle))


def test_short_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cycles"):
        measure(tmp_path, columns(cycles=40))


def test_missing_column_fails(tmp_path):
    data = columns()
    del data["iovp"]
    with pytest.raises(MeasurementError, match="iovp"):
        measure(tmp_path, data)


def test_garbled_table_fails(tmp_path):
    path = write_table(tmp_path / "ovp.dat", columns())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((MeasurementError, ValueError)):
        ovp.measure([str(path)])
