import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("rows", ROOT / "doc/rows.py")
rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows)


def test_margin_each_side():
    assert rows.margin({"name": "a", "max": 15}, 6.0) == pytest.approx(9.0)
    assert rows.margin({"name": "a", "min": 55}, 60.5) == pytest.approx(5.5)
    assert rows.margin({"name": "a", "max": -35}, -53.0) == pytest.approx(18.0)
    assert rows.margin({"name": "a", "min": 0}, -0.2) == pytest.approx(-0.2)


def test_margin_of_a_window_takes_the_nearer_side():
    window = {"name": "bandwidth", "min": 1.5, "max": 3}
    assert rows.margin(window, 2.9) == pytest.approx(0.1)
    assert rows.margin(window, 1.6) == pytest.approx(0.1)


def test_row_without_limit_fails():
    with pytest.raises(ValueError):
        rows.margin({"name": "a"}, 1.0)


def test_values_group_samples_under_their_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npump_match,tt sample 1,5.1,%,x\npump_match,tt sample 2,7.0,%,x\n"
                    "bandwidth,ff_cold,2.9,MHz,x\nbandwidth,ff_cold,2.4,MHz,x\n")
    values = rows.read_values(path)
    assert values["pump_match"]["tt"] == [5.1, 7.0]
    assert rows.cell(values["bandwidth"]["ff_cold"]) == "2.4 to 2.9"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        rows.read_values(tmp_path / "values.csv")
    path = tmp_path / "garbled.csv"
    path.write_text("row,where,value,unit,netlist\nspur,tt,low,dBc,x\n")
    with pytest.raises(ValueError):
        rows.read_values(path)
