import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import reset_test  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests/cases"


def test_rtl_leaves_no_output_unknown(tmp_path):
    assert reset_test.reset_unknown(tmp_path) == 0


def test_register_without_reset_is_counted(tmp_path):
    assert reset_test.reset_unknown(tmp_path, sources=[CASES / "rtl_broken_ctrl.sv"]) == 6


def test_missing_source_raises(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        reset_test.reset_unknown(tmp_path, sources=[tmp_path / "ctrl.sv"])


def test_no_sources_raise(tmp_path):
    with pytest.raises(MeasureError, match="no RTL"):
        reset_test.reset_unknown(tmp_path, sources=[])


def test_compile_error_raises(tmp_path):
    broken = tmp_path / "ctrl.sv"
    broken.write_text("module ctrl (input logic a;\nendmodule\n")
    with pytest.raises(MeasureError, match="iverilog failed"):
        reset_test.reset_unknown(tmp_path / "run", sources=[broken])


def test_garbled_report_raises(tmp_path):
    with pytest.raises(MeasureError, match="garbled"):
        reset_test.reset_unknown(tmp_path, bench=CASES / "rtl_garbled_tb.sv")


def test_missing_report_raises(tmp_path):
    with pytest.raises(MeasureError, match="0 report lines"):
        reset_test.reset_unknown(tmp_path, bench=CASES / "rtl_unreported_tb.sv")


def test_endless_run_raises(tmp_path):
    with pytest.raises(MeasureError, match="did not finish"):
        reset_test.reset_unknown(tmp_path, bench=CASES / "rtl_endless_tb.sv", timeout_s=2)


def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="iverilog is not installed"):
        reset_test.reset_unknown(tmp_path)
