"""Known answers of the flow bench's report reading, on report excerpts."""

import shutil
from pathlib import Path

import pytest

from gaito import flow, measure

CASE = Path(__file__).resolve().parent / "cases" / "flow"
BASE = Path(flow.PLATFORM) / flow.DESIGN / "base"


@pytest.fixture
def run(tmp_path):
    """A work folder laid out as the flow leaves it, with the good reports."""
    for kind in ("reports", "logs"):
        shutil.copytree(CASE / kind, tmp_path / kind / BASE)
    return tmp_path


def folders(work):
    return work / "reports" / BASE, work / "logs" / BASE


@pytest.mark.parametrize("name, worst", [("reports/corner_slow.rpt", 0.2253), ("reports/corner_fast.rpt", 0.1252),
                                         ("corner_violated.rpt", -0.0310)])
def test_worst_slack_of_setup_and_hold(name, worst):
    assert flow.worst_slack(CASE / name) == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("name", ["corner_unconstrained.rpt", "corner_no_hold.rpt", "corner_garbled.rpt",
                                  "corner_twice.rpt", "corner_missing.rpt"])
def test_unreadable_slack_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(CASE / name)


def test_drc_counts_each_occurrence():
    assert flow.drc_count(CASE / "reports" / "drc.lyrdb") == 3
    assert flow.drc_count(CASE / "drc_clean.lyrdb") == 0


@pytest.mark.parametrize("name", ["drc_truncated.lyrdb", "drc_no_items.lyrdb", "drc_missing.lyrdb"])
def test_unreadable_drc_fails(name):
    with pytest.raises(flow.FlowError):
        flow.drc_count(CASE / name)


def test_figures(run):
    assert flow.figures(*folders(run)) == {
        "slack_slow_ns": pytest.approx(0.2253), "slack_fast_ns": pytest.approx(0.1252), "violations": 1 + 2 + 3,
        "area_um2": pytest.approx(51794.9), "cells": 1493}


@pytest.mark.parametrize("replaced, by", [("logs/5_2_route.json", "route_no_antenna.json"),
                                          ("logs/5_2_route.json", "route_unfinished.json"),
                                          ("logs/6_report.json", "report_truncated.json"),
                                          ("reports/corner_fast.rpt", "corner_no_hold.rpt"),
                                          ("reports/drc.lyrdb", "drc_truncated.lyrdb"),
                                          ("reports/corner_slow.rpt", None)])
def test_figures_fail_on_a_bad_report(run, replaced, by):
    kind, name = replaced.split("/")
    target = run / kind / BASE / name
    target.unlink()
    if by:
        shutil.copy(CASE / by, target)
    with pytest.raises(flow.FlowError):
        flow.figures(*folders(run))


def test_a_failed_step_stops_the_bench(tmp_path):
    with pytest.raises(flow.FlowError, match="the flow exited 1"):
        flow.run("the flow", ["false"], tmp_path / "flow.log", {})


def test_main_prints_the_figures(run, capsys):
    assert flow.main(["--read", "--work", str(run)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["slack_slow_ns = 0.2253", "slack_fast_ns = 0.1252", "violations = 6", "area_um2 = 51794.9",
                     "cells = 1493"]


def test_main_prints_nothing_without_reports(tmp_path, capsys):
    assert flow.main(["--read", "--work", str(tmp_path)]) == measure.EXIT_INPUT
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
