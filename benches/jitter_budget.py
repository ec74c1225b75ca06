"""Jitter budget of one corner at the lock points that bound it: an estimate from the ring's
impulse sensitivity and device noise, the unit-current chain's and the pump's noise, the filter
resistor and an assumed reference, each shaped by the fitted sampled loop at that point."""

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from deckrun import MeasureError, note, run
from loop import F_REF, pwl, write_include
from measure import edges, jitter, loopgain
from measure.spice import read_points, read_wrdata

# 50 MHz crystal oscillator, assumed: offset in Hz, L in dBc/Hz
REFERENCE_DBC = ((1e3, -120.0), (10e3, -140.0), (100e3, -150.0), (1e6, -155.0), (10e6, -155.0),
                 (25e6, -155.0))

# Kicks into r1 of 0.5 fC each, about a hundredth of the node's charge swing. The even kicks
# step by the golden section of a cycle and each odd kick lands half a cycle after the even one
# before it, so that either half alone spreads evenly over the cycle. The phases hold only for
# the ring's own period, which a short run without kicks measures first, because the band
# table's lock voltage leaves the ring about 0.1 % off and that drift over 150 periods bunched
# the halves' phases. A kick of twice the charge follows four of them by exactly 4 periods, at
# the same phase, to test the kicks' linearity. A kick's shift is read from 2.5 periods after
# it, by when the ring's amplitude has settled to 0.3 % of the shift, over at least one period
# before the next kick.
KICKS = 40
KICK_C = 0.5e-15
DOUBLED_AFTER = (7, 17, 27, 37)
HALVES_LIMIT = 0.25
GOLDEN = (math.sqrt(5) - 1) / 2
REPEAT_SPACING = 4
KICK_WIDTH_S = 20e-12
SETTLE_PERIODS = 2.5
LEAD_S = 4e-9
REFERENCE_PERIODS = 4
# 200 steps a period moved the ring's white noise by 0.8 % at twice the CPU
STEPS_A_PERIOD = 100

# both starving gates held at their cycle average, then each stepped alone by 5 mV in the
# direction that speeds the ring; the frequency is read over whole periods in each window
GATE_STEP_V = 0.005
SPLIT_LEAD_S = 3e-9
SPLIT_PERIODS = 8
SPLIT_SETTLE_PERIODS = 2
SPLIT_STEP_S = 20e-12

INSTANTS = 16
# the first stage's devices and their drawn fingers in ip/vco.sp (xpi1_1 to xpi1_4 and so on);
# the fingers' noise is independent and adds in power
RING_DEVICES = {"xpi1": 4, "xni1": 2, "xps1": 12, "xns1": 6}
NOISE_FIT_HZ = 100e6
SPOT_HZ = 1e6

RING_SETUP = "jitter_ring_setup.spice"
RING_POINTS = "jitter_ring_points.spice"
SPLIT_SETUP = "jitter_split_setup.spice"
NOISE_SETUP = "jitter_noise_setup.spice"
SPECTRA = "jitter_phase_noise.txt"
SHARES = "jitter_shares.txt"

# Edges are read on r2, inside the ring. The prescaler loads vco_out differently in each of
# its states, which moved the output edges enough to misread the kicks.
READOUT = "xvco.r2"


def device_columns(device):
    """The noise columns of a ring device's fingers."""
    model = "pmos" if device.startswith("xp") else "nmos"
    return ["onoise_n.xvco.%s_%d.nsg13_lv_%s" % (device, finger, model)
            for finger in range(1, RING_DEVICES[device] + 1)]


def device_density(found, device):
    """(frequency, density) of a ring device: its fingers' densities added in power."""
    columns = device_columns(device)
    f = found[columns[0]][0]
    for column in columns[1:]:
        if not np.array_equal(found[column][0], f):
            raise MeasureError("jitter_ring_noise: %s holds other frequencies than %s" % (column, columns[0]))
    return f, np.sqrt(sum(found[column][1] ** 2 for column in columns))


def band_lines(band, vctrl, ac=False):
    lines = ["vb%d band%d 0 %s" % (bit, bit, "{vdd}" if band >> bit & 1 else "0") for bit in range(3)]
    lines.append("vctrl vctrl 0 dc %.6f%s" % (vctrl, " ac 1" if ac else ""))
    return lines


def kick_phase(k):
    return (k // 2 * GOLDEN + 0.5 * (k % 2)) % 1.0


def kick_plan(period):
    """Every kick in time order, and the numbers of the doubled ones."""
    time = LEAD_S + (REFERENCE_PERIODS + 0.25) * period
    shortest = SETTLE_PERIODS + 1
    kicks, doubled = [], []
    for k in range(KICKS):
        kicks.append(jitter.Kick(time + KICK_WIDTH_S / 2, KICK_C))
        if k in DOUBLED_AFTER:
            time += REPEAT_SPACING * period
            doubled.append(len(kicks))
            kicks.append(jitter.Kick(time + KICK_WIDTH_S / 2, 2 * KICK_C))
        step = (kick_phase(k + 1) - kick_phase(k)) % 1.0
        time += (step + math.ceil(shortest - step)) * period
    return kicks, doubled


def ring_period(corner, tag, band, vctrl, period):
    """The ring's period with band and vctrl held, from a run as long as the kick run's lead."""
    stop = LEAD_S + (REFERENCE_PERIODS + 4) * period
    name = "jitter_ring_lead_" + tag
    write_include(corner.folder / name, RING_SETUP, band_lines(band, vctrl) + [
        ".tran 1p %.4gn 0 %.4gp" % (stop * 1e9, period / STEPS_A_PERIOD * 1e12)])
    _, cpu, folder = run(corner, "jitter_ring", name=name)
    wave = read_wrdata(folder / "jitter_ring.txt")
    rises = edges.crossings(wave["time"], wave["v(%s)" % READOUT], corner.vdd / 2, "rise", READOUT)
    return 1 / jitter.held_frequency(rises, LEAD_S + period, stop), cpu


def kick_source(kicks):
    points = [(0.0, 0.0)]
    for kick in kicks:
        start = kick.time_s - KICK_WIDTH_S / 2
        points += [(start, 0.0), (kick.time_s, 2 * kick.charge_c / KICK_WIDTH_S), (start + KICK_WIDTH_S, 0.0)]
    return pwl("ikick 0 xvco.r1", points)


def ring_kicks(corner, tag, band, vctrl, period):
    period, lead_cpu = ring_period(corner, tag, band, vctrl, period)
    kicks, doubled = kick_plan(period)
    stop = kicks[-1].time_s + (SETTLE_PERIODS + 1.5) * period
    name = "jitter_ring_" + tag
    write_include(corner.folder / name, RING_SETUP,
                  band_lines(band, vctrl) + [kick_source(kicks), ".tran 1p %.4gn 0 %.4gp" % (
                      stop * 1e9, period / STEPS_A_PERIOD * 1e12)])
    _, cpu, folder = run(corner, "jitter_ring", name=name)
    wave = read_wrdata(folder / "jitter_ring.txt")
    t = wave["time"]
    out = wave["v(%s)" % READOUT]
    level = corner.vdd / 2
    rises = edges.crossings(t, out, level, "rise", READOUT)
    falls = edges.crossings(t, out, level, "fall", READOUT)
    measured, shifts = jitter.kick_shifts(rises, falls, kicks, LEAD_S, SETTLE_PERIODS * period)
    single = [shift for k, shift in enumerate(shifts) if k not in doubled]
    return wave, rises, measured, single, [shifts[k] for k in doubled], lead_cpu + cpu


def split_plan(period):
    """(start, stop) of the windows with both gates at rest, nsum stepped and pst stepped."""
    windows = []
    start = SPLIT_LEAD_S
    for _ in range(3):
        windows.append((start, start + SPLIT_PERIODS * period))
        start += (SPLIT_PERIODS + SPLIT_SETTLE_PERIODS) * period
    return windows


def gate_sources(windows, nsum, pst):
    """Sources that hold the starving gates: nsum up after the first window, then back as pst
    goes down after the second."""
    (_, rest_end), (_, n_end), _ = windows
    up = nsum + GATE_STEP_V
    down = pst - GATE_STEP_V
    n_points = [(0.0, nsum), (rest_end, nsum), (rest_end + SPLIT_STEP_S, up), (n_end, up),
                (n_end + SPLIT_STEP_S, nsum)]
    p_points = [(0.0, pst), (n_end, pst), (n_end + SPLIT_STEP_S, down)]
    return [pwl("vhn xvco.nsum 0", n_points), pwl("vhp xvco.pst 0", p_points)]


def gate_slopes(corner, tag, band, vctrl, nodes, period):
    """The ring frequency's slope in Hz/V against nsum alone and pst alone, both held at their
    cycle averages, and the held frequency."""
    nsum, pst = float(np.mean(nodes["nsum"])), float(np.mean(nodes["pst"]))
    windows = split_plan(period)
    stop = windows[-1][1] + period
    name = "jitter_split_" + tag
    write_include(corner.folder / name, SPLIT_SETUP,
                  band_lines(band, vctrl) + gate_sources(windows, nsum, pst) + [".tran 1p %.4gn 0 %.4gp" % (
                      stop * 1e9, period / STEPS_A_PERIOD * 1e12)])
    _, cpu, folder = run(corner, "jitter_split", name=name)
    wave = read_wrdata(folder / "jitter_split.txt")
    rises = edges.crossings(wave["time"], wave["v(%s)" % READOUT], corner.vdd / 2, "rise", READOUT)
    rest, stepped_n, stepped_p = (jitter.held_frequency(rises, *window) for window in windows)
    return (stepped_n - rest) / GATE_STEP_V, (stepped_p - rest) / -GATE_STEP_V, rest, nsum, pst, cpu


def instants(wave, rises, period):
    """Node voltages at INSTANTS phases of the first whole cycle after the lead."""
    first = rises[rises > LEAD_S + period][0]
    phases = np.arange(INSTANTS) / INSTANTS
    times = first + phases * period
    nodes = {name: np.interp(times, wave["time"], wave["v(xvco.%s)" % name])
             for name in ("r1", "r2", "r3", "nsum", "pst")}
    return phases, nodes


def ring_device_noise(corner, tag, band, vctrl, nodes):
    lines = band_lines(band, vctrl) + [".csparam ring_points=%d" % INSTANTS]
    for name, values in nodes.items():
        lines += [".csparam %s_%d=%.6f" % (name, k, value) for k, value in enumerate(values)]
    write_include(corner.folder / ("jitter_ring_noise_" + tag), RING_POINTS, lines)
    _, cpu, folder = run(corner, "jitter_ring_noise", name="jitter_ring_noise_" + tag)
    columns = [column for device in RING_DEVICES for column in device_columns(device)]
    devices = {device: [] for device in RING_DEVICES}
    shares = []
    for k in range(INSTANTS):
        found = jitter.read_noise(folder / ("ring_noise_%d" % k), columns + ["onoise_spectrum"])
        for device in RING_DEVICES:
            f, density = device_density(found, device)
            kept = f <= NOISE_FIT_HZ
            devices[device].append(jitter.white_and_flicker(f[kept], density[kept]))
        f, total = found["onoise_spectrum"]
        spot = np.interp(SPOT_HZ, f, total**2)
        if spot > 0:
            shares.append(sum(np.interp(SPOT_HZ, *found[column]) ** 2 for column in columns) / spot)
    if not shares:
        raise MeasureError("jitter_ring_noise: no noise into r1 at any instant")
    return devices, min(shares), cpu


def chain_and_pump(corner, tag, band, vctrl, slope_n, slope_p):
    write_include(corner.folder / ("jitter_noise_" + tag), NOISE_SETUP, band_lines(band, vctrl, ac=True) + [
        ".csparam slope_n=%.6e" % (slope_n * 1e-9), ".csparam slope_p=%.6e" % (slope_p * 1e-9)])
    log, cpu, folder = run(corner, "jitter_noise", name="jitter_noise_" + tag)
    gains = read_points(log, "jitter_gain", ("nsum", "pst"))
    weights = read_points(log, "jitter_weight", ("nsum", "pst"))
    mix = read_points(log, "jitter_mix", ("gain",))
    if len(gains) != 1 or len(mix) != 1 or gains[0][0] <= 0 or gains[0][1] >= 0 or abs(mix[0][0] - 1) > 1e-3:
        raise MeasureError("jitter_noise: starving gate gains from vctrl %s and their mix %s, expected "
                           "nsum rising, pst falling and the mix at 1" % (gains, mix))
    split = jitter.GateSplit(slope_n, slope_p, *gains[0])
    if len(weights) != 1 or not np.allclose(weights[0], split.weights(), rtol=1e-4, atol=0):
        raise MeasureError("jitter_noise: gate weights %s, expected %s from the measured split" % (
            weights, split.weights()))
    chain = jitter.read_noise(folder / "jitter_chain", ["onoise_spectrum"])["onoise_spectrum"]
    pump = jitter.read_noise(folder / "jitter_pump", ["onoise_spectrum"])["onoise_spectrum"]
    kept = pump[0] <= NOISE_FIT_HZ
    shares = folder / SHARES
    if not shares.is_file():
        raise MeasureError("jitter_noise: no device list %s" % shares)
    ranked = device_shares(shares.read_text())
    return chain, jitter.white_and_flicker(pump[0][kept], pump[1][kept]), ranked, split, cpu


def device_shares(text, shown=4):
    """The devices with the largest share of the chain's noise at 1 MHz, from the deck's list."""
    values = {}
    for line in text.splitlines():
        name, sign, value = line.partition(" = ")
        if sign and name.startswith("onoise_n."):
            try:
                number = float(value)
            except ValueError:
                raise MeasureError("jitter_noise: device list line %r is not a number" % line) from None
            values.setdefault(name.strip()[len("onoise_n."):], number)
    totals = {name: value for name, value in values.items()
              if not any(other != name and name.startswith(other + "_") for other in values)}
    # a device drawn in separate fingers (xnd_1 to xnd_16) is one device, its fingers added in power
    powers = {}
    for name, value in totals.items():
        device = re.sub(r"_\d+$", "", name.rsplit(".", 1)[0])
        powers[device] = powers.get(device, 0.0) + value**2
    whole = sum(powers.values())
    if not whole > 0:
        raise MeasureError("jitter_noise: no device noise listed at 1 MHz")
    ranked = sorted(powers, key=powers.get, reverse=True)[:shown]
    return [(device, powers[device] / whole) for device in ranked]


def point_inputs(corner, table, values, point, label):
    """Every source's input to the budget at one lock point, each from its own deck or
    assumption, with the CPU of the decks; prints what the decks found."""
    band, vctrl = point.band, point.vctrl
    tag = "n%d_b%d" % (point.n, band)
    period = 1 / (point.n * F_REF)

    wave, rises, measured, shifts, doubled, ring_cpu = ring_kicks(corner, tag, band, vctrl, period)
    sensitivity = jitter.Sensitivity(shifts)
    note("%s: ring runs at %.4f GHz with band %d and vctrl held, %.3f %% from N times the reference" % (
        label, 1e-9 / measured, band, (period / measured - 1) * 100))
    note("%s: impulse sensitivity of r1 from %d kicks of %.1f fC: rms %.3g rad/fC, mean %.3g rad/fC, "
         "peak %.3g rad/fC" % (label, len(shifts), KICK_C * 1e15, sensitivity.rms() * 1e-15,
                               sensitivity.mean() * 1e-15, np.max(np.abs(sensitivity.value)) * 1e-15))
    for shift in doubled:
        note("%s: kick of %.1f fC at phase %.3f reads %.3f of the sensitivity of the %.1f fC kicks there" % (
            label, shift.charge_c * 1e15, shift.phase, shift.sensitivity / sensitivity.at(shift.phase),
            KICK_C * 1e15))

    phases, nodes = instants(wave, rises, measured)
    devices, share, noise_cpu = ring_device_noise(corner, tag, band, vctrl, nodes)
    ring = jitter.ring_noise(sensitivity, phases, devices)
    note("%s: ring device noise at %d instants: stage devices %s give at least %.0f %% of the noise "
         "into r1 at 1 MHz" % (label, INSTANTS, ", ".join(RING_DEVICES), share * 100))
    hertz2 = (2 * math.pi) ** -2
    note("%s: ring frequency noise %.3g Hz2/Hz white and %.3g Hz2 of flicker (K/f)" % (
        label, ring.white * hertz2, ring.flicker * hertz2))
    even, odd, spread = jitter.white_halves(jitter.Sensitivity(shifts[0::2]), jitter.Sensitivity(shifts[1::2]),
                                            phases, devices, HALVES_LIMIT)
    note("%s: ring white frequency noise from the %d even kicks %.3g Hz2/Hz and from the %d odd kicks "
         "%.3g Hz2/Hz, %.1f %% apart" % (label, len(shifts[0::2]), even * hertz2, len(shifts[1::2]),
                                        odd * hertz2, spread * 100))

    slope_n, slope_p, held, nsum, pst, split_cpu = gate_slopes(corner, tag, band, vctrl, nodes, measured)
    note("%s: ring with nsum and pst held at their cycle averages %.4f and %.4f V runs at %.4f GHz, and "
         "%.0f mV on nsum alone moves it %+.2f MHz and %.0f mV on pst alone %+.2f MHz" % (
             label, nsum, pst, held * 1e-9, GATE_STEP_V * 1e3, slope_n * GATE_STEP_V * 1e-6,
             -GATE_STEP_V * 1e3, -slope_p * GATE_STEP_V * 1e-6))

    chain, (pump_white, pump_flicker), ranked, split, chain_cpu = chain_and_pump(
        corner, tag, band, vctrl, slope_n, slope_p)
    note("%s: starving gates from vctrl: nsum %.4f, pst %.4f V/V; nsum sets %.0f %% and pst %.0f %% of "
         "the frequency's move, the shares with which the chain's gate noise is mixed" % (
             label, split.gain_n, split.gain_p, split.share_n * 100, split.share_p * 100))
    tail_slope = loopgain.slope_at(table.vctrl, jitter.TAIL_FACTOR * table.icp[band], min(max(vctrl, 0.30), 0.80))
    spot = math.sqrt(jitter.log_interpolate(SPOT_HZ, chain[0], chain[1] ** 2))
    note("%s: unit-current chain at 1 MHz: %.0f nV/rtHz at vctrl, %.1f pA/rtHz of tail current over "
         "%.0f uA/V, %.0f MHz/mA" % (label, spot * 1e9, spot * tail_slope * 1e12, tail_slope * 1e6,
                                    point.kv / tail_slope / 1e9))
    note("%s: chain noise at 1 MHz mostly from %s" % (label, ", ".join(
        "%s %.0f %%" % (name, part * 100) for name, part in ranked)))
    note("%s: pump with both branches on: %.2f pA/rtHz white, flicker %.3g A2; on %.0f ps of every "
         "reference period" % (label, math.sqrt(pump_white) * 1e12, pump_flicker, values.pfd_reset_s * 1e12))

    inputs = jitter.Inputs(ring=ring, chain_f=chain[0], chain_v=chain[1], pump_white=pump_white,
                           pump_flicker=pump_flicker, on_share=values.pfd_reset_s * values.fref,
                           resistor_v2=jitter.resistor_voltage(values.r_ohm, corner.temp),
                           reference=REFERENCE_DBC)
    cpu = {"kicks": ring_cpu, "ring noise": noise_cpu, "gate split": split_cpu, "chain and pump": chain_cpu}
    return inputs, cpu


def budget(corner, table, values, cases, loop_at):
    """Rms jitter in seconds at the worst of the lock points that bound it, each shaped by the
    sampled loop with its own pump gain; prints every source of each and names the worst."""
    note("jitter budget: an estimate from simulated sensitivities and device noise, not a simulated "
         "random jitter; r2 and r3 are taken as r1 shifted by a third of the cycle, since the three "
         "stages are drawn alike, and r3 also drives the level restorer, which this leaves out")
    budgets, spectra, cpu = [], [], {}
    chosen = []
    for case, share, reasons in jitter.bounding_cases(table, cases):
        label = "N %d band %d" % (case.point.n, case.point.band)
        note("%s: jitter budget at vctrl %.3f V, the lock point of %s, f_c %.2f MHz, iunit's mirrors "
             "%.0f %% of I_t" % (label, case.point.vctrl, " and ".join(reasons), case.f_c / 1e6, share * 100))
        chosen.append((case, label))

    # each lock point's decks run in their own folders, so the points go side by side
    with ThreadPoolExecutor(len(chosen)) as pool:
        futures = [pool.submit(point_inputs, corner, table, values, case.point, label) for case, label in chosen]
        found = [future.result() for future in futures]

    for (case, label), (inputs, point_cpu) in zip(chosen, found):
        point = case.point
        loop = loop_at(point, values)
        each, total, f, shaped = jitter.budget(loop, inputs)
        note("%s: loop with %.1f uA of pump current times %.3f of charge gain, f_c %.2f MHz" % (
            label, point.i_cp * 1e6, point.charge_gain, loop.margins()[0] / 1e6))
        note("%s: jitter %.2f ps rms, from %s" % (label, total * 1e12, ", ".join(
            "%s %.2f" % (name, each[name] * 1e12) for name in jitter.SOURCES)))
        budgets.append(jitter.PointBudget(case, each, total))
        spectra.append((f, shaped))
        for name, seconds in point_cpu.items():
            cpu[name] = cpu.get(name, 0.0) + seconds

    worst = jitter.worst_budget(budgets)
    point = worst.case.point
    note("worst lock point N %d band %d vctrl %.3f V, f_c %.2f MHz, of %d budgeted" % (
        point.n, point.band, point.vctrl, worst.case.f_c / 1e6, len(budgets)))
    for name in jitter.SOURCES:
        note("jitter from %s %.2f ps rms, 10 kHz to 25 MHz" % (name, worst.each[name] * 1e12))
    note("jitter estimate %.2f ps rms at %.0f MHz" % (worst.total_s * 1e12, point.n * F_REF / 1e6))
    note("jitter decks ran in %.0f s of CPU at %d lock points (%s)" % (
        sum(cpu.values()), len(budgets), ", ".join("%s %.0f s" % item for item in cpu.items())))

    f, shaped = spectra[budgets.index(worst)]
    columns = [f] + [jitter.sideband_dbc(shaped[name]) for name in jitter.SOURCES]
    columns.append(jitter.sideband_dbc(sum(shaped.values())))
    np.savetxt(corner.folder / SPECTRA, np.column_stack(columns),
               header=" ".join(("frequency",) + jitter.SOURCES + ("total",)), comments="", fmt="%.6e")
    return worst.total_s
