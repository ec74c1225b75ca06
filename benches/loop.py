#!/usr/bin/env python3
"""Closed loop on transistors at one corner: settle, lock, spur, power, strikes, steps."""


import numpy as np

import model
from deckrun import Corner, bench_main, figure, note, run
from measure import edges
from measure.spice import read_wrdata

F_REF = 50e6
T_REF = 1 / F_REF
EDGE_S = 50e-12

# timeline of the run
SETTLE = 1.5e-6
STRIKES = ((+0.2e-12, SETTLE + 10e-9), (-0.2e-12, SETTLE + 0.5e-6 + 10e-9))
STRIKE_WATCH = 0.5e-6
PHASE_STEP = (2.5e-6, 1e-9)
FREQUENCY_STEP = (3.5e-6, 0.005)
STOP = 4.5e-6

# first reference edge, placed so that it leads the first divided edge by about 2 ns at tt
FIRST_EDGE = 14.5e-9
RING_START = 3e-9

TAU_FALL = 200e-12
TAU_RISE = 50e-12


def reference_edges():
    """Rising edges of the reference with its phase and frequency steps."""
    times = [FIRST_EDGE]
    while times[-1] < STOP:
        period = T_REF if times[-1] < FREQUENCY_STEP[0] else T_REF / (1 + FREQUENCY_STEP[1])
        times.append(times[-1] + period)
    return [t + (PHASE_STEP[1] if t >= PHASE_STEP[0] else 0.0) for t in times if t < STOP]


def reference_source(vdd):
    points = [(0.0, 0.0)]
    for rise in reference_edges():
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
    body = " ".join("%.6g %.6g" % point for point in points)
    words = body.split()
    lines = [head + " pwl("]
    for k in range(0, len(words), 12):
        lines.append("+ " + " ".join(words[k:k + 12]))
    lines.append("+ )")
    return "\n".join(lines)


def start_point(table, n):
    """Preset band and starting vctrl: the band search's choice and its lock voltage."""
    band = table.choose_band(n * F_REF)
    return band, table.lock_vctrl(band, n * F_REF)


def stimulus(corner, band, vctrl0):
    bits = {"band%d" % k: (band >> k) & 1 for k in range(3)}
    bits.update({"swallow%d" % k: (corner.swallow >> k) & 1 for k in range(3)})
    lines = [".param %s=%d" % item for item in sorted(bits.items())]
    lines.append(".param vctrl0=%.5f t_stop=%.4g" % (vctrl0, STOP))
    lines.append(reference_source(corner.vdd))
    for index, (charge, start) in enumerate(STRIKES):
        lines.append(strike_source("istrike%d" % index, charge, start))
    path = corner.folder / "loop" / "loop_stimulus.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def judge(corner, wave, n):
    t = wave["time"]
    f_target = n * F_REF
    level = corner.vdd / 2
    out = edges.crossings(t, wave["v(clk_out)"], level, "rise")
    ref = edges.crossings(t, wave["v(ref)"], level, "rise")
    fdiv = edges.crossings(t, wave["v(fdiv)"], level, "rise")

    # free-running frequency before the first edge reaches the PFD
    f_start = edges.mean_frequency(out, RING_START, min(ref[0], fdiv[0]))
    figure("init_error_pct", (f_start / f_target - 1) * 100)
    errors = edges.phase_error_series(ref, fdiv)
    note("first phase error %.3f ns" % (errors[0] * 1e9))

    window = (SETTLE - 10 * T_REF, SETTLE)
    f_lock = edges.mean_frequency(out, *window)
    figure("lock_ppm", abs(edges.ppm_error(f_lock, f_target)))
    figure("spur_dbc", edges.spur_dbc(out, window[0], window[1], F_REF))
    figure("power_mw", edges.average_power_mw(t, wave["i(vdut)"], corner.vdd, *window))

    worst = 0.0
    for charge, when in STRIKES:
        deviation = edges.max_period_deviation_pct(out, when, when + STRIKE_WATCH, 1 / f_target)
        note("strike %+.1f pC moves the period by up to %.2f %%" % (charge * 1e12, deviation))
        worst = max(worst, deviation)
    figure("strike_period_pct", worst)

    vctrl = wave["v(vctrl)"]
    for edge, error in zip(ref, errors):
        if edge >= PHASE_STEP[0] - 2 * T_REF:
            note("trajectory %.4f us phase %.4f ns vctrl %.5f V" % (
                edge * 1e6, error * 1e9, np.interp(edge, t, vctrl)))


def main():
    corner = Corner()
    n = 16 + corner.swallow
    note("corner %s, vdd %.2f V, %.0f C, N %d" % (corner.name, corner.vdd, corner.temp, n))
    table = model.blocks(corner, judged=False)

    band, vctrl0 = start_point(table, n)
    note("preset band %d, vctrl started at %.4f V from the oscillator bench" % (band, vctrl0))

    stimulus(corner, band, vctrl0)
    _, cpu, folder = run(corner, "loop", timeout_s=3600)
    figure("cpu_s", cpu)
    judge(corner, read_wrdata(folder / "loop.txt"), n)


if __name__ == "__main__":
    bench_main(main)
