import re
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.spice import Progress, run_ngspice, tran_stop

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import deckrun  # noqa: E402

CASES = Path(__file__).parent / "cases"
FAKE = str(CASES / "fake_ngspice_progress.sh")

# what the fake prints, as the log reads it back
FAKE_LOG_LINES = 16

EXPECTED = [
    "fake.cir: 0.25 of 2 us simulated",
    "fake.cir: 0.45 of 2 us simulated",
    "fake.cir: 1.3 of 2 us simulated",
    "fake.cir: 1.5 of 2 us simulated",
    "fake.cir: 2 of 2 us simulated",
]


def deck(tmp_path, text=".tran 1p 2u\n", name="fake.cir"):
    path = tmp_path / name
    path.write_text("fake transient\n" + text + ".end\n")
    return path


def without_time(lines):
    return [re.sub(r" after \d+ s$", "", line) for line in lines]


# stop time from the deck

@pytest.mark.parametrize(
    "text, stop",
    [
        (".tran 1p 2u\n", 2e-6),
        (".tran 5p 1.81e-06 0 20p\n", 1.81e-6),
        (".tran 1n 40ns\n", 40e-9),
        (".TRAN 1n 3m\n", 3e-3),
        (".tran 1n\n+ 3u 0 1n\n", 3e-6),
        (".control\ntran 10p 124n 0 $hmax\ntran 10p 140n 0 $hmax\n.endc\n", 140e-9),
        (".control\ntran 10p 140n 0 $hmax\ntran 10p 124n 0 $hmax\n.endc\n", 140e-9),
        (".param t_stop=1.7u\n.tran 5p {t_stop} 0 20p\n", 1.7e-6),
        (".param a = 2n b={a}\n.tran 1p {b}\n", 2e-9),
        ("* .tran 1p 9u\n.tran 1p 1u $ .tran 1p 8u\n", 1e-6),
    ],
)
def test_tran_stop(tmp_path, text, stop):
    assert tran_stop(deck(tmp_path, text)) == pytest.approx(stop, rel=1e-12)


def test_tran_stop_from_an_included_parameter(tmp_path):
    (tmp_path / "stimulus.spice").write_text(".param vctrl0=0.451 t_stop=1.81e-06\n")
    assert tran_stop(deck(tmp_path, ".include stimulus.spice\n.tran 5p {t_stop} 0 20p\n")) == pytest.approx(1.81e-6)


@pytest.mark.parametrize(
    "text",
    [
        ".op\n",
        ".tran 1p\n",
        ".control\ntran 1p $stop\n.endc\n",
        ".tran 5p {t_stop}\n",
        ".include absent.spice\n.tran 5p {t_stop}\n",
        ".tran 1p two\n",
        ".tran 1p 0\n",
    ],
)
def test_tran_stop_unknown(tmp_path, text):
    assert tran_stop(deck(tmp_path, text)) is None


def test_tran_stop_missing_deck(tmp_path):
    assert tran_stop(tmp_path / "absent.cir") is None


# progress lines from the reference values

def values(*numbers):
    return "".join(" Reference value :  %.5e\r" % number for number in numbers)


def lines_of(stop, text, chunk=None, label="run"):
    lines = []
    ticks = iter(range(1000))
    progress = Progress(label, stop, lines.append, clock=lambda: 10 * next(ticks))
    pieces = [text] if chunk is None else [text[k:k + chunk] for k in range(0, len(text), chunk)]
    for piece in pieces:
        progress.feed(piece)
    progress.close()
    return lines


def test_progress_one_line_a_tenth():
    lines = lines_of(1e-6, values(*[k * 0.03e-6 for k in range(1, 34)]))
    # 0.99 us is short of the last tenth
    assert without_time(lines) == ["run: %s of 1 us simulated" % value
                                   for value in ("0.12", "0.21", "0.3", "0.42", "0.51", "0.6", "0.72", "0.81", "0.9")]
    assert lines[0] == "run: 0.12 of 1 us simulated after 10 s"


def test_progress_stop_sets_the_unit_and_the_tenths():
    lines = lines_of(124e-9, values(10e-9, 13e-9, 62e-9, 124e-9))
    assert without_time(lines) == ["run: 13 of 124 ns simulated", "run: 62 of 124 ns simulated",
                                   "run: 124 of 124 ns simulated"]
    # a stop twice as long reports only half the tenths
    assert len(lines_of(248e-9, values(10e-9, 13e-9, 62e-9, 124e-9))) == 2


def test_progress_does_not_depend_on_how_output_arrives():
    text = "Circuit: x\n" + values(*[k * 0.05e-6 for k in range(1, 41)]) + "No. of Data Rows : 9\n"
    whole = without_time(lines_of(2e-6, text))
    assert len(whole) == 10
    for chunk in (1, 7, 64):
        assert without_time(lines_of(2e-6, text, chunk)) == whole


def test_progress_ignores_garbled_lines():
    text = (values(0.1e-6) + " Reference value :  abc\r Reference value : \r Reference value :  1.2.3e-07\r"
            " Reference value :  -5e-07\r Reference value :  inf\r Reference value  0.9e-6\r" + values(0.35e-6))
    assert without_time(lines_of(1e-6, text)) == ["run: 0.1 of 1 us simulated", "run: 0.35 of 1 us simulated"]


def test_progress_counts_analyses():
    lines = without_time(lines_of(1e-6, values(0.5e-6, 1e-6, 0.2e-6, 0.6e-6)))
    assert lines == ["run: 0.5 of 1 us simulated", "run: 1 of 1 us simulated",
                     "run, analysis 2: 0.2 of 1 us simulated", "run, analysis 2: 0.6 of 1 us simulated"]


def test_progress_ignores_sweep_values_beyond_the_stop():
    # an operating point and a dc sweep of 0.3 to 0.8 V come before the transient
    lines = without_time(lines_of(45e-9, values(0.3, 0.55, 0.8, 20e-9, 45e-9)))
    assert lines == ["run: 20 of 45 ns simulated", "run: 45 of 45 ns simulated"]


def test_progress_without_a_stop_says_so_once():
    lines = lines_of(None, values(0.1e-6, 0.5e-6, 0.9e-6))
    assert lines == ["run: no stop time found in the deck, so no progress is shown"]


# batch runs with a fake ngspice

def test_run_reports_progress_while_it_goes(tmp_path, monkeypatch):
    go = tmp_path / "go"
    monkeypatch.setenv("FAKE_NGSPICE_GO", str(go))
    lines = []

    def report(text):
        lines.append(text)
        go.touch()
    log, cpu = run_ngspice(deck(tmp_path), tmp_path, timeout_s=30, ngspice=FAKE, progress=report)
    assert without_time(lines) == EXPECTED
    assert "no progress line came" not in log


def test_run_log_and_cpu_unchanged_by_progress(tmp_path):
    plain_log, plain_cpu = run_ngspice(deck(tmp_path), tmp_path, timeout_s=30, ngspice=FAKE)
    lines = []
    log, cpu = run_ngspice(deck(tmp_path), tmp_path, timeout_s=30, ngspice=FAKE, progress=lines.append)
    assert log == plain_log
    assert len(log.splitlines()) == FAKE_LOG_LINES
    assert " Reference value :  abc" in log.splitlines()
    assert len(lines) == len(EXPECTED)
    assert 0 <= cpu < 5 and 0 <= plain_cpu < 5


def test_run_cpu_is_the_childs_own_while_watched(tmp_path):
    busy = tmp_path / "busy"
    busy.write_text("#!/bin/sh\ni=0; while [ $i -lt 200000 ]; do i=$((i+1)); done\n"
                    "printf ' Reference value :  1e-06\\r'\necho busy\n")
    idle = tmp_path / "idle"
    idle.write_text("#!/bin/sh\nsleep 1.5\nprintf ' Reference value :  1e-06\\r'\necho idle\n")
    for script in (busy, idle):
        script.chmod(0o755)
    busy_lines, idle_lines = [], []
    busy_log, busy_cpu = run_ngspice(deck(tmp_path), tmp_path, 30, str(busy), progress=busy_lines.append)
    idle_log, idle_cpu = run_ngspice(deck(tmp_path), tmp_path, 30, str(idle), progress=idle_lines.append)
    assert busy_cpu > 0.1
    assert idle_cpu < 0.05
    assert without_time(busy_lines) == without_time(idle_lines) == ["fake.cir: 1 of 2 us simulated"]


def test_run_without_stop_still_runs(tmp_path):
    lines = []
    log, _ = run_ngspice(deck(tmp_path, ".op\n"), tmp_path, timeout_s=30, ngspice=FAKE, progress=lines.append)
    assert "No. of Data Rows : 2003" in log
    assert lines == ["fake.cir: no stop time found in the deck, so no progress is shown"]


def test_run_failure_still_raises_with_progress(tmp_path):
    failing = tmp_path / "failing"
    failing.write_text("#!/bin/sh\nprintf ' Reference value :  5e-07\\r'\necho 'Error: singular matrix'\n")
    failing.chmod(0o755)
    lines = []
    with pytest.raises(MeasureError, match="fake.cir: 1 failure"):
        run_ngspice(deck(tmp_path), tmp_path, timeout_s=30, ngspice=str(failing), progress=lines.append)
    assert without_time(lines) == ["fake.cir: 0.5 of 2 us simulated"]


def test_run_timeout_with_progress(tmp_path):
    slow = tmp_path / "slow"
    slow.write_text("#!/bin/sh\nexec sleep 5\n")
    slow.chmod(0o755)
    with pytest.raises(MeasureError, match="still running after 0.3 s"):
        run_ngspice(deck(tmp_path), tmp_path, timeout_s=0.3, ngspice=str(slow), progress=lambda text: None)


# the bench's own lines and log

def corner_env(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    netlist.write_text("* no cells\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
            "SIGNOFF_SWALLOW": "2"}


def test_bench_prints_progress_and_writes_its_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(deckrun, "NGSPICE", FAKE)
    corner = deckrun.Corner(corner_env(tmp_path))
    (tmp_path / "run" / "loop_lock").mkdir(parents=True)
    (tmp_path / "run" / "loop_lock" / "loop_stimulus.spice").write_text(".param vctrl0=0.5 t_stop=2e-06\n")
    deckrun.run(corner, "loop", timeout_s=30, name="loop_lock")
    deckrun.run(corner, "loop", timeout_s=30, name="loop_lock")
    out = capsys.readouterr().out.splitlines()
    path = tmp_path / "run" / "progress.log"
    assert out.count("progress of the ngspice runs in %s" % path) == 1
    progress = [line for line in out if line.startswith("loop_lock tt:")]
    expected = [line.replace("fake.cir", "loop_lock tt") for line in EXPECTED]
    assert without_time(progress) == expected * 2
    assert not any("=" in line for line in out)
    assert path.read_text().splitlines() == progress
