import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.spice import check_log, read_points, read_wrdata, run_ngspice

CASES = Path(__file__).parent / "cases"
HAVE_NGSPICE = shutil.which("ngspice") is not None


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# wrdata reader

def test_read_wrdata_ngspice_file():
    data = read_wrdata(CASES / "clock.txt")
    assert list(data) == ["time", "v(clk)", "i(vdd)"]
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(12e-9)
    assert np.all(np.diff(data["time"]) > 0)
    assert data["v(clk)"].max() == pytest.approx(1.2)
    assert data["i(vdd)"] == pytest.approx(-1e-3)


def test_read_wrdata_values(tmp_path):
    path = write(tmp_path, " time v(a)\n 0.0e+00 1.5e-01\n 1.0e-09 -2.5e+00\n")
    data = read_wrdata(path)
    assert data["time"] == pytest.approx([0.0, 1e-9])
    assert data["v(a)"] == pytest.approx([0.15, -2.5])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        ("time v(a)\n0 1\n1e-9 2 3\n", "line 3 has 3 fields"),
        ("time v(a)\n0 1\n1e-9\n", "line 3 has 1 fields"),
        ("time v(a)\n0 1\n1e-9 abc\n", "'abc' is not a number"),
        ("time v(a)\n0 1\n1e-9 nan\n", "'nan' is not a number"),
        ("time v(a)\n0 1\n", "1 data rows"),
        ("time v(a)\n", "0 data rows"),
        ("0 1\n1e-9 2\n2e-9 3\n", "vector names"),
        ("time v(a) v(a)\n0 1 2\n1e-9 2 3\n", "repeated"),
    ],
)
def test_read_wrdata_garbled(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(MeasureError, match="wave.txt") as error:
        read_wrdata(path)
    assert message in str(error.value)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt: no such file"):
        read_wrdata(tmp_path / "absent.txt")


# bench points

LOG = """\
Circuit: vco sweep
vco_point 3 0.55 9.12e8 6.2e-5 0.549
some other line
vco_point 3 0.60 9.50e8 6.6e-5 0.601
"""


def test_read_points():
    points = read_points(LOG, "vco_point", ("band", "vctrl", "f", "icp", "vrd"))
    assert points == [(3.0, 0.55, 9.12e8, 6.2e-5, 0.549), (3.0, 0.60, 9.5e8, 6.6e-5, 0.601)]


def test_read_points_ignores_prefix_match():
    points = read_points(LOG + "vco_points 1 2\n", "vco_point", ("band", "vctrl", "f", "icp", "vrd"))
    assert len(points) == 2


@pytest.mark.parametrize(
    "extra, message",
    [
        ("vco_point 3 0.65 9.9e8 7e-5\n", "4 values, expected 5"),
        ("vco_point 3 0.65 9.9e8 7e-5 0.6 1\n", "6 values, expected 5"),
        ("vco_point 3 0.65 fast 7e-5 0.6\n", "f = 'fast'"),
    ],
)
def test_read_points_garbled(extra, message):
    with pytest.raises(MeasureError, match="vco_point line 5") as error:
        read_points(LOG + extra, "vco_point", ("band", "vctrl", "f", "icp", "vrd"))
    assert message in str(error.value)


def test_read_points_none():
    with pytest.raises(MeasureError, match="no div_point line"):
        read_points(LOG, "div_point", ("f_in", "ok"))


# log check

CLEAN = "Circuit: ok\nNo. of Data Rows : 347\nerror_ppm           =  5.0e+00\nNote: Simulation executed\n"


def test_check_log_clean():
    check_log(CLEAN)


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector zz",
        "ERROR on line 4",
        "  warning: model error: bad parameter",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"x1\"",
        "run simulation(s) aborted",
        "print: no such vector v(q)",
        " meas tran tx when v(b)=5 rise=1 failed!",
        "bench_error lock not reached",
        "vco_error band 4 did not start",
        "pfd_reset_failed delay",
        "pump_error current below 5 uA at 0.3",
    ],
)
def test_check_log_failure(line):
    with pytest.raises(MeasureError, match="lock.log: 1 failure") as error:
        check_log(CLEAN + line + "\n", source="lock.log")
    assert line.strip() in str(error.value)


def test_check_log_empty():
    with pytest.raises(MeasureError, match="empty"):
        check_log(" \n")


# batch runs

def fake_ngspice(tmp_path, body):
    path = tmp_path / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


@pytest.mark.skipif(not HAVE_NGSPICE, reason="ngspice is not installed")
def test_run_ngspice_deck(tmp_path):
    log, cpu = run_ngspice(CASES / "clock.cir", tmp_path, timeout_s=30)
    assert "No. of Data Rows" in log
    assert (tmp_path / "clock.txt").is_file()
    assert 0 <= cpu < 30


@pytest.mark.skipif(not HAVE_NGSPICE, reason="ngspice is not installed")
def test_run_ngspice_control_error(tmp_path):
    deck = write(tmp_path, "bad vector\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\nprint v(zz)\n.endc\n.end\n", "bad.cir")
    with pytest.raises(MeasureError, match="bad.cir: .*failure"):
        run_ngspice(deck, tmp_path, timeout_s=30)


def test_run_ngspice_cpu_time(tmp_path):
    deck = write(tmp_path, "x\n.end\n", "deck.cir")
    busy = fake_ngspice(tmp_path, "i=0; while [ $i -lt 20000 ]; do i=$((i+1)); done; echo done")
    log, cpu = run_ngspice(deck, tmp_path, timeout_s=30, ngspice=busy)
    assert log.strip() == "done"
    assert cpu > 0.005


def test_run_ngspice_cpu_time_is_the_childs_own(tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    deck = write(tmp_path, "x\n.end\n", "deck.cir")
    busy = fake_ngspice(tmp_path, "i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done; echo busy")
    idle = tmp_path / "idle"
    idle.write_text("#!/bin/sh\nsleep 1.5\necho idle\n")
    idle.chmod(0o755)
    with ThreadPoolExecutor(2) as pool:
        hard = pool.submit(run_ngspice, deck, tmp_path, 30, busy)
        easy = pool.submit(run_ngspice, deck, tmp_path, 30, str(idle))
        (busy_log, busy_cpu), (idle_log, idle_cpu) = hard.result(), easy.result()
    assert busy_log.strip() == "busy" and idle_log.strip() == "idle"
    assert busy_cpu > 0.1
    assert idle_cpu < 0.05


def test_run_ngspice_exit_code(tmp_path):
    deck = write(tmp_path, "x\n.end\n", "deck.cir")
    failing = fake_ngspice(tmp_path, "echo 'no simulations'; exit 1")
    with pytest.raises(MeasureError, match="deck.cir: ngspice exited with code 1"):
        run_ngspice(deck, tmp_path, timeout_s=30, ngspice=failing)


def test_run_ngspice_timeout(tmp_path):
    deck = write(tmp_path, "x\n.end\n", "deck.cir")
    slow = fake_ngspice(tmp_path, "exec sleep 5")
    with pytest.raises(MeasureError, match="deck.cir: ngspice still running after 0.3 s"):
        run_ngspice(deck, tmp_path, timeout_s=0.3, ngspice=slow)


def test_run_ngspice_missing_program(tmp_path):
    deck = write(tmp_path, "x\n.end\n", "deck.cir")
    with pytest.raises(MeasureError, match="cannot start"):
        run_ngspice(deck, tmp_path, timeout_s=30, ngspice=str(tmp_path / "absent" / "ngspice"))


def test_run_ngspice_missing_deck(tmp_path):
    with pytest.raises(MeasureError, match="absent.cir: no such deck"):
        run_ngspice(tmp_path / "absent.cir", tmp_path, timeout_s=30)
