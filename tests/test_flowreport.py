import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, flowreport  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# detailed router

def test_router_takes_last_count():
    assert flowreport.router_violations(case("flow_route.log")) == 3


def test_router_unfinished_fails():
    with pytest.raises(MeasureError, match="never reports routing complete"):
        flowreport.router_violations(case("flow_route_unfinished.log"))


def test_router_without_count_fails():
    with pytest.raises(MeasureError, match="no violation count"):
        flowreport.router_violations("[INFO DRT-0198] Complete detail routing.\n")


# antennas

def test_antenna_counts():
    assert flowreport.antenna_violations(case("flow_timing_slow.log")) == (2, 3)


@pytest.mark.parametrize("text", [
    "",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n" * 2,
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n",
    "[INFO ANT-0002] Found some net violations.\n[INFO ANT-0001] Found 0 pin violations.\n",
])
def test_antenna_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        flowreport.antenna_violations(text)


# KLayout DRC

def test_drc_splits_chip_level_rules():
    counted, chip_level = flowreport.drc_violations(case("flow_drc.lyrdb"))
    assert counted == {"M2.b": 2, "V1.a": 2}
    assert chip_level == {"M1.j/k": 1, "AFil.g2/g3": 1}


def test_drc_clean_report():
    text = case("flow_drc.lyrdb")
    empty = text[:text.index("<items>")] + "<items>\n </items>\n</report-database>\n"
    assert flowreport.drc_violations(empty) == ({}, {})


@pytest.mark.parametrize("text", [
    "",
    "Number of DRC errors: 0\n",
    "<?xml version='1.0'?><report-database><categories/></report-database>",
    "<?xml version='1.0'?><other><categories/><items/></other>",
])
def test_drc_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        flowreport.drc_violations(text)


def test_drc_truncated_fails():
    with pytest.raises(MeasureError, match="not XML"):
        flowreport.drc_violations(case("flow_drc_truncated.lyrdb"))


def test_drc_unknown_rule_fails():
    text = case("flow_drc.lyrdb").replace("<category>'V1.a'</category>\n   <cell>", "<category>'V9.z'</category>\n   <cell>")
    with pytest.raises(MeasureError, match="unknown rule"):
        flowreport.drc_violations(text)


# timing

def test_timing_known_answer():
    assert flowreport.corner_timing(case("flow_timing_slow.log"), "slow") == (2.2001, 0.308, 264)


def test_negative_slack_keeps_its_sign():
    setup, hold, _ = flowreport.corner_timing(case("flow_timing_fast.log"), "fast")
    assert setup == pytest.approx(-0.042)
    assert flowreport.worst_slack(setup, hold) == pytest.approx(-0.042)


@pytest.mark.parametrize("setup, hold, worst", [(0.5, 0.1, 0.1), (0.1, 0.5, 0.1), (-0.2, 0.3, -0.2), (0.3, -0.2, -0.2)])
def test_worst_of_setup_and_hold_either_order(setup, hold, worst):
    assert flowreport.worst_slack(setup, hold) == worst


def test_timing_of_other_corner_fails():
    with pytest.raises(MeasureError, match="corner slow"):
        flowreport.corner_timing(case("flow_timing_slow.log"), "fast")


def test_timing_incomplete_constraints_fail():
    with pytest.raises(MeasureError, match="constraints incomplete"):
        flowreport.corner_timing(case("flow_timing_unconstrained.log"), "fast")


@pytest.mark.parametrize("text", [
    "",
    "timing fast endpoints 264\ntiming fast setup 1.0\n",
    "timing fast endpoints 264\ntiming fast setup 1.0\ntiming fast hold INF\n",
    "timing fast endpoints 264\ntiming fast setup 1.0\ntiming fast hold 1e30\n",
    "timing fast endpoints 264\ntiming fast setup 1.0\ntiming fast hold 0.1ns\n",
    "timing fast endpoints 264\ntiming fast setup 1.0\ntiming fast setup 0.5\ntiming fast hold 0.1\n",
    "timing fast endpoints 0\ntiming fast setup 1.0\ntiming fast hold 0.1\n",
])
def test_timing_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        flowreport.corner_timing(text, "fast")


# final metrics

def test_summary_known_answer():
    summary = flowreport.design_summary(case("flow_report.json"))
    assert summary == {"cells": 1001, "flip_flops": 121, "area": 14967, "utilisation": 0.428364}


@pytest.mark.parametrize("text", ["", "{", "[]", '{"finish__design__instance__count__stdcell": 1001}'])
def test_summary_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        flowreport.design_summary(text)
