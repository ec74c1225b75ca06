import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, fit
from measure.edges import peak_excursion, period_recovery
from measure.strike import PulseModel, from_fit, slope_at, zeta_wn

CASES = Path(__file__).parent / "cases"
T0 = 1 / 0.9e9


def clock(periods, start=0.0):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


# period recovery

def test_recovery_ends_with_last_bad_period():
    periods = [T0] * 50 + [T0 * 1.05] * 3 + [T0 * 1.003] * 2 + [T0] * 40
    edges = clock(periods)
    start = edges[50] - 0.1e-9
    back = edges[53]
    assert period_recovery(edges, start, T0, 1.0, 10e-9) == pytest.approx(back - start, abs=1e-15)


def test_recovery_either_sign():
    for factor in (1.03, 0.97):
        periods = [T0] * 20 + [T0 * factor] * 5 + [T0] * 40
        edges = clock(periods)
        assert period_recovery(edges, edges[20], T0, 1.0, 10e-9) == pytest.approx(edges[25] - edges[20], abs=1e-15)


def test_recovery_tolerance_is_a_percentage():
    # 1.5 % is out at 1 % and in at 2 %, 0.6 % in at 1 %
    periods = [T0] * 10 + [T0 * 1.015] * 4 + [T0] * 40
    edges = clock(periods)
    assert period_recovery(edges, edges[10], T0, 1.0, 5e-9) > 3 * T0
    assert period_recovery(edges, edges[10], T0, 2.0, 5e-9) == 0.0
    periods = [T0] * 10 + [T0 * 1.006] * 4 + [T0] * 40
    assert period_recovery(clock(periods), clock(periods)[10], T0, 1.0, 5e-9) == 0.0


def test_recovery_ignores_periods_before_the_start():
    periods = [T0 * 1.1] * 3 + [T0] * 60
    edges = clock(periods)
    assert period_recovery(edges, edges[5], T0, 1.0, 10e-9) == 0.0


def test_recovery_not_back_without_hold():
    periods = [T0] * 10 + [T0 * 1.05] * 3 + [T0] * 7
    edges = clock(periods)
    assert period_recovery(edges, edges[10], T0, 1.0, 10e-9) is None
    assert period_recovery(edges, edges[10], T0, 1.0, 7e-9) == pytest.approx(edges[13] - edges[10], abs=1e-15)


def test_recovery_rejects_bad_input():
    edges = clock([T0] * 30)
    with pytest.raises(MeasureError):
        period_recovery(edges, edges[-1] + 1e-9, T0, 1.0, 1e-9)
    with pytest.raises(MeasureError):
        period_recovery(edges, edges[25], T0, 1.0, 10e-9)
    with pytest.raises(MeasureError):
        period_recovery(edges[::-1], 0.0, T0, 1.0, 1e-9)
    with pytest.raises(MeasureError):
        period_recovery(np.where(np.arange(edges.size) == 7, np.nan, edges), 0.0, T0, 1.0, 1e-9)
    with pytest.raises(MeasureError):
        period_recovery([], 0.0, T0, 1.0, 1e-9)
    with pytest.raises(MeasureError):
        period_recovery(edges, 0.0, 0.0, 1.0, 1e-9)
    with pytest.raises(MeasureError):
        period_recovery(edges, 0.0, T0, -1.0, 1e-9)


# peak excursion

def bump_wave(up, down, base=0.5):
    t = np.linspace(0, 100e-9, 10001)
    v = np.full_like(t, base)
    v += up * np.exp(-((t - 40e-9) / 2e-9) ** 2) - down * np.exp(-((t - 60e-9) / 2e-9) ** 2)
    return t, v


def test_excursion_signed_largest_either_order():
    t, v = bump_wave(0.10, 0.04)
    assert peak_excursion(t, v, 30e-9, 90e-9, 5e-9) == pytest.approx(0.10, rel=1e-3)
    t, v = bump_wave(0.04, 0.10)
    assert peak_excursion(t, v, 30e-9, 90e-9, 5e-9) == pytest.approx(-0.10, rel=1e-3)


def test_excursion_from_time_average_baseline():
    # uneven steps ahead of the start must not pull the baseline toward the crowded samples
    t = np.concatenate((np.linspace(0, 9e-9, 10), np.linspace(9.001e-9, 10e-9, 200), [20e-9, 30e-9]))
    v = np.where(t < 9e-9, 0.5, 0.6)
    v = np.where(t >= 20e-9, 0.9, v)
    # 0.5 up to 8 ns, a ramp to 0.6 at 9 ns, then 0.6
    base = (0.5 * 3e-9 + 0.55 * 1e-9 + 0.6 * 1e-9) / 5e-9
    assert peak_excursion(t, v, 10e-9, 30e-9, 5e-9) == pytest.approx(0.9 - base, rel=0.01)


def test_excursion_rejects_bad_input():
    t, v = bump_wave(0.1, 0.0)
    with pytest.raises(MeasureError):
        peak_excursion(t, v, 2e-9, 50e-9, 5e-9)
    with pytest.raises(MeasureError):
        peak_excursion(t, v, 30e-9, 200e-9, 5e-9)
    with pytest.raises(MeasureError):
        peak_excursion(t, np.where(t > 50e-9, np.nan, v), 30e-9, 90e-9, 5e-9)
    with pytest.raises(MeasureError):
        peak_excursion(t, v[:-1], 30e-9, 90e-9, 5e-9)


# pulse-response model

def model(**changes):
    values = dict(r_ohm=10e3, c1_f=32e-12, c2_f=2e-12, cnode_f=0.1e-12, kv_hz_per_v=0.41e9, f_out_hz=0.9e9,
                  zeta_wn=7e6)
    values.update(changes)
    return PulseModel(**values)


def test_peak_and_residual():
    m = model()
    assert m.peak_v(0.21e-12) == pytest.approx(0.1)
    assert m.peak_v(-0.21e-12) == pytest.approx(-0.1)
    assert model(cnode_f=2.1e-12).peak_v(0.21e-12) == pytest.approx(0.21e-12 / 4.1e-12)
    assert m.residual_v(0.341e-12) == pytest.approx(0.01)
    assert m.tau_s == pytest.approx(10e3 * 32e-12 * 2.1e-12 / 34.1e-12)
    assert m.vctrl_v(0.21e-12, 0.0) == pytest.approx(0.1)


def test_period_deviation_sign():
    m = model()
    # 0.1 V raises the frequency by 41 MHz, so the period falls by 41/941
    assert m.period_deviation_pct(0.1) == pytest.approx(41 / 941 * 100)
    assert m.period_deviation_pct(-0.1) == pytest.approx(41 / 859 * 100)


def test_recovery_known_answer():
    # with the residual removed at once, only the charge sharing is left
    m = model(zeta_wn=1e12)
    charge = 0.5e-12
    shared = charge / m.c_output - charge / m.c_total
    level = m.f_out_hz / m.kv_hz_per_v * (1 / 0.99 - 1)
    assert m.recovery_s(charge) == pytest.approx(m.tau_s * math.log(shared / level), rel=1e-6)
    level = m.f_out_hz / m.kv_hz_per_v * (1 / 1.01 - 1)
    assert m.recovery_s(-charge) == pytest.approx(m.tau_s * math.log(shared / -level), rel=1e-6)


def test_recovery_against_a_scan():
    m = model()
    for charge in (0.2e-12, -0.5e-12):
        t = np.linspace(0, 400e-9, 400001)
        outside = t[m.period_deviation_pct(m.vctrl_v(charge, t)) > 1.0]
        assert m.recovery_s(charge) == pytest.approx(outside[-1], abs=2e-12)


def test_recovery_zero_below_tolerance_and_slow_residual():
    assert model().recovery_s(0.02e-12) == 0.0
    # a residual above 1 % on its own is removed at zeta*wn
    m = model(kv_hz_per_v=2e9)
    charge = 0.5e-12
    level = m.f_out_hz / m.kv_hz_per_v * (1 / 0.99 - 1)
    assert m.recovery_s(charge) == pytest.approx(math.log(m.residual_v(charge) / level) / m.zeta_wn, rel=0.02)
    with pytest.raises(MeasureError):
        m.recovery_s(charge, 0.0)


def test_model_rejects_bad_values():
    with pytest.raises(MeasureError):
        model(c2_f=0.0)
    with pytest.raises(MeasureError):
        model(kv_hz_per_v=-1e9)
    with pytest.raises(MeasureError):
        model(cnode_f=float("nan"))
    with pytest.raises(MeasureError):
        model().vctrl_v(1e-12, -1e-9)
    with pytest.raises(MeasureError):
        model().period_deviation_pct(-3.0)


def test_loop_rate():
    assert zeta_wn(10e3, 32e-12, 34e-12, 65e-6, 0.41e9, 18) == pytest.approx(
        10e3 * 32e-12 * 65e-6 * 0.41e9 / (2 * 18 * 34e-12))
    assert zeta_wn(10e3, 32e-12, 34e-12, 65e-6, 0.41e9, 36) == pytest.approx(
        zeta_wn(10e3, 32e-12, 34e-12, 65e-6, 0.41e9, 18) / 2)
    with pytest.raises(MeasureError):
        zeta_wn(10e3, 32e-12, 30e-12, 65e-6, 0.41e9, 18)
    with pytest.raises(MeasureError):
        zeta_wn(10e3, 32e-12, 34e-12, 0.0, 0.41e9, 18)


def test_slope_on_its_segment():
    x, y = [0.3, 0.4, 0.55, 0.7], [1.0, 2.0, 2.3, 5.0]
    assert slope_at(x, y, 0.35) == pytest.approx(10.0)
    assert slope_at(x, y, 0.4) == pytest.approx(2.0)
    assert slope_at(x, y, 0.7) == pytest.approx(18.0)
    with pytest.raises(MeasureError):
        slope_at(x, y, 0.8)
    with pytest.raises(MeasureError):
        slope_at(x[::-1], y, 0.5)
    with pytest.raises(MeasureError):
        slope_at(x, y[:-1], 0.5)


def test_model_from_fit():
    values = fit.read(CASES / "model_flat.fit")
    m = from_fit(values, 4, 0.6, 18)
    assert m.kv_hz_per_v == pytest.approx(40e6 / 0.15)
    assert m.f_out_hz == pytest.approx(0.9e9)
    assert m.c_output == pytest.approx(2.1e-12)
    assert m.zeta_wn == pytest.approx(1e4 * 32e-12 * 50e-6 * m.kv_hz_per_v / (2 * 18 * 34.1e-12))
    assert from_fit(values, 4, 0.5, 18).kv_hz_per_v == pytest.approx(50e6 / 0.15)
    with pytest.raises(MeasureError):
        from_fit(values, 8, 0.6, 18)
    with pytest.raises(MeasureError):
        from_fit(values, 4, 0.9, 18)


def test_phase_left_and_correction_limit():
    m = model()
    # the shared term, integrated: (Q/C_out - Q/C_total) * tau, times K_v/f
    charge = 0.2e-12
    expected = 0.41e9 / 0.9e9 * (charge / 2.1e-12 - charge / 34.1e-12) * m.tau_s
    assert m.phase_left_s(charge) == pytest.approx(expected)
    assert m.phase_left_s(-charge) == pytest.approx(-expected)
    assert m.phase_left_s(2 * charge) == pytest.approx(2 * expected)
    icp = m.pump_current_a(50e6)
    assert zeta_wn(m.r_ohm, m.c1_f, m.c_total, icp, m.kv_hz_per_v, 18) == pytest.approx(m.zeta_wn)
    # 1 % of 0.9 GHz is 21.95 mV at 0.41 GHz/V, which the pump puts on 2.1 pF in 0.709 ns at 65 uA
    m = model(zeta_wn=zeta_wn(10e3, 32e-12, 34.1e-12, 65e-6, 0.41e9, 18))
    assert m.pump_current_a(50e6) == pytest.approx(65e-6)
    assert m.correction_limit_s(50e6) == pytest.approx(0.01 * 0.9e9 / 0.41e9 * 2.1e-12 / 65e-6)
    assert m.correction_limit_s(50e6, 2.0) == pytest.approx(2 * m.correction_limit_s(50e6))
