import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from standin_deck import run_standin  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def fmax_ghz(tmp_path, params=""):
    log = run_standin("vco", tmp_path, params)
    values = [line.split("=")[1] for line in log.splitlines() if line.startswith("fmax_ghz =")]
    assert len(values) == 1, log[-2000:]
    return float(values[0])


def test_band_seven_at_the_top_of_the_window(tmp_path):
    # the stand-in runs at 0.7 + 0.1 * 7 + 0.5 * (0.80 - 0.30) GHz in band 7
    assert fmax_ghz(tmp_path) == pytest.approx(1.65, rel=1e-3)


def test_band_step_reaches_the_reading(tmp_path):
    # twice the band step moves band 7 by 0.7 GHz, so a reading of band 3 or of a lower vctrl fails
    assert fmax_ghz(tmp_path, "f_band=0.2e9") == pytest.approx(2.35, rel=1e-3)


def test_slow_ring_still_gives_whole_periods(tmp_path):
    assert fmax_ghz(tmp_path, "f_base=-0.35e9 kv=0") == pytest.approx(0.35, rel=1e-3)


def test_stopped_ring_fails_the_run(tmp_path):
    with pytest.raises(MeasureError, match="does not oscillate"):
        fmax_ghz(tmp_path, "stop_band=7")
