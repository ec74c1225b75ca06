import math

import numpy as np
import pytest

from measure import MeasureError
from measure import bands
from measure.bands import BandTable, divider_margin_pct, highest_good_frequency
from measure.spice import read_points

GRID = np.linspace(0.25, 0.85, 13)
SLOPE = 0.5
G = 0.98
E = 0.9
REGULAR = [0.80e9 * 1.08**b for b in range(8)]


def table_rows(centres, shape=None):
    shape = shape or (lambda b, v: 1 + SLOPE * (v - 0.55))
    rows = []
    for b, centre in enumerate(centres):
        for v in GRID:
            f = centre * shape(b, v)
            icp = 50e-6 * (f / 0.8e9) ** (1 / E)
            rows.append((b, v, f, icp, G * v + 0.01))
    return rows


def with_step(ratio, pair):
    centres = list(REGULAR)
    for b in range(pair + 1, 8):
        centres[b] = centres[b] * ratio / 1.08
    return centres


# range and coverage

def test_frequency_range():
    table = BandTable(table_rows(REGULAR))
    assert table.f_low_ghz() == pytest.approx(0.8 * 0.875)
    assert table.f_high_ghz() == pytest.approx(0.8 * 1.08**7 * 1.125)


def test_f_low_sees_dip_inside_window_only():
    dip = lambda b, v: 1 + 4 * (v - 0.55) ** 2 - (0.3 if b == 0 and abs(v - 0.5) < 1e-9 else 0)
    table = BandTable(table_rows(REGULAR, dip))
    assert table.f_low_ghz() == pytest.approx(0.8 * (1 + 4 * 0.05**2 - 0.3))


def test_f_range_ignores_grid_outside_window():
    table = BandTable(table_rows(REGULAR), window=(0.35, 0.75))
    assert table.f_low_ghz() == pytest.approx(0.8 * 0.9)
    assert table.f_high_ghz() == pytest.approx(0.8 * 1.08**7 * 1.1)


@pytest.mark.parametrize("pair", [0, 6])
def test_overlap_picks_gap(pair):
    table = BandTable(table_rows(with_step(1.35, pair)))
    assert table.overlap_pct() == pytest.approx((1.125 - 0.875 * 1.35) / 0.25 * 100)
    assert table.overlaps_pct()[pair - 1] == pytest.approx((1.125 - 0.875 * 1.08) / 0.25 * 100)


@pytest.mark.parametrize("pair", [0, 6])
def test_band_step_picks_wrong_order(pair):
    table = BandTable(table_rows(with_step(0.97, pair)))
    assert table.band_step_pct() == pytest.approx(-3.0)
    assert table.band_steps_pct()[pair - 1] == pytest.approx(8.0)


# slopes

def test_kv_linear_band():
    table = BandTable(table_rows(REGULAR))
    for band, low, high in table.kv_at_window_ends():
        assert low == pytest.approx(REGULAR[band] * SLOPE)
        assert high == pytest.approx(REGULAR[band] * SLOPE)


def test_kv_one_sided_at_grid_ends_and_sign():
    bend = lambda b, v: 1 + SLOPE * (v - 0.55) - 2 * (v - 0.55) ** 2
    table = BandTable(table_rows(REGULAR, bend), window=(0.25, 0.85))
    centre = REGULAR[3]
    assert table.kv_hz_per_v(3, 0.25) == pytest.approx(centre * (SLOPE + 2 * 0.55), rel=1e-9)
    assert table.kv_hz_per_v(3, 0.85) == pytest.approx(centre * (SLOPE - 2 * 0.55), rel=1e-9)
    assert table.kv_hz_per_v(3, 0.40) == pytest.approx(centre * (SLOPE + 4 * 0.15), rel=1e-9)
    assert [np.sign(low) for _, low, _ in table.kv_at_window_ends()] == [1] * 8
    assert [np.sign(high) for _, _, high in table.kv_at_window_ends()] == [-1] * 8


def test_kv_off_grid():
    with pytest.raises(MeasureError, match="0.33 V is not a grid point"):
        BandTable(table_rows(REGULAR)).kv_hz_per_v(0, 0.33)


def test_g_times_e():
    table = BandTable(table_rows(REGULAR))
    for band, vctrl, g, e, product in table.g_times_e_at_window_ends():
        assert vctrl in (0.30, 0.80)
        assert (g, e, product) == pytest.approx((G, E, G * E))
    assert table.tail_current_a(0, 0.55) == pytest.approx(8 * 50e-6)
    assert table.tail_current_a(0, 0.55, tail_factor=4) == pytest.approx(4 * 50e-6)


def test_g_times_e_flat_pump():
    rows = [(b, v, f, 50e-6, vrd) for b, v, f, _, vrd in table_rows(REGULAR)]
    with pytest.raises(MeasureError, match="pump current of band 2 does not move"):
        BandTable(rows).g_times_e(2, 0.30)


# lock point and band choice

def test_lock_vctrl():
    table = BandTable(table_rows(REGULAR))
    target = REGULAR[4] * 1.05
    assert table.lock_vctrl(4, target) == pytest.approx(0.55 + 0.05 / SLOPE)
    assert table.lock_vctrl(4, REGULAR[4]) == pytest.approx(0.55)


def test_lock_vctrl_out_of_range():
    table = BandTable(table_rows(REGULAR))
    with pytest.raises(MeasureError, match="outside band 4"):
        table.lock_vctrl(4, REGULAR[4] * 1.2)
    with pytest.raises(MeasureError, match="no band 8"):
        table.lock_vctrl(8, REGULAR[4])


def test_lock_vctrl_ambiguous():
    hump = lambda b, v: 1 - 2 * (v - 0.55) ** 2
    table = BandTable(table_rows(REGULAR, hump))
    with pytest.raises(MeasureError, match="at 2 control voltages"):
        table.lock_vctrl(1, REGULAR[1] * 0.99)


@pytest.mark.parametrize("band", [0, 5, 7])
def test_choose_band(band):
    table = BandTable(table_rows(REGULAR))
    assert table.choose_band(REGULAR[band] * 1.03) == band
    assert table.choose_band(REGULAR[band] * 0.97) == band


def test_choose_band_between_grid_points():
    table = BandTable(table_rows(REGULAR))
    target = REGULAR[2] * (1 + SLOPE * 0.025)
    assert table.choose_band(target, vmid=0.575) == 2
    assert table.f_at(2, 0.575) == pytest.approx(target)


# loading

def test_load_from_bench_log():
    lines = [f"vco_point {b:d} {v:.3f} {f:.6e} {i:.6e} {r:.4f}" for b, v, f, i, r in table_rows(REGULAR)]
    points = read_points("\n".join(lines), "vco_point", ("band", "vctrl", "f", "icp", "vrd"))
    table = BandTable(reversed(points))
    assert table.count == 8
    assert table.f_low_ghz() == pytest.approx(0.7, rel=1e-6)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda rows: [r for r in rows if r[0] != 3], r"bands \[0, 1, 2, 4"),
        (lambda rows: [r for r in rows if not (r[0] == 5 and abs(r[1] - 0.6) < 1e-9)], "band 5 has a different"),
        (lambda rows: [r for r in rows if r[1] < 0.78], "no point at the window end 0.8"),
        (lambda rows: rows + [rows[0]], "band 0 repeats"),
        (lambda rows: rows[:-1] + [(7, 0.85, "fast", 1e-5, 0.8)], "not numeric"),
        (lambda rows: rows[:-1] + [(7, 0.85, 1e9, 1e-5)], "row 103 holds 4 values"),
        (lambda rows: rows[:-1] + [(7, 0.85, math.nan, 1e-5, 0.8)], "NaN"),
        (lambda rows: rows[:-1] + [(7, 0.85, 0.0, 1e-5, 0.8)], "oscillator stopped"),
        (lambda rows: rows[:-1] + [(7.5, 0.85, 1e9, 1e-5, 0.8)], "not an integer"),
        (lambda rows: [], "no rows"),
    ],
)
def test_load_garbled(edit, message):
    with pytest.raises(MeasureError, match=message):
        BandTable(edit(table_rows(REGULAR)))


# divider

def test_divider_margin():
    assert divider_margin_pct(2.0e9, 1.6e9) == pytest.approx(25.0)
    assert divider_margin_pct(1.2e9, 1.6e9) == pytest.approx(-25.0)
    with pytest.raises(MeasureError, match="rail frequency"):
        divider_margin_pct(2.0e9, 0.0)


def test_highest_good_frequency():
    points = [(3e9, False), (1e9, True), (4e9, True), (2e9, True)]
    assert highest_good_frequency(points) == 2e9
    assert highest_good_frequency(list(reversed(points))) == 2e9
    assert highest_good_frequency([(1e9, 1), (2e9, 1)]) == 2e9
    assert highest_good_frequency([(1e9, 1.0), (2e9, 0.0), (3e9, 1.0)]) == 1e9


def test_highest_good_frequency_fails_low():
    with pytest.raises(MeasureError, match="lowest point 1e\\+09 Hz already fails"):
        highest_good_frequency([(2e9, True), (1e9, False)])
    with pytest.raises(MeasureError, match="no points"):
        highest_good_frequency([])
    with pytest.raises(MeasureError, match="not a boolean"):
        highest_good_frequency([(1e9, "yes")])
    with pytest.raises(MeasureError, match="not a boolean"):
        highest_good_frequency([(1e9, 0.5)])
    with pytest.raises(MeasureError, match="not \\(f_in, ok\\)"):
        highest_good_frequency([(1e9, True, 3)])


SEQUENCER = """  localparam int WINDOW_CYCLES = 64;
  localparam int TARGET        = 64;
  localparam int FAIL_MARGIN   = 6;
"""


def test_sequencer_parameter():
    assert bands.sequencer_parameter(SEQUENCER, "FAIL_MARGIN") == 6
    assert bands.sequencer_parameter(SEQUENCER, "WINDOW_CYCLES") == 64
    with pytest.raises(MeasureError):
        bands.sequencer_parameter(SEQUENCER, "LOCK_WINDOWS")
    with pytest.raises(MeasureError):
        bands.sequencer_parameter(SEQUENCER + SEQUENCER, "TARGET")
    with pytest.raises(MeasureError):
        bands.sequencer_parameter(SEQUENCER.replace("= 6", "= six"), "FAIL_MARGIN")


def test_search_count():
    # 0.875 GHz over 16 is 54.69 MHz, 70 edges in 64 cycles of 50 MHz
    assert bands.search_count(0.875e9, 16, 50e6, 64) == pytest.approx(70.0, abs=1e-9)
    assert bands.search_count(0.8e9, 16, 50e6, 64) == pytest.approx(64.0, abs=1e-9)
    assert bands.search_count(0.8e9, 20, 50e6, 64) == pytest.approx(51.2, abs=1e-9)
    for bad in ((0.0, 16, 50e6, 64), (0.8e9, -16, 50e6, 64), (float("nan"), 16, 50e6, 64), ("0.8e9", 16, 50e6, 64)):
        with pytest.raises(MeasureError):
            bands.search_count(*bad)
