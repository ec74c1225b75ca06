import csv
import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import strikes  # noqa: E402
from measure import MeasureError  # noqa: E402

spec = importlib.util.spec_from_file_location("strikes_doc", ROOT / "doc/strikes.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def write(folder, rows, key="k1"):
    (folder / "tt").mkdir(parents=True)
    model = dict(r_ohm=10e3, c1_f=32e-12, c2_f=2e-12, cnode_f=0.1e-12, kv_hz_per_v=0.41e9, f_out_hz=0.9e9,
                 zeta_wn=7e6)
    (folder / "tt" / "start.json").write_text(json.dumps({"key": key, "source": "abc1234", "n": 18, "band": 4,
                                                          "vctrl": 0.5, "model": model}))
    with (folder / "results.csv").open("w", newline="") as out:
        writer = csv.DictWriter(out, strikes.COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow(dict({column: "" for column in strikes.COLUMNS}, **row))


def test_load_keeps_the_current_start_and_the_last_row_of_a_case(tmp_path):
    write(tmp_path, [dict(corner="tt", node="vctrl", charge_pc="0.200", start_key="k1", error="crash"),
                     dict(corner="tt", node="vctrl", charge_pc="0.200", start_key="k1", recovery_ns="90.1"),
                     dict(corner="tt", node="idle", charge_pc="0.100", start_key="old", recovery_ns="1.0")])
    starts, rows = report.load(tmp_path)
    assert list(starts) == ["tt"]
    assert list(rows) == [("tt", "vctrl", 0.2)]
    assert report.status(rows[("tt", "vctrl", 0.2)]) == "back"


def test_status_names_every_outcome():
    assert report.status(None) == "not run"
    assert report.status({"error": "crash", "recovery_ns": "", "watch_ns": ""}) == "failed: crash"
    assert report.status({"error": "", "recovery_ns": "", "watch_ns": "218.3"}) == "not back within 218 ns"


def test_table_lists_cases_not_run(tmp_path):
    write(tmp_path, [dict(corner="tt", node="vctrl", charge_pc="0.200", start_key="k1", recovery_ns="90.1",
                          period_pct="5.9", watch_ns="174")])
    starts, rows = report.load(tmp_path)
    lines = report.table_rows(starts, rows)
    every = len(strikes.NODES) * 10
    assert len(lines) == 3 * every
    assert sum(line["status"] == "back" for line in lines) == 1
    assert sum(line["status"] == "not run" for line in lines) == 3 * every - 1


def test_load_refuses_missing_or_garbled_results(tmp_path):
    with pytest.raises(MeasureError):
        report.load(tmp_path)
    (tmp_path / "results.csv").write_text("corner,node\ntt,vctrl\n")
    with pytest.raises(MeasureError):
        report.load(tmp_path)
