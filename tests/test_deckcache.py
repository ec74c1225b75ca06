import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import deckcache  # noqa: E402
import deckrun  # noqa: E402
from measure import MeasureError  # noqa: E402

CELLS = """* cells
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt chain a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends
.subckt spare a vdd vss
r1 a vss 1k
.ends
"""
SOURCE = "chain bench\nxdut in out vdd 0 chain\n.tran 1p 1n\n.end\n"


def key(source=SOURCE, header="* tt\n", inputs=None, cells=CELLS, stamp="kit"):
    return deckcache.key(source, header, inputs or {".spiceinit": b"set num_threads=1\n"},
                         [("cells.spice", cells)], stamp)


def test_key_follows_each_reached_subcircuit():
    base = key()
    # inv is reached through chain
    assert key(cells=CELLS.replace("w=1u", "w=2u")) != base
    assert key(cells=CELLS.replace("x2 m y", "x2 m y2")) != base
    # a subcircuit the deck never reaches leaves the key alone
    assert key(cells=CELLS.replace("r1 a vss 1k", "r1 a vss 2k")) == base
    # and so do comments and line breaks
    assert key(cells=CELLS.replace("xp y a vdd vdd", "* pull-up\nxp y a vdd vdd")) == base
    assert key(cells=CELLS.replace(" w=1u l=0.13u", "\n+ w=1u l=0.13u")) == base


@pytest.mark.parametrize("change", [
    {"source": SOURCE.replace("1n", "2n")},
    {"header": "* ss_hot\n"},
    {"inputs": {".spiceinit": b"set num_threads=2\n"}},
    {"inputs": {".spiceinit": b"set num_threads=1\n", "bands.spice": b".csparam first=0\n"}},
    {"stamp": "other kit"},
    {"cells": ".param vdd=1.1\n" + CELLS},
])
def test_key_follows_every_other_input(change):
    assert key(**change) != key()


def test_key_reads_instances_in_included_files():
    source = "bench\n.include extra.spice\n.end\n"
    spare = {".spiceinit": b"", "extra.spice": b"xs a vdd 0 spare\n"}
    base = key(source=source, inputs=spare)
    assert key(source=source, inputs=spare, cells=CELLS.replace("1k", "2k")) != base


@pytest.mark.parametrize("cells, message", [
    (".subckt a x\nr1 x 0 1\n", "open"),
    (".ends\n", "never opened"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "inside"),
])
def test_garbled_netlist_fails(cells, message):
    with pytest.raises(MeasureError, match=message):
        key(cells=cells)


def test_instance_without_a_subcircuit_fails():
    with pytest.raises(MeasureError, match="names no subcircuit"):
        key(source="bench\nxbad w=1\n.end\n")


def test_cache_stores_and_fetches_outputs(tmp_path):
    cache = deckcache.Cache(tmp_path / "cache")
    first = tmp_path / "first"
    first.mkdir()
    (first / "deck.sp").write_text("deck")
    (first / "bands.spice").write_text("input")
    (first / "out.txt").write_text("1 2 3")
    assert cache.fetch("k", tmp_path) is None
    cache.store("k", first, {"bands.spice": b"input"}, "deck.sp", "log text", 12.5)

    second = tmp_path / "second"
    second.mkdir()
    log, cpu, folder = cache.fetch("k", second)
    assert (log, cpu, folder) == ("log text", 12.5, str(first))
    assert sorted(path.name for path in second.iterdir()) == ["out.txt"]
    assert (second / "out.txt").read_text() == "1 2 3"


def test_cache_stores_an_output_written_over_an_old_one(tmp_path):
    cache = deckcache.Cache(tmp_path / "cache")
    first = tmp_path / "first"
    first.mkdir()
    (first / "out.txt").write_text("new")
    cache.store("k", first, {"out.txt": b"old", "bands.spice": b"input"}, "deck.sp", "log", 1.0)
    second = tmp_path / "second"
    second.mkdir()
    (second / "bands.spice").write_text("input")
    cache.fetch("k", second)
    assert (second / "out.txt").read_text() == "new"


def fake_corner(tmp_path, cells=CELLS):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    return deckrun.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                           "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"})


@pytest.fixture
def counting_ngspice(tmp_path, monkeypatch):
    """An ngspice that counts its runs and writes one output file."""
    count = tmp_path / "count"
    program = tmp_path / "fake_ngspice"
    program.write_text("#!/bin/sh\necho run >> %s\nsleep 0.2\necho 4.5 > out.txt\necho done\n" % count)
    program.chmod(0o755)
    monkeypatch.setattr(deckrun, "NGSPICE", str(program))
    monkeypatch.setattr(deckrun, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(deckrun, "kit_stamp", lambda: "kit")
    return lambda: len(count.read_text().split()) if count.exists() else 0


def test_shared_run_is_made_once(tmp_path, counting_ngspice):
    one = fake_corner(tmp_path / "a")
    two = fake_corner(tmp_path / "b")
    log, cpu, folder = deckrun.run(one, "pfd_reset", shared=True)
    again, cpu_again, folder_again = deckrun.run(two, "pfd_reset", shared=True)
    assert counting_ngspice() == 1
    assert again == log and cpu_again == 0.0
    assert (folder_again / "out.txt").read_text() == "4.5\n"
    assert (folder_again / "run.log").read_text() == log


def test_changed_netlist_runs_again(tmp_path, counting_ngspice):
    deckrun.run(fake_corner(tmp_path / "a"), "pfd_reset", shared=True)
    # pfd_reset instantiates the pfd, so a pfd defined differently is a new run
    deckrun.run(fake_corner(tmp_path / "b", CELLS + ".subckt pfd a b\nr1 a b 1\n.ends\n"), "pfd_reset", shared=True)
    assert counting_ngspice() == 2


def test_unshared_run_always_runs(tmp_path, counting_ngspice):
    deckrun.run(fake_corner(tmp_path / "a"), "pfd_reset")
    deckrun.run(fake_corner(tmp_path / "b"), "pfd_reset")
    assert counting_ngspice() == 2


def test_runs_at_once_wait_for_the_first(tmp_path, counting_ngspice):
    results = []
    threads = [threading.Thread(target=lambda name=name: results.append(
        deckrun.run(fake_corner(tmp_path / name), "pfd_reset", shared=True))) for name in "abc"]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert counting_ngspice() == 1
    assert sorted(cpu for _, cpu, _ in results)[:2] == [0.0, 0.0]


def test_failed_run_stores_nothing(tmp_path, monkeypatch):
    program = tmp_path / "failing"
    program.write_text("#!/bin/sh\necho 'no simulations'\nexit 1\n")
    program.chmod(0o755)
    monkeypatch.setattr(deckrun, "NGSPICE", str(program))
    monkeypatch.setattr(deckrun, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(deckrun, "kit_stamp", lambda: "kit")
    for name in "ab":
        with pytest.raises(MeasureError, match="exited with code 1"):
            deckrun.run(fake_corner(tmp_path / name), "pfd_reset", shared=True)
    assert not any(path.is_dir() for path in (tmp_path / "cache").iterdir())


def test_kit_stamp_needs_the_kit(tmp_path):
    with pytest.raises(MeasureError, match="no kit models"):
        deckcache.kit_stamp(tmp_path / "nokit", "ngspice")
