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
from measure.loopgain import LockPoint, drift_shifts, drift_zero_pct  # noqa: E402
from measure.spice import read_points, run_ngspice  # noqa: E402

STANDIN = ROOT / "tests/cases/vco_standin.sp"
TEMPS = (2.0, 27.0, 52.0)
GRID = np.round(np.arange(0.30, 0.8001, 0.05), 2)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def expected_hz(band, vctrl, temp=27.0, tc=0.0):
    return (0.7e9 + 0.1e9 * band + 0.5e9 * (vctrl - 0.3)) * (1 + tc * (temp - 27.0))


def standin_table():
    return BandTable([(b, v, expected_hz(b, v), 50e-6, v) for b in range(8) for v in GRID])


def bands_include(bands):
    steps = {band: model.tuning_step(standin_table(), band) for band in bands}
    lines = [".csparam drift_bands=%d" % sum(1 << band for band in bands)]
    lines += [".csparam drift_temp_%d=%g" % pair for pair in enumerate(TEMPS)]
    lines += [".csparam drift_step_%d=%g" % (band, steps[band]) for band in bands]
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, bands=(2, 6), params=""):
    (tmp_path / model.DRIFT_INCLUDE).write_text(bands_include(bands))
    lines = (ROOT / "benches/vco_drift.sp").read_text().splitlines()
    head = [lines[0], ".param vdd=1.2", ".include %s" % STANDIN]
    if params:
        head.append(".param %s" % params)
    deck = tmp_path / "vco_drift.sp"
    deck.write_text("\n".join(head + lines[1:]) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    log, _ = run_ngspice(deck, tmp_path, timeout_s=120)
    return read_points(log, "drift_point", ("temp", "band", "vctrl", "f"))


# the deck on the stand-in ring

@needs_ngspice
def test_every_temperature_and_point_reads_the_standin(tmp_path):
    rows = run_bench(tmp_path, params="f_tc=-1e-3")
    assert sorted({(t, int(b), v) for t, b, v, _ in rows}) == sorted(
        (t, b, v) for t in TEMPS for b in (2, 6) for v in (0.30, 0.80))
    for temp, band, vctrl, f in rows:
        assert f == pytest.approx(expected_hz(band, vctrl, temp, -1e-3), rel=1.5e-3), (temp, band, vctrl)


@needs_ngspice
def test_shift_is_taken_against_the_calibration_run(tmp_path):
    # the ring slows by 0.1 %/K, so 25 K moves it by 2.5 %; the stand-in reads within 0.03 %
    # of its frequency, which is about 1 % of the shift
    rows = run_bench(tmp_path, params="f_tc=-1e-3")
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
    with pytest.raises(MeasureError, match="band 6 vctrl 0.3 at 2 C does not oscillate"):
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


def drift_log(table, calibration_bias, shifts):
    lines = []
    for temp in TEMPS:
        for band in (2, 3):
            for v in (0.30, 0.80):
                f = table.f_at(band, v) * (1 + calibration_bias) + shifts.get(temp, 0.0)
                lines.append("drift_point %g %d %g %.9g" % (temp, band, v, f))
    return "\n".join(lines) + "\n"


def fake_corner(tmp_path):
    corner = type("Corner", (), {})()
    corner.temp = 27.0
    corner.folder = tmp_path
    return corner


def test_drift_prints_the_zero_shift_and_returns_the_margin(tmp_path, monkeypatch, capsys):
    table = standin_table()
    log = drift_log(table, -0.004, {2.0: +25e6, 52.0: -25e6})
    monkeypatch.setattr(model, "run", lambda corner, name, **_: (log, 1.0, tmp_path / name))
    # band 2 reaches 1 GHz at 0.50 V, and 25 MHz at 0.5 GHz/V moves that by 50 mV
    margin = model.drift(fake_corner(tmp_path), table, [LockPoint(20, 2, 0.50, 0.5e9, 50e-6)])
    assert margin == pytest.approx(0.45 - 0.30)
    printed = capsys.readouterr().out
    assert "drift_zero_pct = 0.4\n" in printed
    assert "drift to 52 C moves N 20 band 2 from 0.500 to 0.550 V" in printed
    assert "drift to 2 C moves N 20 band 2 from 0.500 to 0.450 V" in printed
    include = (tmp_path / "vco_drift" / model.DRIFT_INCLUDE).read_text()
    assert ".csparam drift_bands=4\n" in include
    assert ".csparam drift_temp_0=2\n.csparam drift_temp_1=27\n.csparam drift_temp_2=52\n" in include
    assert ".csparam drift_step_2=%.6g\n" % model.tuning_step(table, 2) in include


def test_drift_without_the_calibration_run_fails(tmp_path, monkeypatch):
    table = standin_table()
    log = "".join(line + "\n" for line in drift_log(table, 0.0, {}).splitlines() if " 27 " not in line)
    monkeypatch.setattr(model, "run", lambda corner, name, **_: (log, 1.0, tmp_path / name))
    with pytest.raises(MeasureError, match="calibration temperature 27"):
        model.drift(fake_corner(tmp_path), table, [LockPoint(20, 2, 0.50, 0.5e9, 50e-6)])
