import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import deckrun  # noqa: E402
import loop  # noqa: E402
import model  # noqa: E402
from measure import MeasureError, fit, transfer  # noqa: E402
from measure.spice import read_points  # noqa: E402

CASES = ROOT / "tests" / "cases"
GRID = [round(0.30 + 0.05 * k, 2) for k in range(11)]


def rows(band=3, f0=0.8e9, kv=0.4e9, grid=GRID):
    return [(band, v, f0 + kv * (v - 0.30), 50e-6 + 20e-6 * v, v) for v in grid]


def corner(tmp_path, name="tt", swallow=2):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* no cells\n")
    return deckrun.Corner({"SIGNOFF_CORNER": name, "SIGNOFF_HEADER": str(header),
                           "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
                           "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_SWALLOW": str(swallow)})


# one band's sweep

@pytest.mark.parametrize("target, vctrl", [(0.90e9, 0.55), (0.84e9, 0.40), (0.98e9, 0.75)])
def test_band_runs_at_the_target_where_its_line_says(target, vctrl):
    assert blocks.Band(3, rows()).lock_vctrl(target, 0.05) == pytest.approx(vctrl, abs=1e-9)


def test_band_reads_its_rows_in_any_order():
    band = blocks.Band(3, rows()[::-1])
    assert band.lock_vctrl(0.9e9, 0.05) == pytest.approx(0.55)
    assert band.icp_at(0.55) == pytest.approx(50e-6 + 20e-6 * 0.55)
    assert band.icp_at(0.575) == pytest.approx(50e-6 + 20e-6 * 0.575)


@pytest.mark.parametrize("target", [0.81e9, 0.99e9, 0.7e9, 1.1e9])
def test_band_without_room_for_the_target_fails(target):
    with pytest.raises(MeasureError, match="50 mV inside the window"):
        blocks.Band(3, rows()).lock_vctrl(target, 0.05)


def test_band_room_is_taken_at_both_ends():
    band = blocks.Band(3, rows())
    assert band.lock_vctrl(0.82e9, 0.0) == pytest.approx(0.35)
    assert band.lock_vctrl(0.99e9, 0.0) == pytest.approx(0.775)


def test_band_beside_another_fails():
    with pytest.raises(MeasureError, match=r"points of band \[4\] beside band 3"):
        blocks.Band(3, rows() + rows(band=4))


@pytest.mark.parametrize("change, message", [
    (lambda found: [], "no vco_point"),
    (lambda found: found[1:], "no point at 0.30 V"),
    (lambda found: found[:-1], "no point at 0.80 V"),
    (lambda found: found + [found[4]], "repeats a vctrl point"),
    (lambda found: [(b, v, 2e9 - f, i, r) for b, v, f, i, r in found], "does not rise"),
    (lambda found: [(b, v, f, -i, r) for b, v, f, i, r in found], "no pump current"),
])
def test_garbled_band_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        blocks.Band(3, change(rows()))


def test_band_sweep_runs_that_band_alone_at_its_table_step(tmp_path, monkeypatch):
    calls = []

    def tuning(corner, name, first, last, step, temp=None):
        calls.append((name, first, last, step))
        assert temp is None
        text = "".join("vco_point %d %.2f %.6e %.6e %.3f\n" % row for row in rows(band=first))
        return text, 12.0
    monkeypatch.setattr(blocks, "tuning_run", tuning)
    band = blocks.band_sweep(corner(tmp_path), 5)
    assert calls == [("vco_tune_5", 5, 5, 12e-12)]
    assert band.band == 5 and band.vctrl.size == 11


def test_band_sweep_at_another_temperature_runs_in_a_folder_of_its_own(tmp_path, monkeypatch):
    calls = []

    def tuning(corner, name, first, last, step, temp=None):
        calls.append((name, first, last, step, temp))
        text = "".join("vco_point %d %.2f %.6e %.6e %.3f\n" % row for row in rows(band=first))
        return text, 12.0
    monkeypatch.setattr(blocks, "tuning_run", tuning)
    blocks.band_sweep(corner(tmp_path), 7, temp=-40.0)
    assert calls == [("vco_tune_7_at_-40c", 7, 7, 10e-12, -40.0)]


@pytest.mark.parametrize("temp, written", [(None, "tune_temp=27"), (-40.0, "tune_temp=-40"), (125.0, "tune_temp=125")])
def test_tuning_run_writes_its_temperature(tmp_path, monkeypatch, temp, written):
    monkeypatch.setattr(blocks, "run", lambda corner, bench, name=None: ("", 1.0, None))
    place = corner(tmp_path)
    blocks.tuning_run(place, "vco_tune_7", 7, 7, 10e-12, temp)
    text = (place.folder / "vco_tune_7" / blocks.TUNING_INCLUDE).read_text()
    assert written in text.split()[-1]


# the top band at the cold end, for row range_high_ss_cold

def test_cold_reach_is_the_top_band_at_the_window_top_at_the_cold_end(tmp_path, monkeypatch, capsys):
    calls = []

    def tuning(corner, name, first, last, step, temp=None):
        calls.append((first, last, temp))
        # 20 % slower at the cold end than at the corner's own temperature
        scale = 0.8 if temp == -40.0 else 1.0
        text = "".join("vco_point %d %.2f %.6e %.6e %.3f\n" % row
                       for row in rows(band=first, f0=scale * 0.90e9, kv=scale * 0.30e9))
        return text, 5.0
    monkeypatch.setattr(blocks, "tuning_run", tuning)
    reach = model.cold_reach(corner(tmp_path, "ss_hot", 4))
    assert calls == [(7, 7, -40.0)]
    assert reach == pytest.approx(0.8 * (0.90 + 0.30 * 0.5))
    assert "-40 C band 7" in capsys.readouterr().out


def test_cold_reach_of_a_band_without_a_window_point_fails(tmp_path, monkeypatch):
    def tuning(corner, name, first, last, step, temp=None):
        text = "".join("vco_point %d %.2f %.6e %.6e %.3f\n" % row for row in rows(band=first)[1:])
        return text, 5.0
    monkeypatch.setattr(blocks, "tuning_run", tuning)
    with pytest.raises(MeasureError, match="no point at 0.30 V"):
        model.cold_reach(corner(tmp_path, "ss_hot", 4))


def test_cold_reach_is_run_at_the_slow_corner_only():
    assert model.COLD_REACH_CORNERS == ("ss_hot",)
    assert model.COLD_END == -40.0


def test_band_sweep_of_no_band_fails(tmp_path):
    with pytest.raises(MeasureError, match="no band 8"):
        blocks.band_sweep(corner(tmp_path), 8)


# the loop bench's preset band

@pytest.mark.parametrize("name, band", [("tt", 1), ("ss_hot", 4), ("ff_cold", 0)])
def test_preset_takes_the_band_stated_for_the_corner(tmp_path, monkeypatch, name, band):
    asked = []

    def sweep(corner, number):
        asked.append(number)
        return blocks.Band(number, rows(band=number, f0=16 * 50e6 - 0.1e9, kv=0.4e9))
    monkeypatch.setattr(blocks, "band_sweep", sweep)
    found, vctrl = loop.preset(corner(tmp_path, name), 16)
    assert asked == [band] and found.band == band
    assert vctrl == pytest.approx(0.55)


def test_preset_of_an_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="no preset band is stated for corner sf_hot"):
        loop.preset(corner(tmp_path, "sf_hot"), 18)


def test_preset_band_that_misses_the_target_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "band_sweep", lambda corner, number: blocks.Band(number, rows(band=number)))
    with pytest.raises(MeasureError, match="band %d runs at" % loop.PRESET_BAND_BY_CORNER["tt"]):
        loop.preset(corner(tmp_path), 24)


# a fit of one band and one transfer

def measured_band(number=3):
    found = read_points((CASES / "fit_vco_tune.log").read_text(), "vco_point", ("band", "vctrl", "f", "icp", "vrd"))
    return blocks.Band(number, [row for row in found if row[0] == number])


def band_fit(number=3):
    sweep = measured_band(number)
    lock = transfer.Transfers([transfer.read((CASES / "pfd_gain_tt.log").read_text(), 0.55)], least=1)
    return fit.build_band("tt", 1.2, number, sweep.vctrl, sweep.f, sweep.icp, (CASES / "fit_cp_ratio.log").read_text(),
                          (CASES / "fit_lpf_values.log").read_text(), 4.4e-10, 2.4e-10, lock)


def test_fit_of_one_band_holds_that_band_alone(tmp_path):
    values = band_fit(3)
    assert values.bands == [3]
    assert np.all(np.isnan(values.freq[[0, 1, 2, 4, 5, 6, 7]]))
    assert values.freq[3] == pytest.approx(measured_band(3).f)
    assert np.all(np.abs(values.iup[3] / measured_band(3).icp - 1) < 0.1)
    again = fit.read(values.write(tmp_path / "tt.fit"))
    assert again.bands == [3]
    assert again.iup[3] == pytest.approx(values.iup[3], rel=1e-6)
    assert again.transfers.vctrls == pytest.approx((0.55,), abs=1e-4)
    assert again.transfers.at(0.30).charges_c == again.transfers.at(0.80).charges_c


def test_fit_of_one_band_writes_no_other_rows(tmp_path):
    text = band_fit(6).text()
    assert [line.split()[:2] for line in text.splitlines() if line.startswith(fit.ROWS)] == [
        ["freq", "6"], ["iup", "6"], ["idn", "6"]]


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("iup 3")], "iup rows"),
    (lambda lines: [line.replace("idn 3", "idn 4") for line in lines], "idn rows"),
    (lambda lines: [line for line in lines if not line.startswith(fit.ROWS)], "freq rows"),
])
def test_garbled_fit_of_one_band_is_refused(tmp_path, change, message):
    path = tmp_path / "bad.fit"
    path.write_text("\n".join(change(band_fit(3).text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=message):
        fit.read(path)


def test_fit_with_rows_of_different_bands_is_refused():
    values = band_fit(3)
    values.idn[4] = values.idn[3]
    with pytest.raises(MeasureError, match="different bands"):
        fit.Fit(**{k: getattr(values, k) for k in ("corner", "vctrl", "freq", "iup", "idn") + fit.SCALARS
                   + fit.TRANSFER_VALUES + ("transfer_offset_s", "transfer_charge_c")})


def test_fit_of_no_band_fails():
    with pytest.raises(MeasureError, match="no band 8"):
        sweep = measured_band(3)
        fit.build_band("tt", 1.2, 8, sweep.vctrl, sweep.f, sweep.icp, "", "", 4.4e-10, 2.4e-10, None)


def test_transfers_take_one_only_when_asked():
    single = transfer.read((CASES / "pfd_gain_tt.log").read_text(), 0.55)
    with pytest.raises(MeasureError, match="at least 2"):
        transfer.Transfers([single])
    with pytest.raises(MeasureError, match="at least 1"):
        transfer.Transfers([], least=1)
    assert math.isfinite(transfer.Transfers([single], least=1).at(0.7).lock_offset())
