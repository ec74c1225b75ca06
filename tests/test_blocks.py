import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import deckrun  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.spice import read_points  # noqa: E402

CASES = ROOT / "tests" / "cases"
F0, STEP, KV = 0.5e9, 0.1e9, 0.4e9
VDD = 1.2


def corner_env(tmp_path, swallow=0):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    netlist.write_text("* no cells\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
            "SIGNOFF_SWALLOW": str(swallow)}


def band_log():
    lines = []
    for band in range(8):
        for k in range(11):
            vctrl = 0.30 + 0.05 * k
            f = F0 + STEP * band + KV * (vctrl - 0.30)
            tail = 120e-6 + 60e-6 * band + vctrl / 3.5e3
            lines.append("vco_point %d %.2f %.6e %.6e %.4f" % (band, vctrl, f, tail / 8, vctrl))
    lines.append("vco_rail 1.6e9")
    return "\n".join(lines) + "\n"


# bias start: each supply shape reaches 95 % at 0.95 of its rise

RISES = {"step": 10e-9, "ramp1": 1e-6, "ramp5": 5e-6, "ramp10": 10e-6, "ramp20": 20e-6, "ramp": 100e-6}


def settling(t, start, final, rise):
    """Zero until START, then a straight rise to FINAL over RISE seconds (95 % at START + 0.95 RISE)."""
    return final * np.clip((t - start) / rise, 0.0, 1.0)


def bias_wave(step_settle=0.3e-6, ramp_settle=1.45e-6, vmid_late=0.0, settles=None):
    t = np.unique(np.concatenate([np.linspace(0, 20e-9, 201), np.linspace(20e-9, 104e-6, 104981)]))
    wave = {"time": t}
    settles = dict(settles or {})
    settles.setdefault("step", step_settle)
    settles.setdefault("ramp", ramp_settle)
    for shape in blocks.SUPPLY_SHAPES:
        rise = RISES[shape]
        ready = 0.95 * rise
        settle = settles.get(shape, 0.5e-6)
        wave["v(vdd_%s)" % shape] = settling(t, 0.0, VDD, rise)
        start = ready + settle - 0.95e-6
        wave["i(vamp_%s)" % shape] = settling(t, start - 0.2e-6, 10.7e-6, 1e-6)
        wave["i(vunit_%s)" % shape] = settling(t, start, 52.9e-6, 1e-6)
        wave["v(vmid_%s)" % shape] = settling(t, start + vmid_late, 0.55, 1e-6)
    return wave


def write_wave(path, wave, drop=None):
    names = [name for name in wave if name != drop]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(wave[name] for name in names)):
            handle.write(" ".join("%.12e" % x for x in row) + "\n")


def test_bias_start_counts_from_the_supply_at_95_percent():
    wave = bias_wave()
    assert blocks.bias_start_time(wave, "step") == pytest.approx(0.3e-6, abs=2e-9)
    assert blocks.bias_start_time(wave, "ramp") == pytest.approx(1.45e-6, abs=2e-9)


def test_bias_start_counts_each_ramp_from_its_own_supply():
    wave = bias_wave(settles={"ramp5": 3.05e-6, "ramp10": 0.8e-6})
    assert blocks.bias_start_time(wave, "ramp5") == pytest.approx(3.05e-6, abs=2e-9)
    assert blocks.bias_start_time(wave, "ramp10") == pytest.approx(0.8e-6, abs=2e-9)


@pytest.mark.parametrize("slow,fast", [("ramp5", "ramp10"), ("ramp10", "ramp5")])
def test_bias_start_takes_the_slowest_shape(slow, fast):
    wave = bias_wave(settles={slow: 2.6e-6, fast: 1.2e-6})
    shape, time, times = blocks.bias_worst_start(wave)
    assert shape == slow
    assert time == pytest.approx(2.6e-6, abs=2e-9)
    assert times[fast] == pytest.approx(1.2e-6, abs=2e-9)


def test_bias_start_waits_for_vmid():
    wave = bias_wave(vmid_late=0.4e-6)
    assert blocks.bias_start_time(wave, "step") == pytest.approx(0.7e-6, abs=2e-9)


def test_bias_start_refuses_a_missing_column():
    wave = bias_wave()
    del wave["i(vunit_ramp)"]
    with pytest.raises(MeasureError, match="i\\(vunit_ramp\\)"):
        blocks.bias_start_time(wave, "ramp")


def test_bias_start_refuses_a_missing_shape():
    wave = bias_wave()
    del wave["v(vmid_ramp20)"]
    with pytest.raises(MeasureError, match="v\\(vmid_ramp20\\)"):
        blocks.bias_worst_start(wave)
    with pytest.raises(MeasureError, match="v\\(vmid_ramp20\\)"):
        blocks.bias_check_finals(wave)


def test_bias_start_refuses_a_reference_that_stays_off():
    wave = bias_wave()
    wave["i(vamp_ramp)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="nonzero"):
        blocks.bias_start_time(wave, "ramp")


@pytest.mark.parametrize("shape", ["step", "ramp5", "ramp"])
def test_bias_start_refuses_a_reference_left_on_its_leakage(shape):
    wave = bias_wave()
    for name in blocks.BIAS_OUTPUTS[:2]:
        wave[name % shape] = np.full_like(wave["time"], 1e-12)
    with pytest.raises(MeasureError, match="%s\\) ends at 1e-12" % shape):
        blocks.bias_check_finals(wave)


@pytest.mark.parametrize("shape,factor", [("ramp", 0.9), ("ramp10", 0.9), ("step", 1.1), ("ramp20", 1.1)])
def test_bias_start_refuses_two_operating_points(shape, factor):
    wave = bias_wave()
    wave["v(vmid_%s)" % shape] = wave["v(vmid_%s)" % shape] * factor
    with pytest.raises(MeasureError, match="vmid.*%s" % shape):
        blocks.bias_check_finals(wave)
    blocks.bias_check_finals(bias_wave())


# divider: each fdiv rises every 16 + S cycles of the clock phase

PHASE_POINTS = [(0.0, 0.0), (18.5e-9, 37.0), (33.1667e-9, 81.0)]


def divider_wave(slip=None):
    """fdiv at every S; SLIP = (s, phase) counts one cycle too many in every period of S
    that starts after that phase."""
    t = np.arange(0, 33.2e-9, 2e-12)
    phase = np.interp(t, *zip(*PHASE_POINTS))
    wave = {"time": t, "v(phase)": phase}
    for s in blocks.SWALLOW_VALUES:
        edge, rises = 12.0 + s, []
        while edge < phase[-1]:
            rises.append(edge)
            slow = slip is not None and slip[0] == s and edge >= slip[1]
            edge += 16 + s + (1 if slow else 0)
        last = np.array(rises)[np.searchsorted(rises, phase, side="right") - 1]
        high = (phase >= rises[0]) & (phase - last < 8)
        wave["v(fdiv%d)" % s] = np.where(high, VDD, 0.0)
    return wave


def test_divider_sweep_counts_to_the_top_step():
    points = blocks.divider_sweep(blocks.divided_periods(divider_wave(), VDD))
    for s in blocks.SWALLOW_VALUES:
        assert blocks.bands.highest_good_frequency(points[s]) == pytest.approx(3.0e9, rel=1e-5)


def test_divider_sweep_fails_a_swallow_value_that_slips_at_3_ghz():
    points = blocks.divider_sweep(blocks.divided_periods(divider_wave(slip=(2, 40.0)), VDD))
    assert blocks.bands.highest_good_frequency(points[2]) == pytest.approx(2.0e9, rel=1e-5)
    assert blocks.bands.highest_good_frequency(points[3]) == pytest.approx(3.0e9, rel=1e-5)


def test_divider_sweep_refuses_a_silent_divider():
    wave = divider_wave()
    wave["v(fdiv4)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="S 4"):
        blocks.divider_sweep(blocks.divided_periods(wave, VDD))


def test_divided_periods_refuses_a_missing_divider():
    wave = divider_wave()
    del wave["v(fdiv1)"]
    with pytest.raises(MeasureError, match="fdiv1"):
        blocks.divided_periods(wave, VDD)


# pfd: widths against the offset of fdiv behind ref

def pfd_points(reset=200e-12, gain=1.0, flat=0.0):
    points = []
    for offset in (0, 10e-12, -10e-12, 25e-12, -25e-12, 50e-12, -50e-12, 100e-12, -100e-12, 1e-9, -1e-9):
        lead = gain * (offset - np.clip(offset, -flat, flat))
        points.append((offset, reset + max(lead, 0), reset + max(-lead, 0)))
    return points


def test_pfd_width_from_the_bench_log():
    points = read_points((CASES / "blocks_pfd_reset_tt.log").read_text(), "pfd_point", ("dt", "up", "dn"))
    assert blocks.pfd_widths(points) == pytest.approx(214.394e-12, abs=1e-15)


def test_pfd_width_is_the_larger_pulse():
    points = pfd_points(reset=180e-12)
    points[0] = (0, 188e-12, 190e-12)
    assert blocks.pfd_widths(points) == pytest.approx(190e-12)
    points[0] = (0, 191e-12, 189e-12)
    assert blocks.pfd_widths(points) == pytest.approx(191e-12)


def test_pfd_refuses_a_dead_zone():
    with pytest.raises(MeasureError, match="gains"):
        blocks.pfd_widths(pfd_points(flat=20e-12))


def test_pfd_refuses_swapped_outputs():
    swapped = [(offset, dn, up) for offset, up, dn in pfd_points()]
    with pytest.raises(MeasureError):
        blocks.pfd_widths(swapped)


def test_pfd_refuses_a_log_without_zero_offset():
    with pytest.raises(MeasureError, match="zero offset"):
        blocks.pfd_widths([p for p in pfd_points() if p[0] != 0])


# the whole set of block benches on canned runs

def transfer_log(vctrl, gain_near_lock=1.6):
    """Net charge at the pump current, GAIN_NEAR_LOCK times it from -10 to +10 ps."""
    def charge(ps):
        return 65e-6 * 1e-12 * (ps + (gain_near_lock - 1) * max(-10, min(10, ps)))
    lines = ["pfd_charge %d %.4e %.6e" % (k + 1, ps * 1e-12, charge(ps))
             for k, ps in enumerate((0, 10, -10, 25, -25, 50, -50, 100, -100, 300, -300))]
    edges = "pfd_edges 3.0e-11 1.0e-13 1.6e-11 6.5e-11"
    return "\n".join([edges] + lines + ["pfd_dc 6.5e-05 6.5e-05", "pfd_vctrl %.6f" % vctrl]) + "\n"


# gain near lock of the transfer at the low window end, at the lock vctrl and at the high end
TRANSFER_GAINS = {"pfd_gain_low": 1.6, "pfd_gain_lock": 1.1, "pfd_gain_high": 0.9}


def held_point(corner, name):
    """(vctrl, reference current) that the bench was asked for."""
    text = (corner.folder / name / blocks.TRANSFER_INCLUDE).read_text()
    words = dict(word.split("=") for word in text.split()[1:])
    return float(words["pfd_vctrl"]), float(words["pfd_icp"])


def fake_runs(tmp_path, ratio_log=None):
    for bench in ("bias_start", "div_fmax"):
        (tmp_path / bench).mkdir(exist_ok=True)
    write_wave(tmp_path / "bias_start" / "bias_start.txt", bias_wave())
    write_wave(tmp_path / "div_fmax" / "div_fmax.txt", divider_wave(slip=(1, 40.0)))
    logs = {
        "vco_tune": band_log(),
        "bias_start": "done\n",
        "div_ratio": ratio_log or "".join("div_ratio %d %.4f\ndiv_delay %d %.4e\n" % (s, 16 + s, s, 240e-12 + 2e-12 * s)
                                          for s in range(5)),
        "div_fmax": "done\n",
        "pfd_reset": "".join("pfd_point %.4e %.6e %.6e\n" % point for point in pfd_points(reset=220e-12)),
    }

    def run(corner, bench, name=None, **_):
        if bench == "pfd_gain":
            return transfer_log(held_point(corner, name)[0], TRANSFER_GAINS[name]), 1.0, tmp_path / name
        log = logs[bench]
        if bench == "vco_tune":
            first, last = {run[0]: run[1:3] for run in blocks.TUNING_RUNS}[name]
            log = "".join(line for line in log.splitlines(True)
                          if line.startswith("vco_rail") and last == 7
                          or line.startswith("vco_point") and first <= int(line.split()[1]) <= last)
        return log, 1.0, tmp_path / (name or bench)
    return run


def test_model_bench_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(blocks, "run", fake_runs(tmp_path))
    result = blocks.blocks(deckrun.Corner(corner_env(tmp_path)))
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["f_low_ghz"]) == pytest.approx(0.5)
    assert float(figures["f_high_ghz"]) == pytest.approx(0.5 + 0.7 + 0.2)
    # span 0.2 GHz, next band starts 0.1 GHz higher: half the span overlaps
    assert float(figures["overlap_pct"]) == pytest.approx(50)
    # the smallest rise is from band 6 (centre 1.2 GHz) to band 7
    assert float(figures["band_step_pct"]) == pytest.approx(100 * 0.1 / 1.2, rel=1e-3)
    # S = 1 slips at 3.0 GHz, so 2.0 GHz against the 1.6 GHz rail
    assert float(figures["div_margin_pct"]) == pytest.approx((2.0 / 1.6 - 1) * 100, rel=1e-3)
    assert float(figures["bias_start_us"]) == pytest.approx(1.45, abs=0.005)
    assert float(figures["kv_sign_low"]) == 1 and float(figures["kv_sign_high"]) == 1
    # over all three transfers
    assert float(figures["pfd_gain_min"]) == pytest.approx(0.9, rel=1e-3)
    assert float(figures["pfd_gain_max"]) == pytest.approx(1.6, rel=1e-3)
    assert "div_fmax ran in 1 s of CPU" in out
    assert result.table.choose_band(0.9e9) == 3
    assert result.f_rail == pytest.approx(1.6e9)
    assert result.pfd_reset_s == pytest.approx(220e-12)
    assert result.div_delay_s == pytest.approx(244e-12)
    assert result.bias_start_s == pytest.approx(1.45e-6, abs=5e-9)
    # N 16 locks in band 2 at 0.55 V
    assert result.transfers.vctrls == pytest.approx((0.30, 0.55, 0.80))
    assert result.transfers.at(0.55).lock_offset() == pytest.approx(0.0, abs=1e-15)
    assert result.transfers.at(0.55).lock_gain() == pytest.approx(1.1, rel=1e-3)
    assert result.transfers.at(0.425).lock_gain() == pytest.approx(1.35, rel=1e-3)


@pytest.mark.parametrize("swallow, band, vctrl", [(0, 2, 0.55), (1, 2, 0.675)])
def test_transfers_are_taken_at_the_corner_lock_point(tmp_path, monkeypatch, swallow, band, vctrl):
    # N 17 (0.85 GHz) lies halfway between bands 2 and 3 at vmid, so the search keeps band 2
    monkeypatch.setattr(blocks, "run", fake_runs(tmp_path))
    corner = deckrun.Corner(corner_env(tmp_path, swallow))
    result = blocks.blocks(corner)
    assert blocks.own_lock_point(corner, result.table) == (band, pytest.approx(vctrl))
    assert result.transfers.vctrls == pytest.approx((0.30, vctrl, 0.80))
    for name, held in (("pfd_gain_low", 0.30), ("pfd_gain_lock", vctrl), ("pfd_gain_high", 0.80)):
        # the band table's pump reference current of the lock band at each held vctrl
        assert held_point(corner, name) == pytest.approx((held, (120e-6 + 60e-6 * band + held / 3.5e3) / 8))


def edited_runs(tmp_path, monkeypatch, edit):
    """Fake block runs whose log EDIT(bench, name, log) changes."""
    runs = fake_runs(tmp_path)

    def edited(corner, bench, **kwargs):
        log, cpu, folder = runs(corner, bench, **kwargs)
        return edit(bench, kwargs.get("name"), log), cpu, folder
    monkeypatch.setattr(blocks, "run", edited)


def test_model_bench_refuses_a_transfer_at_another_vctrl(tmp_path, monkeypatch):
    edited_runs(tmp_path, monkeypatch, lambda bench, name, log: log.replace(
        "pfd_vctrl 0.550000", "pfd_vctrl 0.450000") if name == "pfd_gain_lock" else log)
    with pytest.raises(MeasureError, match="asked for 0.5500 V"):
        blocks.blocks(deckrun.Corner(corner_env(tmp_path)))


def test_model_bench_refuses_a_charge_transfer_without_dc_currents(tmp_path, monkeypatch):
    edited_runs(tmp_path, monkeypatch, lambda bench, name, log: log.replace(
        "pfd_dc", "pfd_dx") if bench == "pfd_gain" else log)
    with pytest.raises(MeasureError, match="no pfd_dc"):
        blocks.blocks(deckrun.Corner(corner_env(tmp_path)))


def test_model_bench_refuses_a_transfer_with_its_input_offsets_off(tmp_path, monkeypatch):
    edited_runs(tmp_path, monkeypatch, lambda bench, name, log: log.replace(
        "pfd_edges 3.0e-11 1.0e-13", "pfd_edges 3.0e-11 2.0e-12") if name == "pfd_gain_high" else log)
    with pytest.raises(MeasureError, match="2.00 ps from its nominal one"):
        blocks.blocks(deckrun.Corner(corner_env(tmp_path)))


def test_model_bench_refuses_a_garbled_band_line(tmp_path, monkeypatch):
    runs = fake_runs(tmp_path)

    def garbled(corner, bench, **kwargs):
        log, cpu, folder = runs(corner, bench, **kwargs)
        return (log.replace("vco_point 3 0.55", "vco_point 3 0.5x5") if bench == "vco_tune" else log), cpu, folder
    monkeypatch.setattr(blocks, "run", garbled)
    with pytest.raises(MeasureError):
        blocks.blocks(deckrun.Corner(corner_env(tmp_path)))


def test_model_bench_refuses_a_wrong_divide_ratio(tmp_path, monkeypatch):
    log = "".join("div_ratio %d %d\ndiv_delay %d 2.4e-10\n" % (s, 16 + s + (s == 3), s) for s in range(5))
    monkeypatch.setattr(blocks, "run", fake_runs(tmp_path, ratio_log=log))
    with pytest.raises(MeasureError, match="S 3 divides by 20"):
        blocks.blocks(deckrun.Corner(corner_env(tmp_path)))


def test_model_bench_refuses_a_missing_bias_waveform(tmp_path, monkeypatch):
    runs = fake_runs(tmp_path)
    (tmp_path / "bias_start" / "bias_start.txt").unlink()
    monkeypatch.setattr(blocks, "run", runs)
    with pytest.raises(MeasureError, match="no such file"):
        blocks.blocks(deckrun.Corner(corner_env(tmp_path)))


@pytest.mark.parametrize("worse", ["step", "ramp5", "ramp10", "ramp"])
def test_bias_start_takes_the_worse_supply_shape(tmp_path, monkeypatch, worse):
    settle = {shape: 0.3e-6 for shape in blocks.SUPPLY_SHAPES}
    settle[worse] = 1.7e-6
    (tmp_path / "bias_start").mkdir()
    write_wave(tmp_path / "bias_start" / "bias_start.txt", bias_wave(settles=settle))
    monkeypatch.setattr(blocks, "run", lambda corner, bench, **_: ("done\n", 1.0, tmp_path / bench))
    assert blocks.bias_start(deckrun.Corner(corner_env(tmp_path))) == pytest.approx(1.7e-6, abs=5e-9)


def test_model_bench_refuses_a_band_table_without_its_upper_half(tmp_path, monkeypatch):
    runs = fake_runs(tmp_path)

    def lost(corner, bench, **kwargs):
        log, cpu, folder = runs(corner, bench, **kwargs)
        return ("" if kwargs.get("name") == "vco_tune_7" else log), cpu, folder
    monkeypatch.setattr(blocks, "run", lost)
    with pytest.raises(MeasureError, match="vco_rail"):
        blocks.blocks(deckrun.Corner(corner_env(tmp_path)))


def test_model_bench_refuses_a_band_table_with_a_band_missing(tmp_path, monkeypatch):
    runs = fake_runs(tmp_path)

    def short(corner, bench, **kwargs):
        log, cpu, folder = runs(corner, bench, **kwargs)
        if kwargs.get("name") == "vco_tune_7":
            log = "".join(line for line in log.splitlines(True) if not line.startswith("vco_point 7"))
        return log, cpu, folder
    monkeypatch.setattr(blocks, "run", short)
    with pytest.raises(MeasureError, match="7 bands"):
        blocks.blocks(deckrun.Corner(corner_env(tmp_path)))


def test_tuning_runs_write_their_bands(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run", fake_runs(tmp_path))
    blocks.oscillator(deckrun.Corner(corner_env(tmp_path)))
    covered = []
    for name, first, last, step in blocks.TUNING_RUNS:
        text = (tmp_path / "run" / name / blocks.TUNING_INCLUDE).read_text()
        assert "first_band=%d" % first in text and "last_band=%d" % last in text
        assert "first_step=%g" % step in text
        covered += range(first, last + 1)
    assert covered == list(range(8))


def test_each_tuning_run_starts_fine_enough_for_its_first_band():
    # 50 steps a period at 15 % above the top of the band below at ff_cold, the fastest corner
    tops = {1: 0.888e9, 2: 1.008e9, 3: 1.124e9, 4: 1.237e9, 5: 1.347e9, 6: 1.451e9, 7: 1.552e9}
    for _, first, _, step in blocks.TUNING_RUNS:
        if first in tops:
            assert step <= 1 / (50 * 1.15 * tops[first])
