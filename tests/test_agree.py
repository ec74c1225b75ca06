import numpy as np
import pytest

from measure import MeasureError, agree

T = 20e-9
STEP, STOP = 0.2e-6, 0.95e-6


def ringing(times, peak=1e-9, rate=4e6, offset=30e-12):
    late = np.clip(times - STEP, 0, None)
    return offset + np.where(times >= STEP, peak * np.exp(-rate * late) * np.cos(2 * np.pi * 1e6 * late), 0.0)


def edges_from(first=0.0, stop=1e-6):
    return np.arange(first, stop, T)


def test_identical_responses_agree():
    t = edges_from()
    assert agree.mismatch_pct((t, ringing(t)), (t, ringing(t)), STEP, STOP) == pytest.approx(0, abs=1e-9)


def test_static_offset_is_removed():
    t = edges_from()
    model = ringing(t, offset=-80e-12)
    assert agree.mismatch_pct((t, ringing(t)), (t, model), STEP, STOP) == pytest.approx(0, abs=1e-6)


def test_half_amplitude_model_is_half_the_peak():
    t = edges_from()
    pct = agree.mismatch_pct((t, ringing(t)), (t, ringing(t, peak=0.5e-9)), STEP, STOP)
    assert pct == pytest.approx(50, rel=1e-3)


def test_wrong_sign_model_is_twice_the_peak():
    t = edges_from()
    pct = agree.mismatch_pct((t, ringing(t)), (t, ringing(t, peak=-1e-9)), STEP, STOP)
    assert pct == pytest.approx(200, rel=1e-3)


def test_the_transistor_response_is_the_reference_in_both_orders():
    t = edges_from()
    big, small = ringing(t, peak=2e-9), ringing(t, peak=1e-9)
    assert agree.mismatch_pct((t, big), (t, small), STEP, STOP) == pytest.approx(50, rel=1e-3)
    assert agree.mismatch_pct((t, small), (t, big), STEP, STOP) == pytest.approx(100, rel=1e-3)


def test_model_edges_shifted_by_a_buffer_delay_are_interpolated():
    t = edges_from()
    shifted = t + 0.1e-9
    pct = agree.mismatch_pct((t, ringing(t)), (shifted, ringing(shifted)), STEP, STOP)
    assert pct < 1


def test_window_ends_at_stop():
    t = edges_from()
    model = ringing(t) + np.where(t >= STOP, 1e-9, 0.0)
    assert agree.mismatch_pct((t, ringing(t)), (t, model), STEP, STOP) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("bad", ["short", "nan", "falling", "flat", "uncovered", "nothing_before"])
def test_bad_inputs_fail(bad):
    t = edges_from()
    transistor = (t, ringing(t))
    model = (t, ringing(t))
    if bad == "short":
        model = (t[:1], ringing(t)[:1])
    elif bad == "nan":
        e = ringing(t)
        e[20] = np.nan
        model = (t, e)
    elif bad == "falling":
        model = (t[::-1], ringing(t))
    elif bad == "flat":
        transistor = (t, np.zeros_like(t))
    elif bad == "uncovered":
        cut = t < 0.5e-6
        model = (t[cut], ringing(t)[cut])
    elif bad == "nothing_before":
        late = t >= STEP
        model = (t[late], ringing(t)[late])
    with pytest.raises(MeasureError):
        agree.mismatch_pct(transistor, model, STEP, STOP)


def aligned_ringing(times, peak=1e-9):
    first = times[times >= STEP][0]
    late = np.clip(times - first, 0, None)
    return np.where(times >= STEP, peak * np.exp(-4e6 * late), 0.0)


def test_edges_on_another_phase_of_the_grid_are_timed_from_their_own_step():
    t = edges_from()
    other = edges_from(first=11.1e-9)
    assert agree.mismatch_pct((t, aligned_ringing(t)), (other, aligned_ringing(other)), STEP, STOP) < 0.5
    assert agree.mismatch_pct((other, aligned_ringing(other)), (t, aligned_ringing(t, 0.5e-9)), STEP, STOP) \
        == pytest.approx(50, rel=1e-2)


# runs from a 2 ns phase error that decay to a static offset
def acquiring(times, start=2e-9, rate=3e6, offset=-10e-12):
    late = times - times[0]
    return offset + (start - offset) * np.exp(-rate * late) * np.cos(2 * np.pi * 0.5e6 * late)


def test_runs_from_one_start_agree_on_either_grid():
    t = edges_from(13e-9, 1.5e-6)
    model = edges_from(27e-9, 1.6e-6)
    assert agree.start_mismatch_pct((t, acquiring(t)), (model, acquiring(model)), 1.4e-6) == pytest.approx(0, abs=1e-6)


def test_start_mismatch_is_a_share_of_the_start():
    t = edges_from(0.0, 1.5e-6)
    slow = acquiring(t, rate=1.5e6)
    pct = agree.start_mismatch_pct((t, acquiring(t)), (t, slow), 1.4e-6)
    expected = np.max(np.abs(acquiring(t) - slow)[t < 1.4e-6]) / 2e-9 * 100
    assert pct == pytest.approx(expected, rel=1e-9)
    assert 5 < pct < 60


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_start_mismatch_takes_the_transistor_peak(first, second):
    t = edges_from(0.0, 1.5e-6)
    pct = agree.start_mismatch_pct((t, first * acquiring(t)), (t, second * acquiring(t)), 1.4e-6)
    assert pct == pytest.approx(abs(first - second) / first * 100, rel=1e-3)


def test_a_model_of_the_wrong_sign_is_twice_the_start():
    t = edges_from(0.0, 1.5e-6)
    pct = agree.start_mismatch_pct((t, acquiring(t, offset=0.0)), (t, -acquiring(t, offset=0.0)), 1.4e-6)
    assert pct == pytest.approx(200, rel=1e-6)


def test_start_mismatch_needs_the_model_to_cover_the_window():
    t = edges_from(0.0, 1.5e-6)
    short = edges_from(0.0, 0.8e-6)
    with pytest.raises(MeasureError):
        agree.start_mismatch_pct((t, acquiring(t)), (short, acquiring(short)), 1.4e-6)


@pytest.mark.parametrize("times, errors", [
    (np.array([0.0]), np.array([1e-9])),
    (np.array([0.0, 20e-9, 10e-9]), np.zeros(3)),
    (np.arange(3) * 20e-9, np.array([1e-9, np.nan, 0.0])),
    (np.arange(3) * 20e-9, np.zeros(2)),
])
def test_garbled_start_runs_fail(times, errors):
    t = edges_from(0.0, 1.5e-6)
    with pytest.raises(MeasureError):
        agree.start_mismatch_pct((times, errors), (t, acquiring(t)), 1.4e-6)
    with pytest.raises(MeasureError):
        agree.start_mismatch_pct((t, acquiring(t)), (times, errors), 1.4e-6)


def test_a_flat_transistor_run_fails():
    t = edges_from(0.0, 1.5e-6)
    with pytest.raises(MeasureError):
        agree.start_mismatch_pct((t, np.zeros_like(t)), (t, acquiring(t)), 1.4e-6)
