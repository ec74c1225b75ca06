import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.bands import BandTable  # noqa: E402
from measure.loopgain import LockPoint, at_supply, drift_shifts, drift_zero_pct, pushing, supply_shifts  # noqa: E402
from measure.spice import read_points  # noqa: E402
from standin_deck import run_standin  # noqa: E402

TEMPS = (2.0, 27.0, 52.0)
GRID = np.round(np.arange(0.30, 0.8001, 0.05), 2)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def expected_hz(band, vctrl, temp=27.0, tc=0.0, vdd=1.2, sc=0.0):
    return (0.7e9 + 0.1e9 * band + 0.5e9 * (vctrl - 0.3)) * (1 + tc * (temp - 27.0)) * (1 + sc * (vdd - 1.2))


def standin_table():
    return BandTable([(b, v, expected_hz(b, v), 50e-6, v) for b in range(8) for v in GRID])


def bands_include(cases):
    bands = sorted({band for _, _, used in cases for band in used})
    steps = {band: model.tuning_step(standin_table(), band) for band in bands}
    lines = [".csparam drift_cases=%d" % len(cases)]
    for k, (temp, vdd, used) in enumerate(cases):
        lines += [".csparam drift_temp_%d=%g" % (k, temp), ".csparam drift_vdd_%d=%g" % (k, vdd),
                  ".csparam drift_bands_%d=%d" % (k, sum(1 << band for band in used))]
    lines += [".csparam drift_step_%d=%g" % (band, steps[band]) for band in bands]
    return "\n".join(lines) + "\n"


CASES = [(temp, 1.2, (2, 6)) for temp in TEMPS]


def run_bench(tmp_path, cases=CASES, params=""):
    (tmp_path / model.DRIFT_INCLUDE).write_text(bands_include(cases))
    log = run_standin("vco_drift", tmp_path, params)
    return read_points(log, "drift_point", ("temp", "vdd", "band", "vctrl", "f"))


# the deck on the stand-in ring

@needs_ngspice
def test_every_temperature_and_point_reads_the_standin(tmp_path):
    rows = run_bench(tmp_path, params="f_tc=-1e-3")
    assert sorted({(t, int(b), v) for t, _, b, v, _ in rows}) == sorted(
        (t, b, v) for t in TEMPS for b in (2, 6) for v in (0.30, 0.80))
    for temp, vdd, band, vctrl, f in rows:
        assert vdd == 1.2
        assert f == pytest.approx(expected_hz(band, vctrl, temp, -1e-3), rel=1.5e-3), (temp, band, vctrl)


@needs_ngspice
def test_each_case_runs_at_its_own_supply_and_bands(tmp_path):
    # the stand-in gains 40 %/V of supply; each case reads only its own bands
    cases = [(27.0, 1.2, (2, 4)), (27.0, 1.14, (4,)), (52.0, 1.26, (2,))]
    rows = run_bench(tmp_path, cases, params="f_sc=0.4")
    assert sorted({(t, s, int(b)) for t, s, b, _, _ in rows}) == [(27.0, 1.14, 4), (27.0, 1.2, 2), (27.0, 1.2, 4),
                                                                  (52.0, 1.26, 2)]
    for temp, vdd, band, vctrl, f in rows:
        assert f == pytest.approx(expected_hz(band, vctrl, vdd=vdd, sc=0.4), rel=1.5e-3), (temp, vdd, band, vctrl)
    slope, found = pushing(rows, 27.0, 4, 0.55)
    # 0.4/V of the 1.025 GHz at 0.55 V is 0.41 GHz/V
    assert slope == pytest.approx(0.4 * expected_hz(4, 0.55), rel=0.02)
    assert [vdd for vdd, _ in found] == [1.14, 1.2]


@needs_ngspice
def test_shift_is_taken_against_the_calibration_run(tmp_path):
    # the ring slows by 0.1 %/K, so 25 K moves it by 2.5 %; the stand-in reads within 0.03 %
    # of its frequency, which is about 1 % of the shift
    rows = at_supply(run_bench(tmp_path, params="f_tc=-1e-3"), 1.2)
    shifts = drift_shifts(rows, 27.0)
    for temp in (2.0, 52.0):
        for band in (2, 6):
            v, shift = shifts[temp, band]
            expected = [expected_hz(band, x) * -1e-3 * (temp - 27.0) for x in (0.30, 0.80)]
            assert v == pytest.approx([0.30, 0.80])
            assert shift == pytest.approx(expected, rel=0.02)
    zero, _, _ = drift_zero_pct(rows, 27.0, standin_table())
    assert zero < 0.02


@needs_ngspice
def test_stopped_band_fails_the_run(tmp_path):
    with pytest.raises(MeasureError, match="band 6 vctrl 0.3 at 2 C and 1.2 V does not oscillate"):
        run_bench(tmp_path, params="stop_band=6")


# model bench plumbing

def test_tuning_step_follows_the_oscillator_bench():
    table = standin_table()
    firsts = {first: step for _, first, _, step in blocks.TUNING_RUNS}
    assert model.tuning_step(table, 0) == firsts[0]
    assert model.tuning_step(table, 4) == firsts[4]
    assert model.tuning_step(table, 6) == firsts[6]
    assert model.tuning_step(table, 7) == firsts[7]
    assert model.tuning_step(table, 3) == firsts[3]


def drift_log(table, calibration_bias, shifts, supplies=(1.2,), pushes=None):
    """Drift bench lines: shifts by temperature, and pushes {vdd: Hz} by supply."""
    lines = []
    for vdd in supplies:
        for temp in TEMPS:
            for band in (2, 3, 4):
                for v in (0.30, 0.80):
                    f = (table.f_at(band, v) * (1 + calibration_bias) + shifts.get(temp, 0.0)
                         + (pushes or {}).get(vdd, 0.0))
                    lines.append("drift_point %g %g %d %g %.9g" % (temp, vdd, band, v, f))
    return "\n".join(lines) + "\n"


def fake_corner(tmp_path, vdd=1.2):
    corner = type("Corner", (), {})()
    corner.temp = 27.0
    corner.vdd = vdd
    corner.folder = tmp_path
    return corner


def fake_runs(monkeypatch, tmp_path, log):
    """Each drift run returns the lines of its own supply from LOG."""
    def fake(corner, bench, name=None, **_):
        include = (corner.folder / name / model.DRIFT_INCLUDE).read_text()
        supplies = {round(float(line.split("=")[1]), 3) for line in include.splitlines() if "drift_vdd_" in line}
        lines = [line for line in log.splitlines() if round(float(line.split()[2]), 3) in supplies]
        return "\n".join(lines) + "\n", 1.0, corner.folder / name
    monkeypatch.setattr(model, "run", fake)


def test_drift_cases_move_the_supply_inside_the_range():
    corner = type("Corner", (), {"temp": 27.0, "vdd": 1.2})()
    cases = model.drift_cases(corner, {2})
    assert sorted((t, v) for t, v, _ in cases) == sorted((t, v) for t in TEMPS for v in (1.14, 1.2, 1.26))
    assert dict(((t, v), b) for t, v, b in cases)[27.0, 1.14] == (2, 4)
    assert dict(((t, v), b) for t, v, b in cases)[52.0, 1.14] == (2,)
    # at 1.14 V the supply moves up only, and the top of the range is run for pushing alone
    low = type("Corner", (), {"temp": 125.0, "vdd": 1.14})()
    cases = model.drift_cases(low, {3, 4})
    assert sorted((t, v) for t, v, _ in cases) == sorted(
        [(t, v) for t in (100.0, 125.0, 150.0) for v in (1.14, 1.2)] + [(125.0, 1.26)])
    high = type("Corner", (), {"temp": -40.0, "vdd": 1.26})()
    assert sorted((t, v) for t, v, _ in model.drift_cases(high, {0})) == sorted(
        [(t, v) for t in (-65.0, -40.0, -15.0) for v in (1.2, 1.26)] + [(-40.0, 1.14)])


def test_drift_prints_the_zero_shift_and_returns_the_margins(tmp_path, monkeypatch, capsys):
    table = standin_table()
    # a supply 60 mV low takes 20 MHz off every band, and 60 mV high adds 10 MHz
    log = drift_log(table, -0.004, {2.0: +25e6, 52.0: -25e6}, (1.14, 1.2, 1.26), {1.14: -20e6, 1.26: +10e6})
    fake_runs(monkeypatch, tmp_path, log)
    # band 2 reaches 1 GHz at 0.50 V, and 25 MHz at 0.5 GHz/V moves that by 50 mV
    margin, supply_margin = model.drift(fake_corner(tmp_path), table, [LockPoint(20, 2, 0.50, 0.5e9, 50e-6)])
    assert margin == pytest.approx(0.45 - 0.30)
    # 1.14 V and 52 C take 45 MHz off, which moves the lock point up by 90 mV to 0.59 V, and
    # 1.26 V and 2 C add 35 MHz, which moves it down by 70 mV to 0.43 V, the nearer to an end
    assert supply_margin == pytest.approx(0.43 - 0.30)
    printed = capsys.readouterr().out
    assert "drift_zero_pct = 0.4\n" in printed
    assert "drift to 52 C moves N 20 band 2 from 0.500 to 0.550 V" in printed
    assert "drift to 2 C moves N 20 band 2 from 0.500 to 0.450 V" in printed
    assert "supply 1.14 V at 52 C moves N 20 band 2 from 0.500 to 0.590 V" in printed
    assert "supply 1.26 V at 2 C moves N 20 band 2 from 0.500 to 0.430 V" in printed
    # 30 MHz over 0.12 V is 0.25 GHz/V
    assert "pushing_ghz_per_v = 0.25\n" in printed
    include = (tmp_path / "vco_drift_1140mv" / model.DRIFT_INCLUDE).read_text()
    assert ".csparam drift_cases=3\n" in include
    assert ".csparam drift_temp_1=27\n.csparam drift_vdd_1=1.14\n.csparam drift_bands_1=20\n" in include
    assert ".csparam drift_bands_0=4\n" in include
    assert ".csparam drift_step_2=%.6g\n" % model.tuning_step(table, 2) in include


def test_pushing_takes_the_largest_magnitude(tmp_path, monkeypatch, capsys):
    table = standin_table()
    for pushes, expected in (({1.14: +30e6, 1.26: -30e6}, 0.5), ({1.14: -6e6, 1.26: +6e6}, 0.1)):
        log = drift_log(table, 0.0, {}, (1.14, 1.2, 1.26), pushes)
        fake_runs(monkeypatch, tmp_path, log)
        model.drift(fake_corner(tmp_path), table, [LockPoint(20, 2, 0.50, 0.5e9, 50e-6)])
        assert "pushing_ghz_per_v = %g\n" % expected in capsys.readouterr().out


def test_drift_without_the_calibration_run_fails(tmp_path, monkeypatch):
    table = standin_table()
    log = "".join(line + "\n" for line in drift_log(table, 0.0, {}, (1.14, 1.2, 1.26)).splitlines()
                  if not line.startswith("drift_point 27 1.2 "))
    fake_runs(monkeypatch, tmp_path, log)
    with pytest.raises(MeasureError, match="calibration temperature 27"):
        model.drift(fake_corner(tmp_path), table, [LockPoint(20, 2, 0.50, 0.5e9, 50e-6)])


def test_drift_without_a_supply_run_fails(tmp_path, monkeypatch):
    table = standin_table()
    log = "".join(line + "\n" for line in drift_log(table, 0.0, {}, (1.2, 1.26)).splitlines())
    fake_runs(monkeypatch, tmp_path, log)
    with pytest.raises(MeasureError):
        model.drift(fake_corner(tmp_path), table, [LockPoint(20, 2, 0.50, 0.5e9, 50e-6)])
