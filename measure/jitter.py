"""Jitter budget: the ring's impulse sensitivity from charge kicks, its effective value over the
cycle's device noise, the other sources' phase noise, loop shaping and integration.

Spectra are single-sided: current noise in A^2/Hz, voltage noise in V^2/Hz, phase noise S_phi
in rad^2/Hz, which is twice the single-sideband L(f).
"""

import math
from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .spice import read_wrdata

BOLTZMANN = 1.380649e-23

# integration band of the specification's row
BAND_HZ = (10e3, 25e6)
GRID_POINTS = 2000

# fine grid over the cycle on which sensitivity and noise are multiplied
CYCLE_POINTS = 720


# impulse sensitivity from kicks

@dataclass(frozen=True)
class Kick:
    time_s: float
    charge_c: float


@dataclass(frozen=True)
class KickShift:
    """The cycle phase (0 to 1 after a rising output edge) at which a kick landed, its charge and
    the lasting phase shift it left, positive when the edges came earlier."""

    phase: float
    charge_c: float
    shift_rad: float

    @property
    def sensitivity(self):
        return self.shift_rad / self.charge_c


def _edge_array(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"kicks: {name} edges are missing or not finite")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"kicks: {name} edges do not rise in time")
    return values


def kick_shifts(rises, falls, kicks, start_s, settle_s):
    """The unkicked period and the phase shift of every kick, from the output's edges.

    Edges from START_S up to the first kick, and from SETTLE_S after each kick up to the next,
    are fitted with one period and one rise-to-fall offset for the whole run and an own time
    offset for each stretch; a kick's shift is the step of that offset across it.
    """
    rises = _edge_array(rises, "rising")
    falls = _edge_array(falls, "falling")
    kicks = sorted(kicks, key=lambda kick: kick.time_s)
    if len(kicks) < 2:
        raise MeasureError(f"kicks: {len(kicks)} kicks, at least 2 needed")
    if any(not (kick.charge_c != 0 and math.isfinite(kick.charge_c)) for kick in kicks):
        raise MeasureError("kicks: a kick carries no charge")
    if not settle_s > 0:
        raise MeasureError(f"kicks: settling time {settle_s!r} must be positive")

    starts = [start_s] + [kick.time_s + settle_s for kick in kicks]
    stops = [kick.time_s for kick in kicks] + [math.inf]
    before = rises[(rises >= start_s) & (rises < kicks[0].time_s)]
    if before.size < 3:
        raise MeasureError(f"kicks: {before.size} rising edges before the first kick, at least 3 needed")
    period = float(np.median(np.diff(before)))

    rows, times = [], []
    for stretch, (low, high) in enumerate(zip(starts, stops)):
        if high <= low:
            raise MeasureError(f"kicks: kick {stretch} comes before the one ahead of it has settled")
        for edge_times, falling in ((rises, 0.0), (falls, 1.0)):
            inside = edge_times[(edge_times >= low) & (edge_times < high)]
            if stretch < len(kicks) and inside.size == 0:
                raise MeasureError(f"kicks: no {'falling' if falling else 'rising'} edge between "
                                   f"{low * 1e9:.3f} and {high * 1e9:.3f} ns")
            for time in inside:
                row = np.zeros(len(starts) + 2)
                row[0] = round((time - rises[0]) / period - 0.5 * falling)
                row[1] = falling
                row[2 + stretch] = 1.0
                rows.append(row)
                times.append(time)
    design = np.array(rows)
    solution, _, rank, _ = np.linalg.lstsq(design, np.array(times), rcond=None)
    if rank < design.shape[1]:
        raise MeasureError("kicks: the edges do not fix every stretch's offset")
    period = float(solution[0])
    offsets = solution[2:]

    shifts = []
    for number, kick in enumerate(kicks):
        last = rises[rises <= kick.time_s]
        if last.size == 0:
            raise MeasureError(f"kicks: no rising edge before the kick at {kick.time_s * 1e9:.3f} ns")
        phase = ((kick.time_s - last[-1]) / period) % 1.0
        step = offsets[number + 1] - offsets[number]
        shifts.append(KickShift(float(phase), kick.charge_c, float(-2 * math.pi * step / period)))
    return period, shifts


class Sensitivity:
    """Impulse sensitivity of one node in rad/C over the cycle, linear between the kicks'
    phases and periodic."""

    def __init__(self, shifts):
        shifts = sorted(shifts, key=lambda shift: shift.phase)
        if len(shifts) < 4:
            raise MeasureError(f"sensitivity: {len(shifts)} kicks, at least 4 needed")
        self.phase = np.array([shift.phase for shift in shifts])
        self.value = np.array([shift.sensitivity for shift in shifts])
        if not np.all(np.isfinite(self.value)):
            raise MeasureError("sensitivity: a kick's shift is not finite")
        if np.any(np.diff(self.phase) <= 0):
            raise MeasureError("sensitivity: two kicks landed at the same phase")

    def at(self, phase):
        return np.interp(np.asarray(phase, dtype=float) % 1.0, self.phase, self.value, period=1.0)

    def rms(self):
        grid = np.arange(CYCLE_POINTS) / CYCLE_POINTS
        return float(np.sqrt(np.mean(self.at(grid) ** 2)))

    def mean(self):
        grid = np.arange(CYCLE_POINTS) / CYCLE_POINTS
        return float(np.mean(self.at(grid)))


def white_halves(sensitivity_even, sensitivity_odd, instants, devices, limit=0.25):
    """White frequency noise of the ring from the even and from the odd kicks alone, in
    rad^2/s^2/Hz, and the larger over the smaller less one.

    Halves that differ by more than LIMIT mean that the kicks do not resolve the sensitivity,
    or that some kicks were misread.
    """
    even = ring_noise(sensitivity_even, instants, devices).white
    odd = ring_noise(sensitivity_odd, instants, devices).white
    if not (even > 0 and odd > 0 and math.isfinite(even) and math.isfinite(odd)):
        raise MeasureError(f"sensitivity halves: white noise {even!r} and {odd!r} must be positive")
    spread = max(even, odd) / min(even, odd) - 1
    if spread > limit:
        raise MeasureError(f"sensitivity halves: white noise {even:.4g} from the even kicks and "
                           f"{odd:.4g} from the odd ones differ by {spread * 100:.0f} %, more than "
                           f"{limit * 100:.0f} %")
    return even, odd, spread


# starving gates

def held_frequency(rises, start_s, stop_s):
    """Mean frequency from the rising edges between START_S and STOP_S."""
    rises = _edge_array(rises, "rising")
    inside = rises[(rises >= start_s) & (rises < stop_s)]
    if inside.size < 3:
        raise MeasureError(f"gate split: {inside.size} rising edges between {start_s * 1e9:.3f} and "
                           f"{stop_s * 1e9:.3f} ns, at least 3 needed")
    return (inside.size - 1) / float(inside[-1] - inside[0])


@dataclass(frozen=True)
class GateSplit:
    """How the ring's frequency divides between its two starving gates as vctrl moves.

    SLOPE is the frequency's slope against one gate alone in Hz/V, GAIN that gate's gain from
    vctrl; the nmos gate nsum rises and the pmos gate pst falls with vctrl.
    """

    slope_n: float
    slope_p: float
    gain_n: float
    gain_p: float

    def __post_init__(self):
        values = (self.slope_n, self.slope_p, self.gain_n, self.gain_p)
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"gate split: slopes and gains {values!r} must be finite")
        if not (self.slope_n * self.gain_n > 0 and self.slope_p * self.gain_p > 0):
            raise MeasureError(f"gate split: slopes {self.slope_n:.4g} and {self.slope_p:.4g} Hz/V "
                               f"with gains {self.gain_n:.4g} and {self.gain_p:.4g} do not both "
                               "raise the frequency with vctrl")

    @property
    def share_n(self):
        n = self.slope_n * self.gain_n
        return n / (n + self.slope_p * self.gain_p)

    @property
    def share_p(self):
        return 1 - self.share_n

    def weights(self):
        """Factors on the two gates' noise that refer it to vctrl: share over gain."""
        return self.share_n / self.gain_n, self.share_p / self.gain_p


# device noise

def white_and_flicker(f, density):
    """(white in A^2/Hz, flicker coefficient K in A^2 of K/f) fitted to a noise density in
    units/sqrt(Hz) from ngspice, each term at least zero, every point weighted alike."""
    f = np.asarray(f, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if f.size < 3 or f.shape != power.shape:
        raise MeasureError("noise fit: fewer than 3 points, or frequency and density differ in length")
    if not (np.all(np.isfinite(power)) and np.all(f > 0)):
        raise MeasureError("noise fit: a frequency or density is not a positive finite number")
    if np.all(power == 0):
        return 0.0, 0.0
    scale = np.where(power > 0, power, power.max())
    design = np.column_stack([1 / scale, 1 / (f * scale)])
    white, flicker = np.linalg.lstsq(design, np.ones_like(f), rcond=None)[0]
    if flicker < 0:
        white, flicker = float(np.sum(1 / scale) / np.sum(1 / scale**2)), 0.0
    elif white < 0:
        white, flicker = 0.0, float(np.sum(1 / (f * scale)) / np.sum(1 / (f * scale) ** 2))
    return float(white), float(flicker)


def read_noise(path, columns):
    """{column: (frequency, density)} from a wrdata file of a noise analysis."""
    wave = read_wrdata(path)
    if "frequency" not in wave:
        raise MeasureError(f"{path}: no frequency column")
    found = {}
    for column in columns:
        if column not in wave:
            raise MeasureError(f"{path}: no column {column}")
        if np.any(wave[column] < 0):
            raise MeasureError(f"{path}: column {column} holds a negative density")
        found[column] = (wave["frequency"], wave[column])
    return found


@dataclass(frozen=True)
class RingNoise:
    """Frequency noise of the ring: S of d(phi)/dt is white + flicker / f, in rad^2/s^2/Hz."""

    white: float
    flicker: float

    def phase(self, f):
        f = np.asarray(f, dtype=float)
        return (self.white + self.flicker / f) / (2 * np.pi * f) ** 2


def ring_noise(sensitivity, instants, devices, stages=3):
    """The ring's phase noise from its sensitivity and the noise of each device at instants of
    the cycle.

    INSTANTS are cycle phases; DEVICES maps a device to one (white, flicker) pair an instant,
    each its noise current into the kicked node. White noise is weighted by the sensitivity
    squared; each device's flicker noise is one slow source whose strength follows the cycle,
    so it is weighted by the cycle average of sensitivity times its amplitude, squared. STAGES
    identical stages add alike, since each node is the kicked one shifted in time.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.size < 4 or np.any(np.diff(instants) <= 0) or instants[0] < 0 or instants[-1] >= 1:
        raise MeasureError("ring noise: instants must rise within one cycle, at least 4 of them")
    if not devices:
        raise MeasureError("ring noise: no devices")
    grid = np.arange(CYCLE_POINTS) / CYCLE_POINTS
    h = sensitivity.at(grid)
    white = flicker = 0.0
    for name, pairs in devices.items():
        pairs = np.asarray(pairs, dtype=float)
        if pairs.shape != (instants.size, 2) or np.any(pairs < 0) or not np.all(np.isfinite(pairs)):
            raise MeasureError(f"ring noise: {name} needs one non-negative (white, flicker) pair an instant")
        w = np.interp(grid, instants, pairs[:, 0], period=1.0)
        a = np.interp(grid, instants, np.sqrt(pairs[:, 1]), period=1.0)
        white += float(np.mean(h**2 * w))
        flicker += float(np.mean(h * a)) ** 2
    return RingNoise(stages * white, stages * flicker)


# other sources

def log_interpolate(f, f_points, values):
    """VALUES at F, linear in log-log between the points; F must lie inside them."""
    f = np.asarray(f, dtype=float)
    f_points = np.asarray(f_points, dtype=float)
    values = np.asarray(values, dtype=float)
    if f_points.size < 2 or np.any(np.diff(f_points) <= 0) or np.any(values <= 0):
        raise MeasureError("spectrum: points must rise in frequency and carry positive values")
    if f.min() < f_points[0] * (1 - 1e-9) or f.max() > f_points[-1] * (1 + 1e-9):
        raise MeasureError(f"spectrum: {f_points[0]:g} to {f_points[-1]:g} Hz does not cover "
                           f"{f.min():g} to {f.max():g} Hz")
    return np.exp(np.interp(np.log(f), np.log(f_points), np.log(values)))


def reference_phase(f, table):
    """S_phi of the reference in rad^2/Hz from a table of (offset Hz, L in dBc/Hz)."""
    offsets = np.array([row[0] for row in table], dtype=float)
    levels = np.array([row[1] for row in table], dtype=float)
    return 2 * log_interpolate(f, offsets, 10 ** (levels / 10))


def resistor_voltage(r_ohm, temp_c):
    return 4 * BOLTZMANN * (temp_c + 273.15) * r_ohm


def resistor_to_vctrl(f, loop_filter):
    """Transfer from the filter resistor's noise voltage to vctrl with the pump open."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    share = loop_filter.c1_f / loop_filter.total_f
    return share / (1 + s * loop_filter.tau_pole)


# lock points that bound the budget

# units of the base mirror on iunit, which keeps the ring running at vctrl 0 V
BASE_UNITS = 2
TAIL_FACTOR = 8.0


def unit_share(table, band, vctrl, base_units=BASE_UNITS, tail_factor=TAIL_FACTOR):
    """Share of the oscillator's tail current I_t that the mirrors on iunit carry at BAND and
    VCTRL: the base's and the band's units over I_t.

    One unit is the slope of I_t against the band code at VCTRL, fitted over every band, since
    the band code counts units and the V-to-I current does not depend on it.
    """
    if not (math.isfinite(vctrl) and 0 <= band < table.count and band == int(band)):
        raise MeasureError(f"unit share: no lock point at band {band!r} and vctrl {vctrl!r} V")
    inside = min(max(vctrl, table.vctrl[0]), table.vctrl[-1])
    codes = np.arange(table.count)
    tail = tail_factor * np.array([np.interp(inside, table.vctrl, table.icp[code]) for code in codes])
    unit = float(np.polyfit(codes, tail, 1)[0])
    if not (math.isfinite(unit) and unit > 0):
        raise MeasureError(f"unit share: tail current does not rise with the band code at {vctrl:.3f} V "
                           f"({unit:.3g} A a unit)")
    share = (base_units + int(band)) * unit / tail[int(band)]
    if not 0 < share < 1:
        raise MeasureError(f"unit share: {share:.3f} of the tail current at band {band} and {vctrl:.3f} V "
                           "does not lie between 0 and 1")
    return float(share)


def bounding_cases(table, cases):
    """The loop cases whose budget bounds every lock point's, each once with its reasons.

    The lowest divide ratio runs the ring at the lowest frequency and current, where a given
    relative noise is the most time, and of its points the one of lower f_c leaves more of the
    ring's and the chain's noise uncorrected. Across ratios the lowest f_c, and the largest share
    of iunit's mirrors in I_t, where the unit-current chain weighs most, are taken as well.
    """
    cases = list(cases)
    if not cases:
        raise MeasureError("jitter: no lock points")
    for case in cases:
        if not (math.isfinite(case.f_c) and case.f_c > 0):
            raise MeasureError(f"jitter: lock point N {case.point.n} band {case.point.band} has f_c {case.f_c!r}")
    shares = [unit_share(table, case.point.band, case.point.vctrl) for case in cases]
    everything = range(len(cases))
    lowest_n = min(case.point.n for case in cases)
    slowest = min((k for k in everything if cases[k].point.n == lowest_n), key=lambda k: cases[k].f_c)
    lowest = min(everything, key=lambda k: cases[k].f_c)
    largest = max(everything, key=lambda k: shares[k])
    chosen = {}
    for k, reason in ((slowest, "lowest divide ratio"), (lowest, "lowest f_c"),
                      (largest, "largest unit-current share")):
        chosen.setdefault(k, []).append(reason)
    return [(cases[k], shares[k], reasons) for k, reasons in chosen.items()]


@dataclass(frozen=True)
class PointBudget:
    """The budget at one lock point: rms jitter in s of each source and in total."""

    case: object
    each: dict
    total_s: float


def worst_budget(budgets):
    """The lock point with the largest total."""
    budgets = list(budgets)
    if not budgets:
        raise MeasureError("jitter: no lock point budgeted")
    for item in budgets:
        if not (math.isfinite(item.total_s) and item.total_s > 0):
            raise MeasureError(f"jitter: total {item.total_s!r} s at N {item.case.point.n} band "
                               f"{item.case.point.band} is not a positive number")
    return max(budgets, key=lambda item: item.total_s)


# loop shaping and integration

def shaping(loop, f):
    """(1 / (1 + G), G / (1 + G)) of the sampled open-loop gain G."""
    gain = loop.sampled(np.asarray(f, dtype=float))
    return 1 / (1 + gain), gain / (1 + gain)


@dataclass(frozen=True)
class Inputs:
    """What the budget takes at one lock point, each from its own simulation or assumption."""

    ring: RingNoise
    chain_f: np.ndarray
    chain_v: np.ndarray      # vctrl-equivalent density of the unit-current chain, V/sqrt(Hz)
    pump_white: float        # both branches on, A^2/Hz
    pump_flicker: float      # A^2
    on_share: float          # pump on-time over the reference period
    resistor_v2: float       # V^2/Hz
    reference: tuple         # (offset Hz, dBc/Hz) rows


SOURCES = ("ring", "chain", "pump", "resistor", "reference")


def output_phase(loop, inputs, f):
    """{source: S_phi at the output in rad^2/Hz} at frequencies F."""
    f = np.asarray(f, dtype=float)
    if not 0 < inputs.on_share < 1:
        raise MeasureError(f"jitter: pump on-time share {inputs.on_share!r} must lie between 0 and 1")
    high, low = shaping(loop, f)
    high2, low2 = np.abs(high) ** 2, np.abs(low) ** 2
    kv2 = loop.kv**2
    chain = log_interpolate(f, inputs.chain_f, np.asarray(inputs.chain_v) ** 2)
    # a switched source keeps its white level times the share, and its slow part times the share
    # squared
    pump = inputs.on_share * inputs.pump_white + inputs.on_share**2 * inputs.pump_flicker / f
    return {
        "ring": inputs.ring.phase(f) * high2,
        "chain": kv2 * chain / f**2 * high2,
        "pump": pump * (2 * np.pi * loop.n / loop.i_cp) ** 2 * low2,
        "resistor": inputs.resistor_v2 * np.abs(resistor_to_vctrl(f, loop.filter)) ** 2 * kv2 / f**2 * high2,
        "reference": reference_phase(f, inputs.reference) * loop.n**2 * low2,
    }


def band_grid(band=BAND_HZ, points=GRID_POINTS):
    low, high = band
    if not 0 < low < high:
        raise MeasureError(f"jitter: band {band!r} is empty")
    return np.geomspace(low, high, points)


def integrate(f, phase):
    """Phase variance in rad^2 of a single-sided S_phi over the frequencies F."""
    f = np.asarray(f, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if f.shape != phase.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasureError("jitter: frequencies must rise and match the spectrum")
    if not np.all(np.isfinite(phase)) or np.any(phase < 0):
        raise MeasureError("jitter: the phase noise holds a negative or non-finite value")
    return float(np.trapezoid(phase, f))


def rms_jitter_s(variance_rad2, f_out):
    if not (f_out > 0 and variance_rad2 >= 0):
        raise MeasureError(f"jitter: variance {variance_rad2!r} rad^2 at {f_out!r} Hz")
    return math.sqrt(variance_rad2) / (2 * math.pi * f_out)


def budget(loop, inputs, band=BAND_HZ):
    """({source: rms jitter in s}, total rms jitter in s, frequency grid, {source: S_phi})."""
    f = band_grid(band)
    spectra = output_phase(loop, inputs, f)
    f_out = loop.n * loop.fref
    each = {name: rms_jitter_s(integrate(f, spectrum), f_out) for name, spectrum in spectra.items()}
    total = rms_jitter_s(integrate(f, sum(spectra.values())), f_out)
    return each, total, f, spectra


def sideband_dbc(phase):
    """L(f) in dBc/Hz of a single-sided S_phi."""
    return 10 * np.log10(np.maximum(np.asarray(phase, dtype=float) / 2, 1e-300))
