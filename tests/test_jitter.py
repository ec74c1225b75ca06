import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import jitter_budget  # noqa: E402
from measure import MeasureError, jitter, loopgain  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1.1e-9


def near(value, rel=1e-6):
    # pytest's default absolute tolerance of 1e-12 would pass any figure in seconds or A^2/Hz
    return pytest.approx(value, rel=rel, abs=0)


# kicks and edges

def kicked_edges(kicks, shifts, period=PERIOD, duty=0.47, stop=60e-9, first=0.2e-9):
    """Rising and falling edges of a clock whose phase steps by SHIFTS (rad) at KICKS."""
    rises = first + period * np.arange(int(stop / period))
    falls = rises + duty * period
    for kick, shift in zip(kicks, shifts):
        moved = -shift / (2 * math.pi) * period
        rises = np.where(rises > kick.time_s, rises + moved, rises)
        falls = np.where(falls > kick.time_s, falls + moved, falls)
    return rises, falls


def plan(count=5, spacing=3.618, start=5e-9):
    return [jitter.Kick(start + k * spacing * PERIOD, 0.5e-15) for k in range(count)]


def test_kick_shifts_known_answer():
    kicks = plan()
    truth = [0.02, -0.013, 0.0, 0.041, -0.002]
    rises, falls = kicked_edges(kicks, truth)
    period, shifts = jitter.kick_shifts(rises, falls, kicks, 1e-9, 2.5 * PERIOD)
    assert period == near(PERIOD, rel=1e-9)
    assert [s.shift_rad for s in shifts] == pytest.approx(truth, abs=1e-9)
    assert shifts[3].sensitivity == near(0.041 / 0.5e-15, rel=1e-6)


def test_kick_phase_is_taken_after_the_last_rising_edge():
    kicks = [jitter.Kick(0.2e-9 + 4.25 * PERIOD, 1e-15), jitter.Kick(0.2e-9 + 8.75 * PERIOD, 1e-15)]
    rises, falls = kicked_edges(kicks, [0.0, 0.0])
    _, shifts = jitter.kick_shifts(rises, falls, kicks, 0.0, 2.5 * PERIOD)
    assert [s.phase for s in shifts] == pytest.approx([0.25, 0.75], abs=1e-9)


def test_a_later_edge_is_a_negative_shift():
    kicks = plan(3)
    rises, falls = kicked_edges(kicks, [0.0, 0.0, 0.0])
    rises = np.where(rises > kicks[1].time_s, rises + 2e-12, rises)
    falls = np.where(falls > kicks[1].time_s, falls + 2e-12, falls)
    _, shifts = jitter.kick_shifts(rises, falls, kicks, 1e-9, 2.5 * PERIOD)
    assert shifts[1].shift_rad == near(-2 * math.pi * 2e-12 / PERIOD, rel=1e-6)
    assert shifts[0].shift_rad == pytest.approx(0, abs=1e-9)


def test_kick_shifts_refuse_a_stretch_without_edges():
    kicks = plan(3, spacing=2.6)
    rises, falls = kicked_edges(kicks, [0.0, 0.0, 0.0])
    with pytest.raises(MeasureError, match="no (rising|falling) edge"):
        jitter.kick_shifts(rises, falls, kicks, 1e-9, 2.5 * PERIOD)


def test_kick_shifts_refuse_garbled_edges():
    kicks = plan(3)
    rises, falls = kicked_edges(kicks, [0.0, 0.0, 0.0])
    with pytest.raises(MeasureError, match="do not rise"):
        jitter.kick_shifts(rises[::-1], falls, kicks, 1e-9, 2.5 * PERIOD)
    with pytest.raises(MeasureError, match="missing or not finite"):
        jitter.kick_shifts(np.array([]), falls, kicks, 1e-9, 2.5 * PERIOD)
    with pytest.raises(MeasureError, match="no charge"):
        jitter.kick_shifts(rises, falls, [jitter.Kick(k.time_s, 0.0) for k in kicks], 1e-9, 2.5 * PERIOD)


def test_sensitivity_is_periodic_and_linear():
    shifts = [jitter.KickShift(p, 1e-15, v * 1e-15) for p, v in ((0.1, 1.0), (0.3, 3.0), (0.6, -1.0), (0.9, 0.0))]
    sensitivity = jitter.Sensitivity(shifts)
    assert sensitivity.at(0.2) == near(2.0)
    assert sensitivity.at(1.0) == near(0.5)
    assert sensitivity.at(-0.1) == near(0.0)
    with pytest.raises(MeasureError, match="at least 4"):
        jitter.Sensitivity(shifts[:3])


# ring noise

def flat(value, points=8):
    return [jitter.KickShift(k / points, 1.0, value) for k in range(points)]


def test_ring_noise_white_and_flicker_known_answer():
    instants = np.arange(16) / 16
    ring = jitter.ring_noise(jitter.Sensitivity(flat(2.0)), instants, {"m1": [(3.0, 5.0)] * 16})
    assert ring.white == near(3 * 4.0 * 3.0)
    assert ring.flicker == near(3 * 4.0 * 5.0)
    assert ring.phase(10.0) == near((36.0 + 6.0) / (2 * math.pi * 10.0) ** 2)


def test_ring_noise_flicker_follows_the_sensitivity_where_the_device_is_on():
    points = 24
    shifts = [jitter.KickShift(k / points, 1.0, math.sin(2 * math.pi * k / points)) for k in range(points)]
    sensitivity = jitter.Sensitivity(shifts)
    instants = np.arange(16) / 16
    always = jitter.ring_noise(sensitivity, instants, {"m1": [(1.0, 1.0)] * 16}, stages=1)
    assert always.flicker == pytest.approx(0.0, abs=1e-6)
    assert always.white == near(0.5, rel=0.02)
    first_half = [(0.0, 1.0 if t < 0.5 else 0.0) for t in instants]
    second_half = [(0.0, 0.0 if t < 0.5 else 1.0) for t in instants]
    up = jitter.ring_noise(sensitivity, instants, {"m1": first_half}, stages=1)
    down = jitter.ring_noise(sensitivity, instants, {"m1": second_half}, stages=1)
    assert up.flicker > 0.05
    assert down.flicker == near(up.flicker, rel=1e-6)
    both = jitter.ring_noise(sensitivity, instants, {"p": first_half, "n": second_half}, stages=1)
    assert both.flicker == near(2 * up.flicker, rel=1e-6)


def test_ring_noise_refuses_bad_devices():
    sensitivity = jitter.Sensitivity(flat(1.0))
    with pytest.raises(MeasureError, match="non-negative"):
        jitter.ring_noise(sensitivity, np.arange(16) / 16, {"m1": [(1.0, -1.0)] * 16})
    with pytest.raises(MeasureError, match="non-negative"):
        jitter.ring_noise(sensitivity, np.arange(16) / 16, {"m1": [(1.0, 1.0)] * 15})
    with pytest.raises(MeasureError, match="instants"):
        jitter.ring_noise(sensitivity, np.arange(16) / 8, {"m1": [(1.0, 1.0)] * 16})


def test_white_and_flicker_known_answers():
    f = np.geomspace(1e3, 1e8, 11)
    assert jitter.white_and_flicker(f, np.sqrt(2e-23 + 3e-17 / f)) == near((2e-23, 3e-17), rel=1e-6)
    white, flicker = jitter.white_and_flicker(f, np.full_like(f, 4e-12))
    assert white == near(1.6e-23, rel=1e-9) and flicker < 1e-30
    white, flicker = jitter.white_and_flicker(f, np.sqrt(5e-17 / f))
    assert white == pytest.approx(0, abs=1e-30) and flicker == near(5e-17, rel=1e-6)
    with pytest.raises(MeasureError):
        jitter.white_and_flicker(f, np.full(10, 1e-12))


def test_read_noise_of_a_recorded_ring_run():
    # recorded while xns1 was one device in ip/vco.sp, before it was written in its drawn fingers
    column = "onoise_n.xvco.xns1.nsg13_lv_nmos"
    found = jitter.read_noise(CASES / "jitter_ring_noise_tt", [column, "onoise_spectrum"])
    f, density = found[column]
    assert f[0] == near(1e3) and f.size == 11
    assert np.all(density <= found["onoise_spectrum"][1] * (1 + 1e-9))


def test_ring_device_fingers_are_those_of_the_schematic():
    text = (ROOT / "ip/vco.sp").read_text()
    for device, fingers in jitter_budget.RING_DEVICES.items():
        found = re.findall(r"^%s_(\d+) " % device, text, re.M)
        assert sorted(map(int, found)) == list(range(1, fingers + 1)), device
        assert re.search(r"^%s " % device, text, re.M) is None
    assert jitter_budget.device_columns("xni1") == [
        "onoise_n.xvco.xni1_1.nsg13_lv_nmos", "onoise_n.xvco.xni1_2.nsg13_lv_nmos"]


def test_device_density_adds_fingers_in_power():
    f = np.array([1e3, 1e4])
    columns = jitter_budget.device_columns("xni1")
    found = {columns[0]: (f, np.array([3.0, 6.0])), columns[1]: (f, np.array([4.0, 8.0]))}
    frequency, density = jitter_budget.device_density(found, "xni1")
    assert frequency is f
    assert density == near([5.0, 10.0])
    found[columns[1]] = (f * 2, np.array([4.0, 8.0]))
    with pytest.raises(MeasureError, match="other frequencies"):
        jitter_budget.device_density(found, "xni1")


def test_device_shares_add_a_device_s_fingers():
    log = "\n".join([
        "onoise_n.xvco.xnd_1.nsg13_lv_nmos = 3.0e-08",
        "onoise_n.xvco.xnd_2.nsg13_lv_nmos = 4.0e-08",
        "onoise_n.xvco.xnd_2.nsg13_lv_nmos_flicker = 3.9e-08",
        "onoise_n.xvco.xpp.nsg13_lv_pmos = 5.0e-08",
        "onoise_n.xbias.xq1.nsg13_lv_nmos = 1.0e-08",
    ])
    ranked = jitter_budget.device_shares(log)
    assert [name for name, _ in ranked] == ["xvco.xnd", "xvco.xpp", "xbias.xq1"]
    assert ranked[0][1] == near(25 / 51) and ranked[1][1] == near(25 / 51)


def test_read_noise_fails_on_garbled_missing_or_short_files(tmp_path):
    with pytest.raises(MeasureError, match="not a number"):
        jitter.read_noise(CASES / "jitter_ring_noise_garbled", ["onoise_spectrum"])
    with pytest.raises(MeasureError, match="no such file"):
        jitter.read_noise(tmp_path / "ring_noise_0", ["onoise_spectrum"])
    with pytest.raises(MeasureError, match="no column"):
        jitter.read_noise(CASES / "jitter_ring_noise_tt", ["onoise_n.xvco.xpi2.nsg13_lv_pmos"])
    empty = tmp_path / "ring_noise_1"
    empty.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        jitter.read_noise(empty, ["onoise_spectrum"])


# sensitivity halves

def peaked(phase):
    """A sensitivity with one narrow peak near the end of the cycle, in rad/C."""
    distance = (np.asarray(phase) - 0.9 + 0.5) % 1.0 - 0.5
    return 2e14 * np.exp(-(distance / 0.12) ** 2) - 2e13


def sampled(phases, scale=1.0):
    return jitter.Sensitivity([jitter.KickShift(float(p), 1e-15, float(scale * peaked(p) * 1e-15))
                               for p in phases])


FLAT = {"m1": [(4e-24, 0.0)] * 16}
INSTANTS = np.arange(16) / 16


def test_planned_kicks_resolve_a_peaked_sensitivity_and_their_halves_agree():
    fine = np.arange(100000) / 100000
    truth = 3 * np.mean(peaked(fine) ** 2) * 4e-24
    phases = [jitter_budget.kick_phase(k) for k in range(jitter_budget.KICKS)]
    assert jitter.ring_noise(sampled(phases), INSTANTS, FLAT).white == near(truth, rel=0.05)
    even, odd, spread = jitter.white_halves(sampled(phases[0::2]), sampled(phases[1::2]), INSTANTS, FLAT)
    assert even == near(truth, rel=0.1) and odd == near(truth, rel=0.1)
    assert spread < 0.1

    # 20 kicks a golden section apart leave each half too sparse for the peak
    coarse = [k * jitter_budget.GOLDEN % 1.0 for k in range(20)]
    with pytest.raises(MeasureError, match="differ by"):
        jitter.white_halves(sampled(coarse[0::2]), sampled(coarse[1::2]), INSTANTS, FLAT)


def test_halves_check_takes_the_larger_over_the_smaller_in_both_orders():
    phases = np.arange(20) / 20 + 0.01
    for low, high in ((1.0, 1.1), (1.1, 1.0)):
        even, odd, spread = jitter.white_halves(sampled(phases, low), sampled(phases, high), INSTANTS, FLAT)
        assert max(even, odd) / min(even, odd) == near(1.21)
        assert spread == near(0.21)
    for low, high in ((1.0, 1.15), (1.15, 1.0)):
        with pytest.raises(MeasureError, match="differ by 32 %"):
            jitter.white_halves(sampled(phases, low), sampled(phases, high), INSTANTS, FLAT)


def test_halves_check_refuses_a_half_without_noise():
    phases = np.arange(20) / 20 + 0.01
    with pytest.raises(MeasureError, match="must be positive"):
        jitter.white_halves(sampled(phases), sampled(phases, 0.0), INSTANTS, FLAT)


# starving gates

def test_gate_split_known_unequal_split_in_both_orders():
    split = jitter.GateSplit(6e9, -2e9, 0.05, -0.05)
    assert split.share_n == near(0.75)
    assert split.share_p == near(0.25)
    assert split.weights() == pytest.approx((15.0, -5.0), rel=1e-9)
    swapped = jitter.GateSplit(2e9, -6e9, 0.05, -0.05)
    assert swapped.share_n == near(0.25)
    assert swapped.weights() == pytest.approx((5.0, -15.0), rel=1e-9)
    # equal gate slopes, unequal gains
    assert jitter.GateSplit(4e9, -4e9, 0.06, -0.02).share_n == near(0.75)


def test_gate_split_refuses_a_wrong_sign_or_garbled_figure():
    with pytest.raises(MeasureError, match="do not both raise"):
        jitter.GateSplit(6e9, 2e9, 0.05, -0.05)
    with pytest.raises(MeasureError, match="do not both raise"):
        jitter.GateSplit(-6e9, -2e9, 0.05, -0.05)
    with pytest.raises(MeasureError, match="finite"):
        jitter.GateSplit(math.nan, -2e9, 0.05, -0.05)


def test_held_frequency_counts_whole_periods():
    rises = 0.3e-9 + 1.25e-9 * np.arange(30)
    assert jitter.held_frequency(rises, 5e-9, 20e-9) == near(800e6, rel=1e-9)
    with pytest.raises(MeasureError, match="2 rising edges"):
        jitter.held_frequency(rises, 5e-9, 7e-9)
    with pytest.raises(MeasureError, match="do not rise"):
        jitter.held_frequency(rises[::-1], 5e-9, 20e-9)


# loop shaping and integration

def tt_loop(n=18):
    shape = loopgain.Filter(10e3, 32e-12, 2e-12, 85e-15)
    return loopgain.Loop(51e-6, 523e6, n, shape, 50e6, 245e-12)


def test_shaping_passes_the_reference_low_and_the_oscillator_high():
    high, low = jitter.shaping(tt_loop(), np.array([10e3, 20e6]))
    assert abs(high[0]) < 1e-3 and abs(low[0]) == pytest.approx(1, abs=1e-3)
    assert abs(high[1]) > 0.9 and abs(low[1]) < 0.2
    assert np.allclose(high + low, 1)


class HeldLoop:
    """A loop whose gain is so large that it passes every input source and stops the oscillator's."""

    kv = 5e8
    n = 18
    fref = 50e6
    i_cp = 50e-6
    filter = loopgain.Filter(10e3, 32e-12, 2e-12)

    def sampled(self, f):
        return np.full(np.shape(f), 1e12, dtype=complex)


def inputs(**change):
    values = dict(ring=jitter.RingNoise(0.0, 0.0), chain_f=np.array([1e3, 1e8]), chain_v=np.array([1e-30, 1e-30]),
                  pump_white=0.0, pump_flicker=0.0, on_share=0.025, resistor_v2=0.0,
                  reference=((1e3, -150.0), (1e8, -150.0)))
    values.update(change)
    return jitter.Inputs(**values)


def test_flat_reference_integrates_to_its_known_jitter():
    each, total, f, _ = jitter.budget(HeldLoop(), inputs())
    expected = math.sqrt(2e-15 * (25e6 - 10e3)) / (2 * math.pi * 50e6)
    assert each["reference"] == near(expected, rel=1e-3)
    assert total == near(expected, rel=1e-3)
    assert each["ring"] == 0 and each["pump"] == 0


def test_reference_jitter_in_time_does_not_follow_n():
    at_16 = jitter.budget(tt_loop(16), inputs())[1]
    at_20 = jitter.budget(tt_loop(20), inputs())[1]
    assert at_20 == near(at_16, rel=0.1)


def test_pump_white_noise_follows_its_on_time():
    loop = tt_loop()
    once = jitter.budget(loop, inputs(pump_white=1e-22, on_share=0.02))[0]["pump"]
    twice = jitter.budget(loop, inputs(pump_white=1e-22, on_share=0.04))[0]["pump"]
    assert twice / once == near(math.sqrt(2), rel=1e-6)
    slow = jitter.budget(loop, inputs(pump_flicker=1e-17, on_share=0.02))[0]["pump"]
    slower = jitter.budget(loop, inputs(pump_flicker=1e-17, on_share=0.04))[0]["pump"]
    assert slower / slow == near(2, rel=1e-6)


def test_pump_noise_is_referred_through_the_pump_current():
    loop = tt_loop()
    f = np.array([1e5])
    spectrum = jitter.output_phase(loop, inputs(pump_white=1e-22), f)["pump"][0]
    low = jitter.shaping(loop, f)[1][0]
    assert spectrum == near(0.025 * 1e-22 * (2 * math.pi * 18 / 51e-6) ** 2 * abs(low) ** 2, rel=1e-9)


def test_ring_and_chain_are_high_passed():
    loop = tt_loop()
    f = np.array([10e3, 20e6])
    ring = jitter.RingNoise(1e5, 0.0)
    shaped = jitter.output_phase(loop, inputs(ring=ring), f)["ring"]
    assert shaped[0] < 1e-6 * ring.phase(f)[0]
    assert shaped[1] > 0.8 * ring.phase(f)[1]
    chain = jitter.output_phase(loop, inputs(chain_v=np.array([1e-7, 1e-7])), f)["chain"]
    assert chain[1] == near((523e6 * 1e-7 / 20e6) ** 2 * abs(jitter.shaping(loop, f)[0][1]) ** 2)


def test_resistor_reaches_vctrl_through_the_capacitor_divider():
    shape = loopgain.Filter(10e3, 32e-12, 2e-12)
    assert abs(jitter.resistor_to_vctrl(np.array([1.0]), shape)[0]) == near(32 / 34, rel=1e-6)
    assert abs(jitter.resistor_to_vctrl(np.array([1e9]), shape)[0]) < 0.01
    assert jitter.resistor_voltage(10e3, 26.85) == near(1.6568e-16, rel=1e-3)


def test_integration_known_answer_and_refusals():
    f = np.linspace(1e4, 2e4, 101)
    assert jitter.integrate(f, np.full_like(f, 3e-12)) == near(3e-8)
    assert jitter.rms_jitter_s(1e-4, 1e9) == near(1e-2 / (2 * math.pi * 1e9))
    with pytest.raises(MeasureError):
        jitter.integrate(f, np.full_like(f, np.nan))
    with pytest.raises(MeasureError):
        jitter.integrate(f[::-1], np.ones_like(f))
    with pytest.raises(MeasureError, match="does not cover"):
        jitter.reference_phase(np.array([1e3, 30e6]), ((1e4, -150.0), (25e6, -150.0)))


def test_sideband_is_half_the_phase_spectrum():
    assert jitter.sideband_dbc(np.array([2e-15]))[0] == near(-150.0)


# bench helpers

def test_kick_plan_spreads_phases_and_repeats_the_doubled_ones():
    period = 1 / 900e6
    kicks, doubled = jitter_budget.kick_plan(period)
    assert len(kicks) == jitter_budget.KICKS + len(jitter_budget.DOUBLED_AFTER)
    times = np.array([kick.time_s for kick in kicks])
    assert np.all(np.diff(times) >= 3 * period)
    for k in doubled:
        assert kicks[k].charge_c == 2 * jitter_budget.KICK_C
        assert (times[k] - times[k - 1]) / period == near(4.0)
    single = [t for k, t in enumerate(times) if k not in doubled]
    phases = np.sort(((np.array(single) - single[0]) / period) % 1.0)
    assert np.max(np.diff(np.concatenate((phases, [phases[0] + 1])))) < 2.5 / jitter_budget.KICKS


def test_kick_plan_spreads_each_half_over_the_cycle():
    period = 1 / 900e6
    kicks, doubled = jitter_budget.kick_plan(period)
    single = np.array([kick.time_s for k, kick in enumerate(kicks) if k not in doubled])
    assert np.min(np.diff(single)) / period >= jitter_budget.SETTLE_PERIODS + 1 - 1e-9
    phases = ((single - single[0]) / period) % 1.0
    for half in (phases[0::2], phases[1::2]):
        ordered = np.sort(half)
        assert np.max(np.diff(np.concatenate((ordered, [ordered[0] + 1])))) < 2.5 / half.size
    assert ((phases[1::2] - phases[0::2]) % 1.0) == pytest.approx(np.full(20, 0.5), abs=1e-9)


def test_gate_sources_step_one_gate_a_window():
    period = 1.1e-9
    windows = jitter_budget.split_plan(period)
    assert [stop - start for start, stop in windows] == pytest.approx([8 * period] * 3, rel=1e-9)
    lines = jitter_budget.gate_sources(windows, 0.41, 0.67)
    assert lines[0].startswith("vhn xvco.nsum 0 pwl(") and lines[1].startswith("vhp xvco.pst 0 pwl(")

    def level(line, time):
        numbers = [float(x) for x in re.findall(r"[-+0-9.e]+", line.split("pwl(", 1)[1]) if x not in "+-"]
        return np.interp(time, numbers[0::2], numbers[1::2])

    middles = [(start + stop) / 2 for start, stop in windows]
    assert [level(lines[0], t) for t in middles] == pytest.approx([0.41, 0.415, 0.41], abs=1e-9)
    assert [level(lines[1], t) for t in middles] == pytest.approx([0.67, 0.67, 0.665], abs=1e-9)


def test_kick_source_carries_each_kick_charge():
    kicks = [jitter.Kick(10e-9, 0.5e-15), jitter.Kick(14e-9, 1e-15)]
    text = jitter_budget.kick_source(kicks)
    assert text.startswith("ikick 0 xvco.r1 pwl(")
    numbers = [float(x) for x in re.findall(r"[-+0-9.e]+", text.split("pwl(", 1)[1]) if x not in "+-"]
    t, i = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(t) > 0)
    first = t < 12e-9
    assert np.trapezoid(i[first], t[first]) == near(0.5e-15, rel=1e-6)
    assert np.trapezoid(i[~first], t[~first]) == near(1e-15, rel=1e-6)


def test_device_shares_rank_device_totals():
    log = "\n".join([
        "onoise_n.xvco.xpp.nsg13_lv_pmos = 3.0e-08",
        "onoise_n.xvco.xpp.nsg13_lv_pmos_flicker = 0.0e+00",
        "onoise_n.xvco.xpp.nsg13_lv_pmos_flicker = 2.9e-08",
        "onoise_n.xvco.xnd.nsg13_lv_nmos = 4.0e-08",
        "onoise_n.xvco.xnd.nsg13_lv_nmos_idid = 3.9e-08",
        "frequency = 1e6",
    ])
    ranked = jitter_budget.device_shares(log)
    assert [name for name, _ in ranked] == ["xvco.xnd", "xvco.xpp"]
    assert ranked[0][1] == near(16 / 25)
    with pytest.raises(MeasureError, match="no device noise"):
        jitter_budget.device_shares("frequency = 1e6")


def test_band_lines_set_the_bits():
    lines = jitter_budget.band_lines(6, 0.5, ac=True)
    assert lines[:3] == ["vb0 band0 0 0", "vb1 band1 0 {vdd}", "vb2 band2 0 {vdd}"]
    assert lines[3] == "vctrl vctrl 0 dc 0.500000 ac 1"


# lock points that bound the budget

UNIT_A = 50e-6
R_D = 3.5e3


def unit_table(unit=UNIT_A, bands=8):
    """A band table whose tail current is (2 + band) units plus vctrl over r_d, with the pump
    reference an eighth of it."""
    from measure.bands import BandTable
    rows = []
    for band in range(bands):
        for v in np.linspace(0.30, 0.80, 6):
            tail = (2 + band) * unit + v / R_D
            rows.append((band, v, 0.5e9 + 0.05e9 * band + 0.4e9 * v, tail / 8, v))
    return BandTable(rows)


def case(n, band, vctrl, f_c):
    point = loopgain.LockPoint(n, band, vctrl, 400e6, 60e-6, 1.0)
    return loopgain.Case(point, f_c, 60.0)


def test_unit_share_known_answer():
    table = unit_table()
    expected = 7 * UNIT_A / (7 * UNIT_A + 0.4 / R_D)
    assert jitter.unit_share(table, 5, 0.4) == near(expected, 1e-6)
    # twice the unit current is not a share of twice the size
    assert jitter.unit_share(unit_table(2 * UNIT_A), 5, 0.4) > expected * 1.05


def test_unit_share_refuses_a_falling_tail_or_a_missing_band():
    falling = unit_table(-UNIT_A / 20)
    with pytest.raises(MeasureError, match="does not rise"):
        jitter.unit_share(falling, 3, 0.5)
    with pytest.raises(MeasureError, match="no lock point"):
        jitter.unit_share(unit_table(), 8, 0.5)
    with pytest.raises(MeasureError, match="no lock point"):
        jitter.unit_share(unit_table(), 3, float("nan"))


def test_bounding_cases_take_the_lowest_ratio_f_c_and_share_in_both_orders():
    table = unit_table()
    first = case(16, 2, 0.70, 2.3e6)
    first_slow = case(16, 3, 0.50, 2.2e6)
    slow = case(18, 4, 0.60, 1.7e6)
    heavy = case(19, 6, 0.35, 2.1e6)
    plain = case(17, 3, 0.55, 2.4e6)
    expected = {id(first_slow): ["lowest divide ratio"], id(slow): ["lowest f_c"],
                id(heavy): ["largest unit-current share"]}
    for cases in ([first, first_slow, slow, heavy, plain], [plain, heavy, slow, first_slow, first]):
        chosen = jitter.bounding_cases(table, cases)
        assert {id(found): why for found, _, why in chosen} == expected


def test_bounding_cases_name_one_point_once_for_every_reason():
    table = unit_table()
    both = case(16, 6, 0.35, 1.6e6)
    chosen = jitter.bounding_cases(table, [case(16, 2, 0.70, 2.0e6), case(17, 3, 0.6, 2.1e6), both])
    assert len(chosen) == 1
    assert chosen[0][0] is both
    assert chosen[0][2] == ["lowest divide ratio", "lowest f_c", "largest unit-current share"]


def test_bounding_cases_refuse_no_case_or_a_garbled_f_c():
    with pytest.raises(MeasureError, match="no lock points"):
        jitter.bounding_cases(unit_table(), [])
    with pytest.raises(MeasureError, match="f_c"):
        jitter.bounding_cases(unit_table(), [case(16, 2, 0.7, float("nan"))])


def test_worst_budget_picks_the_larger_total_in_both_orders():
    low = jitter.PointBudget(case(16, 2, 0.7, 2.0e6), {"ring": 9e-12}, 12.0e-12)
    high = jitter.PointBudget(case(18, 6, 0.35, 1.6e6), {"ring": 10e-12}, 13.0e-12)
    assert jitter.worst_budget([low, high]) is high
    assert jitter.worst_budget([high, low]) is high


def test_worst_budget_refuses_none_or_a_garbled_total():
    with pytest.raises(MeasureError, match="no lock point"):
        jitter.worst_budget([])
    for total in (float("nan"), 0.0, -1e-12):
        with pytest.raises(MeasureError, match="positive"):
            jitter.worst_budget([jitter.PointBudget(case(16, 2, 0.7, 2.0e6), {}, total)])


def test_device_shares_refuse_a_garbled_value():
    with pytest.raises(MeasureError, match="not a number"):
        jitter_budget.device_shares("onoise_n.xvco.xnd.nsg13_lv_nmos = 4.0eNote: Starting dynamic gmin stepping")
