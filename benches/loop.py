#!/usr/bin/env python3
"""Closed loop at one corner on transistors: a lock run that acquires from a 2 ns phase error and
takes the strikes, and a frequency step run started in lock, side by side."""

import re
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import blocks
import modelrun
from deckrun import FIRST, Corner, MeasureError, bench_main, figure, note, run
from measure import agree, edges, fit
from measure.spice import read_wrdata

F_REF = 50e6
T_REF = 1 / F_REF
EDGE_S = 50e-12
TAU_FALL = 200e-12
TAU_RISE = 50e-12
TIMEOUT_S = 3600
STIMULUS = "loop_stimulus.spice"

# open-loop start runs, pump off and vctrl held by the filter; one reference
# edge times the reference buffers
START_STOP = 60e-9
START_WINDOW = (25e-9, START_STOP)
START_OFFSET_V = -0.01
REFERENCE_PROBE = 5e-9

# no reference edge before the divider reset (released at 0.5 ns) and the ring's start are over
EARLIEST_REFERENCE = 5e-9

# The preset band of the corner's own N is the one that band search keeps there on the
# oscillator bench's eight-band table (the model bench through each corner's netlist, signoff sim
# outside CI, on the oscillator with its four-unit base: band 1 at 0.566 V for N 18 at tt, band 4
# at 0.581 V for N 20 at ss_hot, band 0 at 0.422 V for N 16 at ff_cold, where the search keeps
# band 0 alone). The bench tunes that band alone, so it cannot see the search
# move to another band. It fails instead when the band does not run at N times the reference at
# least one grid step (50 mV) inside the window. The lock run at tt moves vctrl by up to 26 mV
# from its start, so the closed runs stay on the band's table.
PRESET_BAND_BY_CORNER = {"tt": 1, "ss_hot": 4, "ff_cold": 0}
PRESET_ROOM_V = 0.05

# Lock run: from the preset band and the open-loop start runs' lock vctrl with the reference
# PHASE_ERROR early, the transistor loop settles for the corner's settle time, is judged over
# its last ten reference cycles and then takes the strikes. The settle time is where the lock
# run from 2 ns came within 5 ps of its final phase error (1.12 us at tt, 1.38 us at ss_hot,
# 0.88 us at ff_cold) plus 0.2 us, rounded up to 0.1 us.
PHASE_ERROR = 2e-9
SETTLE_BY_CORNER = {"tt": 1.4e-6, "ss_hot": 1.6e-6, "ff_cold": 1.1e-6}
SETTLE_OTHER = 1.6e-6
# closed-loop transistor time of a corner, both runs together
CLOSED_LOOP_COUNT = 3.0e-6
JUDGED_CYCLES = 10
# the settle time printed is the first reference edge from which the phase error stays within
# this of where the judged cycles end
SETTLED_WITHIN = 10e-12
# the period is back within 1 % 26 to 115 ns after a 0.2 pC strike of either sign
STRIKE_WATCH = 0.15e-6


def settle(corner_name):
    return SETTLE_BY_CORNER.get(corner_name, SETTLE_OTHER)


def lock_window(first_reference, settle_s):
    """The lock run's judged window, its last ten reference cycles after SETTLE_S from the first
    reference edge at the PFD."""
    start = first_reference + settle_s
    return start, start + JUDGED_CYCLES * T_REF


def strikes(judged_end):
    return ((+0.2e-12, judged_end + 10e-9), (-0.2e-12, judged_end + 10e-9 + STRIKE_WATCH))


def lock_stop(judged_end):
    return judged_end + 10e-9 + 2 * STRIKE_WATCH


# The frequency step run starts in lock at the model's static phase offset and is observed until
# the model's response has settled (within 10 ps 0.61 to 0.70 us after the step at the three
# corners).
STEP_AT = 0.1e-6
STEP_STOP = 0.85e-6
FREQUENCY_STEP = (STEP_AT, 0.005)
# the model bench's own phase step, against the sampled linear loop
PHASE_STEP = (STEP_AT, 1e-9)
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
    # the stop to 1 fs, since six digits resolve only 5 ps at 4.5 us
    lines.append(".param vctrl0=%.6f t_stop=%.9e" % (vctrl0, stop))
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
    write_include(folder, STIMULUS, lines)


def written_stop(folder):
    """The stop time that the stimulus in FOLDER hands its run."""
    path = Path(folder) / STIMULUS
    if not path.is_file():
        raise MeasureError("%s: no such file" % path)
    found = re.search(r"\bt_stop=(\S+)", path.read_text())
    if not found:
        raise MeasureError("%s: no t_stop" % path)
    try:
        return float(found.group(1))
    except ValueError:
        raise MeasureError("%s: t_stop %r is not a number" % (path, found.group(1))) from None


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


def judged_edges(ref, fdiv, window):
    """Reference and divided edges of the judged cycles. The window's ends fall on reference edges,
    which the reference buffer's delay can move by a few ps either way, so edges are taken half a
    reference period early."""
    return in_window(ref, window), in_window(fdiv, window)


def in_window(times, window):
    """Edges of the judged cycles of WINDOW, taken half a reference period early."""
    return (times >= window[0] - T_REF / 2) & (times < window[1] - T_REF / 2)


def judge_lock(corner, wave, n, first_reference, settle_s):
    """The lock run: settle time, the count and the lock over its ten judged cycles, then the
    strikes. Returns the reference edges and phase errors up to the end of the judged cycles and
    the static phase offset, their mean."""
    f_target = n * F_REF
    found = clock_edges(wave, corner.vdd)
    out, ref, fdiv = found["clk_out"], found["ref"], found["fdiv"]
    errors = edges.phase_error_series(ref, fdiv)
    window = lock_window(first_reference, settle_s)
    inside, divided = judged_edges(ref, fdiv, window)
    if inside.sum() < JUDGED_CYCLES:
        raise MeasureError("lock run: %d reference edges in its ten judged cycles" % inside.sum())
    if abs(errors[0] - PHASE_ERROR) > 20e-12:
        raise MeasureError("lock run: first phase error %.1f ps, not the %.0f ps asked for" % (
            errors[0] * 1e12, PHASE_ERROR * 1e12))
    judged_last = float(errors[inside][-1])
    acquiring = ref < window[1] - T_REF / 2
    settled_at = edges.phase_settle_time(ref[acquiring], errors[acquiring], judged_last, SETTLED_WITHIN)
    note("lock run (transistors, from a %.0f ps phase error) first phase error %.1f ps; within %.0f ps of "
         "the judged end %.3f us after the first reference edge; %.1f ps at the start of its ten judged "
         "cycles at %.3f us and %.1f ps at their end" % (
             PHASE_ERROR * 1e12, errors[0] * 1e12, SETTLED_WITHIN * 1e12, (settled_at - ref[0]) * 1e6,
             errors[inside][0] * 1e12, window[0] * 1e6, judged_last * 1e12))
    figure("settle_us", (settled_at - ref[0]) * 1e6)
    figure("judged_first_ps", errors[inside][0] * 1e12)
    figure("judged_last_ps", judged_last * 1e12)
    note("lock run counts %d divided edges against %d reference edges in its ten judged cycles" % (
        divided.sum(), inside.sum()))
    if divided.sum() != inside.sum():
        raise MeasureError("lock run: %d divided edges against %d reference edges" % (divided.sum(), inside.sum()))

    f_lock = edges.mean_frequency(out, *window)
    figure("lock_ppm", abs(edges.ppm_error(f_lock, f_target)))
    figure("spur_dbc", edges.spur_dbc(out, window[0], window[1], F_REF))
    figure("power_mw", edges.average_power_mw(wave["time"], wave["i(vdut)"], corner.vdd, *window))

    worst = 0.0
    for charge, when in strikes(window[1]):
        deviation = edges.strike_period_deviation_pct(out, when, when + STRIKE_WATCH, 1 / f_target)
        # the watch ends on a reference edge, which rounding would take in or leave out
        peak, after = strike_correction(ref, errors, when, when + STRIKE_WATCH - T_REF / 2)
        note("strike %+.1f pC moves the period by up to %.2f %% and the phase error to %.1f ps, "
             "%.1f ps at the end of its watch" % (charge * 1e12, deviation, peak * 1e12, after * 1e12))
        if not corrects(judged_last, peak, after):
            raise MeasureError("lock run: the phase error after the %+.1f pC strike does not come back" % (charge * 1e12))
        worst = max(worst, deviation)
    figure("strike_period_pct", worst)
    return ref[acquiring], errors[acquiring], float(np.mean(errors[inside]))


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
    trajectory(name, ref, errors, wave)
    return ref, errors


def trajectory(name, ref, errors, wave=None):
    for edge, error in zip(ref, errors):
        vctrl = "" if wave is None else " vctrl %.5f V" % np.interp(edge, wave["time"], wave["v(vctrl)"])
        note("%s trajectory %.4f us phase %.4f ns%s" % (name, edge * 1e6, error * 1e9, vctrl))


def preset(corner, n):
    """The preset band's tuning run and the vctrl at which it runs at N times the reference."""
    band = PRESET_BAND_BY_CORNER.get(corner.name)
    if band is None:
        raise MeasureError("no preset band is stated for corner %s" % corner.name)
    sweep = blocks.band_sweep(corner, band)
    vctrl = sweep.lock_vctrl(n * F_REF, PRESET_ROOM_V)
    note("preset band %d, lock voltage from its tuning run %.4f V" % (band, vctrl))
    return sweep, vctrl


def fitted_model(corner, sweep, vctrl):
    """Fit file of the loop model at the corner, holding the preset band alone and the charge
    transfer at its lock VCTRL, from the block benches that the fit needs, run here through the
    corner's netlist."""
    pump_log, _, _ = run(corner, "cp_ratio")
    filter_log, _, _ = run(corner, "lpf_values")
    values = fit.build_band(corner.name, corner.vdd, sweep.band, sweep.vctrl, sweep.f, sweep.icp, pump_log,
                            filter_log, blocks.pfd(corner), blocks.divider_delay(corner),
                            blocks.lock_transfer(corner, sweep, vctrl))
    return values.write(corner.folder / ("%s.fit" % corner.name))


def model_lock(fit_path, corner, band, vctrl, stop):
    """The model's run from the lock run's start: rows of (reference edge, phase error, vctrl)."""
    return modelrun.step_response(fit_path, corner.folder / "model_lock", corner.swallow, band, vctrl, stop,
                                  phase_error0=PHASE_ERROR)


def model_offset(rows, settle_s):
    """The model's static phase offset: the mean phase error of the ten reference cycles after
    SETTLE_S from its first reference edge."""
    times, errors = rows[:, 0], rows[:, 1]
    inside = in_window(times, lock_window(times[0], settle_s))
    if inside.sum() < JUDGED_CYCLES:
        raise MeasureError("model lock run: %d reference edges in its ten judged cycles" % inside.sum())
    return float(np.mean(errors[inside]))


Start = namedtuple("Start", "vctrl lead divided")


def start_runs(corner, band, vctrl0, n):
    """Open-loop start runs at the oscillator bench's lock voltage and 10 mV below it; returns the
    Start of the closed runs: the vctrl at which the open loop runs at N times the reference, the
    reference buffer's lead and the divided edge that the reference is placed against."""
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

    lead = delay_a + EDGE_S / 2
    index = first_aligned_edge(divided_a, PHASE_ERROR + lead)
    if divided_b.size <= index or abs(divided_b[index] - divided_a[index]) > 1e-9:
        raise MeasureError("start runs: divided edge %d differs by over 1 ns between them" % index)
    vctrl_lock, t_lock = locked_start((vctrl_a, f_a, divided_a[index]), (vctrl_b, f_b, divided_b[index]), f_target)
    note("closed runs start at %.5f V, the reference placed against the divided edge at %.3f ns" % (
        vctrl_lock, t_lock * 1e9))
    return Start(vctrl_lock, lead, t_lock)


def start_in_lock(corner, fit_path, band, start):
    """First reference edge at the PFD that starts a run in lock at the model's static phase
    offset, from the model's run from the lock run's start; returns it with the offset."""
    rows = model_lock(fit_path, corner, band, start.vctrl, settle(corner.name) + (JUDGED_CYCLES + 5) * T_REF)
    offset = model_offset(rows, settle(corner.name))
    return start.divided - offset, offset, rows


def frequency_step(corner, sweep, vctrl0, n, start):
    """The fit decks, the model's run from the lock run's start, and then the frequency step run
    started in lock at the model's offset; returns the fit, the model's lock rows and offset and
    the step run's (wave, cpu)."""
    band = sweep.band
    fit_path = fitted_model(corner, sweep, vctrl0)
    first_reference, offset, rows = start_in_lock(corner, fit_path, band, start)
    source_first = first_reference - start.lead
    runs = side_by_side(corner, {"loop_frequency": (
        band, start.vctrl, STEP_STOP, reference_edges(source_first, STEP_STOP, None, FREQUENCY_STEP), (), True)})
    return fit_path, rows, offset, runs["loop_frequency"]


def closed_loop(corner, sweep, vctrl0, n):
    """The start runs, then the lock run beside the fit decks and the frequency step run; print
    their figures."""
    band = sweep.band
    start = start_runs(corner, band, vctrl0, n)
    settle_s = settle(corner.name)
    first_reference = start.divided - PHASE_ERROR
    judged_end = lock_window(first_reference, settle_s)[1]
    stop = lock_stop(judged_end)
    source_first = first_reference - start.lead
    figure("closed_loop_us", (stop + STEP_STOP) * 1e6)
    if stop + STEP_STOP > CLOSED_LOOP_COUNT:
        raise MeasureError("closed runs of %.3f us, over the count of %.1f us" % (
            (stop + STEP_STOP) * 1e6, CLOSED_LOOP_COUNT * 1e6))
    with ThreadPoolExecutor(1) as pool:
        stepping = pool.submit(frequency_step, corner, sweep, vctrl0, n, start)
        locking = side_by_side(corner, {"loop_lock": (
            band, start.vctrl, stop, reference_edges(source_first, stop), strikes(judged_end), True)})
        fit_path, model_rows, offset, (step_wave, step_cpu) = stepping.result()
    lock_wave, lock_cpu = locking["loop_lock"]
    figure("lock_cpu_s", lock_cpu)
    figure("step_cpu_s", step_cpu)

    ref, errors, lock_offset = judge_lock(corner, lock_wave, n, first_reference, settle_s)
    trajectory("lock", ref, errors, lock_wave)
    trajectory("model lock", model_rows[:, 0], model_rows[:, 1])
    figure("lock_offset_ps", lock_offset * 1e12)
    figure("model_offset_ps", offset * 1e12)
    note("static phase offset %.1f ps on transistors and %.1f ps on the model, %.1f ps apart" % (
        lock_offset * 1e12, offset * 1e12, (offset - lock_offset) * 1e12))
    window_end = settle_s + JUDGED_CYCLES * T_REF
    figure("phase_step_pct", agree.start_mismatch_pct((ref, errors), (model_rows[:, 0], model_rows[:, 1]),
                                                       window_end))

    transistor = judge_step(corner, step_wave, n, "frequency")
    rows = modelrun.step_response(fit_path, corner.folder / "model_frequency", corner.swallow, band, start.vctrl,
                                  STEP_STOP, frequency_step=FREQUENCY_STEP, phase_error0=offset)
    figure("freq_step_pct", agree.mismatch_pct(transistor, (rows[:, 0], rows[:, 1]), *STEP_WINDOW))
    trajectory("model frequency", rows[:, 0], rows[:, 1])


def main():
    corner = Corner()
    corner.priority = FIRST
    n = 16 + corner.swallow
    note("corner %s, vdd %.2f V, %.0f C, N %d" % (corner.name, corner.vdd, corner.temp, n))
    sweep, vctrl0 = preset(corner, n)
    closed_loop(corner, sweep, vctrl0, n)


if __name__ == "__main__":
    bench_main(main)
