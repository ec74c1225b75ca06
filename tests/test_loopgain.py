import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, transfer
from measure.bands import COLUMNS, BandTable
from measure.loopgain import (Case, Filter, Loop, LockPoint, crossover, drift_margins, drift_shifts, drift_zero_pct,
                              drifted_lock,
                              lock_points, lock_vctrl,
                              overshoot_of_series, phase_step_overshoot, search_bands, slope_at, window_margin_v,
                              worst)
from measure.spice import read_points

CASES = Path(__file__).resolve().parent / "cases"
FILTER = Filter(10e3, 32e-12, 2e-12)
KV = 0.5e9
N = 18


def textbook_loop():
    """Loop whose crossover sits at the geometric mean of zero and pole, where the margin peaks."""
    z, p = FILTER.tau_zero, FILTER.tau_pole
    w = 1 / math.sqrt(z * p)
    gain = w**2 * math.sqrt(1 + (w * p) ** 2) / math.sqrt(1 + (w * z) ** 2)
    i_cp = gain * N * FILTER.total_f / KV
    b = FILTER.total_f / FILTER.c2_f
    return Loop(i_cp, KV, N, FILTER), w / (2 * math.pi), math.degrees(math.atan(math.sqrt(b)) - math.atan(1 / math.sqrt(b)))


def test_continuous_loop_matches_closed_form():
    loop, f_c, pm = textbook_loop()
    found_f, found_pm = loop.margins(sampled=False)
    assert found_f == pytest.approx(f_c, rel=0.01)
    assert found_pm == pytest.approx(pm, rel=0.01)
    assert pm == pytest.approx(62.7, abs=0.1)


def test_continuous_crossover_follows_the_gain_formula():
    loop = Loop(60e-6, KV, N, FILTER)
    estimate = 60e-6 * 10e3 * KV * 32 / (2 * math.pi * N * 34)
    assert loop.margins(sampled=False)[0] == pytest.approx(estimate, rel=0.04)


def test_sampled_margin_lies_one_to_two_degrees_below_continuous():
    loop = Loop(55e-6, KV, N, FILTER)
    f_c, sampled_pm = loop.margins()
    _, continuous_pm = loop.margins(sampled=False)
    assert f_c / loop.fref == pytest.approx(0.045, abs=0.002)
    assert 1.0 <= continuous_pm - sampled_pm <= 2.0


@pytest.mark.parametrize("delay", [0.0, 3e-9])
def test_sampled_gain_equals_the_alias_sum(delay):
    loop = Loop(63e-6, KV, N, FILTER, delay_s=delay)
    f = np.array([0.3e6, 2.3e6, 9e6, 24e6])
    assert np.allclose(loop.sampled(f), loop.alias_sum(f), rtol=1e-4, atol=1e-5)


def test_double_pump_current_doubles_crossover():
    low = Loop(40e-6, KV, N, FILTER).margins()[0]
    high = Loop(80e-6, KV, N, FILTER).margins()[0]
    assert 1.8 < high / low < 2.2


def test_divide_ratio_scales_crossover_down():
    assert Loop(60e-6, KV, 16, FILTER).margins()[0] > Loop(60e-6, KV, 20, FILTER).margins()[0] * 1.15


def test_delay_costs_margin():
    assert Loop(60e-6, KV, N, FILTER, delay_s=2e-9).margins()[1] < Loop(60e-6, KV, N, FILTER).margins()[1] - 0.4


@pytest.mark.parametrize("kv", [-0.5e9, 0.0, math.nan])
def test_reversed_oscillator_gain_is_refused(kv):
    with pytest.raises(MeasureError, match="K_v"):
        Loop(60e-6, kv, N, FILTER)


@pytest.mark.parametrize("field", ["i_cp", "n"])
def test_zero_current_or_ratio_is_refused(field):
    values = dict(i_cp=60e-6, kv=KV, n=N, filter=FILTER)
    values[field] = 0
    with pytest.raises(MeasureError, match=field):
        Loop(**values)


def test_filter_refuses_negative_capacitor():
    with pytest.raises(MeasureError, match="c2_f"):
        Filter(10e3, 32e-12, -2e-12)


def test_crossover_needs_a_crossing():
    with pytest.raises(MeasureError, match="half the reference"):
        crossover(lambda f: 1e9 / np.asarray(f) + 0j, 50e6)
    with pytest.raises(MeasureError, match="already below 1"):
        crossover(lambda f: 1e-3 / np.asarray(f) + 0j, 50e6)


def case(n, f_c, pm):
    return Case(LockPoint(n, 3, 0.55, KV, 60e-6), f_c, pm)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cases_in_both_orders(order):
    cases = [case(16, 2.9e6, 61.0), case(18, 1.7e6, 60.2), case(20, 2.2e6, 58.1)][::order]
    low, high, margin = worst(cases)
    assert (low.point.n, high.point.n, margin.point.n) == (18, 16, 20)


def test_worst_of_no_cases_is_an_error():
    with pytest.raises(MeasureError):
        worst([])


# lock points

GRID = np.round(np.linspace(0.30, 0.80, 11), 4)


def linear_table(centres, slope=0.4e9):
    rows = [(b, v, c + slope * (v - 0.55), 50e-6 * (1 + b / 8), v) for b, c in enumerate(centres) for v in GRID]
    return BandTable(rows)


CENTRES = [0.65e9 + 0.09e9 * b for b in range(8)]


@pytest.mark.parametrize("target,expected", [(0.80e9, [1, 2]), (0.85e9, [2, 3]), (0.60e9, [0]),
                                             (0.74e9, [0, 1]), (1.40e9, [7])])
def test_search_keeps_the_code_below_and_the_one_above(target, expected):
    assert search_bands(linear_table(CENTRES), target, 0.55) == expected


def test_lock_vctrl_interpolates_and_extends():
    f = 0.8e9 + 0.4e9 * (GRID - 0.55)
    assert lock_vctrl(GRID, f, 0.84e9) == pytest.approx(0.65)
    assert lock_vctrl(GRID, f, 0.68e9) == pytest.approx(0.25)
    with pytest.raises(MeasureError, match="does not rise"):
        lock_vctrl(GRID, f[::-1], 0.8e9)


def test_slope_of_a_quadratic_is_exact():
    f = 0.8e9 + 0.4e9 * (GRID - 0.55) + 0.3e9 * (GRID - 0.55) ** 2
    assert slope_at(GRID, f, 0.62) == pytest.approx(0.4e9 + 0.6e9 * 0.07, rel=1e-9)


def test_lock_points_cover_every_ratio_and_both_codes():
    table = linear_table(CENTRES)
    up = np.full((8, GRID.size), 60e-6)
    down = np.full((8, GRID.size), 40e-6)
    points = lock_points(table, up, down, 0.55)
    assert [(p.n, p.band) for p in points] == [(16, 1), (16, 2), (17, 2), (17, 3), (18, 2), (18, 3),
                                               (19, 3), (19, 4), (20, 3), (20, 4)]
    first = points[0]
    assert first.vctrl == pytest.approx(0.55 + (0.80e9 - 0.74e9) / 0.4e9)
    assert first.kv == pytest.approx(0.4e9)
    assert first.i_cp == pytest.approx(50e-6)
    assert first.i_loop == pytest.approx(50e-6)


def test_charge_gain_at_lock_scales_the_loop_current():
    table = linear_table(CENTRES)
    up = np.full((8, GRID.size), 60e-6)
    down = np.full((8, GRID.size), 40e-6)
    single = lock_points(table, up, down, 0.55)
    double = lock_points(table, up, down, 0.55, charge_gain=2.0)
    assert [p.i_loop for p in double] == pytest.approx([2 * p.i_cp for p in single])
    assert [p.i_cp for p in double] == pytest.approx([p.i_cp for p in single])
    f_single = Loop(single[0].i_loop, KV, N, FILTER).margins()[0]
    f_double = Loop(double[0].i_loop, KV, N, FILTER).margins()[0]
    assert 1.8 < f_double / f_single < 2.2


@pytest.mark.parametrize("gain", [0.0, -1.0, math.nan])
def test_no_charge_gain_at_lock_is_refused(gain):
    with pytest.raises(MeasureError, match="no gain"):
        lock_points(linear_table(CENTRES), np.full((8, GRID.size), 60e-6), np.full((8, GRID.size), 60e-6), 0.55,
                    charge_gain=gain)


def sided_transfer(vctrl, up_gain, down_gain, zero_ps, current=65e-6):
    """A transfer of UP_GAIN times CURRENT at positive offsets and DOWN_GAIN at negative ones,
    without charge at ZERO_PS."""
    def slope(t):
        return up_gain if t >= 0 else down_gain
    zero = zero_ps * 1e-12
    charges = tuple(current * (slope(t) * t - slope(zero) * zero) for t in transfer.OFFSETS_S)
    return transfer.Transfer(transfer.OFFSETS_S, charges, current, current, vctrl)


@pytest.mark.parametrize("up_gain, down_gain", [(1.2, 0.8), (0.8, 1.2)])
def test_each_lock_point_takes_the_gain_on_the_side_of_its_own_lock_offset(up_gain, down_gain):
    # no charge at +20 ps at 0.30 V and at -20 ps at 0.80 V, so the points below 0.55 V lock on
    # the up side and those above on the down side
    table = linear_table(CENTRES)
    up = np.full((8, GRID.size), 60e-6)
    down = np.full((8, GRID.size), 40e-6)
    transfers = transfer.Transfers([sided_transfer(0.80, up_gain, down_gain, -20.0),
                                    sided_transfer(0.30, up_gain, down_gain, 20.0)])
    points = lock_points(table, up, down, 0.55, transfers=transfers)
    assert len(points) == 10
    sides = set()
    for point in points:
        share = min(max((point.vctrl - 0.30) / 0.50, 0.0), 1.0)
        mixed = (1 - share) * up_gain * 20.0 - share * down_gain * 20.0
        side = "up" if mixed >= 0 else "down"
        sides.add(side)
        gain = up_gain if side == "up" else down_gain
        assert point.offset_s == pytest.approx(mixed / gain * 1e-12, abs=1e-16)
        assert point.charge_gain == pytest.approx(gain, rel=1e-6)
        assert point.i_cp == pytest.approx(60e-6 if side == "up" else 40e-6)
        assert point.i_loop == pytest.approx(gain * point.i_cp)
    assert sides == {"up", "down"}


def test_lock_points_refuse_a_gain_beside_the_transfers():
    transfers = transfer.Transfers([sided_transfer(0.30, 1.0, 1.0, 0.0), sided_transfer(0.80, 1.0, 1.0, 0.0)])
    with pytest.raises(MeasureError, match="both given"):
        lock_points(linear_table(CENTRES), np.full((8, GRID.size), 60e-6), np.full((8, GRID.size), 60e-6), 0.55,
                    charge_gain=2.0, transfers=transfers)


def test_lock_point_in_a_dead_zone_has_no_gain():
    transfers = transfer.Transfers([sided_transfer(0.30, 0.0, 0.0, 0.0), sided_transfer(0.80, 0.0, 0.0, 0.0)])
    with pytest.raises(MeasureError):
        lock_points(linear_table(CENTRES), np.full((8, GRID.size), 60e-6), np.full((8, GRID.size), 60e-6), 0.55,
                    transfers=transfers)


def test_lock_points_of_the_measured_table_lie_inside_the_window():
    table = BandTable(read_points((CASES / "fit_vco_tune.log").read_text(), "vco_point", COLUMNS))
    up = table.icp.copy()
    points = lock_points(table, up, up, 0.55)
    assert len(points) == 10
    assert all(0.30 < p.vctrl < 0.80 for p in points)


# drift

def test_drift_moves_the_lock_point_by_shift_over_slope():
    table = linear_table(CENTRES)
    before = lock_vctrl(table.vctrl, table.f[2], 0.85e9)
    after = drifted_lock(table, 2, 0.85e9, [0.30, 0.55, 0.80], [-20e6, -20e6, -20e6])
    assert after - before == pytest.approx(0.05)


def test_drift_shift_is_interpolated_between_its_points():
    table = linear_table(CENTRES)
    after = drifted_lock(table, 2, 0.83e9, [0.30, 0.80], [0.0, -40e6])
    # f = 0.83e9 + 0.4e9 (v - 0.55) - 80e6 (v - 0.30) gives v = 0.55 + 20e6 / 0.32e9
    assert after == pytest.approx(0.55 + 20e6 / 0.32e9)


def test_drift_needs_rising_shift_points():
    with pytest.raises(MeasureError, match="shift points"):
        drifted_lock(linear_table(CENTRES), 2, 0.83e9, [0.55], [1e6])
    with pytest.raises(MeasureError, match="shift points"):
        drifted_lock(linear_table(CENTRES), 2, 0.83e9, [0.80, 0.30], [1e6, 2e6])


@pytest.mark.parametrize("v,margin", [(0.35, 0.05), (0.76, 0.04), (0.28, -0.02), (0.83, -0.03)])
def test_window_margin(v, margin):
    assert window_margin_v(v) == pytest.approx(margin)


# phase step

def test_overshoot_of_the_nominal_loop():
    # a type-II loop near 60 degrees overshoots by 15 to 20 %, mostly through its zero
    assert 14 < phase_step_overshoot(Loop(60e-6, KV, N, FILTER)) < 21


def test_overshoot_of_a_loop_with_a_low_margin():
    # C2 close to C1 leaves about 30 degrees, which rings well above 20 %
    loop = Loop(60e-6, KV, N, Filter(10e3, 32e-12, 16e-12))
    assert loop.margins()[1] < 35
    assert phase_step_overshoot(loop) > 20


def test_overshoot_of_a_measured_series():
    times = np.arange(20) * 20e-9
    errors = np.where(times < 0.1e-6, 0.1e-9, 0.1e-9 - 1e-9 * np.exp(-(times - 0.1e-6) / 40e-9))
    errors[12] = 0.1e-9 + 0.25e-9
    assert overshoot_of_series(times, errors, 0.1e-6, 0.4e-6) == pytest.approx(25.0)


def test_measured_series_without_the_step_is_refused():
    times = np.arange(20) * 20e-9
    with pytest.raises(MeasureError, match="never moves"):
        overshoot_of_series(times, np.full(20, 0.1e-9), 0.1e-6, 0.4e-6)


def drift_rows(table, shifts, bands=(1, 2), bias=0.0, vctrl=(0.30, 0.55, 0.80)):
    """Drift bench rows: the run at 27 C reads the table off by BIAS, and each shifted
    run reads the same plus its shift in Hz."""
    rows = []
    for temp, shift in [(27.0, 0.0)] + list(shifts):
        for band in bands:
            rows += [(temp, band, v, table.f_at(band, v) * (1 + bias) + shift) for v in vctrl]
    return rows


@pytest.mark.parametrize("shifts", [((2.0, +30e6), (52.0, -40e6)), ((52.0, -40e6), (2.0, +30e6))])
def test_drift_margin_takes_the_worst_temperature_and_point(shifts):
    table = linear_table(CENTRES)
    points = [LockPoint(16, 1, 0.70, 0.4e9, 60e-6), LockPoint(16, 2, 0.475, 0.4e9, 60e-6)]
    rows = drift_rows(table, shifts)
    margin, found = drift_margins(table, points, drift_shifts(rows, 27.0))
    # band 1 locks at 0.70 V and moves up 0.10 V when the ring slows by 40 MHz
    assert margin == pytest.approx(0.80 - 0.80)
    assert len(found) == 4
    margin, _ = drift_margins(table, points[1:], drift_shifts(rows, 27.0))
    assert margin == pytest.approx(0.475 - 0.075 - 0.30)
    margin, _ = drift_margins(table, points[::-1], drift_shifts(rows, 27.0))
    assert margin == pytest.approx(0.0)


def test_drift_shift_is_taken_against_the_calibration_run():
    table = linear_table(CENTRES)
    rows = drift_rows(table, [(52.0, -20e6)], bias=-0.005)
    shifts = drift_shifts(rows, 27.0)
    assert sorted(shifts) == [(52.0, 1), (52.0, 2)]
    v, shift = shifts[52.0, 2]
    assert v == pytest.approx([0.30, 0.55, 0.80])
    assert shift == pytest.approx([-20e6] * 3)
    # against the table, the 0.5 % low reading would add 10.6 mV to the 50 mV
    _, found = drift_margins(table, [LockPoint(17, 2, 0.600, 0.4e9, 60e-6)], shifts)
    assert found[0][2] == pytest.approx(0.600 + 0.05)


def test_warmer_slower_ring_locks_higher():
    table = linear_table(CENTRES)
    rows = drift_rows(table, [(2.0, +8e6), (52.0, -12e6)])
    _, found = drift_margins(table, [LockPoint(17, 2, 0.600, 0.4e9, 60e-6)], drift_shifts(rows, 27.0))
    moved = {temp: v for _, temp, v in found}
    assert moved[52.0] == pytest.approx(0.600 + 0.03)
    assert moved[2.0] == pytest.approx(0.600 - 0.02)


def test_drift_margin_needs_every_band():
    table = linear_table(CENTRES)
    rows = drift_rows(table, [(2.0, 0.0)], bands=(1,))
    with pytest.raises(MeasureError, match="band 2 was not measured"):
        drift_margins(table, [LockPoint(16, 2, 0.5, 0.4e9, 60e-6)], drift_shifts(rows, 27.0))


@pytest.mark.parametrize("first,second", [(+0.0005, -0.0008), (-0.0008, +0.0005)])
def test_zero_drift_reading_is_the_largest_magnitude(first, second):
    table = linear_table(CENTRES)
    rows = drift_rows(table, [(52.0, -30e6)])
    bias = {(1, 0.30): first, (2, 0.80): second}
    rows = [(t, b, v, f * (1 + bias.get((b, v), 0.0)) if t == 27.0 else f) for t, b, v, f in rows]
    zero, band, v = drift_zero_pct(rows, 27.0, table)
    assert zero == pytest.approx(0.08)
    assert (band, v) == ((2, 0.80) if second < 0 else (1, 0.30))


def test_zero_drift_reading_needs_the_calibration_run():
    table = linear_table(CENTRES)
    rows = [row for row in drift_rows(table, [(52.0, -30e6)]) if row[0] != 27.0]
    with pytest.raises(MeasureError, match="calibration temperature 27"):
        drift_zero_pct(rows, 27.0, table)
    with pytest.raises(MeasureError, match="calibration temperature 27"):
        drift_shifts(rows, 27.0)


def test_drift_needs_a_shifted_run():
    table = linear_table(CENTRES)
    with pytest.raises(MeasureError, match="no run away"):
        drift_shifts(drift_rows(table, []), 27.0)


def test_shifted_points_must_match_the_calibration_run():
    table = linear_table(CENTRES)
    rows = drift_rows(table, [(52.0, -30e6)])
    with pytest.raises(MeasureError, match="band 2 at 52 C has no matching points"):
        drift_shifts([row for row in rows if not (row[0] == 27.0 and row[1] == 2)], 27.0)
    with pytest.raises(MeasureError, match="band 1 at 52 C has no matching points"):
        drift_shifts([row for row in rows if not (row[0] == 27.0 and row[1] == 1 and row[2] == 0.55)], 27.0)


@pytest.mark.parametrize("row,message", [
    ((27.0, 1, 0.30), "is not"),
    ((27.0, 1, 0.30, "fast"), "is not"),
    ((27.0, 1, 0.30, math.nan), "not finite"),
    ((27.0, 1.5, 0.30, 0.7e9), "no band"),
    ((27.0, 1, 0.95, 0.7e9), "out of range"),
    ((27.0, 1, 0.30, 0.0), "out of range"),
    ((27.0, 1, 0.30, 0.7e9), "read twice"),
])
def test_garbled_drift_rows_fail(row, message):
    rows = drift_rows(linear_table(CENTRES), [(52.0, -30e6)]) + [row]
    with pytest.raises(MeasureError, match=message):
        drift_shifts(rows, 27.0)


def test_garbled_drift_log_fails():
    log = "drift_point 27 2 0.3 8.1E+08\ndrift_point 27 2 0.8 8.x1E+08\n"
    with pytest.raises(MeasureError, match="f = '8.x1E"):
        read_points(log, "drift_point", ("temp", "band", "vctrl", "f"))
    with pytest.raises(MeasureError, match="no drift_point line"):
        read_points("drift_error band 2 vctrl 0.3 at 2 C does not oscillate\n", "drift_point",
                    ("temp", "band", "vctrl", "f"))


# supply moves after calibration

from measure.loopgain import pushing, supply_margins, supply_runs, supply_shifts  # noqa: E402


def supply_rows(table, pushes, bands=(2,), temp=27.0):
    """Rows at 1.2 V and at each supply of PUSHES {vdd: Hz}, each band read at 0.30 and 0.80 V."""
    rows = []
    for vdd, push in [(1.2, 0.0)] + sorted(pushes.items()):
        for band in bands:
            for v in (0.30, 0.80):
                rows.append((temp, vdd, band, v, table.f_at(band, v) + push))
    return rows


def test_pushing_is_the_slope_over_supplies_with_its_sign():
    table = linear_table(CENTRES)
    slope, found = pushing(supply_rows(table, {1.14: -12e6, 1.26: +12e6}), 27.0, 2, 0.55)
    assert slope == pytest.approx(0.2e9)
    assert [vdd for vdd, _ in found] == [1.14, 1.2, 1.26]
    slope, _ = pushing(supply_rows(table, {1.14: +12e6, 1.26: -12e6}), 27.0, 2, 0.55)
    assert slope == pytest.approx(-0.2e9)


def test_pushing_interpolates_between_the_points():
    table = linear_table(CENTRES)
    rows = supply_rows(table, {1.26: 0.0})
    # a push of 30 MHz at 0.80 V and none at 0.30 V is 15 MHz at 0.55 V
    rows = [(t, vdd, b, v, f + (30e6 if vdd == 1.26 and v == 0.80 else 0.0)) for t, vdd, b, v, f in rows]
    slope, _ = pushing(rows, 27.0, 2, 0.55)
    assert slope == pytest.approx(15e6 / 0.06)


def test_pushing_needs_two_supplies_and_a_point_inside():
    table = linear_table(CENTRES)
    with pytest.raises(MeasureError, match="fewer than two supplies"):
        pushing(supply_rows(table, {}), 27.0, 2, 0.55)
    with pytest.raises(MeasureError, match="fewer than two supplies"):
        pushing(supply_rows(table, {1.14: 0.0}), 27.0, 3, 0.55)


def test_supply_margin_takes_the_worst_move():
    table = linear_table(CENTRES)
    point = LockPoint(17, 2, 0.600, 0.4e9, 60e-6)
    for pushes in ({1.14: -30e6, 1.26: +10e6}, {1.26: +10e6, 1.14: -30e6}):
        rows = supply_rows(table, pushes)
        margin, found = supply_margins(table, [point], supply_shifts(rows, 27.0, 1.2))
        slope = table.kv_hz_per_v(2, 0.60)
        assert margin == pytest.approx(0.80 - (0.600 + 30e6 / slope), abs=1e-3)
        assert sorted(vdd for _, _, vdd, _ in found) == [1.14, 1.26]


def test_supply_shifts_need_the_calibration_run_and_every_band():
    table = linear_table(CENTRES)
    rows = supply_rows(table, {1.14: -30e6})
    with pytest.raises(MeasureError, match="no run at 27 C and 1.26 V"):
        supply_shifts(rows, 27.0, 1.26)
    with pytest.raises(MeasureError, match="band 2 was not measured"):
        supply_margins(table, [LockPoint(17, 2, 0.6, 0.4e9, 60e-6)], supply_shifts(supply_rows(table, {1.14: 0.0}, bands=(3,)) + supply_rows(table, {}), 27.0, 1.2))
    with pytest.raises(MeasureError, match="no run away from the calibration supply"):
        supply_shifts(supply_rows(table, {}), 27.0, 1.2)


@pytest.mark.parametrize("row, message", [
    ((27.0, 1.2, 2, 0.55), "is not"),
    ((27.0, "x", 2, 0.55, 1e9), "is not"),
    ((27.0, float("nan"), 2, 0.55, 1e9), "not finite"),
    ((27.0, -1.2, 2, 0.55, 1e9), "supply"),
    ((27.0, 1.2, 2, 0.95, 1e9), "out of range"),
    ((27.0, 1.2, 2, 0.30, 1e9), "read twice"),
])
def test_garbled_supply_rows_fail(row, message):
    rows = supply_rows(linear_table(CENTRES), {1.14: 0.0}) + [row]
    with pytest.raises(MeasureError, match=message):
        supply_runs(rows)
