#!/usr/bin/env python3
"""Closed loop at one corner: a settling run with the oscillator and divider behavioural, then a
transistor lock run and two transistor step runs, side by side and started in lock."""

from collections import namedtuple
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

# Lock, in the specification's two runs for a loop whose single transistor run is long: a
# settling run with the oscillator and divider behavioural, fitted at the corner, from a 2 ns
# phase error, then a transistor run started in lock at the phase error where the settling run
# ended, which is judged over ten reference cycles and then takes the strikes.
PHASE_ERROR = 2e-9
# The settling run's judged window ends where the phase drift over ten reference cycles, measured
# on the transistor loop from the 2 ns start, was under a third of the 100 ppm lock limit: 16 ppm
# at 1.3 us at tt, 29 ppm at 1.5 us at ss_hot and 9 ppm at 1.2 us at ff_cold.
SETTLE_BY_CORNER = {"tt": 1.3e-6, "ss_hot": 1.5e-6, "ff_cold": 1.2e-6}
SETTLE_OTHER = 1.5e-6
# The settling run takes the transistor runs' step limit. Its phase error at 1.3 us at tt came
# out -10.0 ps with 20 ps steps, -24.4 ps with 50 ps and -21.8 ps with 200 ps, whose first
# comparison was already 35 ps off, since the pump's charge near lock is a few fC.
SETTLE_MAX_STEP = 20e-12
# the behavioural divider starts high, 0.8 of a divided cycle before its first rise
DIVIDER_START = 0.2
# the transistor lock run: two reference cycles for the start, then the ten judged ones
LOCK_LEAD_CYCLES = 2
JUDGED_CYCLES = 10
# the period is back within 1 % 26 to 115 ns after a 0.2 pC strike of either sign
STRIKE_WATCH = 0.15e-6


def settle(corner_name):
    return SETTLE_BY_CORNER.get(corner_name, SETTLE_OTHER)


def lock_window(first_reference):
    """The transistor lock run's judged window, from the first reference edge at the PFD."""
    start = first_reference + LOCK_LEAD_CYCLES * T_REF
    return start, start + JUDGED_CYCLES * T_REF


def strikes(judged_end):
    return ((+0.2e-12, judged_end + 10e-9), (-0.2e-12, judged_end + 10e-9 + STRIKE_WATCH))


def lock_stop(judged_end):
    return judged_end + 10e-9 + 2 * STRIKE_WATCH


# Step runs, started in lock like the lock run, one for each step so that they run side by
# side; each is observed until the model's response has settled (within 10 ps 0.61 to 0.70 us
# after the step at the three corners).
STEP_AT = 0.1e-6
STEP_STOP = 0.85e-6
PHASE_STEP = (STEP_AT, 1e-9)
FREQUENCY_STEP = (STEP_AT, 0.005)
STEP_WINDOW = (STEP_AT, STEP_STOP)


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


def strike_source(name, charge, start, node="vctrl"):
    """Double-exponential current of the given charge; positive charge flows into NODE."""
    times = np.concatenate(([0.0], np.geomspace(1e-13, 12 * TAU_FALL, 120)))
    shape = np.exp(-times / TAU_FALL) - np.exp(-times / TAU_RISE)
    # scaled so that the piecewise-linear source carries exactly the charge
    area = np.sum(np.diff(times) * (shape[1:] + shape[:-1]) / 2)
    current = abs(charge) * shape / area
    points = [(0.0, 0.0)] + [(start + t, i) for t, i in zip(times, current)]
    nodes = "0 %s" % node if charge > 0 else "%s 0" % node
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


def stimulus(folder, corner, band, vctrl0, stop, rises, strikes=(), pump=True, probes=()):
    """Stimulus of benches/loop.sp. A strike is (charge, start) at vctrl or (charge, start, node);
    PROBES are further node voltages that the run writes beside the clocks."""
    bits = {"band%d" % k: (band >> k) & 1 for k in range(3)}
    bits.update({"swallow%d" % k: (corner.swallow >> k) & 1 for k in range(3)})
    bits["cp_on"] = int(pump)
    lines = [".param %s=%d" % item for item in sorted(bits.items())]
    lines.append(".param vctrl0=%.6f t_stop=%.6g" % (vctrl0, stop))
    lines.append(reference_source(rises, corner.vdd))
    for index, strike in enumerate(strikes):
        lines.append(strike_source("istrike%d" % index, *strike))
    lines += [".save v(%s)" % node for node in probes]
    lines += [".control", "set probes = ( %s )" % " ".join("v(%s)" % node for node in probes), ".endc"]
    write_stimulus(folder, lines)


def write_include(folder, name, lines):
    """An include file NAME of a deck's run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("\n".join(lines) + "\n")


def write_stimulus(folder, lines):
    write_include(folder, "loop_stimulus.spice", lines)


def table_source(head, vctrl, values):
    """A behavioural current source that interpolates VALUES linearly against v(vctrl)."""
    words = []
    for v, x in zip(vctrl, values):
        words += ["%.6f," % v, "%.8e," % x]
    words[-1] = words[-1].rstrip(",")
    lines = [head + " i=pwl(v(vctrl),"]
    for k in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[k:k + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def settling_edges(table, band, n, vctrl0):
    """First reference source edge of the settling run, 2 ns ahead of the behavioural divider's
    first rise, which comes 1 - DIVIDER_START divided cycles after the start. The divided clock
    and the reference each pass a kit buffer, whose delays cancel within a few ps."""
    divided = (1 - DIVIDER_START) * n / table.f_at(band, vctrl0)
    first = divided - PHASE_ERROR - EDGE_S / 2
    if first < EARLIEST_REFERENCE:
        raise MeasureError("settling run: first reference edge at %.3g s, before %.3g s" % (first, EARLIEST_REFERENCE))
    return first


def settling_stimulus(folder, corner, table, band, n, vctrl0, stop):
    """Stimulus of benches/loop_settle.sp: the preset band's row of the band table drives the
    behavioural oscillator, whose phase node counts divided cycles."""
    lines = [".param cp_on=1",
             ".param vctrl0=%.6f phase0=%g t_stop=%.6g t_max=%g" % (vctrl0, DIVIDER_START, stop, SETTLE_MAX_STEP)]
    lines.append(reference_source(reference_edges(settling_edges(table, band, n, vctrl0), stop), corner.vdd))
    lines.append(table_source("bphase 0 phase", table.vctrl, table.f[band] / n))
    lines.append(table_source("bicp icp_ref 0", table.vctrl, table.icp[band]))
    write_stimulus(folder, lines)


def settling_run(corner, table, band, n, vctrl0):
    """The settling run; returns its wave and CPU seconds."""
    folder = corner.folder / "loop_settle"
    settling_stimulus(folder, corner, table, band, n, vctrl0, settle(corner.name))
    _, cpu, folder = run(corner, "loop_settle", timeout_s=TIMEOUT_S)
    return read_wrdata(folder / "loop_settle.txt"), cpu


def side_by_side(corner, runs):
    """Run loop decks at once, each in its own folder; RUNS maps a folder name to its stimulus.

    Returns a dict from folder name to (wave, cpu seconds).
    """
    for name, (band, vctrl0, stop, rises, strikes, pump) in runs.items():
        stimulus(corner.folder / name, corner, band, vctrl0, stop, rises, strikes, pump)
    return run_loops(corner, list(runs))


def run_loops(corner, names):
    """Run the loop decks whose stimulus is already written in the folders NAMES, all at once."""

    def one(name):
        _, cpu, folder = run(corner, "loop", timeout_s=TIMEOUT_S, name=name)
        return read_wrdata(folder / "loop.txt"), cpu
    with ThreadPoolExecutor(len(names)) as pool:
        futures = {name: pool.submit(one, name) for name in names}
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


def judge_settling(corner, wave, n):
    """The settling run's figures; returns the phase error at its last reference edge."""
    found = clock_edges(wave, corner.vdd, names=("ref", "fdiv"))
    ref, fdiv = found["ref"], found["fdiv"]
    errors = edges.phase_error_series(ref, fdiv)
    settled = settle(corner.name)
    window = (settled - JUDGED_CYCLES * T_REF, settled)
    inside = (ref >= window[0]) & (ref <= window[1])
    if inside.sum() < JUDGED_CYCLES:
        raise MeasureError("settling run: %d reference edges in its last ten cycles" % inside.sum())
    # the divided clock's frequency times N is the behavioural oscillator's
    f_out = edges.mean_frequency(fdiv, *window) * n
    ppm = edges.ppm_error(f_out, n * F_REF)
    final = float(errors[inside][-1])
    note("settling run (behavioural oscillator and divider) first phase error %.3f ns, %.1f ps at the "
         "start of its last ten cycles at %.2f us and %.1f ps at their end, %.1f ppm over them" % (
             errors[0] * 1e9, errors[inside][0] * 1e12, window[0] * 1e6, final * 1e12, ppm))
    figure("settle_ppm", abs(ppm))
    return final


def judged_edges(ref, fdiv, window):
    """Reference and divided edges of the judged cycles. The window's ends fall on reference edges,
    which the reference buffer's delay can move by a few ps either way, so edges are taken half a
    reference period early."""
    low, high = window[0] - T_REF / 2, window[1] - T_REF / 2
    return (ref >= low) & (ref < high), (fdiv >= low) & (fdiv < high)


def judge_lock(corner, wave, n, first_reference, offset):
    """The transistor lock run, started in lock: the count and the correction over its ten
    judged cycles, then the strikes."""
    f_target = n * F_REF
    found = clock_edges(wave, corner.vdd)
    out, ref, fdiv = found["clk_out"], found["ref"], found["fdiv"]
    errors = edges.phase_error_series(ref, fdiv)
    window = lock_window(first_reference)
    inside, divided = judged_edges(ref, fdiv, window)
    if inside.sum() < JUDGED_CYCLES:
        raise MeasureError("lock run: %d reference edges in its ten judged cycles" % inside.sum())
    note("lock run (transistors, started in lock) first phase error %.1f ps against %.1f ps from the "
         "settling run; %.1f ps at the start of its ten judged cycles at %.3f us and %.1f ps at their end" % (
             errors[0] * 1e12, offset * 1e12, errors[inside][0] * 1e12, window[0] * 1e6, errors[inside][-1] * 1e12))
    note("lock run counts %d divided edges against %d reference edges in its ten judged cycles" % (
        divided.sum(), inside.sum()))
    if divided.sum() != inside.sum():
        raise MeasureError("lock run: %d divided edges against %d reference edges" % (divided.sum(), inside.sum()))

    f_lock = edges.mean_frequency(out, *window)
    figure("lock_ppm", abs(edges.ppm_error(f_lock, f_target)))
    figure("spur_dbc", edges.spur_dbc(out, window[0], window[1], F_REF))
    figure("power_mw", edges.average_power_mw(wave["time"], wave["i(vdut)"], corner.vdd, *window))

    # the phase error the strikes are judged against, where the ten judged cycles end
    settled = float(errors[inside][-1])
    worst = 0.0
    for charge, when in strikes(window[1]):
        deviation = edges.strike_period_deviation_pct(out, when, when + STRIKE_WATCH, 1 / f_target)
        # the watch ends on a reference edge, which rounding would take in or leave out
        peak, after = strike_correction(ref, errors, when, when + STRIKE_WATCH - T_REF / 2)
        note("strike %+.1f pC moves the period by up to %.2f %% and the phase error to %.1f ps, "
             "%.1f ps at the end of its watch" % (charge * 1e12, deviation, peak * 1e12, after * 1e12))
        if not corrects(settled, peak, after):
            raise MeasureError("lock run: the phase error after the %+.1f pC strike does not come back" % (charge * 1e12))
        worst = max(worst, deviation)
    figure("strike_period_pct", worst)


def strike_correction(ref, errors, start, stop):
    """Phase error of largest size at the reference edges in [START, STOP), and at the last."""
    inside = np.flatnonzero((ref >= start) & (ref < stop))
    if inside.size < 2:
        raise MeasureError("strike watch [%.4g, %.4g) s holds %d reference edges" % (start, stop, inside.size))
    watched = errors[inside]
    return float(watched[np.argmax(np.abs(watched))]), float(watched[-1])


def corrects(settled, peak, after):
    """A correction of the right sign turns the phase error back from its largest move, at least
    a tenth of the way to where the loop had settled before the strikes, by the end of the
    watch; one of the wrong sign would carry it further out."""
    return bool(abs(after - settled) <= 0.9 * abs(peak - settled))


def judge_step(corner, wave, n, name):
    """Phase errors of a step run at each reference edge."""
    f_target = n * F_REF
    found = clock_edges(wave, corner.vdd)
    out, ref, fdiv = found["clk_out"], found["ref"], found["fdiv"]
    errors = edges.phase_error_series(ref, fdiv)
    # lock before the step: the last four reference cycles
    f_before = edges.mean_frequency(out, STEP_AT - 4 * T_REF, STEP_AT)
    note("%s step run first phase error %.1f ps, %.1f ps at its step at %.2f us, %.1f ppm over the four "
         "cycles before it" % (name, errors[0] * 1e12, errors[ref < STEP_AT][-1] * 1e12, STEP_AT * 1e6,
                                edges.ppm_error(f_before, f_target)))
    t = wave["time"]
    for edge, error in zip(ref, errors):
        note("%s trajectory %.4f us phase %.4f ns vctrl %.5f V" % (
            name, edge * 1e6, error * 1e9, np.interp(edge, t, wave["v(vctrl)"])))
    return ref, errors


def fitted_model(corner, table):
    """Fit file of the loop model at the corner, from the block benches that the fit needs."""
    pump_log, _, _ = run(corner, "cp_ratio", shared=True)
    filter_log, _, _ = run(corner, "lpf_values", shared=True)
    values = fit.build(corner.name, corner.vdd, table, pump_log, filter_log,
                       blocks.pfd(corner), blocks.divider_delay(corner), blocks.charge_transfer(corner))
    return values.write(corner.folder / ("%s.fit" % corner.name))


STEPS = (("phase", "phase_step_pct", PHASE_STEP, None), ("frequency", "freq_step_pct", None, FREQUENCY_STEP))


def compare_steps(corner, fit_path, band, vctrl, transistor):
    """Run the model's step responses from the step runs' start and print both agreement figures.

    TRANSISTOR maps each step's name to the transistor run's (reference edges, phase errors)."""
    for name, figure_name, phase_step, frequency_step in STEPS:
        rows = modelrun.step_response(fit_path, corner.folder / ("model_%s" % name), corner.swallow, band, vctrl,
                                      phase_step=phase_step, frequency_step=frequency_step, stop=STEP_STOP)
        figure(figure_name, agree.mismatch_pct(transistor[name], (rows[:, 0], rows[:, 1]), *STEP_WINDOW))
        for edge, error in zip(rows[:, 0], rows[:, 1]):
            note("model %s trajectory %.4f us phase %.4f ns" % (name, edge * 1e6, error * 1e9))


Start = namedtuple("Start", "vctrl lead first_reference offset")


def start_in_lock(corner, table, band, vctrl0, n):
    """Open-loop start runs beside the settling run; returns the Start of the transistor runs: the
    vctrl at which they start, the reference buffer's lead, the first reference edge at the PFD and
    the settled phase error."""
    f_target = n * F_REF
    below = vctrl0 + START_OFFSET_V
    with ThreadPoolExecutor(1) as pool:
        settling = pool.submit(settling_run, corner, table, band, n, vctrl0)
        starts = side_by_side(corner, {
            "loop_start_a": (band, vctrl0, START_STOP, [REFERENCE_PROBE], (), False),
            "loop_start_b": (band, below, START_STOP, [REFERENCE_PROBE], (), False)})
        settled_wave, settle_cpu = settling.result()
    figure("settle_cpu_s", settle_cpu)
    offset = judge_settling(corner, settled_wave, n)

    runs = []
    for name, vctrl in (("loop_start_a", vctrl0), ("loop_start_b", below)):
        wave, cpu = starts[name]
        f_free, divided, delay = free_run(wave, corner.vdd)
        note("open loop at %.4f V runs at %.6f GHz, first divided edge %.3f ns, reference buffer %.1f ps, %.0f s of CPU" % (
            vctrl, f_free / 1e9, divided[0] * 1e9, delay * 1e12, cpu))
        runs.append((vctrl, f_free, divided, delay))
    (vctrl_a, f_a, divided_a, delay_a), (vctrl_b, f_b, divided_b, _) = runs
    figure("init_error_pct", (f_a / f_target - 1) * 100)

    # source edges placed so that the buffered reference reaches the PFD at the settled phase error
    lead = delay_a + EDGE_S / 2
    index = first_aligned_edge(divided_a, PHASE_ERROR + lead)
    if divided_b.size <= index or abs(divided_b[index] - divided_a[index]) > 1e-9:
        raise MeasureError("start runs: divided edge %d differs by over 1 ns between them" % index)
    vctrl_lock, t_lock = locked_start((vctrl_a, f_a, divided_a[index]), (vctrl_b, f_b, divided_b[index]), f_target)
    first_reference = t_lock - offset
    note("transistor runs start in lock at %.5f V with the first reference edge at the PFD at %.3f ns" % (
        vctrl_lock, first_reference * 1e9))
    return Start(vctrl_lock, lead, first_reference, offset)


def closed_loop(corner, table, band, vctrl0, n):
    """The start in lock, then the transistor lock run and the two step runs side by side; print
    their figures."""
    start = start_in_lock(corner, table, band, vctrl0, n)
    vctrl_lock, first_reference = start.vctrl, start.first_reference
    judged_end = lock_window(first_reference)[1]
    source_first = first_reference - start.lead
    # the model's fit decks are short, so they run beside the transistor runs
    with ThreadPoolExecutor(1) as pool:
        fitting = pool.submit(fitted_model, corner, table)
        loops = side_by_side(corner, {
            "loop_lock": (band, vctrl_lock, lock_stop(judged_end), reference_edges(source_first, lock_stop(judged_end)),
                          strikes(judged_end), True),
            "loop_phase": (band, vctrl_lock, STEP_STOP, reference_edges(source_first, STEP_STOP, PHASE_STEP), (), True),
            "loop_frequency": (band, vctrl_lock, STEP_STOP,
                               reference_edges(source_first, STEP_STOP, None, FREQUENCY_STEP), (), True)})
        fit_path = fitting.result()

    figure("lock_cpu_s", loops["loop_lock"][1])
    figure("step_cpu_s", loops["loop_phase"][1] + loops["loop_frequency"][1])
    judge_lock(corner, loops["loop_lock"][0], n, first_reference, start.offset)
    transistor = {name: judge_step(corner, loops["loop_%s" % name][0], n, name) for name in ("phase", "frequency")}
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
