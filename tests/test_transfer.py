from pathlib import Path

import pytest

from measure import MeasureError, transfer

CASES = Path(__file__).resolve().parent / "cases"
I_CP = 65e-6
OFFSETS_PS = (0, 10, -10, 25, -25, 50, -50, 100, -100, 300, -300)

# the first drawn pump at tt: no net charge from -100 to +25 ps, 1.2 fC at +50 ps and 10.8 fC at
# +100 ps, with the pump current beyond 100 ps either way
DEAD_ZONE_FC = {-300: -13.0, -100: 0.0, -50: 0.0, -25: 0.0, -10: 0.0, 0: 0.0, 10: 0.0, 25: 0.0,
                50: 1.2, 100: 10.8, 300: 23.8}


def log(charge, i_up=I_CP, i_down=I_CP, offsets=OFFSETS_PS, vctrl=0.55):
    """Bench lines with CHARGE(offset in ps) in coulombs, in the bench's order."""
    lines = ["pfd_charge %d %.4e %.6e" % (k + 1, ps * 1e-12, charge(ps)) for k, ps in enumerate(offsets)]
    lines.append("pfd_dc %.6e %.6e" % (i_up, i_down))
    lines.append("pfd_vctrl %.6f" % vctrl)
    return "\n".join(lines) + "\n"


def linear(current=I_CP, offset_ps=0.0):
    return lambda ps: current * (ps - offset_ps) * 1e-12


def test_linear_transfer_reads_one():
    result = transfer.read(log(linear()))
    assert result.gain_min == pytest.approx(1.0, rel=1e-4)
    assert result.gain_max == pytest.approx(1.0, rel=1e-4)


def test_twice_the_pump_current_reads_two():
    result = transfer.read(log(linear(2 * I_CP)))
    assert result.gain_min == pytest.approx(2.0, rel=1e-4)
    assert result.gain_max == pytest.approx(2.0, rel=1e-4)


def test_gain_takes_the_up_current_late_and_the_down_current_early():
    result = transfer.read(log(linear(), i_up=50e-6, i_down=100e-6))
    gains = {(round(x.low_s * 1e12), round(x.high_s * 1e12)): x.gain for x in result.intervals()}
    assert gains[(100, 300)] == pytest.approx(1.3, rel=1e-4)
    assert gains[(-300, -100)] == pytest.approx(0.65, rel=1e-4)
    assert gains[(0, 10)] == pytest.approx(1.3, rel=1e-4)
    assert gains[(-10, 0)] == pytest.approx(0.65, rel=1e-4)


def test_recorded_dead_zone_falls_outside_the_band():
    result = transfer.read(log(lambda ps: DEAD_ZONE_FC[ps] * 1e-15))
    assert result.gain_min == pytest.approx(0.0, abs=1e-9)
    # 9.6 fC over 50 ps at 65 uA
    assert result.gain_max == pytest.approx(9.6e-15 / 50e-12 / I_CP, rel=1e-4)
    assert not 0.85 <= result.gain_min and not result.gain_max <= 1.15
    # the loop rests in the middle of the span without charge, where it has no gain
    assert result.lock_offset() == pytest.approx(-37.5e-12, abs=1e-15)
    assert result.lock_gain() == 0.0


def test_measured_transfer_of_the_drawn_pump():
    result = transfer.read((CASES / "pfd_gain_tt.log").read_text(), 0.55)
    assert result.vctrl == pytest.approx(0.55, abs=1e-4)
    assert result.i_up == pytest.approx(64.7073e-6) and result.i_down == pytest.approx(64.8282e-6)
    assert result.gain_min == pytest.approx(0.982, abs=0.002)
    assert result.gain_max == pytest.approx(2.273, abs=0.002)
    assert result.lock_offset() == pytest.approx(-21.7e-12, abs=0.1e-12)
    interval = result.lock_interval()
    assert (interval.low_s, interval.high_s) == pytest.approx((-25e-12, -10e-12))
    assert interval.gain == pytest.approx(1.667, abs=0.002)



def test_measured_transfer_at_lock_with_the_loop_edges():
    text = (CASES / "pfd_gain_lock_tt.log").read_text()
    result = transfer.read(text, 0.6227)
    assert result.i_up == pytest.approx(49.0179e-6) and result.i_down == pytest.approx(50.5198e-6)
    assert result.gain_min == pytest.approx(0.956, abs=0.002)
    assert result.gain_max == pytest.approx(1.094, abs=0.002)
    assert result.lock_offset() == pytest.approx(-0.21e-12, abs=0.05e-12)
    assert result.lock_side() == "down"
    edges = transfer.read_edges(text)
    assert edges.skew_s == pytest.approx(29.35e-12)
    assert edges.worst_s == pytest.approx(0.1e-12)
    assert edges.ref_rise_s == pytest.approx(16.07e-12, abs=0.01e-12)
    assert edges.fdiv_rise_s == pytest.approx(64.54e-12, abs=0.01e-12)


EDGES = "pfd_edges 2.929E-11 3E-14 1.60458E-11 6.4444E-11\n"


@pytest.mark.parametrize("text, message", [
    ("", "no pfd_edges"),
    (EDGES + EDGES, "2 pfd_edges lines"),
    (EDGES.replace("6.4444E-11", ""), "expected 4"),
    (EDGES.replace("2.929E-11", "2.9x-11"), "not a number"),
    (EDGES.replace("3E-14", "6E-13"), "0.60 ps from its nominal one"),
    (EDGES.replace("3E-14", "-3E-14"), "from its nominal one"),
    (EDGES.replace("1.60458E-11", "0"), "ref rise"),
    (EDGES.replace("6.4444E-11", "2E-09"), "fdiv rise"),
])
def test_garbled_missing_or_offset_input_edges_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        transfer.read_edges(text)

def gains_to_charges(gains):
    """Charges in C at the sorted offsets for interval gains at the pump current, zero at zero offset."""
    offsets = [x * 1e12 for x in transfer.OFFSETS_S]
    zero = offsets.index(0)
    charges = {0: 0.0}
    for k in range(zero, len(offsets) - 1):
        charges[offsets[k + 1]] = charges[offsets[k]] + gains[k] * I_CP * (offsets[k + 1] - offsets[k]) * 1e-12
    for k in range(zero, 0, -1):
        charges[offsets[k - 1]] = charges[offsets[k]] - gains[k - 1] * I_CP * (offsets[k] - offsets[k - 1]) * 1e-12
    return lambda ps: charges[ps]


@pytest.mark.parametrize("gains", [
    [1.4, 1.0, 1.0, 0.9, 1.0, 1.0, 1.0, 1.0, 1.0, 0.8],
    [0.8, 1.0, 1.0, 1.0, 1.0, 1.0, 0.9, 1.0, 1.0, 1.4],
])
def test_worst_interval_first_or_last_gives_the_same_extremes(gains):
    result = transfer.read(log(gains_to_charges(gains)))
    assert result.gain_min == pytest.approx(0.8, rel=1e-4)
    assert result.gain_max == pytest.approx(1.4, rel=1e-4)


def test_lock_offset_is_interpolated_with_the_gain_of_its_interval():
    gains = [1.0, 1.0, 1.0, 1.0, 1.5, 2.0, 1.0, 1.0, 1.0, 1.0]
    charge = gains_to_charges(gains)

    def shifted(ps):
        return charge(ps) - 0.5 * 2.0 * I_CP * 10e-12
    result = transfer.read(log(shifted))
    assert result.lock_offset() == pytest.approx(5e-12, rel=1e-6)
    assert result.lock_gain() == pytest.approx(2.0, rel=1e-4)


def test_swapped_sign_reads_negative_and_has_no_lock():
    result = transfer.read(log(linear(-I_CP)))
    assert result.gain_max == pytest.approx(-1.0, rel=1e-4)
    with pytest.raises(MeasureError, match="does not"):
        result.lock_offset()


def test_transfer_that_never_crosses_zero_has_no_lock():
    result = transfer.read(log(linear(offset_ps=-400)))
    with pytest.raises(MeasureError, match="does not cross zero"):
        result.lock_offset()


def test_charges_at_one_offset_are_averaged():
    text = log(linear()) + "pfd_charge 20 0 2.0e-15\npfd_charge 21 0 4.0e-15\n"
    result = transfer.read(text)
    assert result.charges_c[transfer.OFFSETS_S.index(0.0)] == pytest.approx(2.0e-15)


def test_identical_charges_of_two_comparisons_are_kept():
    # a repeated comparison at tt gives the same printed charge
    text = log(linear()) + "pfd_charge 20 1.0000e-11 6.500000e-16\n"
    result = transfer.read(text)
    assert result.charges_c[transfer.OFFSETS_S.index(10e-12)] == pytest.approx(6.5e-16)


def without(text, prefix):
    return "".join(line for line in text.splitlines(True) if not line.startswith(prefix))


@pytest.mark.parametrize("change, message", [
    (lambda text: without(text, "pfd_charge 9 -1.0000e-10"), "no net charge at -100 ps"),
    (lambda text: without(text, "pfd_dc"), "no pfd_dc"),
    (lambda text: text + "pfd_dc 6.5e-05 6.5e-05\n", "2 pfd_dc lines"),
    (lambda text: text + text.splitlines(True)[3], "repeated"),
    (lambda text: text.replace("pfd_charge 6 5.0000e-11 3.250000e-15", "pfd_charge 6 5.0000e-11 3.25x-15"),
     "not a number"),
    (lambda text: text.replace("pfd_charge 6 5.0000e-11 3.250000e-15", "pfd_charge 6 5.0000e-11"), "expected 3"),
    (lambda text: text + "pfd_charge 30 7.0000e-11 4.55e-15\n", "70.00 ps is not one of"),
    (lambda text: text.replace("pfd_dc 6.500000e-05 6.500000e-05", "pfd_dc 6.5e-05 0"), "i_down"),
    (lambda text: text.replace("pfd_dc 6.500000e-05 6.500000e-05", "pfd_dc -6.5e-05 6.5e-05"), "i_up"),
    (lambda text: "", "no pfd_charge"),
    (lambda text: without(text, "pfd_vctrl"), "no pfd_vctrl"),
    (lambda text: text + "pfd_vctrl 0.55\n", "2 pfd_vctrl lines"),
    (lambda text: text.replace("pfd_vctrl 0.550000", "pfd_vctrl 0.5x"), "not a number"),
])
def test_garbled_or_missing_input_fails(change, message):
    text = log(linear())
    with pytest.raises(MeasureError, match=message):
        transfer.read(change(text))


@pytest.mark.parametrize("held", [0.544, 0.556, 0.30])
def test_a_bench_that_held_another_vctrl_is_refused(held):
    with pytest.raises(MeasureError, match="asked for 0.5500 V"):
        transfer.read(log(linear(), vctrl=held), 0.55)


# the two sides of zero offset

def sided(up_gain, down_gain, zero_ps=0.0):
    """Charge rising at UP_GAIN times the pump current at positive offsets and DOWN_GAIN at negative
    ones, crossing zero at ZERO_PS."""
    def charge(ps):
        at = (up_gain if ps >= 0 else down_gain) * I_CP * ps * 1e-12
        at_zero = (up_gain if zero_ps >= 0 else down_gain) * I_CP * zero_ps * 1e-12
        return at - at_zero
    return charge


@pytest.mark.parametrize("up_gain, down_gain", [(1.3, 0.9), (0.9, 1.3)])
@pytest.mark.parametrize("zero_ps, side", [(4.0, "up"), (-4.0, "down"), (-40.0, "down"), (60.0, "up")])
def test_gain_at_lock_is_taken_on_the_side_of_the_lock_offset(up_gain, down_gain, zero_ps, side):
    result = transfer.read(log(sided(up_gain, down_gain, zero_ps)))
    assert result.lock_offset() == pytest.approx(zero_ps * 1e-12, abs=1e-15)
    assert result.lock_side() == side
    assert result.lock_gain() == pytest.approx(up_gain if side == "up" else down_gain, rel=1e-4)
    assert result.gain_min == pytest.approx(min(up_gain, down_gain), rel=1e-4)
    assert result.gain_max == pytest.approx(max(up_gain, down_gain), rel=1e-4)


@pytest.mark.parametrize("i_up, i_down", [(80e-6, 40e-6), (40e-6, 80e-6)])
def test_each_side_takes_its_own_dc_current(i_up, i_down):
    # the same charge at 65 uA read against unequal DC currents
    result = transfer.read(log(linear(offset_ps=-15.0), i_up=i_up, i_down=i_down))
    assert result.lock_side() == "down"
    assert result.lock_gain() == pytest.approx(I_CP / i_down, rel=1e-4)
    assert result.interval_at(20e-12).gain == pytest.approx(I_CP / i_up, rel=1e-4)


def test_an_offset_outside_the_bench_has_no_interval():
    with pytest.raises(MeasureError, match="outside"):
        transfer.read(log(linear())).interval_at(400e-12)


# transfers at several vctrl

def at(vctrl, charge, i_up=I_CP, i_down=I_CP):
    return transfer.read(log(charge, i_up, i_down, vctrl=vctrl), vctrl)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_transfers_interpolate_in_vctrl_in_any_order(order):
    # zero net charge at +20 ps at 0.30 V, -10 ps at 0.50 V and -30 ps at 0.80 V
    items = [at(0.30, linear(offset_ps=20.0)), at(0.50, linear(2 * I_CP, offset_ps=-10.0), i_up=80e-6),
             at(0.80, linear(offset_ps=-30.0), i_down=50e-6)]
    transfers = transfer.Transfers([items[k] for k in order])
    assert transfers.vctrls == (0.30, 0.50, 0.80)
    assert transfers.at(0.50).charges_c == pytest.approx(items[1].charges_c, rel=1e-9)

    # halfway from 0.30 to 0.50 V: 1.5 times the charge slope, crossing zero where the mean does
    middle = transfers.at(0.40)
    assert middle.vctrl == 0.40
    assert middle.i_up == pytest.approx(72.5e-6) and middle.i_down == pytest.approx(I_CP)
    assert middle.lock_offset() == pytest.approx(0.5 * (20.0 * 1 - 10.0 * 2) / 1.5 * 1e-12, abs=1e-15)
    assert middle.lock_gain() == pytest.approx(1.5, rel=1e-4)

    # a fifth of the way from 0.50 to 0.80 V
    late = transfers.at(0.56)
    slope = 0.8 * 2 + 0.2 * 1
    zero = (0.8 * 2 * -10.0 + 0.2 * -30.0) / slope
    assert late.lock_offset() == pytest.approx(zero * 1e-12, abs=1e-15)
    assert late.lock_side() == "down"
    assert late.lock_gain() == pytest.approx(slope * I_CP / (0.8 * I_CP + 0.2 * 50e-6), rel=1e-4)

    # held past the outer transfers
    assert transfers.at(0.20).charges_c == pytest.approx(items[0].charges_c, rel=1e-9)
    assert transfers.at(0.95).i_down == pytest.approx(50e-6)

    # slopes: 1.0 at 0.30 V, 1.625 and 2.0 at 0.50 V, 1.0 and 1.3 at 0.80 V
    assert transfers.gain_min == pytest.approx(1.0, rel=1e-4)
    assert transfers.gain_max == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_slope_of_any_transfer_is_found(order):
    low = at(0.30, sided(0.80, 1.0))
    high = at(0.80, sided(1.0, 1.20))
    transfers = transfer.Transfers([(low, high)[k] for k in order])
    assert transfers.gain_min == pytest.approx(0.80, rel=1e-4)
    assert transfers.gain_max == pytest.approx(1.20, rel=1e-4)


def test_a_transfer_without_its_vctrl_is_refused():
    bare = transfer.Transfer(transfer.OFFSETS_S, tuple(linear()(x * 1e12) for x in transfer.OFFSETS_S), I_CP, I_CP)
    with pytest.raises(MeasureError, match="carry the vctrl"):
        transfer.Transfers([bare, at(0.80, linear())])


@pytest.mark.parametrize("items, message", [
    (lambda: [at(0.30, linear())], "at least 2"),
    (lambda: [at(0.30, linear()), at(0.3004, linear())], "one vctrl"),
    (lambda: [at(0.30, linear()), transfer.Transfer(transfer.OFFSETS_S[1:], tuple(
        linear()(x * 1e12) for x in transfer.OFFSETS_S[1:]), I_CP, I_CP, 0.80)], "different offsets"),
])
def test_an_incomplete_set_of_transfers_is_refused(items, message):
    with pytest.raises(MeasureError, match=message):
        transfer.Transfers(items())


def test_a_vctrl_that_is_not_a_number_is_refused():
    transfers = transfer.Transfers([at(0.30, linear()), at(0.80, linear())])
    with pytest.raises(MeasureError, match="not finite"):
        transfers.at(float("nan"))
