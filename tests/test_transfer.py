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


def log(charge, i_up=I_CP, i_down=I_CP, offsets=OFFSETS_PS):
    """Bench lines with CHARGE(offset in ps) in coulombs, in the bench's order."""
    lines = ["pfd_charge %d %.4e %.6e" % (k + 1, ps * 1e-12, charge(ps)) for k, ps in enumerate(offsets)]
    lines.append("pfd_dc %.6e %.6e" % (i_up, i_down))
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
    result = transfer.read((CASES / "pfd_gain_tt.log").read_text())
    assert result.i_up == pytest.approx(64.7073e-6) and result.i_down == pytest.approx(64.8282e-6)
    assert result.gain_min == pytest.approx(0.982, abs=0.002)
    assert result.gain_max == pytest.approx(2.273, abs=0.002)
    assert result.lock_offset() == pytest.approx(-21.7e-12, abs=0.1e-12)
    interval = result.lock_interval()
    assert (interval.low_s, interval.high_s) == pytest.approx((-25e-12, -10e-12))
    assert interval.gain == pytest.approx(1.667, abs=0.002)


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
])
def test_garbled_or_missing_input_fails(change, message):
    text = log(linear())
    with pytest.raises(MeasureError, match=message):
        transfer.read(change(text))
