"""Figures of merit of the VCO band table."""

import math
import re

import numpy as np

from . import MeasureError

COLUMNS = ("band", "vctrl", "f", "icp", "vrd")

# grid points closer than this are the same control voltage
GRID_TOLERANCE_V = 1e-6


class BandTable:
    """The VCO sweep: frequency, pump current and replica voltage per band and control voltage.

    rows holds (band, vctrl, f_hz, icp_a, vrd_v) with bands numbered from 0
    and every band swept on the same vctrl grid, which must hold both ends
    of the window.
    """

    def __init__(self, rows, window=(0.30, 0.80)):
        table = self._array(rows)
        low, high = window
        if not (math.isfinite(low) and math.isfinite(high) and high > low):
            raise MeasureError(f"band table: window {window!r} is empty")
        self.window = (float(low), float(high))

        band_numbers = table[:, 0]
        if np.any(band_numbers != np.round(band_numbers)):
            raise MeasureError("band table: a band number is not an integer")
        present = sorted({int(b) for b in band_numbers})
        if present != list(range(len(present))) or len(present) < 2:
            raise MeasureError(f"band table: bands {present} are not 0..n-1 with n >= 2")
        self.count = len(present)

        grids = []
        for band in range(self.count):
            rows_of_band = table[band_numbers == band]
            rows_of_band = rows_of_band[np.argsort(rows_of_band[:, 1])]
            if np.any(np.diff(rows_of_band[:, 1]) < GRID_TOLERANCE_V):
                raise MeasureError(f"band table: band {band} repeats a vctrl point")
            grids.append(rows_of_band)

        self.vctrl = grids[0][:, 1]
        for band, rows_of_band in enumerate(grids):
            if rows_of_band.shape[0] != self.vctrl.size or np.any(
                np.abs(rows_of_band[:, 1] - self.vctrl) > GRID_TOLERANCE_V
            ):
                raise MeasureError(f"band table: band {band} has a different vctrl grid from band 0")
        if self.vctrl.size < 2:
            raise MeasureError("band table: at least 2 vctrl points per band are needed")
        for end in self.window:
            if np.min(np.abs(self.vctrl - end)) > GRID_TOLERANCE_V:
                raise MeasureError(f"band table: vctrl grid has no point at the window end {end:g} V")

        self.f = np.array([rows_of_band[:, 2] for rows_of_band in grids])
        self.icp = np.array([rows_of_band[:, 3] for rows_of_band in grids])
        self.vrd = np.array([rows_of_band[:, 4] for rows_of_band in grids])
        if np.any(self.f <= 0):
            raise MeasureError("band table: a frequency is zero or negative (oscillator stopped?)")
        self._inside = (self.vctrl >= low - GRID_TOLERANCE_V) & (self.vctrl <= high + GRID_TOLERANCE_V)

    @staticmethod
    def _array(rows):
        rows = [tuple(row) for row in rows]
        if not rows:
            raise MeasureError("band table: no rows")
        for number, row in enumerate(rows):
            if len(row) != len(COLUMNS):
                raise MeasureError(
                    f"band table: row {number} holds {len(row)} values, expected {len(COLUMNS)} ({', '.join(COLUMNS)})"
                )
        try:
            table = np.array(rows, dtype=float)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"band table: rows are not numeric ({error})") from error
        if not np.all(np.isfinite(table)):
            raise MeasureError("band table: a NaN or infinite value")
        return table

    # range and coverage

    def f_low_ghz(self):
        """Lowest frequency of band 0 inside the window."""
        return float(np.min(self.f[0, self._inside])) / 1e9

    def f_high_ghz(self):
        """Highest frequency of the top band inside the window."""
        return float(np.max(self.f[-1, self._inside])) / 1e9

    def overlaps_pct(self):
        """Overlap of each adjacent pair b, b + 1 as a percentage of band b's span."""
        inside = self.f[:, self._inside]
        top = inside.max(axis=1)
        bottom = inside.min(axis=1)
        return [float((top[b] - bottom[b + 1]) / (top[b] - bottom[b]) * 100.0) for b in range(self.count - 1)]

    def overlap_pct(self):
        """Smallest adjacent-band overlap, negative for a gap."""
        return min(self.overlaps_pct())

    def band_steps_pct(self):
        """Step of each band centre over the one below, in percent."""
        centre = [(self.f_at(b, self.window[0]) + self.f_at(b, self.window[1])) / 2.0 for b in range(self.count)]
        return [(centre[b + 1] - centre[b]) / centre[b] * 100.0 for b in range(self.count - 1)]

    def band_step_pct(self):
        """Smallest band-centre step, negative when the bands are out of order."""
        return min(self.band_steps_pct())

    # slopes

    def kv_hz_per_v(self, band, vctrl):
        """Gain df/dvctrl at a grid point."""
        return self._slope(self.f[self._band(band)], vctrl)

    def kv_at_window_ends(self):
        """(band, kv at the low end, kv at the high end) for every band."""
        low, high = self.window
        return [(b, self.kv_hz_per_v(b, low), self.kv_hz_per_v(b, high)) for b in range(self.count)]

    def tail_current_a(self, band, vctrl, tail_factor=8.0):
        """Oscillator tail current, the pump current times the mirror ratio."""
        return tail_factor * float(self.icp[self._band(band), self._point(vctrl)])

    def g_times_e(self, band, vctrl, tail_factor=8.0):
        """(g, e, g * e) at a grid point: g = dvrd/dvctrl, e = dln f / dln I_t with I_t = tail_factor * icp."""
        band = self._band(band)
        tail = tail_factor * self.icp[band]
        if np.any(tail <= 0):
            raise MeasureError(f"band table: band {band} has a zero or negative pump current")

        g = self._slope(self.vrd[band], vctrl)
        dln_f = self._slope(np.log(self.f[band]), vctrl)
        dln_tail = self._slope(np.log(tail), vctrl)
        if dln_tail == 0:
            raise MeasureError(f"band table: pump current of band {band} does not move at {vctrl:g} V")
        e = dln_f / dln_tail
        return g, e, g * e

    def g_times_e_at_window_ends(self, tail_factor=8.0):
        """(band, vctrl, g, e, g * e) at both window ends of every band."""
        return [
            (b, end, *self.g_times_e(b, end, tail_factor)) for b in range(self.count) for end in self.window
        ]

    # lock point

    def f_at(self, band, vctrl):
        """Frequency by linear interpolation on the grid."""
        if not self.vctrl[0] - GRID_TOLERANCE_V <= vctrl <= self.vctrl[-1] + GRID_TOLERANCE_V:
            raise MeasureError(f"band table: vctrl {vctrl:g} V is outside the grid")
        return float(np.interp(vctrl, self.vctrl, self.f[self._band(band)]))

    def lock_vctrl(self, band, f_target):
        """Control voltage at which the band reaches f_target, interpolated between grid points."""
        f = self.f[self._band(band)]
        offset = f - f_target
        points = []
        for i in range(self.vctrl.size - 1):
            if offset[i] == 0:
                points.append(self.vctrl[i])
            elif offset[i] * offset[i + 1] < 0:
                fraction = offset[i] / (offset[i] - offset[i + 1])
                points.append(self.vctrl[i] + fraction * (self.vctrl[i + 1] - self.vctrl[i]))
        if offset[-1] == 0:
            points.append(self.vctrl[-1])

        if not points:
            raise MeasureError(
                f"band table: {f_target:g} Hz is outside band {band} ({f.min():g} to {f.max():g} Hz)"
            )
        if len(points) > 1:
            raise MeasureError(
                f"band table: band {band} reaches {f_target:g} Hz at {len(points)} control voltages "
                f"({', '.join(f'{v:.3f}' for v in points)} V)"
            )
        return float(points[0])

    def choose_band(self, f_target, vmid=0.55):
        """Band whose frequency at vmid is closest to f_target, the lower one on a tie."""
        distance = [abs(self.f_at(b, vmid) - f_target) for b in range(self.count)]
        return int(np.argmin(distance))

    # helpers

    def _band(self, band):
        if band != int(band) or not 0 <= band < self.count:
            raise MeasureError(f"band table: no band {band!r} (bands 0..{self.count - 1})")
        return int(band)

    def _point(self, vctrl):
        nearest = int(np.argmin(np.abs(self.vctrl - vctrl)))
        if abs(self.vctrl[nearest] - vctrl) > GRID_TOLERANCE_V:
            raise MeasureError(f"band table: vctrl {vctrl:g} V is not a grid point")
        return nearest

    def _slope(self, y, vctrl):
        # central difference inside the grid, one-sided at its ends
        i = self._point(vctrl)
        left = max(i - 1, 0)
        right = min(i + 1, self.vctrl.size - 1)
        return float((y[right] - y[left]) / (self.vctrl[right] - self.vctrl[left]))


def sequencer_parameter(text, name):
    """The integer localparam NAME of the sequencer's SystemVerilog TEXT."""
    found = re.findall(r"\blocalparam\s+int\s+%s\s*=\s*(\d+)\s*;" % re.escape(name), text)
    if len(found) != 1:
        raise MeasureError(f"sequencer: {len(found)} localparams {name}, expected one")
    return int(found[0])


def search_count(f_hz, n, fref_hz, window_cycles):
    """Divided edges that one band search window of WINDOW_CYCLES reference cycles holds."""
    for value, label in ((f_hz, "frequency"), (n, "divide ratio"), (fref_hz, "reference"),
                         (window_cycles, "window")):
        if not (isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"search count: {label} {value!r} must be a positive number")
    return window_cycles * f_hz / (n * fref_hz)


def divider_margin_pct(f_div_max, f_rail):
    """Margin of the divider's highest working input frequency over the rail frequency, in percent."""
    if not (math.isfinite(f_rail) and f_rail > 0):
        raise MeasureError(f"divider margin: rail frequency {f_rail!r} must be positive")
    if not math.isfinite(f_div_max):
        raise MeasureError(f"divider margin: divider frequency {f_div_max!r} is not finite")
    return (f_div_max / f_rail - 1.0) * 100.0


def highest_good_frequency(points):
    """Highest input frequency at and below which every (f_in, ok) point passed."""
    cleaned = []
    for point in points:
        try:
            f_in, ok = point
        except (TypeError, ValueError) as error:
            raise MeasureError(f"divider sweep: point {point!r} is not (f_in, ok)") from error
        if not (isinstance(f_in, (int, float, np.integer, np.floating)) and math.isfinite(f_in)):
            raise MeasureError(f"divider sweep: frequency {f_in!r} is not a number")
        # flags read from a bench log arrive as 0.0 and 1.0
        if isinstance(ok, (bool, np.bool_)) or (
                isinstance(ok, (int, float, np.integer, np.floating)) and ok in (0, 1)):
            cleaned.append((float(f_in), bool(ok)))
        else:
            raise MeasureError(f"divider sweep: pass flag {ok!r} at {f_in:g} Hz is not a boolean")
    if not cleaned:
        raise MeasureError("divider sweep: no points")

    failing = [f for f, ok in cleaned if not ok]
    first_failure = min(failing) if failing else math.inf
    good = [f for f, ok in cleaned if f < first_failure]
    if not good:
        raise MeasureError(f"divider sweep: lowest point {first_failure:g} Hz already fails")
    return max(good)
