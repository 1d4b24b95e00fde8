from pathlib import Path

import pytest

from benches.logic import RTL, logic_failures, read_counts, reset_unknowns
from measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_bench_failures_are_counted():
    text = (CASES / "logic_bench_three_failures.log").read_text()
    assert read_counts(text, "checks", "failures", "FAIL") == (3, 413)


def test_reset_unknowns_are_counted():
    text = (CASES / "reset_bench_synchronous.log").read_text()
    assert read_counts(text, "observations", "reset_unknowns", "UNKNOWN") == (8, 136)


def test_unfinished_or_garbled_output_fails():
    text = (CASES / "logic_bench_three_failures.log").read_text()
    with pytest.raises(MeasurementError, match="did not finish"):
        read_counts(text.replace("failures = 3", ""), "checks", "failures", "FAIL")
    with pytest.raises(MeasurementError, match="unread line"):
        read_counts(text + "WARNING: something else\n", "checks", "failures", "FAIL")
    lines = [line for line in text.split("\n") if not line.startswith("FAIL at 826.125")]
    with pytest.raises(MeasurementError, match="2 FAIL lines"):
        read_counts("\n".join(lines), "checks", "failures", "FAIL")
    with pytest.raises(MeasurementError, match="twice"):
        read_counts(text + "failures = 3\n", "checks", "failures", "FAIL")
    with pytest.raises(MeasurementError, match="no checks"):
        read_counts("checks = 0\nfailures = 0\n", "checks", "failures", "FAIL")
    with pytest.raises(MeasurementError, match="unread line"):
        read_counts("checks = 413\nfailures = three\n", "checks", "failures", "FAIL")


def test_bench_passes_the_rtl_and_fails_a_stuck_block(tmp_path):
    failures, checks = logic_failures(tmp_path, "rtl", [RTL])
    assert failures == 0
    assert checks > 300
    stuck, stuck_checks = logic_failures(tmp_path, "stuck", [CASES / "ctrl_stuck_off.sv"])
    assert stuck_checks == checks
    assert stuck > 50


def test_reset_test_passes_the_rtl(tmp_path):
    unknowns, observations = reset_unknowns(tmp_path, "reset", [RTL])
    assert unknowns == 0
    assert observations > 100


def test_missing_source_or_tool_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError, match="iverilog exited"):
        logic_failures(tmp_path, "missing", [tmp_path / "nothing.sv"])
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="not installed"):
        logic_failures(tmp_path, "no_tool", [RTL])
