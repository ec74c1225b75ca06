"""Agreement of two step responses of the loop, one on transistors and one on the model."""

import math

import numpy as np

from .spice import MeasureError


def edge_rows(times, errors, what):
    """Reference edge times and phase errors as checked arrays."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size < 2:
        raise MeasureError("%s: times and errors must be equal rows of two or more" % what)
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasureError("%s: a time or error is not a number" % what)
    if np.any(np.diff(times) <= 0):
        raise MeasureError("%s: times do not rise" % what)
    return times, errors


def response(times, errors, step, stop):
    """Phase error of each reference edge in [STEP, STOP) less the last value before STEP.

    Times are counted from the first edge in the window, the first edge that carries the step.
    """
    times, errors = edge_rows(times, errors, "step response")
    before = np.flatnonzero(times < step)
    inside = (times >= step) & (times < stop)
    if before.size == 0 or not inside.any():
        raise MeasureError("step response: no edge before %.4g s or none in [%.4g, %.4g) s" % (step, step, stop))
    return times[inside] - times[inside][0], errors[inside] - errors[before[-1]]


def mismatch_pct(transistor, model, step, stop):
    """Largest difference of the two responses over the window, in % of the transistor response's peak.

    TRANSISTOR and MODEL are (times, phase errors) of reference edges. The two runs place their
    reference edges at different phases of the same 20 ns grid, so each response is timed from its
    own first edge after the step, and the model is read at the transistor's times by linear
    interpolation.
    """
    t_ref, e_ref = response(*transistor, step, stop)
    t_mod, e_mod = response(*model, step, stop)
    # the windows may differ by one edge at their ends
    if t_mod[-1] < t_ref[-1] - 21e-9:
        raise MeasureError("step response: the model run does not cover the transistor window")
    peak = np.max(np.abs(e_ref))
    if not (math.isfinite(peak) and peak > 0):
        raise MeasureError("step response: the transistor response is flat")
    on_model = np.interp(t_ref, t_mod, e_mod)
    return float(np.max(np.abs(e_ref - on_model)) / peak * 100)


def start_mismatch_pct(transistor, model, stop):
    """Largest difference of two runs started from the same phase error, in % of the transistor
    run's largest phase error, over STOP seconds from each run's first reference edge.

    TRANSISTOR and MODEL are (times, phase errors) of reference edges; the model is read at the
    transistor's times from their first edges by linear interpolation.
    """
    t_ref, e_ref = trajectory(*transistor, stop)
    t_mod, e_mod = trajectory(*model, stop)
    if t_mod[-1] < t_ref[-1] - 21e-9:
        raise MeasureError("start response: the model run does not cover the transistor window")
    peak = np.max(np.abs(e_ref))
    if not (math.isfinite(peak) and peak > 0):
        raise MeasureError("start response: the transistor run has no phase error")
    return float(np.max(np.abs(e_ref - np.interp(t_ref, t_mod, e_mod))) / peak * 100)


def trajectory(times, errors, stop):
    """Phase errors of the reference edges within STOP of the first, timed from the first."""
    times, errors = edge_rows(times, errors, "start response")
    inside = times - times[0] < stop
    if inside.sum() < 2:
        raise MeasureError("start response: fewer than two edges within %.4g s of the first" % stop)
    return times[inside] - times[0], errors[inside]
