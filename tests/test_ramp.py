import math

import numpy as np
import pytest

from measure import MeasurementError
from measure import ramp
from test_waveform import write_table

T0 = 0.5e-6
STEP = 200e-9
CODES = 15


def staircase(time, tau, size=1.0, slow_edge=None, slow_tau=None):
    """A value that steps by size at every edge, up to code 15 and back, settling with tau (slow_tau at slow_edge)."""
    value = np.zeros_like(time)
    for index, start in enumerate(ramp.edges(T0, STEP, CODES)):
        sign = 1.0 if index < CODES else -1.0
        constant = slow_tau if index + 1 == slow_edge else tau
        after = time >= start
        value[after] += sign * size * (1 - np.exp(-(time[after] - start) / constant))
    return value


def columns(driver_tau=10e-9, replica_tau=5e-9, bias_tau=5e-9, **options):
    time = np.arange(0, T0 + 32 * STEP, 0.5e-9)
    return {
        "time": time,
        "driver_ma": 1.0 + staircase(time, driver_tau, 0.3, **options),
        "replica_d": 1.7 + staircase(time, replica_tau, 0.01),
        "vbias_a": 0.6 + staircase(time, bias_tau, 0.005),
    }


def measure(tmp_path, data):
    return ramp.measure(write_table(tmp_path / "ramp.dat", data), T0, STEP, CODES)[0]


def test_known_settling(tmp_path):
    figures = measure(tmp_path, columns())

    # a first-order step enters 1 % of itself after tau ln 100
    assert figures["driver_ma_settle_ns"] == pytest.approx(10 * math.log(100), abs=0.6)
    assert figures["replica_d_settle_ns"] == pytest.approx(5 * math.log(100), abs=0.6)
    assert figures["settle_ns"] == pytest.approx(figures["driver_ma_settle_ns"])
    assert figures["driver_ma_steps"] == 30


def test_twice_the_time_constant_doubles_the_figure(tmp_path):
    first = measure(tmp_path, columns(driver_tau=10e-9))
    second = measure(tmp_path, columns(driver_tau=20e-9))
    assert second["driver_ma_settle_ns"] == pytest.approx(2 * first["driver_ma_settle_ns"], rel=0.03)


@pytest.mark.parametrize("edge", [1, 15, 16, 30])
def test_one_slow_step_is_found_up_or_down(tmp_path, edge):
    figures = measure(tmp_path, columns(slow_edge=edge, slow_tau=18e-9))
    assert figures["driver_ma_settle_ns"] == pytest.approx(18 * math.log(100), abs=1.0)


def test_slowest_quantity_wins_in_either_order(tmp_path):
    slow_bias = measure(tmp_path, columns(driver_tau=6e-9, bias_tau=15e-9))
    slow_driver = measure(tmp_path, columns(driver_tau=15e-9, bias_tau=6e-9))
    assert slow_bias["settle_ns"] == pytest.approx(15 * math.log(100), abs=0.8)
    assert slow_driver["settle_ns"] == pytest.approx(slow_bias["settle_ns"], abs=0.5)


def test_missing_quantity_fails(tmp_path):
    data = columns()
    del data["replica_d"]
    with pytest.raises(MeasurementError):
        measure(tmp_path, data)


def test_table_that_stops_early_fails(tmp_path):
    data = {name: values[: len(values) // 2] for name, values in columns().items()}
    with pytest.raises(MeasurementError):
        measure(tmp_path, data)


def test_quantity_that_never_moves_fails(tmp_path):
    data = columns()
    data["vbias_a"] = np.full_like(data["time"], 0.6)
    with pytest.raises(MeasurementError):
        measure(tmp_path, data)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ramp.dat"
    path.write_text("time driver_ma replica_d vbias_a\n0 1 x 0.6\n")
    with pytest.raises(MeasurementError):
        ramp.measure(path, T0, STEP, CODES)
