#!/usr/bin/env python3
"""Pulses at clk_out of benches/outbuf_gate.sp, read from the run's wrdata file."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from deckrun import bench_main, figure, note  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.edges import average_power_mw  # noqa: E402
from measure.pulses import edge_times, mean_period, pulse_widths  # noqa: E402
from measure.spice import read_wrdata  # noqa: E402

DATA = "outbuf_gate.txt"
START = 2e-9
END_MARGIN = 0.5e-9

# the enable is open for 4 + 1/32 periods in each of its 16 periods
SWEEPS = 16
OPEN_PERIODS = 4


def measure(data, vdd):
    """The figures of one run, from the wrdata columns in DATA."""
    for name in ("time", "v(vco_out)", "v(clk_out)", "i(Vopen)", "i(Vshut)"):
        if name not in data:
            raise MeasureError("%s: no column %s" % (DATA, name))
    t = data["time"]
    start, stop = START, t[-1] - END_MARGIN
    clock, out = data["v(vco_out)"], data["v(clk_out)"]

    period = mean_period(t, clock, vdd, start, stop)
    highs = pulse_widths(t, out, vdd, start, stop, 1)
    lows = pulse_widths(t, out, vdd, start, stop, -1)
    if highs.size < SWEEPS * (OPEN_PERIODS - 1) or highs.size > SWEEPS * (OPEN_PERIODS + 1):
        raise MeasureError("%d high pulses at clk_out, the enable opens for about %d"
                           % (highs.size, SWEEPS * OPEN_PERIODS))
    if lows.size == 0 or lows.max() < (OPEN_PERIODS - 1) * period:
        raise MeasureError("clk_out never stays low for %d periods, so the gate does not close"
                           % (OPEN_PERIODS - 1))

    # whole periods of the oscillator for the gate's own supply
    rises = t[np.nonzero((clock[:-1] < vdd / 2) & (clock[1:] >= vdd / 2))[0]]
    rises = rises[(rises >= start) & (rises <= stop)]
    window = (rises[0], rises[-1])
    return {
        "period": period,
        "highs": highs,
        "lows": lows,
        "input_duty": np.median(pulse_widths(t, clock, vdd, start, stop, 1)) / period,
        "duty": np.median(highs) / period,
        "rise": edge_times(t, out, vdd, start, stop, 1),
        "fall": edge_times(t, out, vdd, start, stop, -1),
        "gate_open_uw": 1e3 * average_power_mw(t, data["i(Vopen)"], vdd, *window),
        "gate_shut_uw": 1e3 * average_power_mw(t, data["i(Vshut)"], vdd, *window),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise MeasureError("not run by the sign-off command: SIGNOFF_DIR or SIGNOFF_VDD unset")
    found = measure(read_wrdata(Path(folder) / DATA), float(vdd))

    period = found["period"]
    high = found["highs"].min() / period
    low = found["lows"].min() / period
    note("oscillator period %.2f ps, duty cycle %.1f %% at vco_out" % (period * 1e12, 100 * found["input_duty"]))
    note("shortest high pulse %.3f of a period in %d, shortest low pulse %.3f in %d"
         % (high, found["highs"].size, low, found["lows"].size))
    note("duty cycle at clk_out %.1f %%" % (100 * found["duty"]))
    note("10-90 %% rise into 200 fF %.1f ps mean, %.1f ps largest"
         % (found["rise"].mean() * 1e12, found["rise"].max() * 1e12))
    note("90-10 %% fall into 200 fF %.1f ps mean, %.1f ps largest"
         % (found["fall"].mean() * 1e12, found["fall"].max() * 1e12))
    note("clock gate alone at 1.0 GHz, %.1f uW open and %.1f uW shut"
         % (found["gate_open_uw"], found["gate_shut_uw"]))
    figure("pulse_min_frac", min(high, low))


if __name__ == "__main__":
    bench_main(main)
