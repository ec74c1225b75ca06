import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.regulator import loop_margins, open_copy, rejection_db, spot_values  # noqa: E402

SMALL = """* two cells
.subckt other a b vss
r1 a b 1k
.ends
.subckt ringreg vref iamp vring vdd vss
xa1 oan fb tn vss sg13_lv_nmos w=8u l=0.5u
xb1 obn fb tp vdd sg13_lv_pmos w=16u l=0.5u ng=4
xa2 gp vref tn vss sg13_lv_nmos w=8u l=0.5u
xr1 vring fb vss rppd w=1u l=12u
xr2 fb vss vss rppd w=1u l=12u
xk fb oan vss vss sg13_lv_nmos w=1u l=1u
.ends
"""


def test_open_copy_moves_only_the_gates_on_fb():
    text, moved = open_copy(SMALL)
    assert moved == ["xa1", "xb1"]
    lines = text.splitlines()
    assert lines[0] == ".subckt ringreg_open vref iamp vring vdd vss"
    assert "xa1 oan fbi tn vss sg13_lv_nmos w=8u l=0.5u" in lines
    assert "xb1 obn fbi tp vdd sg13_lv_pmos w=16u l=0.5u ng=4" in lines
    # the divider and a drain on fb stay where they were
    assert "xr1 vring fb vss rppd w=1u l=12u" in lines
    assert "xr2 fb vss vss rppd w=1u l=12u" in lines
    assert "xk fb oan vss vss sg13_lv_nmos w=1u l=1u" in lines
    assert "lcut fb fbi 1g" in lines and "vcut ncut vss dc 0 ac 1" in lines
    assert lines[-1] == ".ends"
    assert "r1 a b 1k" not in text


def test_open_copy_refuses_a_netlist_it_cannot_cut():
    with pytest.raises(MeasureError, match="0 subcircuits named ringreg"):
        open_copy(SMALL.replace("ringreg", "nokit"))
    with pytest.raises(MeasureError, match="no MOS gate"):
        open_copy(SMALL.replace("xa1 oan fb", "xa1 oan fx").replace("xb1 obn fb", "xb1 obn fx"))
    with pytest.raises(MeasureError, match="no divider resistor"):
        open_copy(SMALL.replace("rppd", "cap_cmim"))
    with pytest.raises(MeasureError, match="port vss"):
        open_copy(SMALL.replace("vring vdd vss\n", "vring vdd gnd\n", 1))
    with pytest.raises(MeasureError, match="2 subcircuits"):
        open_copy(SMALL + SMALL.split("* two cells\n")[1].split(".ends\n", 1)[1])


def two_pole(gain, p1, p2, f):
    s = 1j * np.asarray(f) / 1.0
    return gain / ((1 + s / p1) * (1 + s / p2))


def exact_margin(gain, p1, p2):
    # |T| = 1 solved by bisection on log f, then the phase there
    low, high = math.log(p1), math.log(1e12)
    for _ in range(200):
        mid = 0.5 * (low + high)
        if abs(two_pole(gain, p1, p2, [math.exp(mid)])[0]) > 1:
            low = mid
        else:
            high = mid
    f = math.exp(low)
    return f, 180 + math.degrees(np.angle(two_pole(gain, p1, p2, [f])[0]))


@pytest.mark.parametrize("gain,p1,p2", [(1000, 1e4, 3e7), (1000, 1e4, 3e6), (30, 1e6, 5e7)])
def test_loop_margins_of_a_two_pole_loop(gain, p1, p2):
    f = np.logspace(3, 10, 7 * 40 + 1)
    t = two_pole(gain, p1, p2, f)
    dc_db, ugf, pm = loop_margins(f, -t)
    f_exact, pm_exact = exact_margin(gain, p1, p2)
    assert dc_db == pytest.approx(20 * math.log10(abs(t[0])), abs=1e-6)
    assert ugf == pytest.approx(f_exact, rel=0.01)
    assert pm == pytest.approx(pm_exact, abs=0.5)


def test_loop_margins_tell_the_gain_and_the_poles_apart():
    f = np.logspace(3, 10, 281)
    _, _, pm = loop_margins(f, -two_pole(1000, 1e4, 3e7, f))
    _, _, pm_double = loop_margins(f, -two_pole(2000, 1e4, 3e7, f))
    _, _, pm_swapped = loop_margins(f, -two_pole(1000, 3e7, 1e4, f))
    assert pm - pm_double > 5
    assert pm_swapped == pytest.approx(pm, abs=0.5)


def test_loop_margins_refuse_positive_feedback_and_bad_input():
    f = np.logspace(3, 10, 281)
    t = two_pole(1000, 1e4, 3e7, f)
    with pytest.raises(MeasureError, match="positively"):
        loop_margins(f, t)
    with pytest.raises(MeasureError, match="no gain"):
        loop_margins(f, -0.5 * t / t[0])
    with pytest.raises(MeasureError, match="stays above 1"):
        loop_margins(f[:100], -t[:100])
    with pytest.raises(MeasureError, match="not finite"):
        loop_margins(f, np.where(f > 1e6, np.nan, -t))
    with pytest.raises(MeasureError, match="do not rise"):
        loop_margins(f[::-1], -t)
    with pytest.raises(MeasureError, match="frequencies against"):
        loop_margins(f, -t[:-1])


def test_rejection_at_spot_frequencies():
    f = np.logspace(4, 9, 201)
    # a first-order rise from -40 dB with a pole-zero at 1 MHz: 0.01 (1 + j f / 1 MHz)
    g = 0.01 * (1 + 1j * f / 1e6)
    db = rejection_db(f, g.real, g.imag, (1e4, 1e6, 1e8))
    assert db[0] == pytest.approx(-40, abs=0.01)
    assert db[1] == pytest.approx(-40 + 10 * math.log10(2), abs=0.05)
    assert db[2] == pytest.approx(0, abs=0.05)
    with pytest.raises(MeasureError, match="outside"):
        rejection_db(f, g.real, g.imag, (2e9,))
    with pytest.raises(MeasureError, match="zero gain"):
        rejection_db(f, 0 * f, 0 * f, (1e6,))
    with pytest.raises(MeasureError, match="not finite"):
        spot_values(f, np.where(f > 1e6, np.inf, 1.0), (1e5,), "noise")
