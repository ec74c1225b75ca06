import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_output_goes_to_log(tmp_path):
    log = tmp_path / "run.log"
    assert flow.execute(["sh", "-c", "echo routed"], log, 10) == "routed\n"


def test_failed_step_fails(tmp_path):
    with pytest.raises(MeasureError, match="status 2"):
        flow.execute(["sh", "-c", "echo half; exit 2"], tmp_path / "run.log", 10)


def test_time_out_fails_and_stops_children(tmp_path):
    marker = tmp_path / "late"
    start = time.monotonic()
    with pytest.raises(MeasureError, match="timed out"):
        flow.execute(["sh", "-c", "(sleep 2; touch %s) & wait" % marker], tmp_path / "run.log", 0.5)
    time.sleep(2.5)
    assert time.monotonic() - start < 10
    assert not marker.exists()


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing report"):
        flow.read(tmp_path / "6_drc.lyrdb")
