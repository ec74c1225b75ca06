"""Edge-based measurements on clock and control waveforms."""

import math

import numpy as np

from . import MeasureError

SPUR_FLOOR_DBC = -200.0


def crossings(t, v, level, edge, name="signal"):
    """Times at which v crosses level on the given edge ("rise" or "fall"), by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"{name}: edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _waveform(t, v, name)

    if edge == "rise":
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if hits.size == 0:
        raise MeasureError(f"{name}: no {edge} crossing of {level:g}")

    fraction = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def mean_frequency(edge_times, start, stop):
    """Frequency from the rising edges inside [start, stop]: (n - 1) / (last - first)."""
    inside = _window(edge_times, start, stop, "mean frequency")
    if inside.size < 3:
        raise MeasureError(f"mean frequency: {inside.size} edges in [{start:g}, {stop:g}] s, at least 3 needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def ppm_error(f, f_target):
    """Signed frequency error in ppm."""
    if not (math.isfinite(f_target) and f_target > 0):
        raise MeasureError(f"ppm error: target frequency {f_target!r} must be positive")
    if not math.isfinite(f):
        raise MeasureError(f"ppm error: frequency {f!r} is not finite")
    return (f / f_target - 1.0) * 1e6


def max_period_deviation_pct(edge_times, start, stop, nominal_period):
    """Largest |T - T_nom| / T_nom in percent over the periods that start inside [start, stop]."""
    if not (math.isfinite(nominal_period) and nominal_period > 0):
        raise MeasureError(f"period deviation: nominal period {nominal_period!r} must be positive")
    edges = _times(edge_times, "period deviation")
    _check_window(start, stop, "period deviation")

    first = np.nonzero(edges[:-1] >= start)[0]
    starts = first[edges[first] <= stop]
    if starts.size == 0:
        raise MeasureError(f"period deviation: no whole period starts in [{start:g}, {stop:g}] s")
    periods = edges[starts + 1] - edges[starts]
    return float(np.max(np.abs(periods - nominal_period)) / nominal_period * 100.0)


def strike_period_deviation_pct(edge_times, strike, stop, nominal_period):
    """Largest period deviation in percent from the period in progress at STRIKE to the last that
    starts by STOP; a strike inside the oscillator stretches the period it lands in."""
    edges = _times(edge_times, "period deviation")
    before = edges[edges <= strike]
    return max_period_deviation_pct(edges, float(before[-1]) if before.size else strike, stop, nominal_period)


def period_recovery(edge_times, start, nominal_period, tolerance_pct, hold):
    """Time from START until every period of the clock stays within TOLERANCE_PCT of nominal.

    Periods that end after START are judged. The time runs to the end of the last period outside
    the tolerance, or is zero when none is. None means the clock is not back: the record holds
    less than HOLD seconds of good periods after the last bad one.
    """
    if not (math.isfinite(nominal_period) and nominal_period > 0):
        raise MeasureError(f"period recovery: nominal period {nominal_period!r} must be positive")
    if not (math.isfinite(tolerance_pct) and tolerance_pct > 0):
        raise MeasureError(f"period recovery: tolerance {tolerance_pct!r} must be positive")
    if not (math.isfinite(hold) and hold >= 0):
        raise MeasureError(f"period recovery: hold {hold!r} must be zero or positive")
    edges = _times(edge_times, "period recovery")
    if not math.isfinite(start) or edges.size < 2 or edges[-1] <= start:
        raise MeasureError(f"period recovery: no whole period ends after {start!r} s")
    if edges[-1] - start < hold:
        raise MeasureError(f"period recovery: the record ends {edges[-1] - start:g} s after the start, "
                           f"within the hold of {hold:g} s")

    ends = edges[1:]
    periods = np.diff(edges)
    judged = ends > start
    bad = np.flatnonzero(judged & (np.abs(periods - nominal_period) > tolerance_pct / 100.0 * nominal_period))
    if bad.size == 0:
        return 0.0
    back = float(ends[bad[-1]])
    if edges[-1] - back < hold:
        return None
    return back - start


def peak_excursion(t, v, start, stop, before):
    """Signed largest move of v in [START, STOP] from its mean over the BEFORE seconds ahead of START."""
    t, v = _waveform(t, v, "excursion")
    _check_window(start, stop, "excursion")
    if not (math.isfinite(before) and before > 0):
        raise MeasureError(f"excursion: baseline length {before!r} must be positive")
    if start - before < t[0] or stop > t[-1]:
        raise MeasureError(f"excursion: [{start - before:g}, {stop:g}] s is outside the record "
                           f"[{t[0]:g}, {t[-1]:g}] s")
    # time average, since the steps crowd around clock edges
    ahead = (t > start - before) & (t < start)
    times = np.concatenate(([start - before], t[ahead], [start]))
    values = np.concatenate(([np.interp(start - before, t, v)], v[ahead], [np.interp(start, t, v)]))
    base = float(np.trapezoid(values, times) / before)
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise MeasureError(f"excursion: no sample in [{start:g}, {stop:g}] s")
    moves = v[inside] - base
    return float(moves[np.argmax(np.abs(moves))])


def phase_error_series(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge time minus the reference time (late = positive)."""
    ref = _times(ref_edges, "phase error: reference edges")
    fb = _times(fb_edges, "phase error: feedback edges")

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    return np.where(np.abs(early) < np.abs(late), early, late)


def spur_dbc(edge_times, start, stop, f_mod, cycle_tolerance=0.02):
    """Level of each first sideband at f_mod, in dBc, from the timing of a clock's edges."""
    if not (math.isfinite(f_mod) and f_mod > 0):
        raise MeasureError(f"spur: modulation frequency {f_mod!r} must be positive")
    inside = _window(edge_times, start, stop, "spur")
    cycles = (stop - start) * f_mod
    if round(cycles) < 1 or abs(cycles - round(cycles)) > cycle_tolerance:
        raise MeasureError(
            f"spur: window [{start:g}, {stop:g}] s holds {cycles:.3f} periods of {f_mod:g} Hz, "
            "a whole number is needed"
        )
    if inside.size < 8:
        raise MeasureError(f"spur: {inside.size} edges in the window, at least 8 needed")

    # fit the ideal clock and the sinusoid together, because a line fitted on
    # its own takes up part of the sinusoid when the window holds few periods
    time = inside - inside[0]
    index = np.arange(inside.size, dtype=float)
    omega = 2.0 * math.pi * f_mod
    basis = np.column_stack([np.ones_like(index), index, np.cos(omega * time), np.sin(omega * time)])
    coefficients, *_ = np.linalg.lstsq(basis, time, rcond=None)
    period = coefficients[1]
    if not period > 0:
        raise MeasureError("spur: edge times do not increase")
    if f_mod >= 0.5 / period:
        raise MeasureError(f"spur: {f_mod:g} Hz is above half the clock frequency {1.0 / period:g} Hz")

    amplitude = 2.0 * math.pi / period * math.hypot(coefficients[2], coefficients[3])
    sideband = amplitude / 2.0
    if not math.isfinite(sideband):
        raise MeasureError("spur: fit did not converge")
    return max(20.0 * math.log10(sideband), SPUR_FLOOR_DBC) if sideband > 0 else SPUR_FLOOR_DBC


def average_power_mw(t, supply_current, vdd, start, stop):
    """Time average of |i| * vdd over [start, stop] by the trapezoid rule, in mW."""
    t, current = _waveform(t, supply_current, "supply current")
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"average power: vdd {vdd!r} must be positive")
    _check_window(start, stop, "average power")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"average power: window [{start:g}, {stop:g}] s is outside the record [{t[0]:g}, {t[-1]:g}] s"
        )

    inner = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inner], [stop]])
    magnitude = np.abs(np.concatenate([[np.interp(start, t, current)], current[inner], [np.interp(stop, t, current)]]))
    charge = np.sum(0.5 * (magnitude[1:] + magnitude[:-1]) * np.diff(times))
    return float(charge / (stop - start) * vdd * 1e3)


def settle_time(t, x, final, tol_rel, start):
    """First time after start from which |x - final| <= tol_rel * |final| holds to the end of the record."""
    t, x = _waveform(t, x, "settling")
    if not (math.isfinite(final) and final != 0):
        raise MeasureError(f"settling: final value {final!r} must be finite and nonzero")
    if not (math.isfinite(tol_rel) and tol_rel > 0):
        raise MeasureError(f"settling: tolerance {tol_rel!r} must be positive")
    if start > t[-1]:
        raise MeasureError(f"settling: start {start:g} s is after the record ends at {t[-1]:g} s")

    band = tol_rel * abs(final)
    after = np.nonzero(t >= start)[0]
    outside = after[np.abs(x[after] - final) > band]
    if outside.size == 0:
        return float(t[after[0]])
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError(f"settling: not within {tol_rel:g} of {final:g} at the end of the record")

    # interpolate to the tolerance boundary on the side the last outside sample is on
    boundary = final + math.copysign(band, x[last] - final)
    fraction = (x[last] - boundary) / (x[last] - x[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def phase_settle_time(ref_edges, errors, final, tolerance):
    """Reference edge from which every phase error stays within TOLERANCE of FINAL to the end of
    the series; the series must end inside the tolerance."""
    ref = _times(ref_edges, "phase settling: reference edges")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != ref.shape or not np.all(np.isfinite(errors)):
        raise MeasureError("phase settling: the errors must be finite and pair with the reference edges")
    if not (math.isfinite(final) and math.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"phase settling: final {final!r} and tolerance {tolerance!r} must be finite, "
                           "the tolerance positive")
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    if outside.size == 0:
        return float(ref[0])
    if outside[-1] == ref.size - 1:
        raise MeasureError(f"phase settling: the last error is {(errors[-1] - final) * 1e12:.1f} ps from "
                           f"{final * 1e12:.1f} ps, outside {tolerance * 1e12:.1f} ps")
    return float(ref[outside[-1] + 1])


def _waveform(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"{name}: time and value arrays differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasureError(f"{name}: {t.size} samples, at least 2 needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: waveform holds a NaN or infinite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{name}: time is not increasing")
    return t, v


def _times(edge_times, name):
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasureError(f"{name}: no edge times")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: edge times hold a NaN or infinite value")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times are not strictly increasing")
    return edges


def _check_window(start, stop, name):
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise MeasureError(f"{name}: window [{start!r}, {stop!r}] is empty or not finite")


def _window(edge_times, start, stop, name):
    edges = _times(edge_times, name)
    _check_window(start, stop, name)
    return edges[(edges >= start) & (edges <= stop)]
