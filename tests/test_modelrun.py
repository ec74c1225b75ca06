import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import modelrun  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
FLAT = CASES / "model_flat.fit"
C2_ONLY = CASES / "model_c2only.fit"
TYPICAL = ROOT / "model" / "typical.fit"

R = 1.0e4
C1 = 3.2e-11
CV = 2.0e-12 + 1.0e-13


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    modelrun.compile(path)
    return path


def edited(tmp_path, change):
    lines = FLAT.read_text().splitlines()
    path = tmp_path / "edited.fit"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


# oscillator against the band table

def test_vco_on_a_table_point(folder):
    assert modelrun.vco_frequency(FLAT, folder, 3, 0.40) == pytest.approx(7.5e8, rel=1e-5)


def test_vco_interpolates_between_points(folder):
    # band 5 between 0.55 V (1.00 GHz) and 0.70 V (1.04 GHz)
    assert modelrun.vco_frequency(FLAT, folder, 5, 0.60) == pytest.approx(1.0e9 + 0.04e9 / 3, rel=1e-5)


def test_vco_extrapolates_from_the_end_points_and_clamps_at_vdd(folder):
    # band 2 rises 20 MHz per 0.1 V between 0.70 and 0.80 V
    expected = 7.6e8 + 0.2e9 * (1.2 - 0.80)
    assert modelrun.vco_frequency(FLAT, folder, 2, 1.0) == pytest.approx(7.6e8 + 0.2e9 * 0.2, rel=1e-5)
    assert modelrun.vco_frequency(FLAT, folder, 2, 1.5) == pytest.approx(expected, rel=1e-5)


# filter and strike

def test_strike_into_c2_alone_steps_by_q_over_c2(folder):
    high, _ = modelrun.strike_steps(C2_ONLY, folder, 0.2e-12, 0.55)
    low, _ = modelrun.strike_steps(C2_ONLY, folder, -0.2e-12, 0.55)
    assert high == pytest.approx(0.2e-12 / CV, rel=0.02)
    assert low == pytest.approx(-0.2e-12 / CV, rel=0.02)


def test_strike_shares_onto_c1(folder):
    early, late = modelrun.strike_steps(FLAT, folder, 0.5e-12, 0.55)
    tau = R * C1 * CV / (C1 + CV)
    share = 0.5e-12 / (C1 + CV)
    assert late == pytest.approx(share, rel=0.02)
    # 5 ns after the strike, charge is still leaving C2
    assert early > late + 0.5 * (0.5e-12 / CV - share) * math.exp(-5e-9 / tau)


def test_filter_step_response_matches_r_c1_c2(folder):
    rows = modelrun.filter_response(FLAT, folder)
    t, v_node, v_c1 = rows[:, 0], rows[:, 1], rows[:, 2]
    current = 5.0e-5
    total = C1 + CV
    tau = R * C1 * CV / total
    expected = current * t / total + current * R * (C1 / total) ** 2 * (1.0 - np.exp(-t / tau))
    assert len(t) == 51 and t[-1] == pytest.approx(500e-9)
    assert np.max(np.abs(v_node - expected)) < 0.01 * np.max(expected)
    # the resistor carries the difference, C1 trails
    assert np.all(v_c1[1:] < v_node[1:])
    assert v_node[-1] - v_c1[-1] == pytest.approx(current * R * C1 / total, rel=0.01)


# pfd and pump: the measured charge per comparison, scaled by the pump current

def comparison_charge(fit, folder, offset, vctrl=0.55):
    return modelrun.comparison_step(fit, folder, offset, vctrl) * CV


def scaled_transfer(lines, factor, low=None):
    """Every transfer's charges times FACTOR, the one at the low window end times LOW if given."""
    def scaled(line):
        words = line.split()
        times = factor if low is None or words[1] != "0" else low
        return " ".join(words[:2] + ["%.6e" % (times * float(x)) for x in words[2:]])
    return [scaled(line) if line.startswith("transfer_charge_c") else line for line in lines]


def shifted_transfer(lines, low_ps, high_ps):
    """The linear 65 uA transfers moved to cross zero at LOW_PS (0.30 V) and HIGH_PS (0.80 V)."""
    def shifted(line):
        words = line.split()
        shift = 65e-6 * (low_ps if words[1] == "0" else high_ps) * 1e-12
        return " ".join(words[:2] + ["%.6e" % (float(x) - shift) for x in words[2:]])
    return [shifted(line) if line.startswith("transfer_charge_c") else line for line in lines]


@pytest.mark.parametrize("offset", [0.0, 10e-12, -10e-12, 100e-12, -50e-12, 300e-12])
def test_comparison_delivers_the_transfer_at_the_pump_current(folder, offset):
    # the transfer is linear at 65 uA, the pumps deliver 50 uA
    assert comparison_charge(C2_ONLY, folder, offset) == pytest.approx(50e-6 * offset, rel=0.02, abs=0.01e-15)


@pytest.mark.parametrize("offset", [1e-9, -1e-9])
def test_comparison_beyond_the_measured_offsets_goes_on_at_the_dc_current(folder, offset):
    assert comparison_charge(C2_ONLY, folder, offset) == pytest.approx(50e-6 * offset, rel=0.02)


def test_comparison_follows_a_transfer_of_twice_the_current(folder, tmp_path):
    lines = C2_ONLY.read_text().splitlines()
    path = tmp_path / "double.fit"
    path.write_text("\n".join(scaled_transfer(lines, 2.0)) + "\n")
    assert comparison_charge(path, folder, 50e-12) == pytest.approx(2 * 50e-6 * 50e-12, rel=0.02)
    assert comparison_charge(path, folder, -25e-12) == pytest.approx(-2 * 50e-6 * 25e-12, rel=0.02)


def test_comparison_in_a_dead_zone_delivers_nothing(folder, tmp_path):
    lines = C2_ONLY.read_text().splitlines()
    charges = "-1.3e-14 0 0 0 0 0 0 0 1.2e-15 1.08e-14 2.38e-14"
    path = tmp_path / "dead.fit"
    path.write_text("\n".join(" ".join(line.split()[:2] + [charges]) if line.startswith("transfer_charge_c") else line
                              for line in lines) + "\n")
    assert abs(comparison_charge(path, folder, 10e-12)) < 0.005e-15
    assert abs(comparison_charge(path, folder, -50e-12)) < 0.005e-15
    # 1.2 fC at 50 ps at the bench's 65 uA, delivered by a 50 uA pump
    assert comparison_charge(path, folder, 50e-12) == pytest.approx(1.2e-15 * 50 / 65, rel=0.02)


def test_comparison_with_a_falling_transfer_delivers_the_opposite_sign(folder, tmp_path):
    lines = C2_ONLY.read_text().splitlines()
    path = tmp_path / "swapped.fit"
    path.write_text("\n".join(scaled_transfer(lines, -1.0)) + "\n")
    assert comparison_charge(path, folder, 100e-12) == pytest.approx(-50e-6 * 100e-12, rel=0.02)


@pytest.mark.parametrize("low, high", [(1.0, 2.0), (2.0, 1.0)])
@pytest.mark.parametrize("vctrl, share", [(0.30, 0.0), (0.55, 0.5), (0.70, 0.8), (0.80, 1.0), (0.20, 0.0),
                                          (0.95, 1.0)])
def test_comparison_interpolates_the_transfers_in_vctrl(folder, tmp_path, low, high, vctrl, share):
    # 0.30 V carries LOW times the linear transfer and 0.80 V HIGH times it, held past both
    lines = C2_ONLY.read_text().splitlines()
    path = tmp_path / "vctrl.fit"
    path.write_text("\n".join(scaled_transfer(lines, high, low=low)) + "\n")
    factor = low + share * (high - low)
    assert comparison_charge(path, folder, 50e-12, vctrl) == pytest.approx(factor * 50e-6 * 50e-12, rel=0.02)
    assert comparison_charge(path, folder, -25e-12, vctrl) == pytest.approx(-factor * 50e-6 * 25e-12, rel=0.02)


def single_transfer(lines, factor):
    """The transfer at 0.30 V alone, taken at 0.55 V, its charges times FACTOR."""
    kept = []
    for line in scaled_transfer(lines, factor):
        words = line.split()
        if line.startswith("transfer_charge_c 1"):
            continue
        if words and words[0] == "transfers":
            line = "transfers 1"
        elif words and words[0] in ("transfer_vctrl", "transfer_iup_a", "transfer_idn_a"):
            line = " ".join(words[:2]).replace("0.300000", "0.550000")
        kept.append(line)
    return kept


@pytest.mark.parametrize("vctrl", [0.20, 0.30, 0.55, 0.80, 0.95])
def test_a_single_transfer_holds_at_every_vctrl(folder, tmp_path, vctrl):
    path = tmp_path / "single.fit"
    path.write_text("\n".join(single_transfer(C2_ONLY.read_text().splitlines(), 2.0)) + "\n")
    assert comparison_charge(path, folder, 50e-12, vctrl) == pytest.approx(2 * 50e-6 * 50e-12, rel=0.02)
    assert comparison_charge(path, folder, -25e-12, vctrl) == pytest.approx(-2 * 50e-6 * 25e-12, rel=0.02)


def one_band(lines, band):
    return [line for line in lines if not line.startswith(("freq", "iup", "idn")) or line.split()[1] == str(band)]


def test_a_fit_of_one_band_runs_that_band(folder, tmp_path):
    path = edited(tmp_path, lambda lines: one_band(lines, 3))
    assert modelrun.vco_frequency(path, folder, 3, 0.55) == pytest.approx(
        modelrun.vco_frequency(FLAT, folder, 3, 0.55), rel=1e-6)


@pytest.mark.parametrize("band", [2, 4])
def test_a_fit_of_one_band_refuses_another(folder, tmp_path, band):
    path = edited(tmp_path, lambda lines: one_band(lines, 3))
    with pytest.raises(MeasureError, match="band %d is not in the fit" % band):
        modelrun.vco_frequency(path, folder, band, 0.55)


# loop runs

def test_step_response_phase_step(folder):
    rows = modelrun.step_response(TYPICAL, folder, 2, 3, 0.70, 0.85e-6, phase_step=(0.1e-6, 1e-9))
    t, error = rows[:, 0], rows[:, 1]
    before = t < 0.1e-6
    assert np.max(np.abs(error[before])) < 20e-12
    # the reference edge moves 1 ns late, so the divided edge is 1 ns early
    assert error[np.argmax(t >= 0.1e-6)] == pytest.approx(-1e-9, abs=30e-12)
    assert 0.83e-6 < t[-1] < 0.85e-6
    assert abs(error[-1]) < 50e-12


def test_step_response_frequency_step(folder):
    rows = modelrun.step_response(TYPICAL, folder, 2, 3, 0.70, 0.85e-6, frequency_step=(0.1e-6, 0.005))
    t, error, vctrl = rows[:, 0], rows[:, 1], rows[:, 2]
    assert np.max(np.abs(error[t < 0.1e-6])) < 20e-12
    # no phase step: the first edge after the step is still on time
    assert abs(error[np.argmax(t >= 0.1e-6)]) < 50e-12
    # 0.5 % of 0.9 GHz at 0.4 GHz/V, and the type-II loop drives the phase back
    assert vctrl[-1] - vctrl[np.argmax(t >= 0.1e-6)] == pytest.approx(0.005 * 0.9e9 / 0.4e9, rel=0.1)
    assert abs(error[-1]) < 50e-12


@pytest.mark.parametrize("step", [{"phase_step": (0.9e-6, 1e-9)}, {"frequency_step": (0.1e-6, 0.0)}])
def test_step_response_refuses_a_step_outside_the_run(folder, step):
    with pytest.raises(MeasureError, match="does not lie inside"):
        modelrun.step_response(TYPICAL, folder, 2, 3, 0.70, 0.85e-6, **step)


def test_cold_lock_at_n18(folder):
    lock_us = modelrun.cold_lock_us(TYPICAL, folder, 2)
    # 192 wait cycles, five 72-cycle search windows and two lock windows take 13.6 us
    assert 13.0 < lock_us < 20.0


def typical_shifted(tmp_path, low_ps, high_ps):
    path = tmp_path / "shifted.fit"
    path.write_text("\n".join(shifted_transfer(TYPICAL.read_text().splitlines(), low_ps, high_ps)) + "\n")
    return path


def test_static_offset_of_a_transfer_through_zero_is_zero(folder):
    assert abs(modelrun.static_offset(TYPICAL, folder, 2, 3, 0.70)) < 0.5e-12


@pytest.mark.parametrize("low_ps, high_ps, expected_ps", [(20.0, -20.0, -12.0), (-20.0, 20.0, 12.0),
                                                         (30.0, 30.0, 30.0)])
def test_static_offset_follows_the_transfer_at_the_lock_vctrl(folder, tmp_path, low_ps, high_ps, expected_ps):
    # band 3 runs at N fref = 0.9 GHz at 0.70 V, 0.8 of the way from 0.30 to 0.80 V, where a fdiv
    # late by the zero-charge offset reads positive
    path = typical_shifted(tmp_path, low_ps, high_ps)
    assert modelrun.static_offset(path, folder, 2, 3, 0.70) == pytest.approx(expected_ps * 1e-12, abs=0.5e-12)


def test_static_offset_of_a_run_still_settling_fails(folder, tmp_path):
    path = typical_shifted(tmp_path, 100.0, 100.0)
    with pytest.raises(MeasureError, match="still moves"):
        modelrun.static_offset(path, folder, 2, 3, 0.70, stop=0.5e-6)


# worst over runs

def fake_runs(order):
    slowest = 3 if order > 0 else 0
    runs = [modelrun.Run("cold_s%d" % s, {"cold_lock_us": 13.0 + (s == slowest) * 2.0}, [], 1.0)
            for s in range(5)]
    strikes = {0.2: 0.03, -0.2: 0.05, 0.5: 0.2, -0.5: 0.1}
    for charge in modelrun.STRIKES_PC:
        runs.append(modelrun.Run("strike", {"recovery_us": strikes[charge], "settled": 1,
                                            "strike_lol": 1 if charge == order else 0}, [], 1.0))
    runs.append(modelrun.Run("lol_high", {"lol_detect_us": 0.6 if order > 0 else 0.9}, [], 1.0))
    runs.append(modelrun.Run("lol_low", {"lol_detect_us": 0.9 if order > 0 else 0.6}, [], 1.0))
    return runs


@pytest.mark.parametrize("order", [0.2, -0.5])
def test_figures_take_the_worst_in_either_order(monkeypatch, tmp_path, order):
    monkeypatch.setattr(modelrun, "compile", lambda folder: tmp_path / "x.vvp")
    monkeypatch.setattr(modelrun, "simulate_all", lambda jobs: fake_runs(order))
    runs = []
    result = modelrun.figures(TYPICAL, tmp_path, runs)
    assert result == {"cold_lock_us": 15.0, "recovery_us": 0.05, "recovery_05_us": 0.2,
                      "strike_lol": 1, "lol_detect_us": 0.9}
    assert len(runs) == 11


def test_strike_recovery_worst_swapped(monkeypatch, tmp_path):
    def swapped(jobs):
        runs = fake_runs(0.2)
        runs[5], runs[6] = runs[6], runs[5]
        runs[7], runs[8] = runs[8], runs[7]
        return runs
    monkeypatch.setattr(modelrun, "compile", lambda folder: tmp_path / "x.vvp")
    monkeypatch.setattr(modelrun, "simulate_all", swapped)
    result = modelrun.figures(TYPICAL, tmp_path)
    assert result["recovery_us"] == 0.05 and result["recovery_05_us"] == 0.2


def test_unsettled_strike_counts_the_whole_watch(monkeypatch, tmp_path):
    def unsettled(jobs):
        runs = fake_runs(0.2)
        runs[8].results.update(recovery_us=2.7, settled=0)
        return runs
    monkeypatch.setattr(modelrun, "compile", lambda folder: tmp_path / "x.vvp")
    monkeypatch.setattr(modelrun, "simulate_all", unsettled)
    result = modelrun.figures(TYPICAL, tmp_path)
    assert result["recovery_05_us"] == modelrun.WATCH_US and result["recovery_us"] == 0.05


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        modelrun.worst([])


# inputs that must fail

def test_missing_fit(folder, tmp_path):
    with pytest.raises(MeasureError, match="no fit file"):
        modelrun.vco_frequency(tmp_path / "none.fit", folder, 3, 0.5)


def test_empty_fit(folder, tmp_path):
    path = tmp_path / "empty.fit"
    path.write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        modelrun.vco_frequency(path, folder, 3, 0.5)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("c2_f")], "missing key c2_f"),
    (lambda lines: lines + ["c3_f 1e-12"], "unknown key c3_f"),
    (lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("freq 4") else line for line in lines],
     "freq needs a band and 5 values"),
    (lambda lines: [line.replace("1.0e4", "1.0e4x") for line in lines], "not a number"),
    (lambda lines: [line for line in lines if not line.startswith("idn 7")], "missing idn 7"),
    (lambda lines: [line for line in lines if not line.startswith("transfer_charge_c 1")],
     "missing transfer_charge_c 1"),
    (lambda lines: [line for line in lines if not line.startswith("transfer_vctrl")], "missing key transfer_vctrl"),
    (lambda lines: [line.replace("0.800000", "0.200000") if line.startswith("transfer_vctrl") else line
                    for line in lines], "transfer vctrl must rise"),
    (lambda lines: [line.replace("0.800000", "") if line.startswith("transfer_vctrl") else line for line in lines],
     "transfer_vctrl needs 2 values"),
    (lambda lines: [line.replace("transfer_charge_c 1", "transfer_charge_c 2") for line in lines],
     "transfer 2 outside 0..1"),
    (lambda lines: [line.replace("transfers 2", "transfers 9") for line in lines], "transfers must be 1..8"),
    (lambda lines: [line.replace("transfers 2", "transfers 1") for line in lines], "transfer_vctrl needs 1 values"),
    (lambda lines: [line for line in lines if not line.startswith(("freq", "iup", "idn"))], "no band rows"),
    (lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("transfer_offset_s") else line for line in lines],
     "transfer_offset_s needs 11 values"),
    (lambda lines: [line.replace("-1.000e-10", "-4.000e-10") if line.startswith("transfer_offset_s") else line
                    for line in lines], "transfer offsets must rise"),
    (lambda lines: [line.replace("6.5e-05", "0") if line.startswith("transfer_idn_a") else line for line in lines],
     "transfer_idn_a must be positive"),
])
def test_bad_fit_stops_the_simulation(folder, tmp_path, change, message):
    with pytest.raises(MeasureError, match=message):
        modelrun.vco_frequency(edited(tmp_path, change), folder, 3, 0.5)


def test_missing_rtl(monkeypatch, tmp_path):
    monkeypatch.setattr(modelrun, "RTL_TOP", tmp_path / "ctrl.sv")
    with pytest.raises(MeasureError, match="control logic missing"):
        modelrun.compile(tmp_path)


def test_compile_error(monkeypatch, tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module step_tb;\n  initial begin\nendmodule\n")
    monkeypatch.setattr(modelrun, "OPEN_BENCH", bench)
    with pytest.raises(MeasureError, match="iverilog of step_tb failed"):
        modelrun.compile(tmp_path)


def test_unknown_run_is_fatal(folder):
    with pytest.raises(MeasureError, match="unknown run"):
        modelrun.simulate(Path(folder) / modelrun.OPEN, FLAT, ["run=nothing"], "bad")


@pytest.mark.parametrize("output, status, message", [
    ("result freq_hz 1e9\ndone\n", 0, "no result lock"),
    ("result freq_hz\ndone\n", 0, "garbled"),
    ("result freq_hz 1e9x\ndone\n", 0, "not a number"),
    ("result freq_hz nan\ndone\n", 0, "not a finite"),
    ("result freq_hz 1e9\n", 0, "did not finish"),
    ("result freq_hz 1e9\nresult freq_hz 2e9\ndone\n", 0, "twice"),
    ("result freq_hz 1e9\nsomething else\ndone\n", 0, "unexpected line"),
    ("FATAL: x.sv:3: boom\n", 1, "boom"),
    ("done\n", 2, "exit 2"),
])
def test_parse_refuses_bad_output(output, status, message):
    with pytest.raises(MeasureError, match=message):
        modelrun.parse(output, status, "run", expect=("freq_hz", "lock"))


def test_parse_reads_results_and_trace():
    output = "ref 1e-8 0.5\nresult lock 1\ndone\nbench.sv:9: $finish called at 1000 (1fs)\n"
    results, rows = modelrun.parse(output, 0, "run", expect=("lock",), trace=("ref",))
    assert results == {"lock": 1.0} and rows == [("ref", [1e-8, 0.5])]


@pytest.mark.parametrize("band", [0, 5, 7])
def test_step_response_of_a_fit_of_one_band_other_than_the_default(folder, tmp_path, band):
    # the bench sets its band at time 0 while the fit loads, and the oscillator must not read
    # the bench's default band 3 before that
    path = edited(tmp_path, lambda lines: one_band(lines, band))
    rows = modelrun.step_response(path, folder, 2, band, 0.55, 0.6e-6)
    assert rows.shape[0] >= 10
