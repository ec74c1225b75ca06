"""Violations and slack of the routed control logic, read from the OpenROAD flow's reports."""

import json
import math
import re
import xml.etree.ElementTree as ElementTree

from . import MeasureError

CORNERS = ("slow", "fast")

ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$")
TIMING = re.compile(r"^timing (\S+) (\S+) (\S+)\s*$")
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (.+?)\.?\s*$")

# global density and coverage rules are met by the chip's own fill, not by a block
CHIP_LEVEL = re.compile(r"density|coverage ratio", re.IGNORECASE)


def router_violations(text):
    """Violations left by the detailed router: its last count, once routing completed."""
    if ROUTER_DONE not in text:
        raise MeasureError("detailed route: the log never reports routing complete")
    counts = [int(match.group(1)) for match in map(ROUTER_COUNT.match, text.splitlines()) if match]
    if not counts:
        raise MeasureError("detailed route: no violation count in the log")
    return counts[-1]


def antenna_violations(text):
    """(nets, pins) of the one check_antennas report in text."""
    nets = [int(match.group(1)) for match in map(ANTENNA_NETS.match, text.splitlines()) if match]
    pins = [int(match.group(1)) for match in map(ANTENNA_PINS.match, text.splitlines()) if match]
    if len(nets) != 1 or len(pins) != 1:
        raise MeasureError("antenna check: expected one net and one pin count, found %d and %d"
                           % (len(nets), len(pins)))
    if pins[0] and not nets[0]:
        raise MeasureError("antenna check: %d pin violations on no net" % pins[0])
    return nets[0], pins[0]


def _strip(name):
    return (name or "").strip().strip("'")


def drc_violations(text):
    """(counted, chip_level) of a KLayout report database, each a dict of rule to count."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasureError("DRC report: not XML (%s)" % error) from None
    if root.tag != "report-database" or root.find("items") is None or root.find("categories") is None:
        raise MeasureError("DRC report: not a KLayout report database")

    descriptions = {}
    for category in root.find("categories").iter("category"):
        name = _strip(category.findtext("name"))
        if not name:
            raise MeasureError("DRC report: a rule without a name")
        descriptions[name] = category.findtext("description") or ""

    counted, chip_level = {}, {}
    for item in root.find("items").findall("item"):
        rule = _strip(item.findtext("category"))
        if rule not in descriptions:
            raise MeasureError("DRC report: item of unknown rule %r" % rule)
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise MeasureError("DRC report: multiplicity %r of rule %s" % (multiplicity, rule))
        target = chip_level if CHIP_LEVEL.search(descriptions[rule]) else counted
        target[rule] = target.get(rule, 0) + int(multiplicity)
    return counted, chip_level


def corner_timing(text, corner):
    """Worst setup and hold slack (ns) of one corner's timing run, and its endpoint count."""
    found = {}
    problems = []
    for line in text.splitlines():
        warning = SETUP_WARNING.match(line)
        if warning and int(warning.group(1)):
            problems.append("%s %s" % (warning.group(1), warning.group(2)))
        match = TIMING.match(line)
        if not match:
            continue
        if match.group(1) != corner:
            raise MeasureError("timing %s: line of corner %s" % (corner, match.group(1)))
        kind, value = match.group(2), match.group(3)
        if kind not in ("setup", "hold", "endpoints") or kind in found:
            raise MeasureError("timing %s: unexpected or repeated line %r" % (corner, line))
        try:
            found[kind] = float(value)
        except ValueError:
            raise MeasureError("timing %s: %s is %r" % (corner, kind, value)) from None
    if problems:
        raise MeasureError("timing %s: constraints incomplete: %s" % (corner, "; ".join(problems)))
    for kind in ("endpoints", "setup", "hold"):
        if kind not in found:
            raise MeasureError("timing %s: no %s line" % (corner, kind))
        if not math.isfinite(found[kind]) or abs(found[kind]) > 1e3:
            raise MeasureError("timing %s: %s of %r means no constrained path" % (corner, kind, found[kind]))
    if found["endpoints"] < 1:
        raise MeasureError("timing %s: no endpoints" % corner)
    return found["setup"], found["hold"], int(found["endpoints"])


SUMMARY = {
    "cells": "finish__design__instance__count__stdcell",
    "flip_flops": "finish__design__instance__count__class:sequential_cell",
    "area": "finish__design__instance__area__stdcell",
    "utilisation": "finish__design__instance__utilization",
}


def design_summary(text):
    """Cells, flip-flops, cell area (um2) and utilisation (0 to 1) from the flow's final metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise MeasureError("final metrics: not JSON (%s)" % error) from None
    summary = {}
    for name, key in SUMMARY.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MeasureError("final metrics: %s is %r" % (key, value))
        summary[name] = value
    return summary


def worst_slack(setup, hold):
    """The smaller of setup and hold slack, its sign kept."""
    return min(setup, hold)
