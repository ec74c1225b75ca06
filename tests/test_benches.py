import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import deckrun  # noqa: E402
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402


def corner_env(tmp_path, header_text="* tt\n.param vdd=1.2\n"):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(header_text)
    netlist.write_text("* no cells\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
            "SIGNOFF_SWALLOW": "2"}


def test_corner_needs_the_signoff_environment(tmp_path):
    env = corner_env(tmp_path)
    del env["SIGNOFF_HEADER"]
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        deckrun.Corner(env)


def test_corner_refuses_a_missing_netlist(tmp_path):
    env = corner_env(tmp_path)
    Path(env["SIGNOFF_NETLIST"]).unlink()
    with pytest.raises(MeasureError, match="cells.spice"):
        deckrun.Corner(env)


def test_corner_reads_swallow(tmp_path):
    corner = deckrun.Corner(corner_env(tmp_path))
    assert corner.swallow == 2 and corner.vdd == 1.2


def test_prepare_puts_header_and_cells_after_the_title(tmp_path):
    corner = deckrun.Corner(corner_env(tmp_path))
    deck = deckrun.prepare(corner, "pump", tmp_path / "pump").read_text().splitlines()
    assert deck[0] == "charge pump currents over the control window"
    assert deck[1] == ".include %s" % corner.header
    assert deck[2] == ".include %s" % corner.netlist
    assert any(line.endswith("ip/divider.sp") for line in deck[3:8])
    assert (tmp_path / "pump" / ".spiceinit").read_text().count("osdi ") == 4


def test_prepare_refuses_a_missing_bench(tmp_path):
    corner = deckrun.Corner(corner_env(tmp_path))
    with pytest.raises(MeasureError, match="no bench deck"):
        deckrun.prepare(corner, "no_such_bench", tmp_path / "x")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_wrong_kit_fails_the_run(tmp_path):
    header = "* tt\n.lib /opt/pdk/nokit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.param vdd=1.2\n"
    corner = deckrun.Corner(corner_env(tmp_path, header))
    with pytest.raises(MeasureError):
        deckrun.run(corner, "pfd_reset", timeout_s=60)


def test_note_refuses_an_equals_sign():
    with pytest.raises(MeasureError):
        deckrun.note("lock_ppm = 3")


def test_figure_format(capsys):
    deckrun.figure("lock_ppm", 12.345678)
    assert capsys.readouterr().out == "lock_ppm = 12.35\n"


def test_reference_edges_carry_both_steps():
    edges = np.array(loop.reference_edges(14e-9, loop.STEP_STOP, loop.PHASE_STEP, loop.FREQUENCY_STEP))
    periods = np.diff(edges)
    before = edges < loop.PHASE_STEP[0]
    assert np.allclose(periods[:10], 20e-9)
    # the phase step delays the reference by 1 ns once
    jump = np.argmax(edges >= loop.PHASE_STEP[0])
    assert periods[jump - 1] == pytest.approx(21e-9, abs=1e-15)
    assert before.sum() == jump
    # the frequency step shortens the period by 0.5 %
    late = edges[edges > loop.FREQUENCY_STEP[0] + 2e-8]
    assert np.allclose(np.diff(late), 20e-9 / 1.005)
    assert edges[0] == 14e-9 and edges[-1] < loop.STEP_STOP


def test_reference_edges_without_steps():
    edges = np.array(loop.reference_edges(12.5e-9, 1e-6))
    assert np.allclose(np.diff(edges), 20e-9)
    assert edges.size == 50 and edges[0] == 12.5e-9
    assert loop.reference_edges(1e-6, 1e-6) == []


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold", "nocorner"])
def test_lock_run_timeline(name):
    # the judged window ends before the first strike, and each strike is watched apart
    settled = loop.settle(name)
    strikes = loop.strikes(settled)
    assert 10 * loop.T_REF < settled < strikes[0][1]
    assert strikes[0][1] + loop.STRIKE_WATCH <= strikes[1][1]
    assert strikes[1][1] + loop.STRIKE_WATCH <= loop.lock_stop(settled) + 1e-15
    assert [charge > 0 for charge, _ in strikes] == [True, False]
    assert loop.PHASE_STEP[0] < loop.FREQUENCY_STEP[0] < loop.STEP_STOP


def test_lock_run_settles_longest_at_the_slow_corner():
    assert loop.settle("ss_hot") == max(loop.settle(name) for name in ("tt", "ss_hot", "ff_cold"))
    assert loop.settle("nocorner") == loop.SETTLE_OTHER


# two start runs: 0.46 V gives 0.904 GHz, 0.45 V gives 0.900 GHz
RUN_HIGH = (0.46, 0.904e9, 16.40e-9)
RUN_LOW = (0.45, 0.900e9, 16.48e-9)


@pytest.mark.parametrize("first, second", [(RUN_HIGH, RUN_LOW), (RUN_LOW, RUN_HIGH)])
def test_locked_start_interpolates_in_either_order(first, second):
    vctrl, edge = loop.locked_start(first, second, 0.901e9)
    assert vctrl == pytest.approx(0.4525, abs=1e-9)
    assert edge == pytest.approx(16.46e-9, abs=1e-15)


def test_locked_start_extrapolates_a_little():
    vctrl, _ = loop.locked_start(RUN_HIGH, RUN_LOW, 0.906e9)
    assert vctrl == pytest.approx(0.465, abs=1e-9)


@pytest.mark.parametrize("first, second, target, message", [
    ((0.46, 0.900e9, 16e-9), (0.45, 0.904e9, 16e-9), 0.901e9, "falls"),
    ((0.45, 0.900e9, 16e-9), (0.45, 0.904e9, 16e-9), 0.901e9, "share"),
    ((0.46, 0.900e9, 16e-9), (0.45, 0.900e9, 16e-9), 0.901e9, "share"),
    (RUN_HIGH, RUN_LOW, 0.95e9, "far outside"),
])
def test_locked_start_refuses_bad_runs(first, second, target, message):
    with pytest.raises(MeasureError, match=message):
        loop.locked_start(first, second, target)


def test_stimulus_without_edges_or_strikes(tmp_path):
    corner = deckrun.Corner(corner_env(tmp_path))
    loop.stimulus(tmp_path / "start", corner, 5, 0.45123456, 90e-9, [])
    text = (tmp_path / "start" / "loop_stimulus.spice").read_text()
    assert ".param band0=1" in text and ".param band1=0" in text and ".param band2=1" in text
    assert ".param swallow1=1" in text and ".param swallow0=0" in text
    assert ".param cp_on=1" in text
    assert "vctrl0=0.451235" in text
    assert "istrike" not in text
    assert pwl_points(text)[:, 1].max() == 0


def test_stimulus_keeps_late_strike_points_apart(tmp_path):
    corner = deckrun.Corner(corner_env(tmp_path))
    settled = loop.settle(corner.name)
    loop.stimulus(tmp_path / "lock", corner, 3, 0.45, loop.lock_stop(settled), [14e-9], loop.strikes(settled),
                  pump=False)
    text = (tmp_path / "lock" / "loop_stimulus.spice").read_text()
    assert ".param cp_on=0" in text
    for index in range(2):
        body = text.split("istrike%d" % index)[1].split("+ )")[0]
        times = pwl_points("x pwl(" + body.split("pwl(", 1)[1])[:, 0]
        assert np.all(np.diff(times) > 0)


def pwl_points(text):
    numbers = [float(x) for x in re.findall(r"[-+]?\d[\d.]*(?:e[-+]?\d+)?", text.split("pwl(", 1)[1])]
    return np.array(numbers).reshape(-1, 2)


@pytest.mark.parametrize("charge", [0.2e-12, -0.5e-12])
def test_strike_carries_its_charge_and_sign(charge):
    text = loop.strike_source("istrike", charge, 1e-6)
    head = text.split(" pwl(")[0]
    assert head == ("istrike 0 vctrl" if charge > 0 else "istrike vctrl 0")
    points = pwl_points(text)
    area = np.sum(np.diff(points[:, 0]) * (points[1:, 1] + points[:-1, 1]) / 2)
    assert area == pytest.approx(abs(charge), rel=1e-3)
    peak = points[np.argmax(points[:, 1]), 0] - 1e-6
    # a double exponential of 200 ps and 50 ps peaks near 92 ps
    assert 70e-12 < peak < 120e-12


def start_wave(f_clock=0.9e9, fdiv_rise=16.5e-9, ref_rise=5.14e-9, vdd=1.2):
    t = np.arange(0, 90e-9, 2e-12)
    square = lambda rise, period: np.where((t >= rise) & (((t - rise) % period) < period / 2), vdd, 0.0)
    return {"time": t, "v(clk_out)": square(3e-9, 1 / f_clock),
            "v(fdiv)": square(fdiv_rise, 20e-9), "v(ref)": square(ref_rise, 20e-9)}


def test_free_run_known_answers():
    f, divided, delay = loop.free_run(start_wave(), 1.2)
    assert f == pytest.approx(0.9e9, rel=1e-4)
    assert divided[0] == pytest.approx(16.5e-9, abs=3e-12)
    assert np.allclose(np.diff(divided), 20e-9, atol=3e-12)
    # the probe's source edge crosses mid-supply 25 ps after it starts
    assert delay == pytest.approx(5.14e-9 - loop.REFERENCE_PROBE - 25e-12, abs=3e-12)


@pytest.mark.parametrize("ref_rise", [4.9e-9, 6.5e-9])
def test_free_run_refuses_an_implausible_reference_delay(ref_rise):
    with pytest.raises(MeasureError, match="reference edge"):
        loop.free_run(start_wave(ref_rise=ref_rise), 1.2)


def test_free_run_refuses_a_missing_divided_edge():
    wave = start_wave()
    wave["v(fdiv)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="fdiv"):
        loop.free_run(wave, 1.2)


def test_first_aligned_edge_skips_edges_too_early():
    divided = np.array([6.0e-9, 26.0e-9, 46.0e-9])
    assert loop.first_aligned_edge(divided, 2.1e-9) == 1
    assert loop.first_aligned_edge(divided, 0.9e-9) == 0


def test_first_aligned_edge_fails_without_room():
    with pytest.raises(MeasureError, match="no divided edge"):
        loop.first_aligned_edge(np.array([3e-9, 6e-9]), 2.1e-9)


def step_rows(first, scale):
    """Reference edges of the step run with a damped phase response of SCALE to each step."""
    edges = np.array(loop.reference_edges(first, loop.STEP_STOP, loop.PHASE_STEP, loop.FREQUENCY_STEP))
    errors = np.zeros_like(edges)
    for start, size in ((loop.PHASE_STEP[0], -1e-9), (loop.FREQUENCY_STEP[0], 0.6e-9)):
        # the response starts at the first edge that carries the step, wherever it falls
        first = edges[edges >= start][0]
        late = np.clip(edges - first, 0, None)
        errors += np.where(edges >= start, scale * size * np.exp(-late / 0.2e-6), 0.0)
    return edges, errors


@pytest.mark.parametrize("scale, expected", [(1.0, 0.0), (0.5, 50.0), (2.0, 100.0)])
def test_compare_steps_prints_both_figures(tmp_path, monkeypatch, capsys, scale, expected):
    corner = deckrun.Corner(corner_env(tmp_path))
    transistor = step_rows(11.1e-9, 1.0)
    model = step_rows(0.0, scale)
    calls = []

    def step_response(fit, folder, swallow, band, vctrl):
        calls.append((band, vctrl))
        return np.column_stack(model + (np.full(model[0].size, vctrl),))
    monkeypatch.setattr(loop.modelrun, "step_response", step_response)
    loop.compare_steps(corner, tmp_path / "x.fit", 3, 0.46, transistor)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert calls == [(3, 0.46)]
    assert float(figures["phase_step_pct"]) == pytest.approx(expected, abs=2)
    assert float(figures["freq_step_pct"]) == pytest.approx(expected, abs=2)


def test_compare_steps_fails_on_a_short_model_run(tmp_path, monkeypatch):
    corner = deckrun.Corner(corner_env(tmp_path))
    transistor = step_rows(11.1e-9, 1.0)
    edges, errors = step_rows(0.0, 1.0)
    cut = edges < 1.0e-6
    monkeypatch.setattr(loop.modelrun, "step_response",
                        lambda *args: np.column_stack((edges[cut], errors[cut], errors[cut])))
    with pytest.raises(MeasureError):
        loop.compare_steps(corner, tmp_path / "x.fit", 3, 0.46, transistor)
