"""Pulse widths, duty cycle and edge times of a gated clock."""

import math

import numpy as np

from . import MeasureError
from .edges import _check_window, _waveform

LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9


def _levels(vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"pulses: vdd {vdd!r} must be positive")
    return LOW_FRACTION * vdd, 0.5 * vdd, HIGH_FRACTION * vdd


def _crossings(t, v, level):
    """Times and directions (+1 up, -1 down) of every crossing of level, interpolated."""
    above = v >= level
    hits = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - v[hits]) / (v[hits + 1] - v[hits])
    times = t[hits] + fraction * (t[hits + 1] - t[hits])
    return times, np.where(above[hits + 1], 1, -1), hits


def pulse_widths(t, v, vdd, start, stop, polarity):
    """Widths at vdd/2 of every whole high (polarity +1) or low (-1) pulse inside [start, stop].

    A pulse is an excursion away from its resting rail by more than a tenth of vdd. Each
    excursion holds as many pulses as it has pairs of crossings of vdd/2, and a pulse counts
    only if it also reaches the far tenth of vdd, so a runt that stops short of it, or never
    reaches vdd/2 at all, is a pulse of width zero. Excursions cut by the window's ends are
    left out."""
    t, v = _waveform(t, v, "pulses")
    _check_window(start, stop, "pulses")
    if polarity not in (1, -1):
        raise MeasureError(f"pulses: polarity must be +1 or -1, not {polarity!r}")
    low, mid, high = _levels(vdd)

    # a low pulse is a high pulse of the mirrored waveform
    if polarity < 0:
        v = vdd - v
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"pulses: fewer than 2 samples in [{start:g}, {stop:g}] s")
    t, v = t[inside], v[inside]

    edge_times, edge_signs, _ = _crossings(t, v, low)
    mid_times, mid_signs, mid_hits = _crossings(t, v, mid)
    widths = []
    for index in range(edge_times.size - 1):
        if edge_signs[index] != 1:
            continue
        begin, end = edge_times[index], edge_times[index + 1]
        chosen = (mid_times > begin) & (mid_times < end)
        times, signs, hits = mid_times[chosen], mid_signs[chosen], mid_hits[chosen]
        if times.size == 0:
            widths.append(0.0)
            continue
        if times.size % 2 or np.any(signs[0::2] != 1) or np.any(signs[1::2] != -1):
            raise MeasureError(f"pulses: crossings of vdd/2 out of order near {begin:g} s")
        for rise, fall, first, last in zip(times[0::2], times[1::2], hits[0::2], hits[1::2]):
            peak = np.max(v[first:last + 2])
            widths.append(float(fall - rise) if peak >= high else 0.0)
    return np.array(widths)


def edge_times(t, v, vdd, start, stop, direction):
    """10 to 90 % times of every whole rising (direction +1) or falling (-1) edge inside [start, stop]."""
    t, v = _waveform(t, v, "edge times")
    _check_window(start, stop, "edge times")
    if direction not in (1, -1):
        raise MeasureError(f"edge times: direction must be +1 or -1, not {direction!r}")
    low, mid, high = _levels(vdd)
    inside = (t >= start) & (t <= stop)
    t, v = t[inside], v[inside]
    if t.size < 2:
        raise MeasureError(f"edge times: fewer than 2 samples in [{start:g}, {stop:g}] s")

    low_times, low_signs, _ = _crossings(t, v, low)
    high_times, high_signs, _ = _crossings(t, v, high)
    mid_times, mid_signs, _ = _crossings(t, v, mid)
    durations = []
    for when in mid_times[mid_signs == direction]:
        before = low_times if direction == 1 else high_times
        after = high_times if direction == 1 else low_times
        before_signs = low_signs if direction == 1 else high_signs
        after_signs = high_signs if direction == 1 else low_signs
        earlier = np.nonzero((before < when) & (before_signs == direction))[0]
        later = np.nonzero((after > when) & (after_signs == direction))[0]
        if earlier.size == 0 or later.size == 0:
            continue
        durations.append(float(after[later[0]] - before[earlier[-1]]))
    if not durations:
        raise MeasureError("edge times: no whole %s edge" % ("rising" if direction == 1 else "falling"))
    return np.array(durations)


def mean_period(t, v, vdd, start, stop):
    """Mean period between the rising crossings of vdd/2 inside [start, stop]."""
    t, v = _waveform(t, v, "period")
    _check_window(start, stop, "period")
    _, mid, _ = _levels(vdd)
    times, signs, _ = _crossings(t, v, mid)
    rises = times[(signs == 1) & (times >= start) & (times <= stop)]
    if rises.size < 3:
        raise MeasureError(f"period: {rises.size} rising edges in [{start:g}, {stop:g}] s, at least 3 needed")
    return float((rises[-1] - rises[0]) / (rises.size - 1))
