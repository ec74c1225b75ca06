#!/usr/bin/env python3
"""Closed loop on transistors at one corner: a lock run and a step run side by side."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

import blocks
import modelrun
from deckrun import Corner, MeasureError, bench_main, figure, note, run
from measure import agree, edges, fit
from measure.spice import read_wrdata

F_REF = 50e6
T_REF = 1 / F_REF
EDGE_S = 50e-12
TAU_FALL = 200e-12
TAU_RISE = 50e-12
TIMEOUT_S = 3600

# open-loop start runs, pump off and vctrl held by the filter; one reference
# edge times the reference buffers
START_STOP = 60e-9
START_WINDOW = (25e-9, START_STOP)
START_OFFSET_V = -0.01
REFERENCE_PROBE = 5e-9

# no reference edge before the divider reset (2 ns) and the ring's start (3 ns) are over
EARLIEST_REFERENCE = 5e-9

# lock run
PHASE_ERROR = 2e-9
# The judged window ends where the phase drift over ten reference cycles, measured on the
# transistor loop from the 2 ns start, is under a third of the 100 ppm lock limit: 16 ppm at
# 1.3 us at tt, 29 ppm at 1.5 us at ss_hot and 9 ppm at 1.2 us at ff_cold.
SETTLE_BY_CORNER = {"tt": 1.3e-6, "ss_hot": 1.5e-6, "ff_cold": 1.2e-6}
SETTLE_OTHER = 1.5e-6
# the period is back within 1 % 26 to 115 ns after a 0.2 pC strike of either sign
STRIKE_WATCH = 0.15e-6


def settle(corner_name):
    return SETTLE_BY_CORNER.get(corner_name, SETTLE_OTHER)


def strikes(settled):
    return ((+0.2e-12, settled + 10e-9), (-0.2e-12, settled + 10e-9 + STRIKE_WATCH))


def lock_stop(settled):
    return settled + 10e-9 + 2 * STRIKE_WATCH


# step run, started in lock
PHASE_STEP = (0.2e-6, 1e-9)
FREQUENCY_STEP = (0.95e-6, 0.005)
STEP_STOP = 1.7e-6

# the model's response is compared with the transistors' from each step to the next
PHASE_WINDOW = (PHASE_STEP[0], FREQUENCY_STEP[0])
FREQUENCY_WINDOW = (FREQUENCY_STEP[0], STEP_STOP)


def reference_edges(first, stop, phase_step=None, frequency_step=None):
    """Rising edges of the reference from FIRST until STOP, with an optional phase and frequency step."""
    times = [first]
    while times[-1] < stop:
        period = T_REF
        if frequency_step and times[-1] >= frequency_step[0]:
            period = T_REF / (1 + frequency_step[1])
        times.append(times[-1] + period)
    if phase_step:
        times = [t + (phase_step[1] if t >= phase_step[0] else 0.0) for t in times]
    return [t for t in times if t < stop]


def reference_source(rises, vdd):
    # a reference with no edges is held low
    points = [(0.0, 0.0), (EDGE_S, 0.0)]
    for rise in rises:
        half = T_REF / 2
        points += [(rise, 0.0), (rise + EDGE_S, vdd), (rise + half, vdd), (rise + half + EDGE_S, 0.0)]
    return pwl("vref_src ref_src 0", points)


def strike_source(name, charge, start):
    """Double-exponential current of the given charge; positive charge flows into vctrl."""
    times = np.concatenate(([0.0], np.geomspace(1e-13, 12 * TAU_FALL, 120)))
    shape = np.exp(-times / TAU_FALL) - np.exp(-times / TAU_RISE)
    # scaled so that the piecewise-linear source carries exactly the charge
    area = np.sum(np.diff(times) * (shape[1:] + shape[:-1]) / 2)
    current = abs(charge) * shape / area
    points = [(0.0, 0.0)] + [(start + t, i) for t, i in zip(times, current)]
    nodes = "0 vctrl" if charge > 0 else "vctrl 0"
    return pwl("%s %s" % (name, nodes), points)


def pwl(head, points):
    # times to 1 fs, so that the first points of a strike late in a run stay apart
    words = []
    for time, value in points:
        words += ["%.9e" % time, "%.6g" % value]
    lines = [head + " pwl("]
    for k in range(0, len(words), 12):
        lines.append("+ " + " ".join(words[k:k + 12]))
    lines.append("+ )")
    return "\n".join(lines)


def start_point(table, n):
    """Preset band and starting vctrl: the band search's choice and its lock voltage."""
    band = table.choose_band(n * F_REF)
    return band, table.lock_vctrl(band, n * F_REF)


def locked_start(first, second, f_target):
    """vctrl and first divided edge at which the open-loop oscillator runs at F_TARGET.

    FIRST and SECOND are start runs as (vctrl, frequency, first divided edge),
    interpolated linearly in vctrl.
    """
    (v_a, f_a, t_a), (v_b, f_b, t_b) = first, second
    if v_a == v_b or f_a == f_b:
        raise MeasureError("start runs: the two runs share a vctrl or a frequency")
    if (f_b - f_a) / (v_b - v_a) <= 0:
        raise MeasureError("start runs: frequency falls as vctrl rises")
    share = (f_target - f_a) / (f_b - f_a)
    if not -2 <= share <= 3:
        raise MeasureError("start runs: target %.4g Hz lies far outside %.4g and %.4g Hz" % (f_target, f_a, f_b))
    return v_a + share * (v_b - v_a), t_a + share * (t_b - t_a)


def stimulus(folder, corner, band, vctrl0, stop, rises, strikes=(), pump=True):
    bits = {"band%d" % k: (band >> k) & 1 for k in range(3)}
    bits.update({"swallow%d" % k: (corner.swallow >> k) & 1 for k in range(3)})
    bits["cp_on"] = int(pump)
    lines = [".param %s=%d" % item for item in sorted(bits.items())]
    lines.append(".param vctrl0=%.6f t_stop=%.6g" % (vctrl0, stop))
    lines.append(reference_source(rises, corner.vdd))
    for index, (charge, start) in enumerate(strikes):
        lines.append(strike_source("istrike%d" % index, charge, start))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_stimulus.spice").write_text("\n".join(lines) + "\n")


def side_by_side(corner, runs):
    """Run loop decks at once, each in its own folder; RUNS maps a folder name to its stimulus.

    Returns a dict from folder name to (wave, cpu seconds).
    """
    for name, (band, vctrl0, stop, rises, strikes, pump) in runs.items():
        stimulus(corner.folder / name, corner, band, vctrl0, stop, rises, strikes, pump)

    def one(name):
        _, cpu, folder = run(corner, "loop", timeout_s=TIMEOUT_S, name=name)
        return read_wrdata(folder / "loop.txt"), cpu
    with ThreadPoolExecutor(len(runs)) as pool:
        futures = {name: pool.submit(one, name) for name in runs}
        return {name: future.result() for name, future in futures.items()}


def clock_edges(wave, vdd, names=("clk_out", "ref", "fdiv")):
    return {name: edges.crossings(wave["time"], wave["v(%s)" % name], vdd / 2, "rise", name) for name in names}


def free_run(wave, vdd):
    """Frequency, divided edges and reference buffer delay of an open-loop start run."""
    found = clock_edges(wave, vdd)
    delay = found["ref"][0] - (REFERENCE_PROBE + EDGE_S / 2)
    if not 0 < delay < 1e-9:
        raise MeasureError("start run: reference edge %.3g s after its source edge" % delay)
    return edges.mean_frequency(found["clk_out"], *START_WINDOW), found["fdiv"], delay


def first_aligned_edge(divided, lead):
    """Index of the first divided edge with room for a reference source edge LEAD before it."""
    for index, edge in enumerate(divided):
        if edge - lead >= EARLIEST_REFERENCE:
            return index
    raise MeasureError("start run: no divided edge after %.4g s" % (EARLIEST_REFERENCE + lead))


def judge_lock(corner, wave, n):
    f_target = n * F_REF
    found = clock_edges(wave, corner.vdd)
    out, ref, fdiv = found["clk_out"], found["ref"], found["fdiv"]

    errors = edges.phase_error_series(ref, fdiv)
    settled = settle(corner.name)
    window = (settled - 10 * T_REF, settled)
    note("lock run first phase error %.3f ns, %.1f ps at the start of the judged window at %.2f us" % (
        errors[0] * 1e9, errors[ref <= window[0]][-1] * 1e12, window[0] * 1e6))

    f_lock = edges.mean_frequency(out, *window)
    figure("lock_ppm", abs(edges.ppm_error(f_lock, f_target)))
    figure("spur_dbc", edges.spur_dbc(out, window[0], window[1], F_REF))
    figure("power_mw", edges.average_power_mw(wave["time"], wave["i(vdut)"], corner.vdd, *window))

    worst = 0.0
    for charge, when in strikes(settled):
        deviation = edges.max_period_deviation_pct(out, when, when + STRIKE_WATCH, 1 / f_target)
        note("strike %+.1f pC moves the period by up to %.2f %%" % (charge * 1e12, deviation))
        worst = max(worst, deviation)
    figure("strike_period_pct", worst)


def judge_step(corner, wave, n):
    f_target = n * F_REF
    found = clock_edges(wave, corner.vdd)
    out, ref, fdiv = found["clk_out"], found["ref"], found["fdiv"]
    errors = edges.phase_error_series(ref, fdiv)
    note("step run first phase error %.3f ns" % (errors[0] * 1e9))

    # lock before the phase step: the last five reference cycles
    f_before = edges.mean_frequency(out, PHASE_STEP[0] - 5 * T_REF, PHASE_STEP[0])
    settled = errors[ref < PHASE_STEP[0]][-1]
    note("step run before its steps runs %.1f ppm from N times the reference, phase error %.1f ps" % (
        edges.ppm_error(f_before, f_target), settled * 1e12))
    for name, (start, _) in (("phase", PHASE_WINDOW), ("frequency", FREQUENCY_WINDOW)):
        note("step run phase error %.1f ps at the start of the %s step window at %.2f us" % (
            errors[ref < start][-1] * 1e12, name, start * 1e6))

    t = wave["time"]
    for edge, error in zip(ref, errors):
        note("trajectory %.4f us phase %.4f ns vctrl %.5f V" % (edge * 1e6, error * 1e9, np.interp(edge, t, wave["v(vctrl)"])))
    return ref, errors


def fitted_model(corner, table):
    """Fit file of the loop model at the corner, from the block benches that the fit needs."""
    pump_log, _, _ = run(corner, "cp_ratio")
    filter_log, _, _ = run(corner, "lpf_values")
    values = fit.build(corner.name, corner.vdd, table, pump_log, filter_log,
                       blocks.pfd(corner), blocks.divider_delay(corner), blocks.charge_transfer(corner))
    return values.write(corner.folder / ("%s.fit" % corner.name))


def compare_steps(corner, fit_path, band, vctrl, transistor):
    """Run the model's step response from the step run's start and print both agreement figures."""
    rows = modelrun.step_response(fit_path, corner.folder / "model_step", corner.swallow, band, vctrl)
    model = (rows[:, 0], rows[:, 1])
    for name, window in (("phase_step_pct", PHASE_WINDOW), ("freq_step_pct", FREQUENCY_WINDOW)):
        figure(name, agree.mismatch_pct(transistor, model, *window))
    for edge, error in zip(rows[:, 0], rows[:, 1]):
        note("model trajectory %.4f us phase %.4f ns" % (edge * 1e6, error * 1e9))


def closed_loop(corner, table, band, vctrl0, n):
    """Open-loop start runs, then the lock run and the step run side by side; print their figures."""
    f_target = n * F_REF
    below = vctrl0 + START_OFFSET_V
    starts = side_by_side(corner, {
        "loop_start_a": (band, vctrl0, START_STOP, [REFERENCE_PROBE], (), False),
        "loop_start_b": (band, below, START_STOP, [REFERENCE_PROBE], (), False)})
    runs = []
    for name, vctrl in (("loop_start_a", vctrl0), ("loop_start_b", below)):
        wave, cpu = starts[name]
        f_free, divided, delay = free_run(wave, corner.vdd)
        note("open loop at %.4f V runs at %.6f GHz, first divided edge %.3f ns, reference buffer %.1f ps, %.0f s of CPU" % (
            vctrl, f_free / 1e9, divided[0] * 1e9, delay * 1e12, cpu))
        runs.append((vctrl, f_free, divided, delay))
    (vctrl_a, f_a, divided_a, delay_a), (vctrl_b, f_b, divided_b, _) = runs
    figure("init_error_pct", (f_a / f_target - 1) * 100)

    # source edges placed so that the buffered reference reaches the PFD at the wanted time
    lead = delay_a + EDGE_S / 2
    index = first_aligned_edge(divided_a, PHASE_ERROR + lead)
    if divided_b.size <= index or abs(divided_b[index] - divided_a[index]) > 1e-9:
        raise MeasureError("start runs: divided edge %d differs by over 1 ns between them" % index)
    vctrl_lock, t_lock = locked_start((vctrl_a, f_a, divided_a[index]), (vctrl_b, f_b, divided_b[index]), f_target)
    note("step run starts at %.5f V with its first reference edge at %.3f ns" % (vctrl_lock, t_lock * 1e9))

    stop = lock_stop(settle(corner.name))
    lock_rises = reference_edges(divided_a[index] - PHASE_ERROR - lead, stop)
    step_rises = reference_edges(t_lock - lead, STEP_STOP, PHASE_STEP, FREQUENCY_STEP)
    # the model's fit decks are short, so they run beside the two transistor runs
    with ThreadPoolExecutor(1) as pool:
        fitting = pool.submit(fitted_model, corner, table)
        loops = side_by_side(corner, {
            "loop_lock": (band, vctrl0, stop, lock_rises, strikes(settle(corner.name)), True),
            "loop_step": (band, vctrl_lock, STEP_STOP, step_rises, (), True)})
        fit_path = fitting.result()

    figure("lock_cpu_s", loops["loop_lock"][1])
    figure("step_cpu_s", loops["loop_step"][1])
    judge_lock(corner, loops["loop_lock"][0], n)
    transistor = judge_step(corner, loops["loop_step"][0], n)
    compare_steps(corner, fit_path, band, vctrl_lock, transistor)


def main():
    corner = Corner()
    n = 16 + corner.swallow
    note("corner %s, vdd %.2f V, %.0f C, N %d" % (corner.name, corner.vdd, corner.temp, n))
    table, _ = blocks.oscillator(corner)
    band, vctrl0 = start_point(table, n)
    note("preset band %d, lock voltage from the oscillator bench %.4f V" % (band, vctrl0))
    closed_loop(corner, table, band, vctrl0, n)


if __name__ == "__main__":
    bench_main(main)
