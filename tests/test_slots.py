import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import deckrun  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.slots import FIRST, LATER, Slots  # noqa: E402
from measure.spice import run_ngspice  # noqa: E402

FAKE = str(ROOT / "tests" / "cases" / "fake_ngspice_slot.sh")

# one bench process: its runs, each in its own folder, side by side through the slots
BENCH = """
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
sys.path.insert(0, %r)
from measure.slots import Slots
from measure.spice import run_ngspice
folder, count, priority, names = Path(sys.argv[1]), int(sys.argv[2]), int(sys.argv[3]), sys.argv[4:]
slots = Slots(folder / "slots", count)
def one(name):
    work = folder / name
    work.mkdir()
    (work / "deck.sp").write_text("fake\\n")
    run_ngspice(work / "deck.sp", work, 30, %r, slots=slots, priority=priority)
with ThreadPoolExecutor(len(names)) as pool:
    list(pool.map(one, names))
""" % (str(ROOT), FAKE)


def bench(folder, count, priority, names, **env):
    return subprocess.Popen([sys.executable, "-c", BENCH, str(folder), str(count), str(priority)] + names,
                            env=dict(os.environ, FAKE_SLOT_LOG=str(folder / "log"), **env))


def events(folder):
    rows = [line.split() for line in (folder / "log").read_text().splitlines()]
    return sorted(((float(stamp), kind, name) for kind, name, stamp in rows), key=lambda row: row[0])


def most_at_once(rows):
    running, most = 0, 0
    for _, kind, _ in rows:
        running += 1 if kind == "start" else -1
        most = max(most, running)
    return most


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "slots").mkdir()
    return tmp_path


def test_processes_share_the_slots(folder):
    processes = [bench(folder, 3, LATER, ["p%d_r%d" % (p, r) for r in range(3)]) for p in range(3)]
    assert [process.wait(60) for process in processes] == [0, 0, 0]
    rows = events(folder)
    assert len(rows) == 18
    assert most_at_once(rows) == 3


def test_one_slot_runs_one_at_a_time(folder):
    processes = [bench(folder, 1, LATER, ["p%d_r%d" % (p, r) for r in range(2)], FAKE_SLOT_S="0.1")
                 for p in range(2)]
    assert [process.wait(60) for process in processes] == [0, 0]
    assert most_at_once(events(folder)) == 1


def starts_behind_a_holder(folder, holder_priority, hold_s, waiters):
    """Names in the order they started, after a holder and WAITERS, (priority, name, pause before)
    each, queued behind it on one slot."""
    processes = [bench(folder, 1, holder_priority, ["holder"], FAKE_SLOT_S=hold_s)]
    while not (folder / "log").is_file():
        time.sleep(0.02)
    for priority, name, pause in waiters:
        time.sleep(pause)
        processes.append(bench(folder, 1, priority, [name], FAKE_SLOT_S="0.1"))
    assert [process.wait(60) for process in processes] == [0] * len(processes)
    return [name for _, kind, name in events(folder) if kind == "start"]


def test_first_priority_goes_ahead_of_earlier_waiters(folder):
    starts = starts_behind_a_holder(folder, LATER, "1.0", [(LATER, "later", 0), (FIRST, "first", 0.4)])
    assert starts == ["holder", "first", "later"]


def test_equal_priorities_go_in_order_of_arrival(folder):
    starts = starts_behind_a_holder(folder, FIRST, "0.8", [(LATER, "early", 0), (LATER, "late", 0.3)])
    assert starts == ["holder", "early", "late"]


def test_a_crashed_holder_frees_its_slot(folder):
    crashed = bench(folder, 1, LATER, ["crashed"], FAKE_SLOT_CRASH="1", FAKE_SLOT_S="0.2")
    assert crashed.wait(60) != 0
    after = bench(folder, 1, LATER, ["after"], FAKE_SLOT_S="0.1")
    assert after.wait(30) == 0
    # the orphaned run keeps the slot until it ends
    assert [(kind, name) for _, kind, name in events(folder)] == [
        ("start", "crashed"), ("end", "crashed"), ("start", "after"), ("end", "after")]


def test_a_dead_waiter_gives_up_its_place(folder):
    slots = Slots(folder / "slots", 1)
    (folder / "slots" / ("wait_0_%020d_1_0" % 1)).write_text("")
    with slots.take(LATER, poll_s=0.01) as slot:
        assert slot.index == 0
    assert not [entry for entry in os.listdir(folder / "slots") if entry.startswith("wait_")]


def test_a_held_slot_is_not_given_twice(folder):
    slots = Slots(folder / "slots", 2)
    with slots.take() as first, slots.take() as second:
        assert {first.index, second.index} == {0, 1}
        assert slots._grab() is None


def test_missing_slot_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        Slots(tmp_path / "none", 2)


@pytest.mark.parametrize("count", [0, -1, 2.0, "2", None, True])
def test_bad_slot_count_fails(folder, count):
    with pytest.raises(MeasureError, match="slot count"):
        Slots(folder / "slots", count)


def test_bad_priority_fails(folder):
    with pytest.raises(MeasureError, match="priority"):
        Slots(folder / "slots", 1).take(2)


def test_slot_folder_removed_while_waiting_fails(folder):
    slots = Slots(folder / "slots", 1)
    with slots.take():
        (folder / "slots" / "extra").write_text("")
        os.rename(folder / "slots", folder / "gone")
        with pytest.raises(MeasureError, match="removed"):
            slots.take(poll_s=0.01)


def test_run_without_slots_still_runs(tmp_path):
    (tmp_path / "deck.sp").write_text("fake\n")
    os.environ["FAKE_SLOT_LOG"] = str(tmp_path / "log")
    try:
        log, _ = run_ngspice(tmp_path / "deck.sp", tmp_path, 30, FAKE)
    finally:
        del os.environ["FAKE_SLOT_LOG"]
    assert "Simulation executed" in log


@pytest.mark.parametrize("inside, run", [
    ("build/signoff/sibpll/spec/model/tt", "build/signoff/sibpll"),
    ("build/signoff/sibpll/faults/copy_one_finger/run/spec/model/ss_hot", "build/signoff/sibpll"),
    ("build/signoff/loop_tt/spec/loop/tt", "build/signoff/loop_tt"),
    ("build/crossings/ss_cold", "build/crossings"),
])
def test_run_folder_of_a_bench_corner(tmp_path, inside, run):
    assert deckrun.run_folder(tmp_path / inside) == (tmp_path / run).resolve()
