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


@pytest.mark.parametrize("at", [0.1e-6, 0.33e-6])
def test_reference_edges_carry_a_phase_step(at):
    edges = np.array(loop.reference_edges(14e-9, 0.85e-6, (at, 1e-9)))
    periods = np.diff(edges)
    # the phase step delays the reference by 1 ns once
    jump = np.argmax(edges >= at)
    assert periods[jump - 1] == pytest.approx(21e-9, abs=1e-15)
    assert np.allclose(np.delete(periods, jump - 1), 20e-9)
    assert edges[0] == 14e-9 and edges[-1] < 0.85e-6


def test_reference_edges_carry_a_frequency_step():
    edges = np.array(loop.reference_edges(14e-9, 0.85e-6, None, (0.1e-6, 0.005)))
    early = edges[edges < 0.1e-6]
    late = edges[edges > 0.1e-6 + 2e-8]
    assert np.allclose(np.diff(early), 20e-9)
    # the frequency step shortens the period by 0.5 %
    assert np.allclose(np.diff(late), 20e-9 / 1.005)


def test_reference_edges_without_steps():
    edges = np.array(loop.reference_edges(12.5e-9, 1e-6))
    assert np.allclose(np.diff(edges), 20e-9)
    assert edges.size == 50 and edges[0] == 12.5e-9
    assert loop.reference_edges(1e-6, 1e-6) == []


def test_lock_run_timeline():
    # the settle from the first reference edge, ten judged cycles, then each strike watched apart
    start, end = loop.lock_window(16.7e-9, 1.5e-6)
    assert start == pytest.approx(1.5167e-6) and end == pytest.approx(1.7167e-6)
    strikes = loop.strikes(end)
    assert end < strikes[0][1]
    assert strikes[0][1] + loop.STRIKE_WATCH <= strikes[1][1]
    assert strikes[1][1] + loop.STRIKE_WATCH <= loop.lock_stop(end) + 1e-15
    assert [charge > 0 for charge, _ in strikes] == [True, False]


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_closed_loop_time_inside_its_count(corner):
    # lock run from a first reference edge at 20 ns, as the divider's first edges allow, and the
    # frequency step run
    stop = loop.lock_stop(loop.lock_window(20e-9, loop.settle(corner))[1])
    assert stop + loop.STEP_STOP <= loop.CLOSED_LOOP_COUNT == 3.0e-6


def test_frequency_step_run_carries_its_step_inside_the_run():
    assert loop.FREQUENCY_STEP[0] == loop.STEP_AT < loop.STEP_STOP
    assert loop.STEP_WINDOW == (loop.STEP_AT, loop.STEP_STOP)
    assert loop.FREQUENCY_STEP[1] == 0.005


def test_settle_is_longest_at_the_slow_corner():
    assert loop.settle("ss_hot") == max(loop.settle(name) for name in ("tt", "ss_hot", "ff_cold"))
    assert loop.settle("nocorner") == loop.SETTLE_OTHER


def test_model_offset_is_the_mean_of_ten_cycles_after_the_settle():
    times = 20e-9 + np.arange(100) * 20e-9
    errors = np.where(times - times[0] < 1.0e-6, 1e-9, -7e-12)
    errors[51] = -17e-12
    rows = np.column_stack([times, errors])
    assert loop.model_offset(rows, 1.0e-6) == pytest.approx(-8e-12)
    with pytest.raises(MeasureError):
        loop.model_offset(rows[:55], 1.0e-6)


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


def test_stimulus_stop_reads_back_to_a_femtosecond(tmp_path):
    corner = deckrun.Corner(corner_env(tmp_path))
    stop = 4.546653187e-6
    loop.stimulus(tmp_path / "long", corner, 3, 0.45, stop, [14e-9])
    assert loop.written_stop(tmp_path / "long") == pytest.approx(stop, abs=1e-15)


def test_written_stop_refuses_a_missing_or_garbled_stimulus(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        loop.written_stop(tmp_path)
    (tmp_path / loop.STIMULUS).write_text(".param vctrl0=0.450000\n")
    with pytest.raises(MeasureError, match="no t_stop"):
        loop.written_stop(tmp_path)
    (tmp_path / loop.STIMULUS).write_text(".param vctrl0=0.450000 t_stop=4.5u6\n")
    with pytest.raises(MeasureError, match="not a number"):
        loop.written_stop(tmp_path)


def test_stimulus_keeps_late_strike_points_apart(tmp_path):
    corner = deckrun.Corner(corner_env(tmp_path))
    end = loop.lock_window(16.7e-9, 1.5e-6)[1]
    loop.stimulus(tmp_path / "lock", corner, 3, 0.45, loop.lock_stop(end), [14e-9], loop.strikes(end),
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


def lock_wave(errors_ps, n=18, vdd=1.2, step=1e-12, first=14e-9, drop=None):
    """Reference, divided and output clocks of a lock run with the given phase error at each
    reference edge, the output at N times the reference, and 2 mA from the supply."""
    refs = first + 20e-9 * np.arange(len(errors_ps))
    fdiv = refs + np.array(errors_ps) * 1e-12
    if drop is not None:
        refs = np.delete(refs, drop)
    t = np.arange(0, refs[-1] + 15e-9, step)

    def square(rises, high):
        v = np.zeros_like(t)
        for rise in rises:
            v[(t >= rise) & (t < rise + high)] = vdd
        return v
    period = 20e-9 / n
    out = np.arange(0.3e-9, t[-1], period)
    return {"time": t, "v(ref)": square(refs, 10e-9), "v(fdiv)": square(fdiv, 10e-9),
            "v(clk_out)": square(out, period / 2), "i(vdut)": np.full_like(t, -2e-3)}


def lock_errors(settle_s, first=14e-9):
    """A phase error that falls from 2 ns to -20 ps by halves, then moves 300 ps after each strike
    and comes back by halves."""
    end = loop.lock_window(first, settle_s)[1]
    stop = loop.lock_stop(end)
    refs = first + 20e-9 * np.arange(int((stop - first) / 20e-9) + 1)
    errors = 2000.0 * 0.5 ** np.arange(refs.size) - 20.0 * (1 - 0.5 ** np.arange(refs.size))
    for charge, when in loop.strikes(end):
        after = refs > when
        k = np.cumsum(after) - 1
        errors = np.where(after, -20.0 + np.sign(charge) * 300.0 * 0.7 ** k, errors)
    return [float(round(x)) for x in errors]


def test_judge_lock_reads_the_settle_and_the_judged_cycles(tmp_path, capsys):
    corner = deckrun.Corner(corner_env(tmp_path))
    errors = lock_errors(0.4e-6)
    ref, phase, offset = loop.judge_lock(corner, lock_wave(errors), 18, 14e-9, 0.4e-6)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # 2020 ps halves to within 10 ps of -20 ps after 8 cycles
    assert float(figures["settle_us"]) == pytest.approx(8 * 20e-3, abs=1e-6)
    assert float(figures["judged_first_ps"]) == pytest.approx(-20, abs=1.5)
    assert float(figures["judged_last_ps"]) == pytest.approx(-20, abs=1.5)
    assert offset * 1e12 == pytest.approx(-20, abs=1.5)
    assert float(figures["lock_ppm"]) < 1
    assert float(figures["power_mw"]) == pytest.approx(2.4, rel=1e-3)
    # the acquisition ends with the judged cycles
    assert phase[0] * 1e12 == pytest.approx(2000, abs=1)
    assert ref[-1] < loop.lock_window(14e-9, 0.4e-6)[1]


def test_judge_lock_refuses_a_start_off_the_phase_error(tmp_path):
    corner = deckrun.Corner(corner_env(tmp_path))
    errors = lock_errors(0.4e-6)
    errors[0] = 1000.0
    with pytest.raises(MeasureError, match="first phase error"):
        loop.judge_lock(corner, lock_wave(errors), 18, 14e-9, 0.4e-6)


def test_judge_lock_refuses_a_missing_reference_edge(tmp_path):
    corner = deckrun.Corner(corner_env(tmp_path))
    with pytest.raises(MeasureError, match="reference edges"):
        loop.judge_lock(corner, lock_wave(lock_errors(0.4e-6), drop=22), 18, 14e-9, 0.4e-6)


def test_judge_lock_refuses_a_run_that_has_not_settled(tmp_path):
    corner = deckrun.Corner(corner_env(tmp_path))
    errors = [2000.0 - 2.0 * k for k in range(len(lock_errors(0.4e-6)))]
    with pytest.raises(MeasureError):
        loop.judge_lock(corner, lock_wave(errors), 18, 14e-9, 0.4e-6)


@pytest.mark.parametrize("settled, peak, end, corrected", [
    (-25, -880, -340, True), (-38, 485, 400, True), (-25, -880, -800, False), (-25, 300, 400, False)])
def test_strike_correction_reads_the_move_and_its_return(settled, peak, end, corrected):
    ref = np.arange(10) * 20e-9
    errors = np.array([settled, settled, settled, peak, (peak + end) / 2, end, end, end, end, end]) * 1e-12
    moved, after = loop.strike_correction(ref, errors, 50e-9, 200e-9)
    largest = peak if abs(peak) >= abs(end) else end
    assert (moved * 1e12, after * 1e12) == pytest.approx((largest, end))
    assert loop.corrects(settled * 1e-12, moved, after) is corrected


def test_strike_correction_fails_on_an_empty_watch():
    with pytest.raises(MeasureError, match="strike watch"):
        loop.strike_correction(np.arange(3) * 20e-9, np.zeros(3), 50e-9, 60e-9)


# start states given by .ic, which ngspice ignores with only a warning on an unknown node

def netlist_cells(text):
    cells = {}
    current = None
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            current = cells[fields[1].lower()] = {"nets": {name.lower() for name in fields[2:]}, "instances": {}}
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xmrc":
            names = [field.lower() for field in fields[1:] if "=" not in field]
            if head[0] == "x":
                current["instances"][head] = names[-1]
                names = names[:-1]
            else:
                names = names[:2]
            current["nets"].update(names)
    return cells


def missing_start_nodes(deck_text, top, cells):
    """Nodes of the deck's .ic lines that name no net of the top instance's hierarchy."""
    missing = []
    for line in deck_text.splitlines():
        if not line.lower().startswith(".ic"):
            continue
        for node in re.findall(r"v\(([^)]+)\)", line, re.IGNORECASE):
            path = node.lower().split(".")
            if len(path) == 1:
                continue
            cell = top.get(path[0])
            for instance in path[1:-1]:
                cell = cells.get(cell, {}).get("instances", {}).get(instance) if cell else None
            if cell not in cells or path[-1] not in cells[cell]["nets"]:
                missing.append(node)
    return missing


IP_CELLS = netlist_cells("\n".join(path.read_text() for path in sorted((ROOT / "ip").glob("*.sp"))))


def test_divider_bench_starts_existing_nodes():
    deck = (ROOT / "benches/div_ratio.sp").read_text()
    assert ".ic" in deck
    assert missing_start_nodes(deck, {"xdut": "divider"}, IP_CELLS) == []


def test_loop_bench_starts_existing_nodes():
    deck = (ROOT / "benches/loop.sp").read_text()
    assert missing_start_nodes(deck, {"xdut": "sibpll"}, IP_CELLS) == []


@pytest.mark.parametrize("node", ["xdut.xcounter.nope", "xdut.xnothing.u", "xother.xcounter.u", "xdut.xcounter"])
def test_start_nodes_refuse_unknown_names(node):
    deck = ".ic v(xdut.xcounter.u)=0 v(%s)={vdd}\n" % node
    assert missing_start_nodes(deck, {"xdut": "divider"}, IP_CELLS) == [node]


def test_judged_edges_take_ten_cycles_whichever_side_of_the_window_an_edge_falls():
    import numpy as np
    from loop import T_REF, judged_edges, lock_window
    window = lock_window(20e-9, 1.5e-6)
    for shift in (-3e-12, 0.0, 3e-12):
        ref = 20e-9 + np.arange(90) * T_REF + shift
        fdiv = ref + 15e-12
        inside, divided = judged_edges(ref, fdiv, window)
        assert inside.sum() == 10 and divided.sum() == 10
        assert ref[inside][0] == pytest.approx(window[0] + shift)
    # an edge missing from the window is seen
    ref = np.delete(20e-9 + np.arange(90) * T_REF, 80)
    assert judged_edges(ref, ref, window)[0].sum() == 9


def test_children_cpu_counts_a_finished_child():
    import subprocess
    before = deckrun.children_cpu()
    subprocess.run([sys.executable, "-c", "sum(range(20000000))"], check=True)
    assert deckrun.children_cpu() > before
