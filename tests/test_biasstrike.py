import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.biasstrike import Case, read_cases, strike_results, worst  # noqa: E402

LOG = ROOT / "tests" / "cases" / "bias_strike_run.log"
LEVEL = 52.9e-6


def bump(t, start, size_pct, tau):
    """A jump of SIZE_PCT of the level at START that decays with TAU."""
    after = t >= start
    out = np.zeros_like(t)
    out[after] = LEVEL * size_pct / 100 * np.exp(-(t[after] - start) / tau)
    return out


def strike_wave(first=(2.0, 1e-6), second=(-5.0, 0.5e-6), other=(1.5, 0.2e-6)):
    t = np.linspace(0, 24e-6, 24001)
    wave = {"time": t}
    wave["i(vunit1)"] = LEVEL + bump(t, 4e-6, *first) + bump(t, 14e-6, *second)
    wave["i(vunit2)"] = LEVEL + bump(t, 4e-6, *other)
    return wave


def test_cases_are_read_from_the_log():
    cases = read_cases(LOG.read_text())
    assert cases == [Case(1, "vrf", 0.2, 4e-6), Case(1, "vrf", -0.2, 14e-6), Case(2, "ug", 0.2, 4e-6)]


def test_move_and_recovery_have_known_values():
    results = strike_results(strike_wave(), read_cases(LOG.read_text()))
    first, second, other = results
    assert first.move_pct == pytest.approx(2.0, abs=0.01)
    assert first.recovery_s == pytest.approx(1e-6 * np.log(2.0), abs=2e-9)
    assert second.move_pct == pytest.approx(-5.0, abs=0.01)
    assert second.recovery_s == pytest.approx(0.5e-6 * np.log(5.0), abs=2e-9)
    assert other.move_pct == pytest.approx(1.5, abs=0.01)
    assert other.recovery_s == pytest.approx(0.2e-6 * np.log(1.5), abs=2e-9)


def test_a_move_within_one_percent_recovers_at_once():
    results = strike_results(strike_wave(other=(0.8, 1e-6)), read_cases(LOG.read_text()))
    assert results[2].move_pct == pytest.approx(0.8, abs=0.01)
    assert results[2].recovery_s == 0.0


@pytest.mark.parametrize("sizes,node,charge", [((2.0, -5.0), "vrf", -0.2), ((-5.0, 2.0), "vrf", 0.2)])
def test_worst_takes_the_largest_size_in_either_order(sizes, node, charge):
    wave = strike_wave(first=(sizes[0], 0.5e-6), second=(sizes[1], 0.5e-6), other=(3.0, 0.5e-6))
    largest = worst(strike_results(wave, read_cases(LOG.read_text())), "move_pct")
    assert (largest.case.node, largest.case.charge_pc) == (node, charge)
    assert abs(largest.move_pct) == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("taus,node,charge", [((2e-6, 0.5e-6), "vrf", 0.2), ((0.5e-6, 2e-6), "vrf", -0.2)])
def test_worst_takes_the_slowest_recovery_in_either_order(taus, node, charge):
    wave = strike_wave(first=(3.0, taus[0]), second=(3.0, taus[1]))
    slowest = worst(strike_results(wave, read_cases(LOG.read_text())), "recovery_s")
    assert (slowest.case.node, slowest.case.charge_pc) == (node, charge)
    assert slowest.recovery_s == pytest.approx(max(taus) * np.log(3.0), abs=2e-9)


def test_a_strike_not_back_before_the_next_one_fails():
    wave = strike_wave(first=(20.0, 5e-6))
    with pytest.raises(MeasureError, match="still"):
        strike_results(wave, read_cases(LOG.read_text()))


def test_a_missing_column_fails():
    wave = strike_wave()
    del wave["i(vunit2)"]
    with pytest.raises(MeasureError, match="i\\(vunit2\\)"):
        strike_results(wave, read_cases(LOG.read_text()))


def test_a_garbled_or_empty_log_fails():
    with pytest.raises(MeasureError, match="garbled"):
        read_cases("bias_strike_case 1 vrf plus 4e-6\n")
    with pytest.raises(MeasureError, match="garbled"):
        read_cases("bias_strike_case 1 vrf\n")
    with pytest.raises(MeasureError, match="no bias_strike_case"):
        read_cases(LOG.read_text().replace("bias_strike_case", "case"))


def test_no_current_before_the_strike_fails():
    wave = strike_wave()
    wave["i(vunit2)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="no current"):
        strike_results(wave, read_cases(LOG.read_text()))
