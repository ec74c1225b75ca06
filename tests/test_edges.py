import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.edges import (
    average_power_mw,
    crossings,
    max_period_deviation_pct,
    strike_period_deviation_pct,
    mean_frequency,
    phase_error_series,
    ppm_error,
    settle_time,
    spur_dbc,
)
from measure.spice import read_wrdata

CASES = Path(__file__).parent / "cases"
F_CLOCK = 0.9e9


def square_wave(frequency, cycles, ramp=20e-12, high=1.2):
    period = 1.0 / frequency
    t, v = [], []
    for k in range(cycles):
        start = k * period
        t += [start, start + ramp, start + period / 2, start + period / 2 + ramp]
        v += [0.0, high, high, 0.0]
    return np.array(t), np.array(v)


def edge_train(frequency, count, jitter=None):
    k = np.arange(count)
    times = k / frequency
    return times if jitter is None else times + jitter(times)


# crossings

def test_crossings_square_wave():
    t, v = square_wave(F_CLOCK, 5)
    rise = crossings(t, v, 0.6, "rise")
    fall = crossings(t, v, 0.6, "fall")
    period = 1 / F_CLOCK
    assert rise == pytest.approx(np.arange(5) * period + 10e-12, abs=1e-18)
    assert fall == pytest.approx(np.arange(5) * period + period / 2 + 10e-12, abs=1e-18)


def test_crossings_interpolate_level():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_errors():
    t, v = square_wave(F_CLOCK, 2)
    with pytest.raises(MeasureError, match="edge must be"):
        crossings(t, v, 0.6, "up")
    with pytest.raises(MeasureError, match="clk: no rise crossing of 2"):
        crossings(t, v, 2.0, "rise", name="clk")
    with pytest.raises(MeasureError, match="differ in shape"):
        crossings(t, v[:-1], 0.6, "rise")
    with pytest.raises(MeasureError, match="NaN"):
        crossings(t, np.where(t > 1e-9, np.nan, v), 0.6, "rise")


# frequency

def test_mean_frequency_from_ngspice_clock():
    data = read_wrdata(CASES / "clock.txt")
    rise = crossings(data["time"], data["v(clk)"], 0.6, "rise")
    f = mean_frequency(rise, 0.0, 12e-9)
    assert f == pytest.approx(F_CLOCK, rel=1e-6)
    assert abs(ppm_error(f, F_CLOCK)) < 1.0


def test_mean_frequency_window():
    edges = edge_train(F_CLOCK, 20)
    assert mean_frequency(edges, 3e-9, 12e-9) == pytest.approx(F_CLOCK, rel=1e-12)
    with pytest.raises(MeasureError, match="2 edges in"):
        mean_frequency(edges, 0.5e-9, 2.5e-9)


def test_mean_frequency_garbled():
    with pytest.raises(MeasureError, match="not strictly increasing"):
        mean_frequency([0.0, 2e-9, 1e-9, 3e-9], 0.0, 4e-9)
    with pytest.raises(MeasureError, match="no edge times"):
        mean_frequency([], 0.0, 4e-9)


def test_ppm_error_sign():
    assert ppm_error(F_CLOCK * (1 + 100e-6), F_CLOCK) == pytest.approx(100.0)
    assert ppm_error(F_CLOCK * (1 - 100e-6), F_CLOCK) == pytest.approx(-100.0)
    with pytest.raises(MeasureError, match="target frequency"):
        ppm_error(F_CLOCK, 0.0)
    with pytest.raises(MeasureError, match="not finite"):
        ppm_error(math.nan, F_CLOCK)


# period deviation

def clock(periods):
    return np.concatenate([[0.0], np.cumsum(periods)])


@pytest.mark.parametrize("worst", [1, 8])
def test_max_period_deviation_picks_worst(worst):
    periods = np.full(10, 1.0)
    periods[worst] = 1.03
    periods[9 - worst] = 0.98
    edges = clock(periods)
    assert max_period_deviation_pct(edges, 0.0, edges[-1], 1.0) == pytest.approx(3.0)


def test_max_period_deviation_window():
    periods = [1.0, 1.5, 1.0, 1.0, 1.0]
    edges = clock(periods)
    assert max_period_deviation_pct(edges, 2.0, 10.0, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert max_period_deviation_pct(edges, 0.9, 1.1, 1.0) == pytest.approx(50.0)
    with pytest.raises(MeasureError, match="no whole period"):
        max_period_deviation_pct(edges, 4.6, 10.0, 1.0)


@pytest.mark.parametrize("stretched", [2, 3])
def test_strike_period_deviation_takes_period_in_progress(stretched):
    periods = np.full(6, 1.0)
    periods[stretched] = 1.2
    periods[5 - stretched] = 1.05
    edges = clock(periods)
    strike = edges[2] + 0.5
    assert strike_period_deviation_pct(edges, strike, edges[-1], 1.0) == pytest.approx(20.0)
    # periods that only start after the strike miss the one it landed in
    assert max_period_deviation_pct(edges, strike, edges[-1], 1.0) == pytest.approx(5.0 if stretched == 2 else 20.0)


def test_strike_period_deviation_before_first_edge():
    edges = np.array([1.0, 2.1, 3.1, 4.1])
    assert strike_period_deviation_pct(edges, 0.5, 4.0, 1.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError, match="no whole period"):
        strike_period_deviation_pct(edges, 4.5, 5.0, 1.0)
    with pytest.raises(MeasureError):
        strike_period_deviation_pct(np.array([1.0, np.nan, 3.0]), 0.5, 4.0, 1.0)


# phase error

def test_phase_error_series_sign_and_nearest():
    ref = np.array([10.0, 20.0, 30.0, 40.0])
    fb = np.array([9.0, 12.0, 19.5, 33.0, 45.0])
    assert phase_error_series(ref, fb) == pytest.approx([-1.0, -0.5, 3.0, 5.0])
    assert phase_error_series(fb, ref) == pytest.approx([1.0, -2.0, 0.5, -3.0, -5.0])


def test_phase_error_series_lock_trajectory():
    ref = np.arange(50) * 40e-9
    fb = ref + 2e-9 * np.exp(-ref / 400e-9)
    error = phase_error_series(ref, fb)
    assert error[0] == pytest.approx(2e-9)
    assert np.all(np.diff(error) < 0)


def test_phase_error_series_empty():
    with pytest.raises(MeasureError, match="feedback edges: no edge times"):
        phase_error_series([1.0, 2.0], [])


# reference spur

F_REF = 25e6


@pytest.mark.parametrize("index", [0.01, 0.002])
def test_spur_of_phase_modulated_clock(index):
    # phase modulation of index b puts each first sideband at J1(b)/J0(b), about b/2
    jitter = lambda t: index / (2 * math.pi * F_CLOCK) * np.sin(2 * math.pi * F_REF * t + 0.7)
    edges = edge_train(F_CLOCK, 3700, jitter)
    spur = spur_dbc(edges, 0.0, 100 / F_REF, F_REF)
    assert spur == pytest.approx(20 * math.log10(index / 2), abs=0.05)


def test_spur_short_window_keeps_amplitude():
    jitter = lambda t: 0.01 / (2 * math.pi * F_CLOCK) * np.cos(2 * math.pi * F_REF * t)
    edges = edge_train(F_CLOCK, 3700, jitter)
    assert spur_dbc(edges, 0.0, 1 / F_REF, F_REF) == pytest.approx(20 * math.log10(0.005), abs=0.05)


def test_spur_ignores_frequency_offset_and_other_tones():
    jitter = lambda t: (0.01 * np.sin(2 * math.pi * F_REF * t) + 0.05 * np.sin(2 * math.pi * 2 * F_REF * t)) / (
        2 * math.pi * F_CLOCK
    )
    edges = edge_train(F_CLOCK * (1 + 300e-6), 3700, jitter)
    assert spur_dbc(edges, 0.0, 40 / F_REF, F_REF) == pytest.approx(20 * math.log10(0.005), abs=0.05)


def test_spur_without_modulation_is_floored():
    spur = spur_dbc(edge_train(F_CLOCK, 3700), 0.0, 100 / F_REF, F_REF)
    assert math.isfinite(spur)
    assert -200.0 <= spur < -150.0


def test_spur_window_errors():
    edges = edge_train(F_CLOCK, 3700)
    with pytest.raises(MeasureError, match="10.500 periods"):
        spur_dbc(edges, 0.0, 10.5 / F_REF, F_REF)
    with pytest.raises(MeasureError, match="0.000 periods"):
        spur_dbc(edges, 0.0, 1e-12, F_REF)
    with pytest.raises(MeasureError, match="above half the clock"):
        spur_dbc(edges, 0.0, 1e-7, 0.6e9)
    with pytest.raises(MeasureError, match="0 edges in the window"):
        spur_dbc(edges, 1e-3, 1e-3 + 10 / F_REF, F_REF)


# power

def test_average_power_from_ngspice_load():
    data = read_wrdata(CASES / "clock.txt")
    assert average_power_mw(data["time"], data["i(vdd)"], 1.2, 1e-9, 11e-9) == pytest.approx(1.2)


def test_average_power_square_current():
    t = np.array([0.0, 1.0, 1.0, 2.0, 2.0, 3.0, 3.0, 4.0])
    i = np.array([-2e-3, -2e-3, 0.0, 0.0, -2e-3, -2e-3, 0.0, 0.0])
    assert average_power_mw(t, i, 1.2, 0.0, 4.0) == pytest.approx(1.2)
    assert average_power_mw(t, i, 1.2, 0.25, 0.75) == pytest.approx(2.4)
    assert average_power_mw(t, i, 1.2, 0.5, 1.5) == pytest.approx(1.2)


def test_average_power_errors():
    t = np.linspace(0.0, 1e-6, 11)
    i = np.full_like(t, 1e-3)
    with pytest.raises(MeasureError, match="outside the record"):
        average_power_mw(t, i, 1.2, 0.0, 2e-6)
    with pytest.raises(MeasureError, match="vdd"):
        average_power_mw(t, i, 0.0, 0.0, 1e-6)
    with pytest.raises(MeasureError, match="average power: window"):
        average_power_mw(t, i, 1.2, 5e-7, 5e-7)


# settling

TAU = 100e-9


def test_settle_time_rising():
    t = np.linspace(0.0, 2e-6, 20001)
    x = 0.6 * (1 - np.exp(-t / TAU))
    assert settle_time(t, x, 0.6, 0.01, 0.0) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settle_time_from_above():
    t = np.linspace(0.0, 2e-6, 20001)
    x = 0.6 * (1 + 0.5 * np.exp(-t / TAU))
    assert settle_time(t, x, 0.6, 0.01, 0.0) == pytest.approx(TAU * math.log(50), rel=1e-3)


def test_settle_time_ringing_uses_last_exit():
    t = np.linspace(0.0, 2e-6, 20001)
    x = 1 - np.exp(-t / TAU) * np.cos(2 * math.pi * t / 200e-9)
    settled = settle_time(t, x, 1.0, 0.01, 0.0)
    assert settled < TAU * math.log(100)
    assert np.all(np.abs(x[t > settled + 1e-12] - 1) <= 0.01)
    assert np.any(np.abs(x[(t > settled - 50e-9) & (t < settled)] - 1) > 0.01)


def test_settle_time_start_after_settling():
    t = np.linspace(0.0, 2e-6, 2001)
    x = 0.6 * (1 - np.exp(-t / TAU))
    assert settle_time(t, x, 0.6, 0.01, 1e-6) == pytest.approx(1e-6)


def test_settle_time_never():
    t = np.linspace(0.0, 2e-6, 2001)
    x = 0.6 * (1 - np.exp(-t / TAU)) + 0.02 * np.cos(2 * math.pi * t / 50e-9)
    with pytest.raises(MeasureError, match="not within 0.01 of 0.6"):
        settle_time(t, x, 0.6, 0.01, 0.0)
    with pytest.raises(MeasureError, match="final value"):
        settle_time(t, x, 0.0, 0.01, 0.0)


def test_phase_settle_time_of_a_decay():
    from measure.edges import phase_settle_time
    ref = np.arange(100) * 20e-9 + 13e-9
    errors = -5e-12 + 2e-9 * np.exp(-(ref - ref[0]) / 0.2e-6)
    # 2 ns decays to 10 ps in 0.2 us times ln(200)
    settled = phase_settle_time(ref, errors, -5e-12, 10e-12)
    expected = 0.2e-6 * math.log(200)
    assert settled - ref[0] == pytest.approx(expected, abs=20e-9)
    assert np.all(np.abs(errors[ref >= settled] + 5e-12) <= 10e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_settle_time_takes_the_last_excursion_of_either_sign(sign):
    from measure.edges import phase_settle_time
    ref = np.arange(50) * 20e-9
    errors = np.zeros(50)
    errors[10] = sign * 50e-12
    errors[30] = -sign * 15e-12
    assert phase_settle_time(ref, errors, 0.0, 10e-12) == pytest.approx(ref[31])
    assert phase_settle_time(ref, errors, 0.0, 20e-12) == pytest.approx(ref[11])
    assert phase_settle_time(ref, errors, 0.0, 60e-12) == pytest.approx(ref[0])


def test_phase_settle_time_refuses_an_unsettled_or_garbled_series():
    from measure.edges import phase_settle_time
    ref = np.arange(20) * 20e-9
    errors = np.zeros(20)
    errors[-1] = 30e-12
    with pytest.raises(MeasureError, match="last error"):
        phase_settle_time(ref, errors, 0.0, 10e-12)
    with pytest.raises(MeasureError):
        phase_settle_time(ref, errors[:-1], 0.0, 10e-12)
    with pytest.raises(MeasureError):
        phase_settle_time(ref, np.full(20, np.nan), 0.0, 10e-12)
    with pytest.raises(MeasureError):
        phase_settle_time(ref, np.zeros(20), 0.0, -1e-12)
