"""Band unit current of the bias after charge strikes at its own nets."""

import re
from collections import namedtuple

import numpy as np

from . import MeasureError

Case = namedtuple("Case", "copy node charge_pc time")
Result = namedtuple("Result", "case move_pct recovery_s")

CASE_LINE = re.compile(r"^bias_strike_case\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
BASELINE_S = 200e-9
TOLERANCE_PCT = 1.0


def read_cases(log):
    """The strikes that the deck announces, one line each: copy, net, charge in pC, time."""
    cases = []
    for line in log.splitlines():
        if not line.startswith("bias_strike_case"):
            continue
        found = CASE_LINE.match(line.strip())
        if not found:
            raise MeasureError("garbled strike line: %r" % line)
        copy, node, charge, time = found.groups()
        try:
            cases.append(Case(int(copy), node, float(charge), float(time)))
        except ValueError:
            raise MeasureError("garbled strike line: %r" % line) from None
    if not cases:
        raise MeasureError("no bias_strike_case line in the log")
    return cases


def strike_result(t, current, case, end):
    """Largest move of CURRENT after the strike, in % of its level just before, signed, and the
    time from the strike until it stays within 1 %. It must be back before END."""
    before = (t >= case.time - BASELINE_S) & (t < case.time)
    if np.count_nonzero(before) < 2:
        raise MeasureError("copy %d, %s: too few points before the strike at %.3g s" % (case.copy, case.node, case.time))
    level = float(np.mean(current[before]))
    if not abs(level) > 0:
        raise MeasureError("copy %d, %s: no current before the strike" % (case.copy, case.node))
    inside = (t >= case.time) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("copy %d, %s: too few points after the strike" % (case.copy, case.node))
    times = t[inside]
    deviation = 100 * (current[inside] - level) / abs(level)
    peak = int(np.argmax(np.abs(deviation)))
    outside = np.nonzero(np.abs(deviation) > TOLERANCE_PCT)[0]
    if outside.size == 0:
        return Result(case, float(deviation[peak]), 0.0)
    last = outside[-1]
    if last == deviation.size - 1:
        raise MeasureError("copy %d, %s %+g pC: still %.2f %% off when the watch ends at %.3g s"
                           % (case.copy, case.node, case.charge_pc, deviation[-1], end))
    return Result(case, float(deviation[peak]), float(times[last + 1] - case.time))


def strike_results(wave, cases, column="i(vunit%d)"):
    """Every strike's result; a strike is watched until the next one on the same copy, or the run's end."""
    if "time" not in wave:
        raise MeasureError("no time column")
    t = wave["time"]
    results = []
    for case in cases:
        name = column % case.copy
        if name not in wave:
            raise MeasureError("no column %s for the strike at %s" % (name, case.node))
        later = [other.time for other in cases if other.copy == case.copy and other.time > case.time]
        end = min(later) if later else t[-1]
        results.append(strike_result(t, wave[name], case, end))
    return results


def worst(results, key):
    """The result with the largest size of KEY."""
    if not results:
        raise MeasureError("no strike results")
    return max(results, key=lambda result: abs(getattr(result, key)))
