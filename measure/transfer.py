"""Charge transfer of the PFD and pump: net charge per comparison against the phase offset, at
each vctrl that the bench holds."""

import math
from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .spice import read_points

# fdiv offsets of the bench, late positive
OFFSETS_S = tuple(ps * 1e-12 for ps in (-300, -100, -50, -25, -10, 0, 10, 25, 50, 100, 300))

# the held vctrl that the bench reports must be the one asked for
VCTRL_TOLERANCE_V = 5e-3

# offsets at the PFD's inputs against the nominal ones
OFFSET_TOLERANCE_S = 0.5e-12


@dataclass(frozen=True)
class Interval:
    low_s: float
    high_s: float
    gain: float


@dataclass(frozen=True)
class InputEdges:
    """The PFD's inputs in the bench: the skew of the fdiv driver behind the reference's, which
    the bench takes out, the largest offset error left at the inputs, and the 20 to 80 % rise
    times of both."""

    skew_s: float
    worst_s: float
    ref_rise_s: float
    fdiv_rise_s: float


@dataclass(frozen=True)
class Transfer:
    """Net charge into vctrl per comparison at each offset, and the pump's DC currents.

    The gain of an interval between two offsets is the slope of the net charge
    against the offset as a fraction of the pump's DC current: of the up
    current in the intervals at positive offsets, where the up pulse grows,
    and of the down current at negative ones, where the down pulse grows.
    VCTRL is the control voltage the bench held, None where it is not known.
    """

    offsets_s: tuple
    charges_c: tuple
    i_up: float
    i_down: float
    vctrl: float = None

    def __post_init__(self):
        if len(self.offsets_s) != len(self.charges_c) or len(self.offsets_s) < 2:
            raise MeasureError("transfer: offsets and charges must be paired, at least 2")
        if any(b <= a for a, b in zip(self.offsets_s, self.offsets_s[1:])):
            raise MeasureError("transfer: offsets must rise")
        if not all(math.isfinite(x) for x in self.offsets_s + self.charges_c):
            raise MeasureError("transfer: an offset or a charge is not finite")
        for name in ("i_up", "i_down"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"transfer: DC {name} {value!r} A must be positive")
        if self.vctrl is not None and not math.isfinite(self.vctrl):
            raise MeasureError(f"transfer: vctrl {self.vctrl!r} is not finite")

    def current_at(self, low, high):
        """DC current that an interval is taken against."""
        if low >= 0:
            return self.i_up
        if high <= 0:
            return self.i_down
        raise MeasureError(f"transfer: the interval {low * 1e12:.0f} to {high * 1e12:.0f} ps holds zero offset")

    def intervals(self):
        points = list(zip(self.offsets_s, self.charges_c))
        return [Interval(a, b, (qb - qa) / (b - a) / self.current_at(a, b))
                for (a, qa), (b, qb) in zip(points, points[1:])]

    @property
    def gain_min(self):
        return min(interval.gain for interval in self.intervals())

    @property
    def gain_max(self):
        return max(interval.gain for interval in self.intervals())

    def lock_offset(self):
        """Offset at which the net charge crosses zero, interpolated; the middle of a span of zero charge."""
        q = np.asarray(self.charges_c)
        t = np.asarray(self.offsets_s)
        signs = np.sign(q)
        if np.any(np.diff(signs) < 0):
            raise MeasureError("transfer: net charge does not rise through zero once, "
                               + " ".join(f"{x * 1e15:.2f}" for x in q) + " fC")
        if signs[0] >= 0 or signs[-1] <= 0:
            raise MeasureError(f"transfer: net charge does not cross zero between {t[0] * 1e12:.0f} and "
                               f"{t[-1] * 1e12:.0f} ps ({q[0] * 1e15:.2f} to {q[-1] * 1e15:.2f} fC)")
        first = int(np.argmax(signs >= 0))
        last = int(np.argmax(signs > 0))
        low = t[first - 1] - q[first - 1] * (t[first] - t[first - 1]) / (q[first] - q[first - 1])
        high = t[last - 1] - q[last - 1] * (t[last] - t[last - 1]) / (q[last] - q[last - 1])
        return float(0.5 * (low + high))

    def interval_at(self, offset):
        """The interval that holds OFFSET; at a grid point, the one that starts there."""
        intervals = self.intervals()
        if not intervals[0].low_s <= offset <= intervals[-1].high_s:
            raise MeasureError(f"transfer: offset {offset * 1e12:.1f} ps lies outside "
                               f"{intervals[0].low_s * 1e12:.0f} to {intervals[-1].high_s * 1e12:.0f} ps")
        for interval in intervals:
            if interval.low_s <= offset < interval.high_s:
                return interval
        return intervals[-1]

    def lock_interval(self):
        return self.interval_at(self.lock_offset())

    def lock_gain(self):
        return self.lock_interval().gain

    def lock_side(self):
        """'up' when the lock offset lies in an interval at positive offsets, else 'down'."""
        return "up" if self.lock_interval().low_s >= 0 else "down"


class Transfers:
    """Transfers of one corner at several held vctrl.

    Between two of them the charges at each offset and the DC currents are
    interpolated linearly in vctrl, and past the outer ones the nearest is
    held, as the loop model does. With LEAST at 1 a single transfer is taken,
    and it then holds at every vctrl.
    """

    def __init__(self, transfers, least=2):
        transfers = list(transfers)
        if len(transfers) < max(least, 1):
            raise MeasureError(f"transfers: {len(transfers)} given, at least {max(least, 1)} vctrl are needed")
        for item in transfers:
            if not isinstance(item, Transfer) or item.vctrl is None:
                raise MeasureError("transfers: every transfer must carry the vctrl it was taken at")
        transfers.sort(key=lambda item: item.vctrl)
        if any(b.vctrl - a.vctrl < 1e-3 for a, b in zip(transfers, transfers[1:])):
            raise MeasureError("transfers: two transfers at one vctrl ("
                               + ", ".join(f"{item.vctrl:.3f}" for item in transfers) + " V)")
        if any(item.offsets_s != transfers[0].offsets_s for item in transfers):
            raise MeasureError("transfers: the transfers are taken at different offsets")
        self.items = tuple(transfers)

    @property
    def vctrls(self):
        return tuple(item.vctrl for item in self.items)

    def at(self, vctrl):
        """The transfer at VCTRL."""
        if not math.isfinite(vctrl):
            raise MeasureError(f"transfers: vctrl {vctrl!r} is not finite")
        items = self.items
        if vctrl <= items[0].vctrl:
            low, high, share = items[0], items[0], 0.0
        elif vctrl >= items[-1].vctrl:
            low, high, share = items[-1], items[-1], 0.0
        else:
            k = max(i for i in range(len(items) - 1) if items[i].vctrl <= vctrl)
            low, high = items[k], items[k + 1]
            share = (vctrl - low.vctrl) / (high.vctrl - low.vctrl)

        def mix(a, b):
            return a + share * (b - a)
        return Transfer(low.offsets_s, tuple(mix(a, b) for a, b in zip(low.charges_c, high.charges_c)),
                        mix(low.i_up, high.i_up), mix(low.i_down, high.i_down), float(vctrl))

    @property
    def gain_min(self):
        return min(item.gain_min for item in self.items)

    @property
    def gain_max(self):
        return max(item.gain_max for item in self.items)


def read(log, vctrl=None):
    """The transfer from the bench's `pfd_charge COMPARISON OFFSET CHARGE` lines, its
    `pfd_dc I_UP I_DOWN` line and its `pfd_vctrl V` line, the mean vctrl it held.

    Every offset of OFFSETS_S must be present and no other. Charges of several
    comparisons at one offset are averaged, while a comparison given twice, as a log
    read twice would give it, is refused. With VCTRL given, the held vctrl must lie
    within VCTRL_TOLERANCE_V of it.
    """
    points = read_points(log, "pfd_charge", ("comparison", "offset", "charge"))
    dc = read_points(log, "pfd_dc", ("i_up", "i_down"))
    if len(dc) != 1:
        raise MeasureError(f"pfd_gain: {len(dc)} pfd_dc lines, expected 1")
    held = read_points(log, "pfd_vctrl", ("vctrl",))
    if len(held) != 1:
        raise MeasureError(f"pfd_gain: {len(held)} pfd_vctrl lines, expected 1")
    held = float(held[0][0])
    if vctrl is not None and abs(held - vctrl) > VCTRL_TOLERANCE_V:
        raise MeasureError(f"pfd_gain: vctrl held at {held:.4f} V, asked for {vctrl:.4f} V")
    numbers = [comparison for comparison, _, _ in points]
    if len(set(numbers)) != len(numbers):
        raise MeasureError("pfd_gain: a pfd_charge comparison is repeated")
    grouped = {}
    for _, offset, charge in points:
        index = _offset_index(offset)
        grouped.setdefault(index, []).append(charge)
    missing = [OFFSETS_S[k] for k in range(len(OFFSETS_S)) if k not in grouped]
    if missing:
        raise MeasureError("pfd_gain: no net charge at " + ", ".join(f"{x * 1e12:.0f}" for x in missing) + " ps")
    return Transfer(OFFSETS_S, tuple(float(np.mean(grouped[k])) for k in range(len(OFFSETS_S))),
                    float(dc[0][0]), float(dc[0][1]), held)


def _offset_index(offset):
    for index, known in enumerate(OFFSETS_S):
        if abs(offset - known) < 0.5e-12:
            return index
    raise MeasureError(f"pfd_gain: offset {offset * 1e12:.2f} ps is not one of the bench's")


def read_edges(log):
    """The bench's `pfd_edges SKEW WORST REF_RISE FDIV_RISE` line, checked."""
    lines = read_points(log, "pfd_edges", ("skew", "worst", "ref_rise", "fdiv_rise"))
    if len(lines) != 1:
        raise MeasureError(f"pfd_gain: {len(lines)} pfd_edges lines, expected 1")
    if not all(math.isfinite(x) for x in lines[0]):
        raise MeasureError("pfd_gain: an input edge figure is not finite")
    edges = InputEdges(*(float(x) for x in lines[0]))
    if not 0 <= edges.worst_s <= OFFSET_TOLERANCE_S:
        raise MeasureError(f"pfd_gain: an offset at the PFD's inputs is {edges.worst_s * 1e12:.2f} ps "
                           f"from its nominal one, over {OFFSET_TOLERANCE_S * 1e12:.1f} ps")
    for name in ("ref_rise_s", "fdiv_rise_s"):
        value = getattr(edges, name)
        if not 0 < value < 1e-9:
            raise MeasureError(f"pfd_gain: {name[:-2].replace('_', ' ')} time {value!r} s out of range")
    return edges
