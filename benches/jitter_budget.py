"""Jitter budget of one corner at its own divide ratio's lock point: an estimate from the ring's
impulse sensitivity and device noise, the unit-current chain's and the pump's noise, the filter
resistor and an assumed reference, each shaped by the fitted sampled loop."""

import math

import numpy as np

from deckrun import MeasureError, note, run
from loop import F_REF, pwl, start_point
from measure import edges, jitter, loopgain
from measure.spice import read_points, read_wrdata

# 50 MHz crystal oscillator, assumed: offset in Hz, L in dBc/Hz
REFERENCE_DBC = ((1e3, -120.0), (10e3, -140.0), (100e3, -150.0), (1e6, -155.0), (10e6, -155.0),
                 (25e6, -155.0))

# Kicks into r1 of 0.5 fC each, about a hundredth of the node's charge swing. Successive kicks
# are 3 periods plus the golden section apart, so that their phases spread evenly over the cycle
# however far the ring's period lies from the planned one. A kick of twice the charge follows
# four of them by exactly 4 periods, at the same phase, to test the kicks' linearity. A kick's
# shift is read from 2.5 periods after it, by when the ring's amplitude has settled to 0.3 % of
# the shift.
KICKS = 20
KICK_C = 0.5e-15
DOUBLED_AFTER = (3, 8, 13, 18)
KICK_SPACING = 3 + (math.sqrt(5) - 1) / 2
REPEAT_SPACING = 4
KICK_WIDTH_S = 20e-12
SETTLE_PERIODS = 2.5
LEAD_S = 4e-9
REFERENCE_PERIODS = 4
STEPS_A_PERIOD = 200

INSTANTS = 16
RING_DEVICES = ("xpi1", "xni1", "xps1", "xns1")
NOISE_FIT_HZ = 100e6
SPOT_HZ = 1e6

RING_SETUP = "jitter_ring_setup.spice"
RING_POINTS = "jitter_ring_points.spice"
NOISE_SETUP = "jitter_noise_setup.spice"
SPECTRA = "jitter_phase_noise.txt"


def device_column(device):
    model = "pmos" if device.startswith("xp") else "nmos"
    return "onoise_n.xvco.%s.nsg13_lv_%s" % (device, model)


def band_lines(band, vctrl, ac=False):
    lines = ["vb%d band%d 0 %s" % (bit, bit, "{vdd}" if band >> bit & 1 else "0") for bit in range(3)]
    lines.append("vctrl vctrl 0 dc %.6f%s" % (vctrl, " ac 1" if ac else ""))
    return lines


def kick_plan(period):
    """Every kick in time order, and the numbers of the doubled ones."""
    time = LEAD_S + (REFERENCE_PERIODS + 0.25) * period
    kicks, doubled = [], []
    for k in range(KICKS):
        kicks.append(jitter.Kick(time + KICK_WIDTH_S / 2, KICK_C))
        if k in DOUBLED_AFTER:
            time += REPEAT_SPACING * period
            doubled.append(len(kicks))
            kicks.append(jitter.Kick(time + KICK_WIDTH_S / 2, 2 * KICK_C))
        time += KICK_SPACING * period
    return kicks, doubled


def kick_source(kicks):
    points = [(0.0, 0.0)]
    for kick in kicks:
        start = kick.time_s - KICK_WIDTH_S / 2
        points += [(start, 0.0), (kick.time_s, 2 * kick.charge_c / KICK_WIDTH_S), (start + KICK_WIDTH_S, 0.0)]
    return pwl("ikick 0 xvco.r1", points)


def write(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("\n".join(lines) + "\n")


def ring_kicks(corner, band, vctrl, period):
    kicks, doubled = kick_plan(period)
    stop = kicks[-1].time_s + (SETTLE_PERIODS + 1.5) * period
    write(corner.folder / "jitter_ring", RING_SETUP,
          band_lines(band, vctrl) + [kick_source(kicks), ".tran 1p %.4gn 0 %.4gp" % (
              stop * 1e9, period / STEPS_A_PERIOD * 1e12)])
    _, cpu, folder = run(corner, "jitter_ring", shared=True)
    wave = read_wrdata(folder / "jitter_ring.txt")
    t = wave["time"]
    out = wave["v(vco_out)"]
    level = corner.vdd / 2
    rises = edges.crossings(t, out, level, "rise", "vco_out")
    falls = edges.crossings(t, out, level, "fall", "vco_out")
    measured, shifts = jitter.kick_shifts(rises, falls, kicks, LEAD_S, SETTLE_PERIODS * period)
    single = [shift for k, shift in enumerate(shifts) if k not in doubled]
    return wave, rises, measured, single, [shifts[k] for k in doubled], cpu


def instants(wave, rises, period):
    """Node voltages at INSTANTS phases of the first whole cycle after the lead."""
    first = rises[rises > LEAD_S + period][0]
    phases = np.arange(INSTANTS) / INSTANTS
    times = first + phases * period
    nodes = {name: np.interp(times, wave["time"], wave["v(xvco.%s)" % name])
             for name in ("r1", "r2", "r3", "nsum", "pst")}
    return phases, nodes


def ring_device_noise(corner, band, vctrl, nodes):
    lines = band_lines(band, vctrl) + [".csparam ring_points=%d" % INSTANTS]
    for name, values in nodes.items():
        lines += [".csparam %s_%d=%.6f" % (name, k, value) for k, value in enumerate(values)]
    write(corner.folder / "jitter_ring_noise", RING_POINTS, lines)
    _, cpu, folder = run(corner, "jitter_ring_noise", shared=True)
    columns = [device_column(device) for device in RING_DEVICES]
    devices = {device: [] for device in RING_DEVICES}
    shares = []
    for k in range(INSTANTS):
        found = jitter.read_noise(folder / ("ring_noise_%d" % k), columns + ["onoise_spectrum"])
        for device, column in zip(RING_DEVICES, columns):
            f, density = found[column]
            kept = f <= NOISE_FIT_HZ
            devices[device].append(jitter.white_and_flicker(f[kept], density[kept]))
        f, total = found["onoise_spectrum"]
        spot = np.interp(SPOT_HZ, f, total**2)
        if spot > 0:
            shares.append(sum(np.interp(SPOT_HZ, *found[column]) ** 2 for column in columns) / spot)
    if not shares:
        raise MeasureError("jitter_ring_noise: no noise into r1 at any instant")
    return devices, min(shares), cpu


def chain_and_pump(corner, band, vctrl):
    write(corner.folder / "jitter_noise", NOISE_SETUP, band_lines(band, vctrl, ac=True))
    log, cpu, folder = run(corner, "jitter_noise", shared=True)
    gains = read_points(log, "jitter_gain", ("nsum", "pst"))
    mix = read_points(log, "jitter_mix", ("gain",))
    if len(gains) != 1 or len(mix) != 1 or gains[0][0] <= 0 or gains[0][1] >= 0 or abs(mix[0][0] - 1) > 1e-3:
        raise MeasureError("jitter_noise: starving gate gains from vctrl %s and their mix %s, expected "
                           "nsum rising, pst falling and the mix at 1" % (gains, mix))
    chain = jitter.read_noise(folder / "jitter_chain", ["onoise_spectrum"])["onoise_spectrum"]
    pump = jitter.read_noise(folder / "jitter_pump", ["onoise_spectrum"])["onoise_spectrum"]
    kept = pump[0] <= NOISE_FIT_HZ
    return chain, jitter.white_and_flicker(pump[0][kept], pump[1][kept]), device_shares(log), cpu


def device_shares(log, shown=4):
    """The devices with the largest share of the chain's noise at 1 MHz, from the deck's list."""
    values = {}
    for line in log.splitlines():
        name, sign, value = line.partition(" = ")
        if sign and name.startswith("onoise_n."):
            values.setdefault(name.strip()[len("onoise_n."):], float(value))
    totals = {name: value for name, value in values.items()
              if not any(other != name and name.startswith(other + "_") for other in values)}
    whole = sum(value**2 for value in totals.values())
    if not whole > 0:
        raise MeasureError("jitter_noise: no device noise listed at 1 MHz")
    ranked = sorted(totals, key=totals.get, reverse=True)[:shown]
    return [(name.rsplit(".", 1)[0], totals[name] ** 2 / whole) for name in ranked]


def budget(corner, table, values, loop_at):
    """Rms jitter in seconds at the corner's own divide ratio; prints every source as a note."""
    n = 16 + corner.swallow
    band, vctrl = start_point(table, n)
    charge_gain = values.transfer.lock_interval().gain
    point = loopgain.lock_point(table, values.iup, values.idn, n, band, values.fref, charge_gain)
    loop = loop_at(point, values)
    period = 1 / (n * F_REF)
    note("jitter budget at N %d, band %d, vctrl %.3f V, the lock point of the loop bench's start "
         "(band table); the figure is an estimate from simulated sensitivities and device noise, "
         "not a simulated random jitter" % (n, band, vctrl))

    wave, rises, measured, shifts, doubled, ring_cpu = ring_kicks(corner, band, vctrl, period)
    sensitivity = jitter.Sensitivity(shifts)
    note("ring runs at %.4f GHz with band %d and vctrl held, %.3f %% from N times the reference" % (
        1e-9 / measured, band, (period / measured - 1) * 100))
    note("impulse sensitivity of r1 from %d kicks of %.1f fC: rms %.3g rad/fC, mean %.3g rad/fC, "
         "peak %.3g rad/fC" % (len(shifts), KICK_C * 1e15, sensitivity.rms() * 1e-15,
                               sensitivity.mean() * 1e-15, np.max(np.abs(sensitivity.value)) * 1e-15))
    for shift in doubled:
        note("kick of %.1f fC at phase %.3f reads %.3f of the sensitivity of the %.1f fC kicks there" % (
            shift.charge_c * 1e15, shift.phase, shift.sensitivity / sensitivity.at(shift.phase), KICK_C * 1e15))
    note("r2 and r3 are taken as r1 shifted by a third of the cycle, since the three stages are "
         "drawn alike; r3 also drives the level restorer, which this leaves out")

    phases, nodes = instants(wave, rises, measured)
    devices, share, noise_cpu = ring_device_noise(corner, band, vctrl, nodes)
    ring = jitter.ring_noise(sensitivity, phases, devices)
    note("ring device noise at %d instants: stage devices %s give at least %.0f %% of the noise "
         "into r1 at 1 MHz" % (INSTANTS, ", ".join(RING_DEVICES), share * 100))
    note("ring frequency noise %.3g Hz2/Hz white and %.3g Hz2 of flicker (K/f)" % (
        ring.white / (2 * math.pi) ** 2, ring.flicker / (2 * math.pi) ** 2))

    chain, (pump_white, pump_flicker), ranked, chain_cpu = chain_and_pump(corner, band, vctrl)
    tail_slope = loopgain.slope_at(table.vctrl, 8 * table.icp[band], min(max(vctrl, 0.30), 0.80))
    spot = math.sqrt(jitter.log_interpolate(SPOT_HZ, chain[0], chain[1] ** 2))
    note("unit-current chain at 1 MHz: %.0f nV/rtHz at vctrl, %.1f pA/rtHz of tail current over "
         "%.0f uA/V, %.0f MHz/mA" % (spot * 1e9, spot * tail_slope * 1e12, tail_slope * 1e6,
                                    point.kv / tail_slope / 1e9))
    note("chain noise at 1 MHz mostly from %s" % ", ".join(
        "%s %.0f %%" % (name, share * 100) for name, share in ranked))
    on_share = values.pfd_reset_s * values.fref
    note("pump with both branches on: %.2f pA/rtHz white, flicker %.3g A2; on %.0f ps of every "
         "reference period" % (math.sqrt(pump_white) * 1e12, pump_flicker, values.pfd_reset_s * 1e12))

    inputs = jitter.Inputs(ring=ring, chain_f=chain[0], chain_v=chain[1], pump_white=pump_white,
                           pump_flicker=pump_flicker, on_share=on_share,
                           resistor_v2=jitter.resistor_voltage(values.r_ohm, corner.temp),
                           reference=REFERENCE_DBC)
    each, total, f, spectra = jitter.budget(loop, inputs)
    note("loop at N %d: f_c %.2f MHz, the fitted sampled loop" % (n, loop.margins()[0] / 1e6))
    for name in jitter.SOURCES:
        note("jitter from %s %.2f ps rms, 10 kHz to 25 MHz" % (name, each[name] * 1e12))
    note("jitter estimate %.2f ps rms at %.0f MHz" % (total * 1e12, n * F_REF / 1e6))
    note("jitter decks ran in %.0f s of CPU (kicks %.0f s, ring noise %.0f s, chain and pump %.0f s)" % (
        ring_cpu + noise_cpu + chain_cpu, ring_cpu, noise_cpu, chain_cpu))

    columns = [f] + [jitter.sideband_dbc(spectra[name]) for name in jitter.SOURCES]
    columns.append(jitter.sideband_dbc(sum(spectra.values())))
    np.savetxt(corner.folder / SPECTRA, np.column_stack(columns),
               header=" ".join(("frequency",) + jitter.SOURCES + ("total",)), comments="", fmt="%.6e")
    return total
