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
