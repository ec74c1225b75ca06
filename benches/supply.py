#!/usr/bin/env python3
"""Oscillator pushing by the supply at band 4 with vctrl held at 0.55 V, at tt and outside sign-off."""

import os
import sys

import numpy as np

from crossings import Crossing, corner, header, limits, netlist
from deckrun import ROOT, figure, note, run
from measure import MeasureError
from measure.spice import read_points

FOLDER = ROOT / "build/supply"
SUPPLIES = (1.14, 1.20, 1.26)


def crossing(vdd):
    return Crossing("tt_%dmv" % round(vdd * 1000), "tt", vdd, 27, "typ", "typ", "typ", 2)


def point(log, vdd):
    """(supply, vmid, frequency, pump reference current) of one run, whose supply must be VDD."""
    points = read_points(log, "vco_supply", ("vdd", "vmid", "f", "icp"))
    if len(points) != 1:
        raise MeasureError("%d vco_supply lines, expected one" % len(points))
    found = points[0]
    if abs(found[0] - vdd) > 1e-6:
        raise MeasureError("run at %.3f V reports a supply of %.4f V" % (vdd, found[0]))
    return found


def slope(points):
    """Least-squares slope of a positive quantity over (vdd, value) pairs."""
    supplies = np.array([vdd for vdd, _ in points], dtype=float)
    values = np.array([value for _, value in points], dtype=float)
    if len(set(supplies)) < 2:
        raise MeasureError("a slope needs runs at two supplies at least, got %s" % sorted(set(supplies)))
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("values %s are not all positive" % values)
    return float(np.polyfit(supplies, values, 1)[0])


def main():
    spec = limits()
    FOLDER.mkdir(parents=True, exist_ok=True)
    cells = FOLDER / "cells.spice"
    cells.write_text(netlist())

    results = []
    for vdd in SUPPLIES:
        case = crossing(vdd)
        (FOLDER / case.name).mkdir(exist_ok=True)
        (FOLDER / case.name / "header.spice").write_text(
            header(case, spec["kit"], os.environ.get("PDK_ROOT", "/opt/pdk"), spec))
        log, cpu, _ = run(corner(case, cells, FOLDER), "vco_supply", timeout_s=900)
        supply, vmid, frequency, current = point(log, vdd)
        note("vdd %.2f V: vmid %.4f V, band 4 at 0.55 V runs at %.5f GHz, pump reference %.2f uA, %.0f s of CPU" % (
            supply, vmid, frequency / 1e9, current * 1e6, cpu))
        results.append((supply, vmid, frequency))

    low, middle, high = results
    whole = slope([(vdd, f) for vdd, _, f in results])
    figure("pushing_ghz_per_v", whole / 1e9)
    figure("pushing_low_ghz_per_v", slope([(low[0], low[2]), (middle[0], middle[2])]) / 1e9)
    figure("pushing_high_ghz_per_v", slope([(middle[0], middle[2]), (high[0], high[2])]) / 1e9)
    figure("pushing_pct_per_v", whole / middle[2] * 100)
    figure("vmid_per_vdd", slope([(vdd, vmid) for vdd, vmid, _ in results]))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print("supply: %s" % error, file=sys.stderr)
        sys.exit(1)
