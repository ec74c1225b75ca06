#!/usr/bin/env python3
"""Model bench: block benches of one corner, the fitted loop model and its figures, and the jitter budget."""

import os
from concurrent.futures import ThreadPoolExecutor

from deckrun import ROOT, Corner, bench_main, children_cpu, figure, note, run
import blocks
import jitter_budget
import modelrun
from loop import PHASE_STEP, STEP_STOP, STEP_WINDOW
from measure import bands, fit, loopgain
from measure.spice import read_points

DRIFT_K = 25.0
# the specification's supply, 1.2 V and 5 % either side, and a move after calibration of 5 % of 1.2 V
SUPPLY_RANGE = (1.14, 1.26)
SUPPLY_MOVE = 0.06
# supply pushing is printed at every lock point and at band 4 in the middle of the window
PUSHING_BAND = 4
PUSHING_VCTRL = 0.55
NICENESS = 5
DRIFT_INCLUDE = "vco_drift_bands.spice"
# the top band at the specification's cold end, run through the netlist of the corner that pairs
# slow devices with the low supply and slow passives (row range_high_ss_cold)
COLD_END = -40.0
COLD_REACH_CORNERS = ("ss_hot",)
# the band search judges band 0 with vctrl at vmid, at the lowest divide ratio
SEQUENCER = ROOT / "rtl/sequencer.sv"
SEARCH_N = 16


def deck(corner, name):
    log, cpu, _ = run(corner, name)
    note("%s ran in %.1f s of CPU" % (name, cpu))
    return log


def cold_reach(corner):
    """Highest frequency of the top band inside the window at the cold end, from its own tuning run."""
    top = blocks.TUNING_RUNS[-1][2]
    band = blocks.band_sweep(corner, top, temp=COLD_END)
    note("at %.0f C band %d runs at %.4f GHz at %.2f V and %.4f GHz at %.2f V" % (
        COLD_END, top, band.f[0] / 1e9, band.vctrl[0], band.f[-1] / 1e9, band.vctrl[-1]))
    return float(band.f.max()) / 1e9


def search_count(table, values):
    """Band 0's count in one band search window at the lowest divide ratio, vctrl at vmid."""
    window = bands.sequencer_parameter(SEQUENCER.read_text(), "WINDOW_CYCLES")
    f = table.f_at(0, values.vmid)
    count = bands.search_count(f, SEARCH_N, values.fref, window)
    note("band 0 runs at %.4f GHz with vctrl at vmid, a count of %.2f in a search window of %d cycles at N %d" % (
        f / 1e9, count, window, SEARCH_N))
    return count


def loop_at(point, values):
    """The sampled loop at one lock point, with the fitted filter and divider delay."""
    shape = loopgain.Filter(values.r_ohm, values.c1_f, values.c2_f, values.cnode_f)
    return loopgain.Loop(point.i_loop, point.kv, point.n, shape, values.fref, values.div_delay_s)


def loop_cases(table, values):
    """Bandwidth and margin at every lock point, each with the pump current times the slope of the
    charge transfer at its own vctrl, in the interval and on the side of its lock offset."""
    transfers = values.transfers
    for item in transfers.items:
        lock = item.lock_interval()
        note("pfd and pump at %.3f V cross zero net charge at %.1f ps, gain %.3f there (%.0f to %.0f ps, %s side)" % (
            item.vctrl, item.lock_offset() * 1e12, lock.gain, lock.low_s * 1e12, lock.high_s * 1e12,
            item.lock_side()))
    points = loopgain.lock_points(table, values.iup, values.idn, values.vmid, values.fref, transfers=transfers)
    cases = []
    for point in points:
        f_c, pm = loop_at(point, values).margins()
        cases.append(loopgain.Case(point, f_c, pm))
        note("lock point N %d band %d vctrl %.3f V, lock offset %.1f ps, gain %.3f of I_cp %.1f uA, in the loop "
             "%.1f uA, K_v %.0f MHz/V: f_c %.2f MHz, margin %.1f deg" % (
                 point.n, point.band, point.vctrl, point.offset_s * 1e12, point.charge_gain, point.i_cp * 1e6,
                 point.i_loop * 1e6, point.kv / 1e6, f_c / 1e6, pm))
    gains = [case.point.charge_gain for case in cases]
    note("charge transfer gain over the lock points %.3f to %.3f" % (min(gains), max(gains)))
    return cases


def tuning_step(table, band):
    """The step limit that benches/vco_tune.sp ran BAND with: its run's first step, else 50 steps
    a period at 15 % above the top of the band below."""
    for _, first, _, step in blocks.TUNING_RUNS:
        if band == first:
            return step
    return 1 / (50 * 1.15 * table.f[band - 1][-1])


def drift_cases(corner, lock_bands):
    """(temp, vdd, bands) of the drift bench's runs: the calibration temperature and 25 K either
    side at the calibration supply (row drift); the same three temperatures with the supply moved
    by 5 % of its nominal 1.2 V either way, inside the specification's 1.14 to 1.26 V (row
    drift_supply); and the calibration temperature at both ends of that range, where band 4
    joins the lock bands (supply pushing)."""
    temps = (corner.temp - DRIFT_K, corner.temp, corner.temp + DRIFT_K)
    vdd = round(corner.vdd, 3)
    moved = [round(vdd + step, 3) for step in (-SUPPLY_MOVE, SUPPLY_MOVE)
             if SUPPLY_RANGE[0] - 1e-9 <= vdd + step <= SUPPLY_RANGE[1] + 1e-9]
    lock = tuple(sorted(lock_bands))
    pushed = tuple(sorted(set(lock) | {PUSHING_BAND}))
    cases = [(temp, vdd, pushed if temp == corner.temp else lock) for temp in temps]
    cases += [(temp, supply, pushed if temp == corner.temp else lock) for supply in moved for temp in temps]
    cases += [(corner.temp, supply, pushed) for supply in SUPPLY_RANGE if round(supply, 3) not in [vdd] + moved]
    return cases


def drift_run(corner, table, name, cases):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    bands = sorted({band for _, _, used in cases for band in used})
    lines = [".csparam drift_cases=%d" % len(cases)]
    for k, (temp, vdd, used) in enumerate(cases):
        lines += [".csparam drift_temp_%d=%g" % (k, temp), ".csparam drift_vdd_%d=%g" % (k, vdd),
                  ".csparam drift_bands_%d=%d" % (k, sum(1 << band for band in used))]
    lines += [".csparam drift_step_%d=%.6g" % (band, tuning_step(table, band)) for band in bands]
    (folder / DRIFT_INCLUDE).write_text("\n".join(lines) + "\n")
    log, cpu, _ = run(corner, "vco_drift", name=name)
    note("%s ran in %.1f s of CPU" % (name, cpu))
    return read_points(log, "drift_point", ("temp", "vdd", "band", "vctrl", "f"))


def drift(corner, table, points):
    """Drift bench: the margins of rows drift and drift_supply, in volts, and the supply pushing
    figure in Hz per volt."""
    cases = drift_cases(corner, {point.band for point in points})
    supplies = sorted({vdd for _, vdd, _ in cases})
    # one run a supply, side by side
    with ThreadPoolExecutor(len(supplies)) as pool:
        futures = [pool.submit(drift_run, corner, table, "vco_drift_%dmv" % round(vdd * 1000),
                               [case for case in cases if case[1] == vdd]) for vdd in supplies]
        rows = [row for future in futures for row in future.result()]
    calibration = round(corner.vdd, 3)
    rows_t = loopgain.at_supply(rows, calibration)

    zero, band, v = loopgain.drift_zero_pct(rows_t, corner.temp, table)
    note("at %.0f C the drift bench reads band %d at %.2f V %.3f %% away from the oscillator bench" % (
        corner.temp, band, v, zero))
    figure("drift_zero_pct", zero)

    margin, moved = loopgain.drift_margins(table, points, loopgain.drift_shifts(rows_t, corner.temp))
    for point, temp, v in moved:
        note("drift to %.0f C moves N %d band %d from %.3f to %.3f V" % (temp, point.n, point.band, point.vctrl, v))

    supply_margin, moved = loopgain.supply_margins(table, points,
                                                   loopgain.supply_shifts(rows, corner.temp, calibration))
    for point, temp, vdd, v in moved:
        note("supply %.2f V at %.0f C moves N %d band %d from %.3f to %.3f V" % (
            vdd, temp, point.n, point.band, point.vctrl, v))

    worst = 0.0
    where = [(point.band, point.vctrl, "N %d" % point.n) for point in points]
    for band, vctrl, label in where + [(PUSHING_BAND, PUSHING_VCTRL, "band %d" % PUSHING_BAND)]:
        slope, found = loopgain.pushing(rows, corner.temp, band, vctrl)
        note("supply pushing at %s, band %d, %.3f V: %.3f GHz/V over %s" % (
            label, band, vctrl, slope / 1e9, ", ".join("%.4f GHz at %.2f V" % (f / 1e9, vdd) for vdd, f in found)))
        worst = max(worst, abs(slope))
    figure("pushing_ghz_per_v", worst / 1e9)
    return margin, supply_margin


def model_offset(corner, table, values, fit_path, folder):
    """The model's static phase offset at the corner's own lock point, printed beside the offset
    where its transfer there delivers no net charge."""
    band, vctrl = blocks.own_lock_point(corner, table)
    offset = modelrun.static_offset(fit_path, folder, corner.swallow, band, vctrl)
    note("model started in lock at N %d band %d %.4f V settles at a phase error of %.1f ps; the transfer "
         "there delivers no net charge at %.1f ps" % (
             16 + corner.swallow, band, vctrl, offset * 1e12, values.transfers.at(vctrl).lock_offset() * 1e12))
    figure("model_offset_ps", offset * 1e12)


def model_runs(corner, table, values, fit_path, cases):
    folder = corner.folder / "modelrun"
    runs = []
    for name, value in modelrun.figures(fit_path, folder, runs).items():
        figure(name, value)
    for name, cpu in runs:
        note("model run %s took %.1f s of CPU" % (name, cpu))

    # the sampled linear loop against the model's own phase step, at the corner's ratio
    n = 16 + corner.swallow
    case = next(c for c in cases if c.point.n == n)
    rows = modelrun.step_response(fit_path, folder, corner.swallow, case.point.band, case.point.vctrl, STEP_STOP,
                                  phase_step=PHASE_STEP)
    predicted = loopgain.phase_step_overshoot(loop_at(case.point, values))
    shown = loopgain.overshoot_of_series(rows[:, 0], rows[:, 1], *STEP_WINDOW)
    note("phase step at N %d band %d (margin %.1f deg): overshoot %.1f %% on the sampled linear loop, "
         "%.1f %% on the model" % (n, case.point.band, case.pm_deg, predicted, shown))
    model_offset(corner, table, values, fit_path, folder)


def main():
    # the loop bench's closed runs set the length of a sign-off run, so this bench and its decks
    # take the cores second while both run
    os.nice(NICENESS)
    corner = Corner()
    note("corner %s, vdd %.2f V, %.0f C" % (corner.name, corner.vdd, corner.temp))
    start = children_cpu()
    with ThreadPoolExecutor(2) as pool:
        filter_decks = pool.submit(lambda: (deck(corner, "cp_ratio"), deck(corner, "lpf_values")))
        cold = pool.submit(cold_reach, corner) if corner.name in COLD_REACH_CORNERS else None
        measured = blocks.blocks(corner)
        pump_log, filter_log = filter_decks.result()
        if cold is not None:
            figure("f_high_ss_cold_ghz", cold.result())
    table = measured.table
    note("block benches ran in %.0f s of CPU" % (children_cpu() - start))

    values = fit.build(corner.name, corner.vdd, table, pump_log, filter_log,
                       measured.pfd_reset_s, measured.div_delay_s, measured.transfers)
    fit_path = values.write(corner.folder / ("%s.fit" % corner.name))
    note("fit: R %.0f ohm, C1 %.2f pF, C2 %.3f pF, cnode %.0f fF, preset %.0f ohm, vmid %.4f V" % (
        values.r_ohm, values.c1_f * 1e12, values.c2_f * 1e12, values.cnode_f * 1e15, values.preset_ohm,
        values.vmid))
    note("fit: pfd reset %.0f ps, divider delay %.0f ps" % (values.pfd_reset_s * 1e12, values.div_delay_s * 1e12))

    figure("search_count_band0", search_count(table, values))
    cases = loop_cases(table, values)
    low, high, margin = loopgain.worst(cases)
    figure("bw_mhz", low.f_c / 1e6)
    figure("bw_mhz", high.f_c / 1e6)
    figure("pm_deg", margin.pm_deg)
    with ThreadPoolExecutor(1) as pool:
        jitter = pool.submit(jitter_budget.budget, corner, table, values, cases, loop_at)
        margin, supply_margin = drift(corner, table, [case.point for case in cases])
        figure("drift_margin_mv", margin * 1e3)
        figure("drift_supply_mv", supply_margin * 1e3)
        model_runs(corner, table, values, fit_path, cases)
        figure("jitter_ps", jitter.result() * 1e12)
    note("the model bench's decks and model runs took %.0f s of CPU" % (children_cpu() - start))


if __name__ == "__main__":
    bench_main(main)
