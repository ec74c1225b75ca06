import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import supply  # noqa: E402
from measure import MeasureError  # noqa: E402

LOG = "Circuit: supply\nvco_supply 1.14 0.5218 9.8527e+08 5.688e-05\nNote: done\n"


def test_point_reads_one_run():
    assert supply.point(LOG, 1.14) == pytest.approx((1.14, 0.5218, 0.98527e9, 56.88e-6))


@pytest.mark.parametrize(
    "log, message",
    [
        (LOG, "reports a supply of 1.1400"),
        ("Circuit: supply\n", "no vco_supply line"),
        (LOG + "vco_supply 1.14 0.5218 9.9e+08 5.7e-05\n", "2 vco_supply lines"),
        ("vco_supply 1.14 0.5218 fast 5.688e-05\n", "'fast'"),
        ("vco_supply 1.14 0.5218 9.8e8\n", "3 values, expected 4"),
    ],
)
def test_point_refuses(log, message):
    vdd = 1.20 if "reports" in message else 1.14
    with pytest.raises(MeasureError) as error:
        supply.point(log, vdd)
    assert message in str(error.value)


def test_slope_of_a_straight_line():
    points = [(1.14, 0.976e9), (1.20, 1.0e9), (1.26, 1.024e9)]
    assert supply.slope(points) == pytest.approx(0.4e9)
    assert supply.slope(points[::-1]) == pytest.approx(0.4e9)
    # falling frequency gives a negative pushing
    assert supply.slope([(1.14, 1.024e9), (1.26, 0.976e9)]) == pytest.approx(-0.4e9)


def test_slope_of_two_unequal_halves():
    points = [(1.14, 0.95e9), (1.20, 1.0e9), (1.26, 1.02e9)]
    assert supply.slope(points[:2]) == pytest.approx(0.05e9 / 0.06)
    assert supply.slope(points[1:]) == pytest.approx(0.02e9 / 0.06)
    assert supply.slope(points) == pytest.approx(0.07e9 / 0.12)


@pytest.mark.parametrize(
    "points",
    [
        [(1.2, 1e9)],
        [(1.2, 1e9), (1.2, 1.1e9)],
        [(1.14, 1e9), (1.26, 0.0)],
        [(1.14, 1e9), (1.26, float("nan"))],
    ],
)
def test_slope_refuses(points):
    with pytest.raises(MeasureError):
        supply.slope(points)


def test_crossings_are_typical_at_the_supplies():
    cases = [supply.crossing(vdd) for vdd in supply.SUPPLIES]
    assert [case.vdd for case in cases] == [1.14, 1.20, 1.26]
    assert len({case.name for case in cases}) == 3
    assert all(case.process == "tt" and case.temp == 27 for case in cases)
