"""Open-loop gain of the charge-pump loop, its unity-gain frequency and phase margin."""

import math
from dataclasses import dataclass

import numpy as np

from . import MeasureError

F_REF = 50e6
DIVIDE_RATIOS = range(16, 21)
WINDOW = (0.30, 0.80)

# points fitted around a lock point for the oscillator gain
SLOPE_POINTS = 5


@dataclass(frozen=True)
class Filter:
    """Series R and C1 with C2 in shunt; cnode is the rest of the control node."""

    r_ohm: float
    c1_f: float
    c2_f: float
    cnode_f: float = 0.0

    def __post_init__(self):
        for name in ("r_ohm", "c1_f", "c2_f"):
            _positive(name, getattr(self, name))
        if not (math.isfinite(self.cnode_f) and self.cnode_f >= 0):
            raise MeasureError(f"filter: cnode_f {self.cnode_f!r} must be zero or positive")

    @property
    def shunt_f(self):
        return self.c2_f + self.cnode_f

    @property
    def total_f(self):
        return self.c1_f + self.shunt_f

    @property
    def tau_zero(self):
        return self.r_ohm * self.c1_f

    @property
    def tau_pole(self):
        return self.r_ohm * self.c1_f * self.shunt_f / self.total_f


@dataclass(frozen=True)
class Loop:
    """Small-signal loop at one lock point; i_cp in A, kv in Hz/V."""

    i_cp: float
    kv: float
    n: int
    filter: Filter
    fref: float = F_REF
    delay_s: float = 0.0

    def __post_init__(self):
        if not math.isfinite(self.kv) or self.kv <= 0:
            raise MeasureError(
                f"loop: K_v {self.kv!r} Hz/V is not positive, so an up pulse would lower the frequency")
        _positive("i_cp", self.i_cp)
        _positive("n", self.n)
        _positive("fref", self.fref)
        if not (math.isfinite(self.delay_s) and 0 <= self.delay_s < 1 / self.fref):
            raise MeasureError(f"loop: delay {self.delay_s!r} s must lie within one reference period")

    @property
    def gain(self):
        # K of K (1 + s tz) / (s^2 (1 + s tp))
        return self.i_cp * self.kv / (self.n * self.filter.total_f)

    def continuous(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        z, p = self.filter.tau_zero, self.filter.tau_pole
        return self.gain * (1 + s * z) / (s**2 * (1 + s * p)) * np.exp(-s * self.delay_s)

    def sampled(self, f):
        """Impulse-invariant gain: each reference edge delivers one charge packet."""
        period = 1 / self.fref
        z, p = self.filter.tau_zero, self.filter.tau_pole
        c = z - p
        rest = period - self.delay_s
        decay = math.exp(-period / p)
        inverse = np.exp(-2j * np.pi * np.asarray(f, dtype=float) * period)
        ramp = period * inverse / (1 - inverse) ** 2
        step = (rest + c) / (1 - inverse)
        pole = c * math.exp(-rest / p) / (1 - decay * inverse)
        return self.gain * period * inverse * (ramp + step - pole)

    def alias_sum(self, f, terms=4000):
        """The same sampled gain as a sum of the continuous gain over the reference harmonics."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        shifts = np.arange(-terms, terms + 1) * self.fref
        return np.array([np.sum(self.continuous(x + shifts)) for x in f])

    def margins(self, sampled=True):
        """(unity-gain frequency in Hz, phase margin in degrees)."""
        return crossover(self.sampled if sampled else self.continuous, self.fref)


def crossover(gain, fref, points=4000):
    """First frequency below half the reference at which |gain| falls through 1, and the margin there."""
    grid = np.geomspace(fref * 1e-5, fref * 0.4999, points)
    values = gain(grid)
    magnitude = np.abs(values)
    if not np.all(np.isfinite(values)):
        raise MeasureError("loop gain: not finite on the frequency grid")
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain: already below 1 at {grid[0]:.3g} Hz")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain: still above 1 at half the reference frequency")
    k = int(below[0])

    low, high = grid[k - 1], grid[k]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(gain(np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    f_c = math.sqrt(low * high)

    # phase unwrapped from the low-frequency end, where a type-II loop sits at -180 degrees
    phase = np.unwrap(np.angle(values[: k + 1]))
    at_c = float(np.angle(gain(np.array([f_c]))[0]))
    at_c += 2 * np.pi * round((phase[-1] - at_c) / (2 * np.pi))
    return f_c, 180.0 + math.degrees(at_c)


def _positive(name, value):
    if not (isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value) and value > 0):
        raise MeasureError(f"loop: {name} {value!r} must be positive")


# lock points

@dataclass(frozen=True)
class LockPoint:
    """A lock point; i_cp is the pump's DC current there, on the side of the lock offset, and
    charge_gain the slope of the PFD and pump's charge transfer at that offset as a fraction of it.
    offset_s is the offset where the transfer delivers no net charge, None without a transfer."""

    n: int
    band: int
    vctrl: float
    kv: float
    i_cp: float
    charge_gain: float = 1.0
    offset_s: float = None

    @property
    def i_loop(self):
        """Pump current that the sampled loop sees."""
        return self.i_cp * self.charge_gain


def search_bands(table, f_target, vmid):
    """Codes the band search can keep: the binary search's code at vmid and its neighbour.

    The binary search keeps a bit while the oscillator is too slow, so it ends
    on the highest code below the target (or code 0), and the final comparison
    may keep the code above it.
    """
    chosen = 0
    for bit in (4, 2, 1):
        trial = chosen | bit
        if trial < table.count and table.f_at(trial, vmid) < f_target:
            chosen = trial
    if table.f_at(chosen, vmid) < f_target:
        neighbour = min(chosen + 1, table.count - 1)
    else:
        neighbour = max(chosen - 1, 0)
    return sorted({chosen, neighbour})


def lock_vctrl(vctrl, f, f_target):
    """Control voltage where the curve F(VCTRL) reaches F_TARGET, extended linearly past its ends."""
    vctrl = np.asarray(vctrl, dtype=float)
    f = np.asarray(f, dtype=float)
    if np.any(np.diff(f) <= 0):
        raise MeasureError("lock point: frequency does not rise with vctrl")
    if f_target < f[0]:
        return float(vctrl[0] + (f_target - f[0]) * (vctrl[1] - vctrl[0]) / (f[1] - f[0]))
    if f_target > f[-1]:
        return float(vctrl[-1] + (f_target - f[-1]) * (vctrl[-1] - vctrl[-2]) / (f[-1] - f[-2]))
    return float(np.interp(f_target, f, vctrl))


def slope_at(vctrl, f, v):
    """df/dvctrl at V from a quadratic through the nearest grid points, which smooths the sweep's scatter."""
    vctrl = np.asarray(vctrl, dtype=float)
    f = np.asarray(f, dtype=float)
    if vctrl.size < 3:
        raise MeasureError("oscillator gain: fewer than 3 grid points")
    nearest = np.sort(np.argsort(np.abs(vctrl - v))[: min(SLOPE_POINTS, vctrl.size)])
    a, b, _ = np.polyfit(vctrl[nearest], f[nearest], 2)
    return float(2 * a * v + b)


def lock_points(table, iup, idn, vmid, fref=F_REF, ratios=DIVIDE_RATIOS, charge_gain=1.0, transfers=None):
    """Every lock point the band search can leave, for every divide ratio.

    With TRANSFERS (a transfer.Transfers) each point takes its gain from the transfer
    interpolated at its own vctrl, else every point takes CHARGE_GAIN."""
    return [lock_point(table, iup, idn, n, band, fref, charge_gain, transfers)
            for n in ratios for band in search_bands(table, n * fref, vmid)]


def lock_point(table, iup, idn, n, band, fref=F_REF, charge_gain=1.0, transfers=None):
    """The lock point of divide ratio N in BAND.

    With TRANSFERS the transfer at the lock vctrl sets the lock offset, where it delivers no net
    charge, and the gain is that of the interval holding it, taken against the up current for an
    offset at or above zero and the down current below, as the loop model's pump scales its
    charge. Without, CHARGE_GAIN applies to the mean of the up and down currents."""
    v = lock_vctrl(table.vctrl, table.f[band], n * fref)
    inside = min(max(v, table.vctrl[0]), table.vctrl[-1])
    i_up = float(np.interp(inside, table.vctrl, iup[band]))
    i_down = float(np.interp(inside, table.vctrl, idn[band]))
    kv = slope_at(table.vctrl, table.f[band], inside)
    if transfers is None:
        if not (math.isfinite(charge_gain) and charge_gain > 0):
            raise MeasureError(f"lock points: the charge transfer's slope at lock is {charge_gain!r}, "
                               "so the loop has no gain there")
        return LockPoint(n, band, v, kv, 0.5 * (i_up + i_down), float(charge_gain))
    if charge_gain != 1.0:
        raise MeasureError("lock points: a charge gain and transfers are both given")
    there = transfers.at(v)
    gain = there.lock_gain()
    if not (math.isfinite(gain) and gain > 0):
        raise MeasureError(f"lock points: at N {n}, band {band}, {v:.3f} V the charge transfer's slope at lock "
                           f"is {gain!r}, so the loop has no gain there")
    i_cp = i_up if there.lock_side() == "up" else i_down
    return LockPoint(n, band, v, kv, i_cp, float(gain), there.lock_offset())


@dataclass(frozen=True)
class Case:
    point: LockPoint
    f_c: float
    pm_deg: float


def worst(cases):
    """(lowest f_c case, highest f_c case, lowest margin case)."""
    cases = list(cases)
    if not cases:
        raise MeasureError("loop cases: none")
    return (min(cases, key=lambda c: c.f_c), max(cases, key=lambda c: c.f_c),
            min(cases, key=lambda c: c.pm_deg))


# drift

def drifted_lock(table, band, f_target, shift_vctrl, shift_hz):
    """Lock vctrl after a temperature change.

    The band's table is moved by a frequency shift measured at a few control
    voltages and interpolated between them (held past the outer ones).
    """
    shift_vctrl = np.asarray(shift_vctrl, dtype=float)
    shift_hz = np.asarray(shift_hz, dtype=float)
    if shift_vctrl.size < 2 or shift_vctrl.size != shift_hz.size or np.any(np.diff(shift_vctrl) <= 0):
        raise MeasureError(f"drift: band {band} needs at least 2 shift points in rising vctrl")
    moved = table.f[band] + np.interp(table.vctrl, shift_vctrl, shift_hz)
    return lock_vctrl(table.vctrl, moved, f_target)


def window_margin_v(v, window=WINDOW):
    """Distance of V inside the window, negative outside."""
    return min(v - window[0], window[1] - v)


# phase step

def phase_step_overshoot(loop, edges=400):
    """Overshoot of the divided phase after a reference phase step, in percent, on the sampled loop.

    Edge k's charge moves the divided edges that follow by l(mT - delay) per
    second of phase error, with l(t) = T K (t + c - c exp(-t / tp)).
    """
    period = 1 / loop.fref
    z, p = loop.filter.tau_zero, loop.filter.tau_pole
    c = z - p
    t = np.arange(1, edges + 1) * period - loop.delay_s
    kernel = loop.gain * period * (t + c - c * np.exp(-t / p))
    divided = np.zeros(edges)
    error = np.zeros(edges)
    for k in range(edges):
        divided[k] = np.dot(error[:k][::-1], kernel[:k])
        error[k] = 1.0 - divided[k]
    if abs(error[-1]) > 1e-3:
        raise MeasureError(f"phase step: the sampled loop leaves {error[-1]:.3g} of the step after {edges} edges")
    return float(max(divided.max() - 1.0, 0.0) * 100.0)


def overshoot_of_series(times, errors, step_at, end):
    """Overshoot in percent of a measured phase-error series after a reference step.

    ERRORS follow the divided edge minus the reference edge, so a late step of
    the reference first drives them negative.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    before = errors[times < step_at]
    after = errors[(times >= step_at) & (times < end)]
    if before.size < 2 or after.size < 5:
        raise MeasureError("phase step: too few edges around the step")
    baseline = before[-1]
    step = baseline - after.min()
    if step <= 0:
        raise MeasureError("phase step: the phase error never moves against the step")
    return float(max(after.max() - baseline, 0.0) / step * 100.0)


def _band_runs(rows, names, window, where):
    """{key: {band: {vctrl: f}}} from rows of NAMES, whose last three are band, vctrl and f; the
    key is the leading values rounded, and WHERE names a run's conditions in messages."""
    runs = {}
    for row in rows:
        try:
            values = [float(x) for x in row]
        except (TypeError, ValueError):
            values = None
        if values is None or len(values) != len(names):
            raise MeasureError(f"drift: row {row!r} is not ({', '.join(names)})") from None
        if not all(math.isfinite(x) for x in values):
            raise MeasureError(f"drift: row {row!r} holds a value that is not finite")
        *lead, band, v, f = values
        if "vdd" in names and not lead[names.index("vdd")] > 0:
            raise MeasureError(f"drift: supply {lead[names.index('vdd')]:g} V")
        if band != int(band) or band < 0:
            raise MeasureError(f"drift: no band {band!r}")
        if not (f > 0 and window[0] - 1e-6 <= v <= window[1] + 1e-6):
            raise MeasureError(f"drift: point at {v:g} V and {f:g} Hz is out of range")
        key = tuple(round(x, 6) for x in lead)
        points = runs.setdefault(key[0] if len(key) == 1 else key, {}).setdefault(int(band), {})
        if round(v, 6) in points:
            raise MeasureError(f"drift: band {int(band)} at {v:g} V is read twice at {where(*lead)}")
        points[round(v, 6)] = f
    if not runs:
        raise MeasureError("drift: no points")
    return runs


def _band_shift(points, reference, band, where, calibration):
    """(vctrl points, shift in Hz) of one band's run against the calibration run's same band."""
    if reference is None or set(reference) != set(points):
        raise MeasureError(f"drift: band {band} at {where} has no matching points at {calibration}")
    v = np.array(sorted(points))
    return v, np.array([points[x] - reference[x] for x in v])


def drift_runs(rows, window=WINDOW):
    """{temp: {band: {vctrl: f}}} from the drift bench's (temp, band, vctrl, f) rows."""
    return _band_runs(rows, ("temp", "band", "vctrl", "f"), window, lambda temp: f"{temp:g} C")


def _calibration_run(runs, calibration_temp):
    run = runs.get(round(calibration_temp, 6))
    if run is None:
        raise MeasureError(f"drift: no run at the calibration temperature {calibration_temp:g} C")
    return run


def drift_shifts(rows, calibration_temp):
    """Frequency shift of each band at each shifted temperature, from (temp, band, vctrl, f) rows.

    Returns {(temp, band): (vctrl points, shift in Hz)}. Each shift is taken
    against the same bench's run at the calibration temperature, at the same
    band and control voltage, so that a reading error common to both cancels.
    """
    runs = drift_runs(rows)
    calibration = _calibration_run(runs, calibration_temp)
    shifts = {}
    for temp, bands in runs.items():
        if temp == round(calibration_temp, 6):
            continue
        for band, points in bands.items():
            shifts[temp, band] = _band_shift(points, calibration.get(band), band, f"{temp:g} C",
                                             f"{calibration_temp:g} C")
    if not shifts:
        raise MeasureError("drift: no run away from the calibration temperature")
    return shifts


def drift_zero_pct(rows, calibration_temp, table):
    """(largest shift in percent, band, vctrl) of the drift bench's run at the calibration
    temperature against the oscillator bench's table, as a magnitude."""
    calibration = _calibration_run(drift_runs(rows), calibration_temp)
    worst = None
    for band in sorted(calibration):
        for v, f in sorted(calibration[band].items()):
            shift = abs(f / table.f_at(band, v) - 1.0) * 100.0
            if worst is None or shift > worst[0]:
                worst = (shift, band, v)
    return worst


def drift_margins(table, points, shifts, fref=F_REF):
    """(worst margin in V, rows of (point, temp, drifted vctrl)) over every lock point and temperature."""
    temps = sorted({temp for temp, _ in shifts})
    if not temps:
        raise MeasureError("drift: no shifted band tables")
    rows = []
    for point in points:
        for temp in temps:
            if (temp, point.band) not in shifts:
                raise MeasureError(f"drift: band {point.band} was not measured at {temp:g} C")
            v, shift = shifts[temp, point.band]
            rows.append((point, temp, drifted_lock(table, point.band, point.n * fref, v, shift)))
    return min(window_margin_v(row[2]) for row in rows), rows


# supply moves after calibration

def supply_runs(rows, window=WINDOW):
    """{(temp, vdd): {band: {vctrl: f}}} from the drift bench's (temp, vdd, band, vctrl, f) rows."""
    return _band_runs(rows, ("temp", "vdd", "band", "vctrl", "f"), window,
                      lambda temp, vdd: f"{temp:g} C and {vdd:g} V")


def at_supply(rows, vdd):
    """The (temp, band, vctrl, f) rows of the drift bench's runs at supply VDD."""
    runs = supply_runs(rows)
    found = [(temp, band, v, f) for (temp, supply), bands in sorted(runs.items()) if supply == round(vdd, 6)
             for band, points in sorted(bands.items()) for v, f in sorted(points.items())]
    if not found:
        raise MeasureError(f"drift: no run at {vdd:g} V")
    return found


def supply_shifts(rows, calibration_temp, calibration_vdd):
    """Frequency shift of each band in each run away from the calibration supply, against the run
    at the calibration temperature and supply, same band and vctrl.

    Returns {(temp, vdd, band): (vctrl points, shift in Hz)}."""
    runs = supply_runs(rows)
    calibration = runs.get((round(calibration_temp, 6), round(calibration_vdd, 6)))
    if calibration is None:
        raise MeasureError(f"drift: no run at {calibration_temp:g} C and {calibration_vdd:g} V")
    shifts = {}
    for (temp, vdd), bands in runs.items():
        if vdd == round(calibration_vdd, 6):
            continue
        for band, points in bands.items():
            shifts[temp, vdd, band] = _band_shift(points, calibration.get(band), band,
                                                  f"{temp:g} C and {vdd:g} V", "the calibration run")
    if not shifts:
        raise MeasureError("drift: no run away from the calibration supply")
    return shifts


def supply_margins(table, points, shifts, fref=F_REF):
    """(worst margin in V, rows of (point, temp, vdd, moved vctrl)) over every lock point and every
    run away from the calibration supply."""
    conditions = sorted({(temp, vdd) for temp, vdd, _ in shifts})
    rows = []
    for point in points:
        for temp, vdd in conditions:
            if (temp, vdd, point.band) not in shifts:
                raise MeasureError(f"drift: band {point.band} was not measured at {temp:g} C and {vdd:g} V")
            v, shift = shifts[temp, vdd, point.band]
            rows.append((point, temp, vdd, drifted_lock(table, point.band, point.n * fref, v, shift)))
    if not rows:
        raise MeasureError("drift: no lock point")
    return min(window_margin_v(row[3]) for row in rows), rows


def pushing(rows, temp, band, vctrl):
    """Frequency against supply of BAND at VCTRL and temperature TEMP, in Hz per volt: the
    least-squares slope over every supply run there, each run's frequency interpolated linearly
    in vctrl between its points. Returns (slope, [(vdd, f)])."""
    runs = supply_runs(rows)
    found = []
    for (t, vdd), bands in sorted(runs.items()):
        if t != round(temp, 6) or band not in bands:
            continue
        v = np.array(sorted(bands[band]))
        if not v[0] - 1e-6 <= vctrl <= v[-1] + 1e-6:
            raise MeasureError(f"pushing: {vctrl:g} V lies outside band {band}'s points at {vdd:g} V")
        found.append((vdd, float(np.interp(vctrl, v, [bands[band][x] for x in v]))))
    if len({vdd for vdd, _ in found}) < 2:
        raise MeasureError(f"pushing: band {band} at {temp:g} C was run at fewer than two supplies")
    supplies = np.array([vdd for vdd, _ in found])
    return float(np.polyfit(supplies, np.array([f for _, f in found]), 1)[0]), found
