"""Control-voltage pulse-response model of a charge strike at the pump output."""

import math
from dataclasses import dataclass
from functools import cached_property

import numpy as np

from . import MeasureError
from .loopgain import Filter


@dataclass(frozen=True)
class PulseModel:
    """The loop as the strike sees it: the filter, the node's own capacitance, the oscillator gain
    at the lock point and the rate at which the loop removes what is left after charge sharing."""

    r_ohm: float
    c1_f: float
    c2_f: float
    cnode_f: float
    kv_hz_per_v: float
    f_out_hz: float
    zeta_wn: float

    def __post_init__(self):
        for name in ("r_ohm", "c1_f", "c2_f", "kv_hz_per_v", "f_out_hz", "zeta_wn"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MeasureError(f"pulse model: {name} {value!r} must be a positive number")
        if not (isinstance(self.cnode_f, (int, float)) and math.isfinite(self.cnode_f) and self.cnode_f >= 0):
            raise MeasureError(f"pulse model: cnode_f {self.cnode_f!r} must be zero or positive")

    @cached_property
    def filter(self):
        return Filter(self.r_ohm, self.c1_f, self.c2_f, self.cnode_f)

    @property
    def c_output(self):
        return self.filter.shunt_f

    @property
    def c_total(self):
        return self.filter.total_f

    @property
    def tau_s(self):
        """Charge sharing from the output onto C1 through R."""
        return self.filter.tau_pole

    def peak_v(self, charge):
        return charge / self.c_output

    def residual_v(self, charge):
        return charge / self.c_total

    def vctrl_v(self, charge, t):
        """Move of vctrl at T seconds after the strike."""
        t = np.asarray(t, dtype=float)
        if np.any(t < 0):
            raise MeasureError("pulse model: time before the strike")
        shared = (self.peak_v(charge) - self.residual_v(charge)) * np.exp(-t / self.tau_s)
        return shared + self.residual_v(charge) * np.exp(-self.zeta_wn * t)

    def period_deviation_pct(self, dv):
        """|T - T_nom| / T_nom in percent for a move DV of vctrl."""
        f = self.f_out_hz + self.kv_hz_per_v * np.asarray(dv, dtype=float)
        if np.any(f <= 0):
            raise MeasureError("pulse model: the move stops the oscillator")
        return np.abs(self.f_out_hz / f - 1.0) * 100.0

    def peak_period_pct(self, charge):
        return float(self.period_deviation_pct(self.peak_v(charge)))

    def phase_left_s(self, charge):
        """Shift of the divided clock's edges that the charge sharing leaves, which the loop's
        correction pulses must then remove: the integral of K_v*dv/f over the shared term."""
        return self.kv_hz_per_v / self.f_out_hz * (self.peak_v(charge) - self.residual_v(charge)) * self.tau_s

    def pump_current_a(self, f_ref_hz):
        """The pump current that the loop rate implies, N = f_out/f_ref."""
        n = self.f_out_hz / f_ref_hz
        return 2 * n * self.c_total * self.zeta_wn / (self.r_ohm * self.c1_f * self.kv_hz_per_v)

    def correction_limit_s(self, f_ref_hz, tolerance_pct=1.0):
        """Phase error whose correction pulse, the pump current for that long onto the output
        node, moves the period by TOLERANCE_PCT."""
        dv = tolerance_pct / 100.0 * self.f_out_hz / self.kv_hz_per_v
        return dv * self.c_output / self.pump_current_a(f_ref_hz)

    def recovery_s(self, charge, tolerance_pct=1.0):
        """Time after the strike from which the period stays within TOLERANCE_PCT of nominal."""
        if not (math.isfinite(tolerance_pct) and tolerance_pct > 0):
            raise MeasureError(f"pulse model: tolerance {tolerance_pct!r} must be positive")
        if self.period_deviation_pct(self.peak_v(charge)) <= tolerance_pct:
            return 0.0
        # both terms share the charge's sign and decay, so the deviation falls monotonically
        low, high = 0.0, self.tau_s
        while self.period_deviation_pct(self.vctrl_v(charge, high)) > tolerance_pct:
            low, high = high, 2 * high
            if high > 1e3 * max(self.tau_s, 1 / self.zeta_wn):
                raise MeasureError("pulse model: the deviation does not fall within the tolerance")
        for _ in range(60):
            middle = (low + high) / 2
            if self.period_deviation_pct(self.vctrl_v(charge, middle)) > tolerance_pct:
                low = middle
            else:
                high = middle
        return high


def zeta_wn(r_ohm, c1_f, c_total_f, icp_a, kv_hz_per_v, n):
    """Decay rate of the type-II loop, R*C1*wn^2/2 with wn^2 = I_cp*K_v/(N*C_total)."""
    values = (r_ohm, c1_f, c_total_f, icp_a, kv_hz_per_v, n)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"loop rate: every value must be positive, got {values}")
    if c_total_f < c1_f:
        raise MeasureError("loop rate: total capacitance below C1")
    return r_ohm * c1_f * icp_a * kv_hz_per_v / (2.0 * n * c_total_f)


def slope_at(x, y, at):
    """Slope of the piecewise-linear Y(X) on the segment that holds AT."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("slope: needs two rows of the same length, two points at least")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(np.diff(x) <= 0):
        raise MeasureError("slope: points must be finite and rise in x")
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"slope: {at!r} lies outside {x[0]:g} to {x[-1]:g}")
    k = min(int(np.searchsorted(x, at, side="right")) - 1, x.size - 2)
    return float((y[k + 1] - y[k]) / (x[k + 1] - x[k]))


def from_fit(fit, band, vctrl, n):
    """The PulseModel of a loop model fit at the lock point VCTRL of BAND, divide ratio N."""
    if band not in fit.bands:
        raise MeasureError(f"pulse model: band {band} is not in the fit")
    kv = slope_at(fit.vctrl, fit.freq[band], vctrl)
    icp = 0.5 * (np.interp(vctrl, fit.vctrl, fit.iup[band]) + np.interp(vctrl, fit.vctrl, fit.idn[band]))
    c_total = fit.c1_f + fit.c2_f + fit.cnode_f
    rate = zeta_wn(fit.r_ohm, fit.c1_f, c_total, float(icp), kv, n)
    return PulseModel(r_ohm=fit.r_ohm, c1_f=fit.c1_f, c2_f=fit.c2_f, cnode_f=fit.cnode_f, kv_hz_per_v=kv,
                      f_out_hz=n * fit.fref, zeta_wn=rate)
