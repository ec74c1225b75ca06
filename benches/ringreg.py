#!/usr/bin/env python3
"""Ring supply regulator benches. "ac": loop gain and phase margin with the ring's load, supply
rejection and output noise, the output held at the lowest supply (benches/ringreg_loop.sp,
ringreg_supply.sp). "start": start from a supply ramp and the load steps of a band change
(benches/ringreg_step.sp)."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from deckrun import Corner, bench_main, children_cpu, figure, note, run  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.edges import crossings, peak_excursion, settle_time  # noqa: E402
from measure.regulator import loop_margins, open_copy, rejection_db, spot_values  # noqa: E402
from measure.spice import read_wrdata  # noqa: E402

# the ring's mean supply current from band 0 at 0.30 V to band 7 at 0.80 V, with room: 0.70 mA
# in band 4 at 0.55 V on a 1.0 V rail at tt (study on the schematic, doc/datasheet.rst, "What
# the ring needs from it")
LOADS_A = (0.3e-3, 1.0e-3, 2.0e-3)
STEP_A = (0.3e-3, 2.0e-3)
# the ring's slope against its rail (0.71 mS at 1.0 V in the same study) and the capacitance
# that its stages switch, written into the decks' load include
LOAD_OHM = 1.4e3
LOAD_F = 3e-12
HOLD_VDD = 1.14
HOLD_LOAD_A = 2.0e-3
HOLD_TEMPS = (-40.0, 125.0)
RIPPLE_HZ = (0.3e6, 1e6, 3e6, 10e6, 30e6)
NOISE_HZ = (1e6, 10e6)
LOAD_INCLUDE = "ringreg_load.spice"
OPEN_INCLUDE = "ringreg_open.spice"
START_TOLERANCE = 0.05
STEP_AT = (8e-6, 10e-6)
STEP_SETTLE = 0.01


def write(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("\n".join(lines) + "\n")


def hold_temps(corner):
    return [corner.temp] + [t for t in HOLD_TEMPS if t != corner.temp]


def loads_lines(corner):
    temps = hold_temps(corner)
    lines = [".param iload=%g" % LOADS_A[1], ".param step_low=%g step_high=%g" % STEP_A,
             ".param load_ohm=%g load_f=%g" % (LOAD_OHM, LOAD_F), ".csparam nloads=%d" % len(LOADS_A)]
    lines += [".csparam load_%d=%g" % (k, load) for k, load in enumerate(LOADS_A)]
    lines += [".csparam nhold=%d" % len(temps)]
    for k, temp in enumerate(temps):
        lines += [".csparam hold_temp_%d=%g" % (k, temp), ".csparam hold_vdd_%d=%g" % (k, HOLD_VDD),
                  ".csparam hold_load_%d=%g" % (k, HOLD_LOAD_A)]
    return lines


def loop(corner):
    folder = corner.folder / "ringreg_loop"
    text, moved = open_copy(corner.netlist.read_text())
    note("loop cut at the gates of %s" % ", ".join(moved))
    write(folder, OPEN_INCLUDE, [text])
    write(folder, LOAD_INCLUDE, loads_lines(corner))
    log, cpu, folder = run(corner, "ringreg_loop")
    loads = re.findall(r"^ringreg_load (\d+) (\S+)", log, re.M)
    if len(loads) != len(LOADS_A):
        raise MeasureError("ringreg_loop: %d loads ran, expected %d" % (len(loads), len(LOADS_A)))
    margins = []
    for k, load in loads:
        wave = read_wrdata(folder / ("ringreg_loop_%s" % k))
        f = wave["frequency"]
        gain_db, ugf, pm = loop_margins(f, wave["tr"] + 1j * wave["ti"])
        note("load %.2f mA: loop gain %.1f dB, crossover %.1f MHz, phase margin %.1f deg"
             % (float(load) * 1e3, gain_db, ugf / 1e6, pm))
        margins.append(pm)
    note("ringreg_loop ran in %.1f s of CPU" % cpu)
    figure("pm_deg", min(margins))


def supply(corner):
    folder = corner.folder / "ringreg_supply"
    write(folder, LOAD_INCLUDE, loads_lines(corner))
    log, cpu, folder = run(corner, "ringreg_supply")
    op = re.findall(r"^ringreg_op (\S+) (\S+) (\S+)", log, re.M)
    if len(op) != 1:
        raise MeasureError("ringreg_supply: %d operating point lines, expected one" % len(op))
    vdd, vring, idd = (float(x) for x in op[0])
    load = LOADS_A[1] + vring / LOAD_OHM
    note("vring %.4f V at vdd %.3f V; the regulator draws %.3f mA, of which %.3f mA feed the load"
         % (vring, vdd, idd * 1e3, load * 1e3))
    figure("quiescent_ua", (idd - load) * 1e6)
    wave = read_wrdata(folder / "ringreg_psrr.txt")
    rejection = rejection_db(wave["frequency"], wave["gr"], wave["gi"], RIPPLE_HZ)
    for hz, db in zip(RIPPLE_HZ, rejection):
        note("supply rejection at %g MHz: %.1f dB" % (hz / 1e6, db))
    figure("psrr_worst_db", max(rejection))
    noise = read_wrdata(folder / "ringreg_noise.txt")
    density = spot_values(noise["frequency"], noise["density"], NOISE_HZ, "vring noise")
    for hz, value in zip(NOISE_HZ, density):
        note("vring noise at %g MHz: %.1f nV/rtHz" % (hz / 1e6, value * 1e9))
    figure("noise_1mhz_nv", density[0] * 1e9)
    hold = re.findall(r"^ringreg_hold (\d+) (\S+) (\S+) (\S+) (\S+)", log, re.M)
    expected = len(hold_temps(corner))
    if len(hold) != expected:
        raise MeasureError("ringreg_supply: %d holding cases ran, expected %d" % (len(hold), expected))
    drops = []
    for _, temp, hvdd, load, hvring in hold:
        drop = (vring - float(hvring)) / vring * 100
        drops.append(drop)
        note("at %s C, vdd %.3f V and %.2f mA: vring %.4f V, %.2f %% below the corner's operating point"
             % (temp, float(hvdd), float(load) * 1e3, float(hvring), drop))
    note("ringreg_supply ran in %.1f s of CPU" % cpu)
    figure("hold_drop_pct", max(drops))


def step(corner):
    write(corner.folder / "ringreg_step", LOAD_INCLUDE, loads_lines(corner))
    log, cpu, folder = run(corner, "ringreg_step")
    wave = read_wrdata(folder / "ringreg_step.txt")
    t, vdd, vring = wave["time"], wave["v(vdd)"], wave["v(vring)"]
    final = float(vring[(t > STEP_AT[0] - 1e-6) & (t < STEP_AT[0])].mean())
    ready = crossings(t, vdd, 0.95 * vdd[-1], "rise", "vdd")[0]
    start = settle_time(t[t < STEP_AT[0]], vring[t < STEP_AT[0]], final, START_TOLERANCE, ready) - ready
    note("vring %.4f V before the load step, within %.0f %% %.3f us after the supply reached 95 %%"
         % (final, START_TOLERANCE * 100, start * 1e6))
    figure("start_us", start * 1e6)
    worst, slowest = 0.0, 0.0
    for k, at in enumerate(STEP_AT):
        stop = STEP_AT[k + 1] if k + 1 < len(STEP_AT) else t[-1]
        move = peak_excursion(t, vring, at, stop, 0.5e-6)
        window = (t >= at) & (t <= stop)
        after = float(vring[window][-20:].mean())
        settle = settle_time(t[window], vring[window], after, STEP_SETTLE, at) - at
        note("load step at %.0f us: vring moves %+.1f mV, within %.0f %% of its new level after %.0f ns"
             % (at * 1e6, move * 1e3, STEP_SETTLE * 100, settle * 1e9))
        worst, slowest = max(worst, abs(move)), max(slowest, settle)
    note("ringreg_step ran in %.1f s of CPU" % cpu)
    figure("step_mv", worst * 1e3)
    figure("step_settle_ns", slowest * 1e9)


# two benches: the small-signal figures, and the transient, which a loop without margin keeps
# from settling; apart, the margin is still printed when the transient cannot be judged
PARTS = {"ac": (loop, supply), "start": (step,)}


def main(argv):
    if len(argv) != 2 or argv[1] not in PARTS:
        raise MeasureError("usage: benches/ringreg.py %s" % "|".join(PARTS))
    corner = Corner()
    note("corner %s, vdd %.2f V, %.0f C" % (corner.name, corner.vdd, corner.temp))
    start = children_cpu()
    parts = PARTS[argv[1]]
    with ThreadPoolExecutor(len(parts)) as pool:
        for future in [pool.submit(part, corner) for part in parts]:
            future.result()
    note("the regulator's %s decks took %.0f s of CPU" % (argv[1], children_cpu() - start))


if __name__ == "__main__":
    bench_main(main, sys.argv)
