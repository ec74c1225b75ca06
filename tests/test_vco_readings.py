import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("vco_readings", ROOT / "tools/vco_readings.py")
vco_readings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco_readings)

OUTPUT = """vco_reading ss_hot: t2=1.5e-08..1.6e-08, f_band7_ghz=1.2462, f_band0_ghz=0.53595
Not a sign-off. Schematic of bias, vco
vco_reading tt: t2=1.5e-08..1.6e-08, f_band7_ghz=1.4551, f_band0_ghz=0.58599
"""


def test_figures_of_the_corner_asked_for():
    assert vco_readings.figures(OUTPUT, "tt") == {"f_band7_ghz": 1.4551, "f_band0_ghz": 0.58599}
    assert vco_readings.figures(OUTPUT, "ss_hot") == {"f_band7_ghz": 1.2462, "f_band0_ghz": 0.53595}


def test_a_figure_the_run_did_not_print_is_absent():
    line = "vco_reading tt: ngspice: exit code 1; see build/x/run.log\n"
    assert vco_readings.figures(line, "tt") == {}


def test_no_line_for_the_corner_fails():
    with pytest.raises(vco_readings.ReadingError):
        vco_readings.figures(OUTPUT, "ff_cold")


def test_a_garbled_figure_fails():
    with pytest.raises(vco_readings.ReadingError):
        vco_readings.figures("vco_reading tt: f_band7_ghz=1.4.5, f_band0_ghz=0.5\n", "tt")


def test_the_reading_of_each_mos_is_checked():
    project = "X1 a b c vdd sg13_lv_pmos w=4u l=0.13u pre_layout=1\nX2 a b c vss sg13_lv_nmos w=4u l=0.13u pre_layout=1\n"
    assert vco_readings.check_reading(project, "1") == 2
    with pytest.raises(vco_readings.ReadingError):
        vco_readings.check_reading(project.replace("pre_layout=1\nX2", "pre_layout=0\nX2"), "1")
    with pytest.raises(vco_readings.ReadingError):
        vco_readings.check_reading(project, "0")
    with pytest.raises(vco_readings.ReadingError):
        vco_readings.check_reading(project, None)
    assert vco_readings.check_reading(project.replace(" pre_layout=1", ""), None) == 2
    with pytest.raises(vco_readings.ReadingError):
        vco_readings.check_reading("* nothing\n", "1")


def test_the_bench_error_line_is_kept():
    log = ("noise\nvco_reading_error f_band0_ghz has no whole period at vco_out after 14 ns, r1 from 0.5 to 0.7 v\n"
           "vco_reading_error f_band0_vmid_ghz has no whole period\n")
    assert vco_readings.bench_error(log).startswith("vco_reading_error f_band0_ghz")
    assert vco_readings.bench_error(log).endswith("; vco_reading_error f_band0_vmid_ghz has no whole period")
    assert vco_readings.bench_error("noise\n") is None


def test_table_marks_a_missing_frequency_and_notes_its_error():
    results = {("command", "tt"): {"found": {"f_band7_ghz": 1.98605}, "devices": 298,
                                    "error": "vco_reading_error f_band0_ghz has no whole period", "out": None},
               ("project", "tt"): {"found": {"f_band7_ghz": 1.42133, "f_band0_ghz": 0.650844,
                                             "f_band0_vmid_ghz": 0.875},
                                    "devices": 204, "error": None, "out": None}}
    text = vco_readings.table(results, 64, 70)
    assert "command    tt       298              1.9861                none                none         none" in text
    assert "project    tt       204              1.4213              0.6508              0.8750        70.00" in text
    assert "command at tt: vco_reading_error f_band0_ghz" in text
    assert "above a count of 70 in its 64 reference cycles" in text


def test_count_follows_the_window():
    result = {"found": {"f_band0_vmid_ghz": 0.8}, "devices": 1, "error": None, "out": None}
    assert vco_readings.count_cell(result, 64) == "64.00"
    assert vco_readings.count_cell(result, 32) == "32.00"


def test_search_limits_from_the_sequencer():
    text = (ROOT / "rtl/sequencer.sv").read_text()
    window, limit = vco_readings.search_limits(text)
    assert (window, limit) == (64, 70)
    with pytest.raises(vco_readings.ReadingError):
        vco_readings.search_limits(text.replace("FAIL_MARGIN   = 6", "FAIL_MARGIN   = six"))
