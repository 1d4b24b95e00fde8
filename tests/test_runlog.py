from pathlib import Path

import pytest

from measure import MeasurementError
from measure.runlog import check_log

CASES = Path(__file__).parent / "cases"

CLEAN = """
Circuit: TROPA stress run, high range at -5.00 dBm

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 12000
"""


def test_clean_log_passes():
    check_log(CLEAN, "clean")


def test_recorded_log_with_a_failed_operating_point_is_refused():
    with pytest.raises(MeasurementError, match="singular matrix"):
        check_log((CASES / "ngspice_transient_op.log").read_text(), "back_high")


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node drv_out",
    "Warning: Dynamic gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "Warning: Gmin Stepping Failed",
])
def test_each_trace_of_a_failed_operating_point_is_refused(line):
    with pytest.raises(MeasurementError, match="operating point"):
        check_log(CLEAN + line + "\n", "run")


@pytest.mark.parametrize("line", ["Error: no such vector vout", "doAnalyses: TRAN:  Timestep too small", "simulation aborted"])
def test_errors_are_refused(line):
    with pytest.raises(MeasurementError, match="failed"):
        check_log(CLEAN + line + "\n", "run")
