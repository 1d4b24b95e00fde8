from pathlib import Path

import pytest

from benches.flow import count_markers, flow_environment, read_figures, worst
from measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def figures(name):
    return read_figures((CASES / name).read_text())


def test_worst_slack_in_either_corner():
    slack, counts = figures("flow_figures_setup_slow.txt")
    assert worst(slack, "setup") == pytest.approx(1.8125)
    assert worst(slack, "hold") == pytest.approx(0.0625)
    assert counts == {"route_drc": 3, "antenna_nets": 1, "unrouted_nets": 2}

    slack, counts = figures("flow_figures_setup_fast.txt")
    assert worst(slack, "setup") == pytest.approx(-1.8125)
    assert worst(slack, "hold") == pytest.approx(-0.0625)
    assert sum(counts.values()) == 0


def test_missing_or_garbled_figures_fail():
    text = (CASES / "flow_figures_setup_slow.txt").read_text()
    with pytest.raises(MeasurementError, match="no hold slack at the fast corner"):
        read_figures(text.replace("hold fast 0.0625\n", ""))
    with pytest.raises(MeasurementError, match="no antenna_nets"):
        read_figures(text.replace("antenna_nets 1\n", ""))
    with pytest.raises(MeasurementError, match="unread figure"):
        read_figures(text.replace("setup slow 1.8125", "setup slow 1.81x5"))
    with pytest.raises(MeasurementError, match="unread line"):
        read_figures(text + "setup typical 4.0\n")
    with pytest.raises(MeasurementError, match="twice"):
        read_figures(text + "route_drc 0\n")
    with pytest.raises(MeasurementError, match="no path is constrained"):
        read_figures(text.replace("hold slow 0.4210", "hold slow 1e+30"))
    with pytest.raises(MeasurementError, match="no setup slack"):
        read_figures("")


def test_drc_items_are_counted():
    assert count_markers((CASES / "drc_two_items.lyrdb").read_text()) == 2
    assert count_markers((CASES / "drc_clean.lyrdb").read_text()) == 0


def test_garbled_drc_report_fails():
    text = (CASES / "drc_two_items.lyrdb").read_text()
    with pytest.raises(MeasurementError, match="not a report database"):
        count_markers(text[: len(text) // 2])
    with pytest.raises(MeasurementError, match="no item list"):
        count_markers(text.replace("<items>", "<entries>").replace("</items>", "</entries>"))
    with pytest.raises(MeasurementError, match="multiplicity"):
        count_markers(text.replace("<multiplicity>1</multiplicity>", "<multiplicity>many</multiplicity>", 1))


def test_flow_runs_without_a_calling_make_s_flags():
    calling = {"PATH": "/usr/bin", "MAKEFLAGS": " -j3 -Otarget --jobserver-auth=fifo:/tmp/GMfifo1", "MFLAGS": "-j3",
               "MAKELEVEL": "1", "FLOW_HOME": "/opt/orfs/flow"}
    assert flow_environment(calling) == {"PATH": "/usr/bin", "FLOW_HOME": "/opt/orfs/flow"}
