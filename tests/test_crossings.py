import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests/cases"


@pytest.fixture
def spec():
    return crossings.limits()


@pytest.fixture
def pdk(tmp_path):
    (tmp_path / "ihp-sg13g2/libs.tech/ngspice/models").mkdir(parents=True)
    return tmp_path


def by_name(name):
    return next(crossing for crossing in crossings.CROSSINGS if crossing.name == name)


def sections(text):
    return {Path(line.split()[1]).name: line.split()[2] for line in text.splitlines() if line.startswith(".lib ")}


# corner header

@pytest.mark.parametrize("name, mos, res, cap, dio, temp, vdd, swallow", [
    ("ss_cold", "mos_ss", "res_typ", "cap_typ", "dio_ss", "-40", "1.14", "4"),
    ("ff_hot_low", "mos_ff", "res_typ", "cap_typ", "dio_ff", "125", "1.14", "0"),
    ("ff_rc_wcs", "mos_ff", "res_wcs", "cap_wcs", "dio_ff", "27", "1.2", "0"),
    ("ss_rc_bcs", "mos_ss", "res_bcs", "cap_bcs", "dio_ss", "27", "1.2", "4"),
])
def test_header_sections(spec, pdk, name, mos, res, cap, dio, temp, vdd, swallow):
    text = crossings.header(by_name(name), "ihp-sg13g2", pdk, spec)
    assert sections(text) == {"cornerMOSlv.lib": mos, "cornerMOShv.lib": mos, "cornerRES.lib": res,
                              "cornerCAP.lib": cap, "cornerHBT.lib": "hbt_typ", "cornerDIO.lib": dio}
    lines = text.splitlines()
    assert lines[0].startswith("* %s" % name)
    assert ".temp %s" % temp in lines
    assert ".param vdd=%s" % vdd in lines
    assert ".param swallow=%s" % swallow in lines
    assert all(str(pdk / "ihp-sg13g2/libs.tech/ngspice/models") in line
               for line in lines if line.startswith((".lib", ".include")))


def test_header_refuses_an_unknown_process(spec, pdk):
    crossing = by_name("ss_cold")._replace(process="xx")
    with pytest.raises(MeasureError, match="unknown process"):
        crossings.header(crossing, "ihp-sg13g2", pdk, spec)


def test_header_refuses_an_unknown_passive_corner(spec, pdk):
    crossing = by_name("ff_rc_wcs")._replace(cap="worst")
    with pytest.raises(MeasureError, match="cap corner"):
        crossings.header(crossing, "ihp-sg13g2", pdk, spec)


def test_header_refuses_nokit(spec, pdk):
    (pdk / "nokit/libs.tech/ngspice/models").mkdir(parents=True)
    with pytest.raises(MeasureError, match="nokit"):
        crossings.header(by_name("ss_cold"), "nokit", pdk, spec)


def test_header_refuses_a_missing_model_folder(spec, tmp_path):
    with pytest.raises(MeasureError, match="no model folder"):
        crossings.header(by_name("ss_cold"), "ihp-sg13g2", tmp_path, spec)


@pytest.mark.parametrize("change", [{"vdd": 1.3}, {"vdd": 1.1}, {"temp": 150}, {"temp": -55}])
def test_header_refuses_a_crossing_outside_the_ranges(spec, pdk, change):
    with pytest.raises(MeasureError, match="outside the specification"):
        crossings.header(by_name("ss_cold")._replace(**change), "ihp-sg13g2", pdk, spec)


def test_every_crossing_is_inside_the_ranges(spec):
    for crossing in crossings.CROSSINGS:
        crossings.check_crossing(crossing, spec)


# leaf netlist

def config(tmp_path, cells):
    path = tmp_path / "config.toml"
    path.write_text('[library]\ncells = [%s]\nschematic = "tests/cases/crossings_{cell}.sp"\n'
                    % ", ".join('"%s"' % cell for cell in cells))
    return path


def test_netlist_puts_each_kit_cell_once_before_its_block(tmp_path):
    text = crossings.netlist(config(tmp_path, ["block"]), CASES / "crossings_kit.spice")
    lines = [line.lower() for line in text.splitlines()]
    subcircuits = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert subcircuits == ["sg13g2_inv_1", "sg13g2_buf_1", "block"]
    assert "sg13g2_tiehi" not in text


def test_netlist_refuses_a_kit_cell_the_kit_lacks(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text((CASES / "crossings_kit.spice").read_text().replace("sg13g2_buf_1", "sg13g2_buf_2"))
    with pytest.raises(MeasureError, match="sg13g2_buf_1"):
        crossings.netlist(config(tmp_path, ["block"]), kit)


def test_netlist_refuses_a_missing_schematic(tmp_path):
    with pytest.raises(MeasureError, match="no schematic"):
        crossings.netlist(config(tmp_path, ["nothing"]), CASES / "crossings_kit.spice")


# bench logs

def canned(monkeypatch, logs):
    monkeypatch.setattr(crossings, "run", lambda corner, bench: (logs[bench], 1.0, None))


PFD = """pfd_point 0 4.4E-10 4.4E-10
pfd_point 1E-10 5.4E-10 4.4E-10
pfd_point -1E-10 4.4E-10 5.4E-10
pfd_point 1E-09 1.44E-09 4.4E-10
pfd_point -1E-09 4.4E-10 1.44E-09
pfd_reset_width 4.2E-10
"""


def test_pfd_figures(monkeypatch):
    canned(monkeypatch, {"pfd_reset": PFD})
    figures, faults = crossings.pfd(None)
    assert faults == []
    assert figures["width_zero"] == pytest.approx(440e-12)
    assert figures["reset_width"] == pytest.approx(420e-12)
    assert abs(figures["gain_error"]) < 1e-15


def test_pfd_swapped_outputs_stop_working(monkeypatch):
    swapped = "\n".join("pfd_point %s %s %s" % (line.split()[1], line.split()[3], line.split()[2])
                        if line.startswith("pfd_point") else line for line in PFD.splitlines())
    canned(monkeypatch, {"pfd_reset": swapped})
    figures, faults = crossings.pfd(None)
    assert len(faults) == 4
    assert abs(figures["gain_error"]) == pytest.approx(2e-9)


def test_pfd_half_gain_stops_working(monkeypatch):
    canned(monkeypatch, {"pfd_reset": PFD.replace("1.44E-09", "9.4E-10")})
    _, faults = crossings.pfd(None)
    assert len(faults) == 2


def test_pfd_without_zero_offset_raises(monkeypatch):
    canned(monkeypatch, {"pfd_reset": PFD.replace("pfd_point 0 ", "pfd_point 2E-12 ")})
    with pytest.raises(MeasureError, match="zero offset"):
        crossings.pfd(None)


def test_pfd_garbled_line_raises(monkeypatch):
    canned(monkeypatch, {"pfd_reset": PFD.replace("5.4E-10 4.4E-10", "5.4E-10 x")})
    with pytest.raises(MeasureError):
        crossings.pfd(None)


RATIOS = [(s, 16 + s - 0.0002) for s in range(5)]


def sweep(fail):
    frequencies = [1e9 + k * 2e8 for k in range(11)]
    return {s: [(f, f < fail.get(s, 9e9)) for f in frequencies] for s in range(5)}


@pytest.mark.parametrize("fail, expected", [({4: 2.2e9}, 2.0e9), ({0: 2.2e9, 4: 2.6e9}, 2.0e9),
                                            ({0: 2.6e9, 4: 2.2e9}, 2.0e9)])
def test_divider_takes_the_worst_swallow_value(fail, expected):
    figures, faults = crossings.divider_figures(RATIOS, sweep(fail))
    assert faults == []
    assert figures["f_div_max"] == pytest.approx(expected)
    assert "f_div_max_top" not in figures


def test_divider_that_counts_to_the_top_is_a_lower_bound():
    figures, _ = crossings.divider_figures(RATIOS, sweep({}))
    assert figures["f_div_max"] == pytest.approx(3e9) and figures["f_div_max_top"]


def test_divider_top_read_from_a_waveform_is_still_the_top():
    points = {s: [(2.0e9, True), (2.9999932e9, True), (3.0e9, True)] for s in range(5)}
    points[1] = [(2.0e9, True), (2.9999932e9, True)]
    figures, _ = crossings.divider_figures(RATIOS, points)
    assert figures["f_div_max_top"]
    points[1] = [(2.0e9, True), (2.9e9, True)]
    assert "f_div_max_top" not in crossings.divider_figures(RATIOS, points)[0]


def test_divider_wrong_ratio_stops_working():
    ratios = [(s, 16 + s - 0.0002 - (4 if s == 3 else 0)) for s in range(5)]
    figures, faults = crossings.divider_figures(ratios, sweep({}))
    assert faults == ["divides by 15.000 at S 3"]
    assert figures["ratio_error"] == pytest.approx(4.0002)


def test_divider_missing_swallow_value_stops_working():
    _, faults = crossings.divider_figures(RATIOS[:4], sweep({}))
    assert faults == ["ratios reported for S [0, 1, 2, 3], not 0 to 4"]


def test_divider_failing_at_the_lowest_point_stops_working():
    figures, faults = crossings.divider_figures(RATIOS, sweep({4: 1e9}))
    assert faults and "S 4" in faults[0]
    assert "f_div_max" not in figures


def test_divider_reads_both_benches(monkeypatch, tmp_path):
    logs = {"div_ratio": "".join("div_ratio %d %g\n" % point for point in RATIOS), "div_fmax": ""}
    monkeypatch.setattr(crossings, "run", lambda corner, bench: (logs[bench], 1.0, tmp_path))
    monkeypatch.setattr(crossings, "read_wrdata", lambda path: path)
    monkeypatch.setattr(crossings.blocks, "divided_periods", lambda wave, vdd: (wave, vdd))
    monkeypatch.setattr(crossings.blocks, "divider_sweep", lambda periods: sweep({2: 2.4e9}))

    class Corner:
        vdd = 1.14
    figures, faults = crossings.divider(Corner())
    assert faults == [] and figures["f_div_max"] == pytest.approx(2.2e9)


def test_divider_garbled_ratio_raises(monkeypatch):
    monkeypatch.setattr(crossings, "run", lambda corner, bench: ("div_ratio 2 x\n", 1.0, None))
    with pytest.raises(MeasureError):
        crossings.divider(None)


def test_pump_step_figures(monkeypatch):
    canned(monkeypatch, {"cp_step": "idle_sweep 0 0 3.1\nidle_error_mv rest 4.5 steered 12.25 pulse 61\n"})
    figures, faults = crossings.pump_step(None)
    assert faults == []
    assert figures == {"idle_rest": 4.5, "idle_steered": 12.25, "idle_pulse": 61.0}


@pytest.mark.parametrize("log", ["idle_sweep 0 0 3.1\n", "idle_error_mv rest 4.5 steered x pulse 61\n",
                                 "idle_error_mv rest 4.5 pulse 61\n"])
def test_pump_step_garbled_raises(monkeypatch, log):
    canned(monkeypatch, {"cp_step": log})
    with pytest.raises(MeasureError, match="idle_error_mv"):
        crossings.pump_step(None)


def test_pump_figures(monkeypatch):
    log = "pump_point 0 0.3 5e-05 5.1e-05\npump_point 7 0.8 6.2e-05 6e-05\nmismatch_pct = 3.28\n"
    canned(monkeypatch, {"pump": log})
    figures, _ = crossings.pump(None)
    assert figures == {"mismatch_pct": 3.28, "i_min": 5e-05, "i_max": 6.2e-05}


def test_pump_without_mismatch_raises(monkeypatch):
    canned(monkeypatch, {"pump": "pump_point 0 0.3 5e-05 5.1e-05\n"})
    with pytest.raises(MeasureError, match="mismatch_pct"):
        crossings.pump(None)


# rows and the result table

def test_rows_are_judged_against_the_specification(spec):
    assert crossings.misses({"f_high_ghz": 1.05, "f_low_ghz": 0.75}, spec) == []
    missed = crossings.misses({"f_high_ghz": 0.95, "f_low_ghz": 0.85, "mismatch_pct": 12.0}, spec)
    assert sorted(row for row, _, _, _ in missed) == ["pump_match_corners", "range_high", "range_low"]


def test_margin_comes_from_the_same_crossing(spec):
    results = [
        {"crossing": "a", "block": "oscillator", "figures": {"f_rail": 2.0e9}, "faults": [], "error": None},
        {"crossing": "a", "block": "divider", "figures": {"f_div_max": 2.1e9}, "faults": [], "error": None},
        {"crossing": "b", "block": "oscillator", "figures": {"f_rail": 1.5e9}, "faults": [], "error": None},
        {"crossing": "b", "block": "divider", "figures": {"f_div_max": 2.1e9}, "faults": [], "error": None},
    ]
    table = crossings.combine(results, spec)
    assert table["a"]["divider"]["figures"]["div_margin_pct"] == pytest.approx(5.0)
    assert table["a"]["divider"]["missed"][0][0] == "divider_margin"
    assert table["b"]["divider"]["figures"]["div_margin_pct"] == pytest.approx(40.0)
    assert table["b"]["divider"]["missed"] == []


def test_margin_without_an_oscillator_is_not_judged(spec):
    results = [
        {"crossing": "a", "block": "oscillator", "figures": {}, "faults": [], "error": "MeasureError: vco_error"},
        {"crossing": "a", "block": "divider", "figures": {"f_div_max": 2.1e9}, "faults": [], "error": None},
    ]
    table = crossings.combine(results, spec)
    assert "div_margin_pct" not in table["a"]["divider"]["figures"]
    assert table["a"]["divider"]["unjudged"] and not table["a"]["divider"]["faults"]
    assert crossings.status(table["a"]["divider"]) == "works, a row not judged"
    assert results[1]["figures"] == {"f_div_max": 2.1e9} and "missed" not in results[1]


def result(block, figures, error=None, faults=()):
    return {"crossing": "ss_cold", "block": block, "figures": figures, "faults": list(faults), "error": error}


def table_lines(results, spec):
    text = crossings.rst_table(crossings.combine(results, spec), ["ss_cold"], "commit abc1234")
    return text.splitlines()


def value_after(lines, label):
    number = lines.index("     - %s" % label)
    return lines[number + 1].strip()[2:]


def test_table_formats_a_failure_as_a_failure(spec):
    lines = table_lines([result("bias", {}, error="MeasureError: bias_start.txt: no such file")], spec)
    assert value_after(lines, "start-up (us)") == "failed to run"
    assert "- ss_cold, bias: failed to run (MeasureError: bias_start.txt: no such file)" in lines
    assert value_after(lines, "band 0 at 0.30 V (GHz)") == "not run"


def test_table_formats_a_fault_and_a_missed_row(spec):
    results = [result("bias", {"bias_start_us": 2.5}),
               result("pfd", {"width_zero": 4.4e-10, "reset_width": 4.2e-10, "gain_error": 2e-9},
                      faults=["up minus down is -1000 ps at an offset of 1000 ps"])]
    lines = table_lines(results, spec)
    assert value_after(lines, "start-up (us)") == "2.500, misses bias_start"
    assert value_after(lines, "worst width error, offsets to 1 ns (ps)") == "2000.0"
    statuses = [lines[number + 1].strip()[2:] for number, line in enumerate(lines) if line == "     - status"]
    assert "stops working" in statuses and "works, misses a row" in statuses
    assert "- ss_cold, bias: row bias_start missed, 2.5 us against at most 2" in lines


VMID = "vmid_final 0.552558\nvmid_settle_lumped 3.2E-07\nvmid_settle_vctrl %s\nvmid_settle_c1 2.74E-06\n"


def test_vmid_preset_figures(monkeypatch):
    canned(monkeypatch, {"bias_vmid": VMID % "1.9E-06"})
    figures, faults = crossings.vmid_preset(None)
    assert faults == []
    assert figures["vmid"] == pytest.approx(0.552558)
    assert figures["settle_vctrl"] == pytest.approx(1.9e-6)
    assert figures["settle_c1"] == pytest.approx(2.74e-6)


def test_vmid_preset_later_than_the_wait_stops_working(monkeypatch):
    canned(monkeypatch, {"bias_vmid": VMID % "3.9E-06"})
    assert crossings.vmid_preset(None)[1]


def test_vmid_preset_missing_line_raises(monkeypatch):
    canned(monkeypatch, {"bias_vmid": (VMID % "1.9E-06").replace("vmid_settle_c1", "vmid_c1")})
    with pytest.raises(MeasureError, match="vmid_settle_c1"):
        crossings.vmid_preset(None)


def band_rows(slope):
    rows = []
    for band in range(8):
        for k in range(11):
            vctrl = 0.30 + 0.05 * k
            f = 0.5e9 + 0.1e9 * band + slope(band) * (vctrl - 0.30)
            rows.append((band, vctrl, f, 40e-6 + 60e-6 * vctrl, 0.98 * vctrl))
    return crossings.bands.BandTable(rows)


def test_oscillator_figures(monkeypatch):
    table = band_rows(lambda band: 0.4e9)
    monkeypatch.setattr(crossings.blocks, "oscillator", lambda corner: (table, 1.4e9))
    figures, faults = crossings.oscillator(None)
    assert faults == []
    assert figures["f_band0_low"] == pytest.approx(0.5e9)
    assert figures["f_band7_high"] == pytest.approx(1.4e9)
    assert figures["f_rail"] == pytest.approx(1.4e9)
    assert 0 < figures["ge_min_low"] <= figures["ge_max_low"] < 1
    assert 0 < figures["ge_min_high"] <= figures["ge_max_high"] < 1
    assert figures["ge_min_low"] != pytest.approx(figures["ge_min_high"])


def test_oscillator_falling_band_stops_working(monkeypatch):
    table = band_rows(lambda band: -0.1e9 if band == 5 else 0.4e9)
    monkeypatch.setattr(crossings.blocks, "oscillator", lambda corner: (table, 1.4e9))
    _, faults = crossings.oscillator(None)
    assert faults == ["frequency falls with vctrl at band 5 at 0.30 V, band 5 at 0.80 V"]


def test_table_again_needs_results(monkeypatch, tmp_path, spec):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    with pytest.raises(MeasureError, match="no results"):
        crossings.table_again(spec)
    (tmp_path / "results.json").write_text('{"results": []')
    with pytest.raises(MeasureError, match="cannot be read"):
        crossings.table_again(spec)


def test_table_again_writes_the_same_table(monkeypatch, tmp_path, spec):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    results = [result("bias", {"bias_start_us": 0.95}), result("pump", {"mismatch_pct": 5.3})]
    (tmp_path / "results.json").write_text(crossings.json.dumps({"source": "commit abc1234", "results": results}))
    assert crossings.table_again(spec) == 0
    text = (tmp_path / "table.rst").read_text()
    assert text == crossings.rst_table(crossings.combine(results, spec), ["ss_cold"], "commit abc1234")
