"""Block benches of one corner: band table, bias start-up, divider, PFD and its charge transfer."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from deckrun import note, run, MeasureError, figure
from measure import bands, edges, transfer
from measure.fit import F_REF
from measure.spice import read_points, read_wrdata

WINDOW = (0.30, 0.80)
SUPPLY_SHAPES = ("step", "ramp1", "ramp5", "ramp10", "ramp20", "ramp")
BIAS_OUTPUTS = ("i(vamp_%s)", "i(vunit_%s)", "v(vmid_%s)")
# the band table in one run a band, side by side: folder, first and last band, first time step.
# A run's first band starts at a step fine enough for that band at every corner, since the top
# of the band below, which sets it in one run, is not known there: 50 steps a period at 15 %
# above the band below's top at 0.80 V at ff_cold (0.888 to 1.552 GHz for bands 0 to 6 there)
# asks for 19.6 to 11.2 ps.
TUNING_RUNS = tuple(("vco_tune_%d" % band, band, band, step)
                    for band, step in enumerate((20e-12, 18e-12, 16e-12, 14e-12, 13e-12, 12e-12, 11e-12, 10e-12)))
TUNING_INCLUDE = "vco_tune_bands.spice"
TRANSFER_INCLUDE = "pfd_gain_point.spice"
SWALLOW_VALUES = range(5)
COUNT_TOLERANCE = 0.25
# the phase is read at the delayed fdiv edge, so a period is judged only when the clock ran
# at one frequency from this long before it started
DIVIDER_GUARD_S = 1e-9


class Blocks:
    """What the block benches of one corner hand to the model and the loop."""

    def __init__(self, table, f_rail, pfd_reset_s, div_delay_s, bias_start_s, transfers):
        self.table = table
        self.f_rail = f_rail
        self.pfd_reset_s = pfd_reset_s
        self.div_delay_s = div_delay_s
        self.bias_start_s = bias_start_s
        self.transfers = transfers


def column(wave, name, source):
    if name not in wave:
        raise MeasureError("%s has no column %s" % (source, name))
    return wave[name]


def tuning_run(corner, name, first, last, step, temp=None):
    """A tuning run of bands FIRST to LAST, at the corner's temperature unless TEMP is given."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / TUNING_INCLUDE).write_text(
        ".csparam first_band=%d\n.csparam last_band=%d\n.csparam first_step=%g\n.csparam tune_temp=%g\n" % (
            first, last, step, corner.temp if temp is None else temp))
    log, cpu, _ = run(corner, "vco_tune", name=name)
    return log, cpu


class Band:
    """One band over the control voltage grid, from a tuning run of that band alone."""

    def __init__(self, band, rows, source="vco_tune"):
        if not rows:
            raise MeasureError("%s: no vco_point line" % source)
        others = sorted({int(row[0]) for row in rows} - {band})
        if others:
            raise MeasureError("%s: points of band %s beside band %d" % (source, others, band))
        rows = sorted(rows, key=lambda row: row[1])
        self.band = band
        self.vctrl = np.array([row[1] for row in rows])
        self.f = np.array([row[2] for row in rows])
        self.icp = np.array([row[3] for row in rows])
        if np.any(np.diff(self.vctrl) <= 0):
            raise MeasureError("%s: band %d repeats a vctrl point" % (source, band))
        for end in WINDOW:
            if np.min(np.abs(self.vctrl - end)) > 1e-6:
                raise MeasureError("%s: band %d has no point at %.2f V" % (source, band, end))
        if np.any(self.f <= 0) or np.any(np.diff(self.f) <= 0) or np.any(self.icp <= 0):
            raise MeasureError("%s: band %d does not rise with vctrl or carries no pump current" % (source, band))

    def lock_vctrl(self, f_target, room):
        """vctrl at which the band runs at F_TARGET, which must lie ROOM volts inside the window."""
        low, high = WINDOW[0] + room, WINDOW[1] - room
        if not np.interp(low, self.vctrl, self.f) <= f_target <= np.interp(high, self.vctrl, self.f):
            raise MeasureError("band %d runs at %.4f to %.4f GHz from %.2f to %.2f V, so %.4f GHz is not %.0f mV "
                               "inside the window" % (self.band, np.interp(low, self.vctrl, self.f) / 1e9,
                                                       np.interp(high, self.vctrl, self.f) / 1e9, low, high,
                                                       f_target / 1e9, room * 1e3))
        return float(np.interp(f_target, self.f, self.vctrl))

    def icp_at(self, vctrl):
        return float(np.interp(vctrl, self.vctrl, self.icp))


def band_sweep(corner, band, temp=None):
    """The tuning run of BAND alone, at the first time step that the band table gives that band,
    at the corner's temperature or at TEMP in a folder of its own."""
    first = next((run for run in TUNING_RUNS if run[1] == band), None)
    if first is None:
        raise MeasureError("vco_tune: no band %r" % band)
    name = first[0] if temp is None else "%s_at_%dc" % (first[0], round(temp))
    log, cpu = tuning_run(corner, name, band, band, first[3], temp)
    note("%s ran in %.0f s of CPU" % (name, cpu))
    return Band(band, read_points(log, "vco_point", ("band", "vctrl", "f", "icp", "vrd")))


def oscillator(corner):
    """Band table and band 7's frequency with vctrl at vdd, from two runs side by side."""
    with ThreadPoolExecutor(len(TUNING_RUNS)) as pool:
        futures = [pool.submit(tuning_run, corner, *run_bands) for run_bands in TUNING_RUNS]
        results = [future.result() for future in futures]
    note("vco_tune ran in %.0f s of CPU" % sum(cpu for _, cpu in results))
    log = "".join(log for log, _ in results)
    rows = read_points(log, "vco_point", ("band", "vctrl", "f", "icp", "vrd"))
    rail = read_points(log, "vco_rail", ("f",))
    if len(rail) != 1:
        raise MeasureError("vco_tune: %d lines for band 7 at vdd" % len(rail))
    table = bands.BandTable(rows)
    if table.count != TUNING_RUNS[-1][2] + 1:
        raise MeasureError("vco_tune: %d bands in the table" % table.count)
    return table, float(rail[0][0])


def bias_start_time(wave, shape, source="bias_start.txt", tolerance=0.05):
    """Time from the supply reaching 95 % of its final value until both currents and vmid stay within 5 %."""
    t = column(wave, "time", source)
    supply = column(wave, "v(vdd_%s)" % shape, source)
    final = supply[-1]
    if not final > 0:
        raise MeasureError("%s: supply %s ends at %g V" % (source, shape, final))
    ready = edges.crossings(t, supply, (1 - tolerance) * final, "rise", "supply " + shape)[0]
    settled = ready
    for name in BIAS_OUTPUTS:
        x = column(wave, name % shape, source)
        settled = max(settled, edges.settle_time(t, x, x[-1], tolerance, ready))
    return settled - ready


def bias_check_finals(wave, source="bias_start.txt", tolerance=0.05, least=1e-6):
    """Every supply shape must leave the bias at one operating point, with current flowing,
    because a reference that stayed off would otherwise settle at once on its leakage."""
    for name in BIAS_OUTPUTS:
        finals = [column(wave, name % shape, source)[-1] for shape in SUPPLY_SHAPES]
        if name.startswith("i(") and min(abs(x) for x in finals) < least:
            shape = SUPPLY_SHAPES[min(range(len(finals)), key=lambda k: abs(finals[k]))]
            raise MeasureError("%s: bias current %s ends at %.3g A" % (source, name % shape, min(finals, key=abs)))
        low = min(range(len(finals)), key=lambda k: finals[k])
        high = max(range(len(finals)), key=lambda k: finals[k])
        if finals[high] - finals[low] > tolerance * max(abs(x) for x in finals):
            raise MeasureError("%s: %s ends at %.4g after the %s and %.4g after the %s" % (
                source, name % "*", finals[low], SUPPLY_SHAPES[low], finals[high], SUPPLY_SHAPES[high]))


def bias_worst_start(wave, source="bias_start.txt"):
    """Slowest supply shape and its start time."""
    times = {shape: bias_start_time(wave, shape, source) for shape in SUPPLY_SHAPES}
    worst = max(SUPPLY_SHAPES, key=lambda shape: times[shape])
    return worst, times[worst], times


def bias_start(corner):
    _, cpu, folder = run(corner, "bias_start")
    note("bias_start ran in %.0f s of CPU" % cpu)
    wave = read_wrdata(folder / "bias_start.txt")
    bias_check_finals(wave)
    worst, time, times = bias_worst_start(wave)
    for shape in SUPPLY_SHAPES:
        note("bias settles %.3f us after the supply %s reaches 95 %%" % (times[shape] * 1e6, shape))
    note("slowest bias start after the supply %s" % worst)
    return time


def divided_periods(wave, vdd, source="div_fmax.txt"):
    """Each whole divided period at every swallow value: (s, f_low, f_high, cycles counted)."""
    t = column(wave, "time", source)
    phase = column(wave, "v(phase)", source)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.diff(phase) / np.diff(t)
    periods = []
    for s in SWALLOW_VALUES:
        fdiv = column(wave, "v(fdiv%d)" % s, source)
        try:
            rises = edges.crossings(t, fdiv, vdd / 2, "rise", "fdiv%d" % s)
        except MeasureError:
            rises = np.array([])
        counts = np.diff(np.interp(rises, t, phase))
        for start, stop, count in zip(rises[:-1], rises[1:], counts):
            inside = slope[(t[1:] > start - DIVIDER_GUARD_S) & (t[:-1] < stop) & np.isfinite(slope)]
            periods.append((s, float(inside.min()), float(inside.max()), float(count)))
    return periods


def divider_sweep(periods):
    """(f_in, ok) points for each swallow value from the periods that saw one input frequency."""
    points = {s: [] for s in SWALLOW_VALUES}
    for s, f_low, f_high, count in periods:
        if f_high - f_low <= 1e-6 * f_high:
            points[s].append((f_high, abs(count - (16 + s)) <= COUNT_TOLERANCE))
    for s, found in points.items():
        if not found:
            raise MeasureError("div_fmax: no whole divided period at S %d" % s)
    return points


def divider_delay(corner):
    """Divide ratio at every S, checked; returns the mean clock edge to fdiv edge delay."""
    log, cpu, _ = run(corner, "div_ratio")
    note("div_ratio ran in %.0f s of CPU" % cpu)
    for s, n in read_points(log, "div_ratio", ("s", "n")):
        note("divide ratio at S %d measured %.4f, expected %d" % (s, n, 16 + s))
        if abs(n - (16 + s)) > COUNT_TOLERANCE:
            raise MeasureError("div_ratio: S %d divides by %.4f, not %d" % (s, n, 16 + s))
    delays = [d for _, d in read_points(log, "div_delay", ("s", "delay"))]
    if not delays or not all(0 < d < 1e-9 for d in delays):
        raise MeasureError("div_ratio: clock to fdiv delay missing or out of range: %s" % delays)
    note("clock edge to fdiv edge %.0f to %.0f ps" % (min(delays) * 1e12, max(delays) * 1e12))
    return float(np.mean(delays))


def divider_top(corner):
    """The lowest, over every S, of the highest input frequency that the divider counts right."""
    _, cpu, folder = run(corner, "div_fmax")
    note("div_fmax ran in %.0f s of CPU" % cpu)
    points = divider_sweep(divided_periods(read_wrdata(folder / "div_fmax.txt"), corner.vdd))
    worst = None
    for s, found in points.items():
        good = bands.highest_good_frequency(found)
        note("divider counts right up to %.2f GHz at S %d" % (good / 1e9, s))
        worst = good if worst is None else min(worst, good)
    return worst


def pfd_widths(points, span=100e-12):
    """Both pump pulse widths at zero offset, the larger, once up minus down is seen to rise
    with the offset through zero, with the right sign and no flat zone."""
    zero = [max(up, dn) for offset, up, dn in points if offset == 0]
    if not zero:
        raise MeasureError("pfd_reset: no point at zero offset")
    grouped = {}
    for offset, up, dn in points:
        if abs(offset) <= span:
            grouped.setdefault(offset, []).append(up - dn)
    offsets = sorted(grouped)
    if offsets[0] >= 0 or offsets[-1] <= 0:
        raise MeasureError("pfd_reset: no offsets on both sides of zero within %.0f ps" % (span * 1e12))
    difference = [float(np.mean(grouped[offset])) for offset in offsets]
    for k in range(len(offsets) - 1):
        gain = (difference[k + 1] - difference[k]) / (offsets[k + 1] - offsets[k])
        if not gain > 0.5:
            raise MeasureError("pfd_reset: up minus down gains %.2f from %.0f to %.0f ps" % (
                gain, offsets[k] * 1e12, offsets[k + 1] * 1e12))
    for offset, value in zip(offsets, difference):
        if offset != 0 and value * offset <= 0:
            raise MeasureError("pfd_reset: up minus down is %.0f ps at an offset of %.0f ps" % (
                value * 1e12, offset * 1e12))
    return max(zero)


def pfd(corner):
    log, cpu, _ = run(corner, "pfd_reset")
    note("pfd_reset ran in %.0f s of CPU" % cpu)
    points = read_points(log, "pfd_point", ("dt", "up", "dn"))
    for dt, up, dn in points:
        note("pfd offset %.0f ps gives up %.0f ps and down %.0f ps" % (dt * 1e12, up * 1e12, dn * 1e12))
    return pfd_widths(points)


def lock_point(table, n):
    """Band that the search keeps for divide ratio N, and its lock vctrl."""
    band = table.choose_band(n * F_REF)
    return band, table.lock_vctrl(band, n * F_REF)


def own_lock_point(corner, table):
    """The lock point of the corner's own divide ratio."""
    return lock_point(table, 16 + corner.swallow)


def transfer_run(corner, name, vctrl, reference):
    """One charge transfer with vctrl held at VCTRL and REFERENCE amperes into the pump's reference."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / TRANSFER_INCLUDE).write_text(".param pfd_vctrl=%.6f pfd_icp=%.6e\n" % (vctrl, reference))
    log, cpu, _ = run(corner, "pfd_gain", name=name)
    note("%s ran in %.0f s of CPU" % (name, cpu))
    edges = transfer.read_edges(log)
    note("%s: fdiv driver %.1f ps behind the reference's, taken out to %.2f ps; rise of ref %.0f ps and "
         "fdiv %.0f ps" % (name, edges.skew_s * 1e12, edges.worst_s * 1e12, edges.ref_rise_s * 1e12,
                           edges.fdiv_rise_s * 1e12))
    return transfer.read(log, vctrl)


def charge_transfer(corner, table):
    """Net charge per comparison against offset from the PFD and pump together, and the pump's DC
    currents, at both window ends and at the corner's own lock vctrl.

    The pump's reference current at each vctrl is the band table's for the band that the
    corner locks in, so the transfer at lock is taken at the pump current of the loop there."""
    band, lock = own_lock_point(corner, table)
    note("pfd and pump transfers at N %d: band %d, lock vctrl %.4f V" % (16 + corner.swallow, band, lock))
    points = (("pfd_gain_low", WINDOW[0]), ("pfd_gain_lock", lock), ("pfd_gain_high", WINDOW[1]))
    with ThreadPoolExecutor(len(points)) as pool:
        futures = [pool.submit(transfer_run, corner, name, vctrl,
                               float(np.interp(vctrl, table.vctrl, table.icp[band])))
                   for name, vctrl in points]
        results = [future.result() for future in futures]
    for result in results:
        show_transfer(result)
    return transfer.Transfers(results)


def lock_transfer(corner, sweep, vctrl):
    """The charge transfer at VCTRL alone, at the pump reference current of the band SWEEP there."""
    result = transfer_run(corner, "pfd_gain_lock", vctrl, sweep.icp_at(vctrl))
    show_transfer(result)
    return transfer.Transfers([result], least=1)


def show_transfer(result):
    where = "pfd and pump at %.3f V" % result.vctrl
    for offset, charge in zip(result.offsets_s, result.charges_c):
        note("%s, offset %.0f ps, deliver %.2f fC" % (where, offset * 1e12, charge * 1e15))
    note("%s, dc currents up %.2f uA, down %.2f uA" % (where, result.i_up * 1e6, result.i_down * 1e6))
    for interval in result.intervals():
        note("%s, gain %.3f from %.0f to %.0f ps" % (
            where, interval.gain, interval.low_s * 1e12, interval.high_s * 1e12))
    note("%s, zero net charge at %.1f ps, gain %.3f there on the %s side, slopes %.3f to %.3f" % (
        where, result.lock_offset() * 1e12, result.lock_gain(), result.lock_side(),
        result.gain_min, result.gain_max))


def blocks(corner, judged=True):
    """Run every block bench; print the model bench's figures when JUDGED, else notes."""
    # the band table is the longest deck, so the others run beside it
    with ThreadPoolExecutor(2) as pool:
        tuning = pool.submit(oscillator, corner)
        fastest = pool.submit(divider_top, corner)
        start = bias_start(corner)
        delay = divider_delay(corner)
        reset = pfd(corner)
        table, f_rail = tuning.result()
        # the charge transfers need the lock vctrl from the band table
        pump_transfers = charge_transfer(corner, table)
        top = fastest.result()
    margin = bands.divider_margin_pct(top, f_rail)
    note("pfd pulses %.0f ps wide at zero offset" % (reset * 1e12))

    results = [
        ("f_low_ghz", table.f_low_ghz()),
        ("f_high_ghz", table.f_high_ghz()),
        ("overlap_pct", table.overlap_pct()),
        ("band_step_pct", table.band_step_pct()),
        ("div_margin_pct", margin),
        ("bias_start_us", start * 1e6),
        ("pfd_gain_min", pump_transfers.gain_min),
        ("pfd_gain_max", pump_transfers.gain_max),
    ]
    for end in WINDOW:
        ge = [table.g_times_e(band, end)[2] for band in range(table.count)]
        kv = [table.kv_hz_per_v(band, end) for band in range(table.count)]
        tag = "low" if end == WINDOW[0] else "high"
        results.append(("ge_min_%s" % tag, min(ge)))
        results.append(("ge_max_%s" % tag, max(ge)))
        results.append(("kv_sign_%s" % tag, 1.0 if min(kv) > 0 else -1.0))
    for band in range(table.count):
        note("band %d spans %.3f to %.3f GHz, g*e %.2f at 0.30 V and %.2f at 0.80 V" % (
            band, table.f_at(band, WINDOW[0]) / 1e9, table.f_at(band, WINDOW[1]) / 1e9,
            table.g_times_e(band, WINDOW[0])[2], table.g_times_e(band, WINDOW[1])[2]))
    note("band 7 with vctrl at vdd runs at %.3f GHz" % (f_rail / 1e9))

    for name, value in results:
        if judged:
            figure(name, value)
        else:
            note("block bench %s %.4g" % (name, value))
    return Blocks(table, f_rail, reset, delay, start, pump_transfers)
