import math

import numpy as np
import pytest

from measure.errors import MeasurementError
from measure.model import fit_current, fit_phase, fit_rapp, rapp_compression_drive, rapp_dbm, read_printed, series_element, thevenin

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
