import csv
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import strikes  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.strike import PulseModel  # noqa: E402


def pwl_points(text):
    words = " ".join(line.lstrip("+") for line in text.splitlines()[1:]).replace(")", " ").split()
    values = np.array([float(word) for word in words])
    return values[0::2], values[1::2]


# strike sources and the loop stimulus

def test_strike_source_at_vctrl_by_default():
    assert loop.strike_source("istrike0", 0.2e-12, 1e-6) == loop.strike_source("istrike0", 0.2e-12, 1e-6, "vctrl")
    assert loop.strike_source("istrike0", 0.2e-12, 1e-6).splitlines()[0] == "istrike0 0 vctrl pwl("
    assert loop.strike_source("istrike1", -0.2e-12, 1e-6).splitlines()[0] == "istrike1 vctrl 0 pwl("


def test_strike_source_at_a_node_carries_the_charge():
    text = loop.strike_source("istrike0", 0.3e-12, 50e-9, "xdut.xcp.su")
    assert text.splitlines()[0] == "istrike0 0 xdut.xcp.su pwl("
    assert loop.strike_source("istrike0", -0.3e-12, 50e-9, "xdut.xcp.su").splitlines()[0] == \
        "istrike0 xdut.xcp.su 0 pwl("
    t, i = pwl_points(text)
    assert np.trapezoid(i, t) == pytest.approx(0.3e-12, rel=1e-4)
    assert t[1] == pytest.approx(50e-9) and i.min() >= 0
    # the vctrl source has the very same points
    assert pwl_points(loop.strike_source("istrike0", 0.3e-12, 50e-9))[1] == pytest.approx(i)


class Corner:
    vdd = 1.2
    swallow = 2


def test_stimulus_lists_probes(tmp_path):
    loop.stimulus(tmp_path, Corner(), 4, 0.55, 100e-9, [10e-9], [(0.1e-12, 40e-9, "xdut.xvco.pst")],
                  probes=("xdut.xvco.pst",))
    text = (tmp_path / "loop_stimulus.spice").read_text()
    assert "istrike0 0 xdut.xvco.pst pwl(" in text
    assert ".save v(xdut.xvco.pst)" in text
    assert "set probes = ( v(xdut.xvco.pst) )" in text


def test_stimulus_without_probes_keeps_the_loop_output(tmp_path):
    loop.stimulus(tmp_path, Corner(), 4, 0.55, 100e-9, [10e-9], [(0.2e-12, 40e-9)])
    text = (tmp_path / "loop_stimulus.spice").read_text()
    assert "istrike0 0 vctrl pwl(" in text
    assert ".save" not in text
    assert "set probes = (  )" in text
    assert "$probes" in (ROOT / "benches/loop.sp").read_text()


# the campaign's cases and watches

def test_cases_cover_every_node_charge_and_sign():
    found = strikes.cases()
    assert len(found) == len(strikes.NODES) * 5 * 2
    assert [node.name for node, _ in found[:10]] == ["vctrl"] * 10
    assert [charge for _, charge in found[:4]] == [0.05e-12, -0.05e-12, 0.1e-12, -0.1e-12]
    others = len(strikes.NODES) - 1
    named = found[10:10 + others * 4]
    assert {round(abs(charge) * 1e12, 3) for _, charge in named} == {0.2, 0.5}
    assert len({node.name for node, _ in named}) == others
    assert {round(abs(charge) * 1e12, 3) for _, charge in found[10 + others * 4:]} == {0.05, 0.1, 0.3}
    names = [strikes.case_name(node, charge) for node, charge in found]
    assert len(set(names)) == len(names)
    assert strikes.case_name(strikes.NODES[0], -0.5e-12) == "vctrl_m0.50pc"
    assert {node.model for node in strikes.NODES} == {"applies", "bound", "none"}


def model():
    return PulseModel(r_ohm=10e3, c1_f=32e-12, c2_f=2e-12, cnode_f=0.1e-12, kv_hz_per_v=0.41e9,
                      f_out_hz=0.9e9, zeta_wn=7e6)


def test_watch_follows_the_model_at_vctrl_only():
    m = model()
    vctrl, inner = strikes.NODES[0], strikes.NODES[6]
    assert strikes.first_watch(vctrl, m, 0.5e-12) == pytest.approx(3 * m.recovery_s(0.5e-12) + 60e-9)
    assert strikes.first_watch(vctrl, m, 0.5e-12) > strikes.first_watch(vctrl, m, 0.1e-12)
    assert strikes.first_watch(inner, m, 0.5e-12) == 60e-9
    assert strikes.longer_watch(inner, m, 0.5e-12, 60e-9) == pytest.approx(60e-9 + strikes.vctrl_watch(m, 0.5e-12))


def test_bias_filter_nodes_are_watched_for_the_filter():
    m = model()
    nodes = {node.name: node for node in strikes.NODES}
    assert nodes["bias_vrf"].net == "xdut.vrf"
    assert nodes["bias_vref"].net == "xdut.xbias.vref"
    for name in ("bias_vrf", "bias_vref"):
        assert strikes.first_watch(nodes[name], m, 0.2e-12) == 4.5e-6
        assert strikes.first_watch(nodes[name], m, -0.5e-12) == 4.5e-6
    assert strikes.first_watch(nodes["vco_tail"], m, 0.2e-12) == 60e-9


def test_chosen_cases_keep_the_order_of_the_named_nodes():
    found = strikes.chosen_cases(0, ("bias_vref", "bias_vrf"))
    assert len(found) == 20
    assert {node.name for node, _ in found} == {"bias_vrf", "bias_vref"}
    assert [strikes.case_name(node, charge) for node, charge in found[:2]] == ["bias_vrf_p0.20pc", "bias_vrf_m0.20pc"]
    assert {round(abs(charge) * 1e12, 3) for _, charge in found[:8]} == {0.2, 0.5}
    assert strikes.chosen_cases(4, ("bias_vrf", "bias_vref")) == found[:4]
    assert strikes.chosen_cases(0, ()) == strikes.cases()
    assert strikes.chosen_cases(3, ()) == strikes.cases()[:3]


def test_chosen_cases_refuse_an_unknown_node():
    with pytest.raises(MeasureError, match="no strike node bias_vfr"):
        strikes.chosen_cases(0, ("bias_vrf", "bias_vfr"))


def test_results_resume_by_key(tmp_path, monkeypatch):
    monkeypatch.setattr(strikes, "RESULTS", tmp_path / "results.csv")
    assert strikes.recorded("abc") == set()
    base = {column: "" for column in strikes.COLUMNS}
    strikes.record(dict(base, corner="tt", node="vctrl", charge_pc="0.200", start_key="abc"))
    strikes.record(dict(base, corner="tt", node="vctrl", charge_pc="-0.200", start_key="abc", error="crash"))
    strikes.record(dict(base, corner="tt", node="idle", charge_pc="0.100", start_key="old"))
    assert strikes.recorded("abc") == {("tt", "vctrl", 0.2)}
    assert (tmp_path / "results.csv").read_text().count("corner,node") == 1


def test_results_refuse_a_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setattr(strikes, "RESULTS", tmp_path / "results.csv")
    (tmp_path / "results.csv").write_text("corner,node\ntt,vctrl\n")
    with pytest.raises(MeasureError, match="line 2"):
        strikes.recorded("abc")


# one run's figures

class Tt:
    vdd = 1.2


def strike_wave(net="xdut.xcp.su", dip=0.03, end=200e-9):
    period = 1 / 0.9e9
    edges = np.arange(0, end, period)
    # periods 3 % long for 10 ns after the strike at 50 ns
    late = (edges > 50e-9) & (edges < 60e-9)
    edges = edges + np.cumsum(np.where(late, dip * period, 0.0))
    half = np.concatenate((edges[:-1] + np.diff(edges) / 2, [edges[-1] + period / 2]))
    corners = np.sort(np.concatenate((edges - 10e-12, edges + 10e-12, half - 10e-12, half + 10e-12)))
    levels = np.tile([0.0, 1.2, 1.2, 0.0], edges.size)
    t = np.unique(np.concatenate((corners[corners > 0], [0.0, 51e-9])))
    t = t[t < end]
    clock = np.interp(t, corners, levels)
    # a ramp of 1 ns from the strike, then charge sharing
    rise = np.clip((t - 50e-9) / 1e-9, 0, 1)
    vctrl = 0.55 - 0.07 * rise * np.exp(-np.clip(t - 51e-9, 0, None) / 19e-9)
    node = 0.9 + 0.2 * (np.abs(t - 53e-9) < 1e-9)
    return {"time": t, "v(clk_out)": clock, "v(vctrl)": vctrl, "v(%s)" % net: node}, edges


def test_case_figures_from_a_known_wave():
    wave, edges = strike_wave()
    vctrl, level, node, deviation, recovery = strikes.measure_case(Tt(), wave, "xdut.xcp.su", -0.2e-12, 50e-9,
                                                           wave["time"][-1], 1 / 0.9e9)
    assert vctrl == pytest.approx(-0.07, rel=0.01)
    assert level == pytest.approx(0.9)
    assert node == pytest.approx(0.2, rel=0.01)
    assert deviation == pytest.approx(3.0, rel=0.05)
    assert recovery == pytest.approx(10e-9, abs=1.2e-9)


def test_case_takes_a_record_ending_just_short_of_its_stop():
    wave, _ = strike_wave()
    found = strikes.measure_case(Tt(), wave, "xdut.xcp.su", -0.2e-12, 50e-9, wave["time"][-1] + 0.5e-12, 1 / 0.9e9)
    assert found[0] == pytest.approx(-0.07, rel=0.01)


def test_case_refuses_a_missing_probe_or_short_run():
    wave, _ = strike_wave()
    with pytest.raises(MeasureError, match="xdut.xvco.pst"):
        strikes.measure_case(Tt(), wave, "xdut.xvco.pst", 0.2e-12, 50e-9, wave["time"][-1], 1 / 0.9e9)
    with pytest.raises(MeasureError, match="before its stop"):
        strikes.measure_case(Tt(), wave, "xdut.xcp.su", 0.2e-12, 50e-9, 300e-9, 1 / 0.9e9)


def test_case_counts_the_period_in_progress_at_the_strike():
    # the period that holds the strike is 40 % long, the ones after it nominal
    period = 1 / 0.9e9
    edges = np.arange(0, 100e-9, period)
    struck = np.searchsorted(edges, 50e-9)
    edges[struck:] += 0.4 * period
    wave, _ = strike_wave()
    t = np.unique(np.concatenate((edges - 10e-12, edges + 10e-12, edges + period / 2 - 10e-12,
                                  edges + period / 2 + 10e-12, [0.0])))
    t = t[(t >= 0) & (t < 99e-9)]
    high = np.zeros_like(t)
    for rise in edges:
        high = np.maximum(high, np.interp(t, [rise - 10e-12, rise + 10e-12, rise + period / 2 - 10e-12,
                                               rise + period / 2 + 10e-12], [0, 1.2, 1.2, 0], left=0, right=0))
    wave = {"time": t, "v(clk_out)": high, "v(vctrl)": np.full_like(t, 0.55), "v(xdut.xvco.pst)": np.full_like(t, 0.7)}
    found = strikes.measure_case(Tt(), wave, "xdut.xvco.pst", 0.2e-12, 50e-9, t[-1], period)
    assert found[3] == pytest.approx(40.0, rel=0.02)


def test_remeasure_refuses_a_missing_file_or_another_start(tmp_path):
    with pytest.raises(MeasureError, match="no results"):
        strikes.remeasure(tmp_path)
    row = {name: "" for name in strikes.COLUMNS}
    row.update({"corner": "tt", "node": "vctrl", "net": "vctrl", "model": "applies", "charge_pc": "0.200",
                "watch_ns": "100.0", "start_key": "old"})
    with (tmp_path / "results.csv").open("w", newline="") as out:
        writer = csv.DictWriter(out, strikes.COLUMNS)
        writer.writeheader()
        writer.writerow(row)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt/start.json").write_text(json.dumps({"key": "new", "vdd": 1.2, "n": 18, "first_reference": 20e-9}))
    with pytest.raises(MeasureError, match="another start"):
        strikes.remeasure(tmp_path)


def test_remeasure_takes_a_failed_case_whose_run_wrote_its_record(tmp_path):
    wave, _ = strike_wave(net="xdut.xvco.pst")
    start = {"key": "k", "vdd": 1.2, "n": 18, "first_reference": 50e-9 - strikes.STRIKE_CYCLES * loop.T_REF}
    run_folder = tmp_path / "tt" / "vco_starve_p_p0.20pc"
    run_folder.mkdir(parents=True)
    (tmp_path / "tt/start.json").write_text(json.dumps(start))
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    (run_folder / "loop.txt").write_text(" ".join(names) + "\n" + "\n".join(
        " ".join("%.12e" % value for value in row) for row in rows) + "\n")
    (run_folder / loop.STIMULUS).write_text(".param vctrl0=0.550000 t_stop=%.9e\n" % wave["time"][-1])
    row = {name: "" for name in strikes.COLUMNS}
    row.update({"corner": "tt", "node": "vco_starve_p", "net": "xdut.xvco.pst", "model": "none",
                "charge_pc": "0.200", "start_key": "k", "error": "run ends at 2e-07 s, before its stop at 2e-07 s"})
    missing = dict(row, node="vco_tail", net="xdut.xvco.nsum", error="ngspice stopped")
    with (tmp_path / "results.csv").open("w", newline="") as out:
        writer = csv.DictWriter(out, strikes.COLUMNS)
        writer.writeheader()
        writer.writerows([row, missing])
    assert strikes.remeasure(tmp_path) == 2
    found = list(csv.DictReader((tmp_path / "results.csv").open()))
    assert found[0]["error"] == ""
    assert float(found[0]["period_pct"]) == pytest.approx(3.0, rel=0.05)
    assert float(found[0]["watch_ns"]) == pytest.approx((wave["time"][-1] - 50e-9) * 1e9, abs=0.1)
    # a case with no record of its run keeps its error
    assert found[1]["error"] == "ngspice stopped"
