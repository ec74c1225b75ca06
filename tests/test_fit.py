import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, fit, transfer
from measure.bands import COLUMNS, BandTable
from measure.spice import read_points

CASES = Path(__file__).resolve().parent / "cases"
GRID = np.round(np.linspace(0.30, 0.80, 11), 4)


def measured_table():
    return BandTable(read_points((CASES / "fit_vco_tune.log").read_text(), "vco_point", COLUMNS))


def measured_transfer():
    return transfer.read((CASES / "pfd_gain_tt.log").read_text(), 0.55)


def measured_transfers():
    """The recorded transfer at 0.55 V, and at 0.30 and 0.80 V linear ones at 60 and 70 uA that
    deliver no charge at +10 and -20 ps."""
    def linear(vctrl, current, zero):
        return transfer.Transfer(transfer.OFFSETS_S, tuple(current * (x - zero) for x in transfer.OFFSETS_S),
                                 current, current, vctrl)
    return transfer.Transfers([linear(0.80, 70e-6, -20e-12), measured_transfer(), linear(0.30, 60e-6, 10e-12)])


def measured_fit():
    return fit.build("tt", 1.2, measured_table(), (CASES / "fit_cp_ratio.log").read_text(),
                     (CASES / "fit_lpf_values.log").read_text(), 4.4e-10, 2.4e-10, measured_transfers())


# fit file

def test_measured_fit_holds_the_corner_values():
    values = measured_fit()
    assert values.r_ohm == pytest.approx(10e3, rel=0.02)
    assert values.c1_f == pytest.approx(32e-12, rel=0.02)
    assert values.c2_f == pytest.approx(2e-12, rel=0.02)
    assert 50e-15 < values.cnode_f < 200e-15
    assert values.vmid == pytest.approx(0.55, abs=0.01)
    # up and down currents near the reference current, down below up at the bottom of the window
    assert np.all(np.abs(values.iup / values.idn - 1) < 0.1)
    assert values.iup[0, 0] > values.idn[0, 0]
    assert values.iup[0, -1] < values.idn[0, -1]
    assert values.transfers.vctrls == pytest.approx((0.30, 0.55, 0.80), abs=1e-4)
    assert values.transfers.items[1] == measured_transfer()
    # vmid of the filter deck, within 1 mV of the recorded transfer's vctrl
    assert values.transfers.at(values.vmid).charges_c == pytest.approx(measured_transfer().charges_c, rel=0.01, abs=0.02e-15)


def test_fit_file_reads_back(tmp_path):
    values = measured_fit()
    again = fit.read(values.write(tmp_path / "tt.fit"))
    assert again.corner == "tt"
    for name in fit.SCALARS:
        assert getattr(again, name) == pytest.approx(getattr(values, name), rel=1e-5)
    for name in fit.ROWS + fit.TRANSFER_VALUES + ("vctrl", "transfer_offset_s", "transfer_charge_c"):
        assert np.allclose(getattr(again, name), getattr(values, name), rtol=1e-6)
    assert again.transfers.gain_max == pytest.approx(values.transfers.gain_max, rel=1e-5)
    assert again.transfers.at(0.42).lock_offset() == pytest.approx(values.transfers.at(0.42).lock_offset(),
                                                                   abs=1e-16)


def fit_lines():
    return measured_fit().text().splitlines()


@pytest.mark.parametrize("change,message", [
    (lambda lines: lines + ["bogus 1"], "unknown key"),
    (lambda lines: [l for l in lines if not l.startswith("c2_f")], "missing c2_f"),
    (lambda lines: [l for l in lines if not l.startswith("idn 7")], "idn rows"),
    (lambda lines: [l.replace("r_ohm", "r_ohm 1 2") if l.startswith("r_ohm") else l for l in lines], "one number"),
    (lambda lines: [l.replace("e+", "x+") if l.startswith("freq 3") else l for l in lines], "not a number"),
    (lambda lines: lines + [next(l for l in lines if l.startswith("vdd"))], "repeated"),
    (lambda lines: [l.rsplit(" ", 1)[0] if l.startswith("iup 2") else l for l in lines], "holds 10 values"),
    (lambda lines: [l for l in lines if not l.startswith("transfer_idn_a")], "missing transfer_idn_a"),
    (lambda lines: [l for l in lines if not l.startswith("transfer_vctrl")], "missing transfer_vctrl"),
    (lambda lines: [l for l in lines if not l.startswith("transfer_charge_c 2")], "transfer_charge_c rows"),
    (lambda lines: [l.rsplit(" ", 1)[0] if l.startswith("transfer_charge_c 1") else l for l in lines],
     "transfer_charge_c 1 holds 10 values"),
    (lambda lines: [l.rsplit(" ", 1)[0] if l.startswith("transfer_vctrl") else l for l in lines],
     "transfer_vctrl holds 2 values"),
    (lambda lines: [l.replace("0.800000", "0.300000") if l.startswith("transfer_vctrl") else l for l in lines],
     "transfer_vctrl must rise"),
    (lambda lines: [l.replace("0.550000", "x") if l.startswith("transfer_vctrl") else l for l in lines],
     "not a number"),
    (lambda lines: [l.replace("-1.000000e-10", "-4.000000e-10") if l.startswith("transfer_offset_s") else l
                    for l in lines], "offsets must rise"),
    (lambda lines: [l.replace("6.470730e-05", "0") if l.startswith("transfer_iup_a") else l for l in lines],
     "must be positive"),
])
def test_garbled_fit_file_is_refused(tmp_path, change, message):
    path = tmp_path / "bad.fit"
    path.write_text("\n".join(change(fit_lines())) + "\n")
    with pytest.raises(MeasureError, match=message):
        fit.read(path)


def test_missing_fit_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such fit file"):
        fit.read(tmp_path / "none.fit")


def test_negative_current_is_refused():
    values = measured_fit()
    values.idn[3, 4] = -1e-6
    with pytest.raises(MeasureError, match="idn"):
        fit.Fit(**{k: getattr(values, k) for k in ("corner", "vctrl", "freq", "iup", "idn") + fit.SCALARS
                   + fit.TRANSFER_VALUES + ("transfer_offset_s", "transfer_charge_c")})


# pump ratios

def pump_log(up_ratio=1.02, down_ratio=0.97, reference=50e-6, skip=None, swap=False):
    lines = ["* synthetic pump run"]
    for band in range(8):
        for state in range(3):
            for v in GRID:
                held = reference * (1 + band / 8) * (1 + v)
                current = {0: up_ratio * held, 1: -down_ratio * held, 2: 0.0}[state]
                if swap and state < 2:
                    current = -current
                if (3 * band + state, v) == skip:
                    continue
                lines.append("cp_point %d %.2f %.6e %.6e 0.7" % (3 * band + state, v, current, held))
    return "\n".join(lines) + "\n"


def test_pump_ratios_are_recovered():
    up, down = fit.pump_ratios(pump_log(), GRID)
    assert np.allclose(up, 1.02) and np.allclose(down, 0.97)


def test_pump_ratios_with_swapped_signs_are_refused():
    with pytest.raises(MeasureError, match="must be positive"):
        fit.pump_ratios(pump_log(swap=True), GRID)


def test_pump_ratios_with_a_missing_point_are_refused():
    with pytest.raises(MeasureError, match="1 of 264 points missing"):
        fit.pump_ratios(pump_log(skip=(7, 0.5)), GRID)


def test_pump_ratios_off_the_grid_are_refused():
    with pytest.raises(MeasureError, match="grid"):
        fit.pump_ratios(pump_log(), GRID + 0.01)


@pytest.mark.parametrize("text,message", [("", "no cp_point"), ("cp_point 0 0.30 1e-5\n", "expected 5"),
                                          ("cp_point 0 0.30 abc 1e-5 0.7\n", "not a number")])
def test_empty_or_garbled_pump_log_is_refused(text, message):
    with pytest.raises(MeasureError, match=message):
        fit.pump_ratios(text, GRID)


def test_pump_ratios_multiply_the_table_current():
    table = measured_table()
    values = fit.build("tt", 1.2, table, pump_log(), (CASES / "fit_lpf_values.log").read_text(), 4e-10, 2e-10,
                       measured_transfers())
    assert np.allclose(values.iup, 1.02 * table.icp)
    assert np.allclose(values.idn, 0.97 * table.icp)


# filter values

def filter_log(r=12e3, c1=30e-12, c2=2.5e-12, cnode=0.12e-12, preset=900.0):
    lines = ["lpf_vmid 0.5501 0.5501"]
    for f in (1e3, 1e4, 1e5, 1e6, 1e7):
        s = 2j * math.pi * f
        vm = 1 / (1 + s * r * c1)
        y = s * c2 + s * c1 * vm
        yc = 1e-11 + s * cnode
        zp = preset + s * 3e-6
        lines.append("lpf_point %g %s" % (f, " ".join("%.9e %.9e" % (x.real, x.imag) for x in (y, vm, yc, zp))))
    return "\n".join(lines) + "\n"


def test_filter_values_are_recovered():
    vmid, r, c1, c2, cnode, preset = fit.filter_values(filter_log())
    assert (vmid, r, c1, c2, cnode, preset) == pytest.approx((0.5501, 12e3, 30e-12, 2.5e-12, 0.12e-12, 900.0),
                                                             rel=1e-6)


def test_filter_values_tell_c1_from_c2():
    _, _, c1, c2, _, _ = fit.filter_values(filter_log(c1=20e-12, c2=5e-12))
    assert (c1, c2) == pytest.approx((20e-12, 5e-12), rel=1e-6)


def test_filter_log_without_the_loop_frequency_is_refused():
    text = "\n".join(l for l in filter_log().splitlines() if not l.startswith("lpf_point 1e+06"))
    with pytest.raises(MeasureError, match="1e\\+06 Hz"):
        fit.filter_values(text)


def test_filter_log_with_a_leading_inner_node_is_refused():
    text = filter_log(c1=-30e-12)
    with pytest.raises(MeasureError, match="does not lag"):
        fit.filter_values(text)


def test_empty_filter_log_is_refused():
    with pytest.raises(MeasureError, match="no lpf_vmid"):
        fit.filter_values("")
