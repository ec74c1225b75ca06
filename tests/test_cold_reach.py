import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import deckrun  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

GRID = np.round(np.arange(0.30, 0.8001, 0.05), 2)


def corner(tmp_path, name="ss_hot"):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* no cells\n")
    return deckrun.Corner({"SIGNOFF_CORNER": name, "SIGNOFF_HEADER": str(header),
                           "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
                           "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "125", "SIGNOFF_SWALLOW": "4"})


def tuning_log(band, f0, kv):
    return "".join("vco_point %d %.2f %.6e %.6e %.3f\n" % (band, v, f0 + kv * (v - 0.30), 60e-6, v) for v in GRID)


def test_cold_reach_is_the_top_band_at_the_window_top_at_the_cold_end(tmp_path, monkeypatch, capsys):
    calls = []

    def tuning(corner, name, first, last, step, temp=None):
        calls.append((first, last, temp))
        # warm at the corner's own temperature, 20 % slower at the cold end
        scale = 0.8 if temp == -40.0 else 1.0
        return tuning_log(first, scale * 0.90e9, scale * 0.30e9), 5.0
    monkeypatch.setattr(blocks, "tuning_run", tuning)
    reach = model.cold_reach(corner(tmp_path))
    assert calls == [(7, 7, -40.0)]
    assert reach == pytest.approx(0.8 * (0.90 + 0.30 * 0.5))
    assert "-40 C band 7" in capsys.readouterr().out


def test_cold_reach_of_a_band_without_a_window_point_fails(tmp_path, monkeypatch):
    def tuning(corner, name, first, last, step, temp=None):
        return tuning_log(first, 0.9e9, 0.3e9).split("\n", 1)[1], 5.0
    monkeypatch.setattr(blocks, "tuning_run", tuning)
    with pytest.raises(MeasureError, match="no point at 0.30 V"):
        model.cold_reach(corner(tmp_path))


def test_cold_reach_is_run_at_the_slow_corner_only():
    assert model.COLD_REACH_CORNERS == ("ss_hot",)
    assert model.COLD_END == -40.0
