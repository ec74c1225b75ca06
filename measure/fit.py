"""Loop model parameters of one corner, from the block benches, and the fit file that carries them."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import MeasureError
from .spice import read_points
from .transfer import Transfer, Transfers

F_REF = 50e6
BANDS = 8

# the pump deck steps through three states a band: up on, down on, reference held
PUMP_STATES = 3

# analysis frequencies of the filter deck
FILTER_HZ = 1e6
PRESET_HZ = 1e5

SCALARS = ("vdd", "vmid", "fref", "r_ohm", "c1_f", "c2_f", "cnode_f", "preset_ohm", "pfd_reset_s",
           "div_delay_s")
ROWS = ("freq", "iup", "idn")
# one value a transfer
TRANSFER_VALUES = ("transfer_vctrl", "transfer_iup_a", "transfer_idn_a")


@dataclass
class Fit:
    corner: str
    vdd: float
    vmid: float
    fref: float
    r_ohm: float
    c1_f: float
    c2_f: float
    cnode_f: float
    preset_ohm: float
    pfd_reset_s: float
    div_delay_s: float
    vctrl: np.ndarray
    freq: np.ndarray
    iup: np.ndarray
    idn: np.ndarray
    transfer_vctrl: np.ndarray
    transfer_iup_a: np.ndarray
    transfer_idn_a: np.ndarray
    transfer_offset_s: np.ndarray
    transfer_charge_c: np.ndarray
    notes: list = field(default_factory=list)

    def __post_init__(self):
        if not self.corner or any(c.isspace() for c in self.corner):
            raise MeasureError(f"fit: corner name {self.corner!r} is empty or holds a space")
        for name in SCALARS:
            value = getattr(self, name)
            if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
                raise MeasureError(f"fit: {name} {value!r} must be a positive number")
        self.vctrl = np.asarray(self.vctrl, dtype=float)
        if self.vctrl.ndim != 1 or self.vctrl.size < 2 or np.any(np.diff(self.vctrl) <= 0):
            raise MeasureError("fit: vctrl must hold at least 2 rising points")
        # a band left out of the fit is a row of NaN in all three tables
        for name in ROWS:
            rows = np.asarray(getattr(self, name), dtype=float)
            if rows.shape != (BANDS, self.vctrl.size):
                raise MeasureError(f"fit: {name} holds {rows.shape}, expected {(BANDS, self.vctrl.size)}")
            absent = np.all(np.isnan(rows), axis=1)
            if not np.all(np.isfinite(rows[~absent])) or np.any(rows[~absent] <= 0):
                raise MeasureError(f"fit: {name} holds a value that is not a positive number")
            setattr(self, name, rows)
        absent = [tuple(np.flatnonzero(np.all(np.isnan(getattr(self, name)), axis=1))) for name in ROWS]
        if len(set(absent)) != 1:
            raise MeasureError(f"fit: freq, iup and idn leave out different bands {absent}")
        if len(absent[0]) == BANDS:
            raise MeasureError("fit: no band holds a row")
        for name in TRANSFER_VALUES + ("transfer_offset_s",):
            row = np.asarray(getattr(self, name), dtype=float)
            if row.ndim != 1:
                raise MeasureError(f"fit: {name} must be one row")
            setattr(self, name, row)
        charges = np.asarray(self.transfer_charge_c, dtype=float)
        shape = (self.transfer_vctrl.size, self.transfer_offset_s.size)
        if charges.shape != shape or any(getattr(self, name).size != shape[0] for name in TRANSFER_VALUES):
            raise MeasureError(f"fit: the transfers hold charges {charges.shape}, vctrl, up and down currents "
                               f"{[getattr(self, name).size for name in TRANSFER_VALUES]}, expected {shape}")
        self.transfer_charge_c = charges
        if np.any(np.diff(self.transfer_vctrl) <= 0):
            raise MeasureError("fit: transfer_vctrl must rise")
        for item in self.transfers.items:
            item.intervals()

    @property
    def bands(self):
        """The bands that the fit holds."""
        return [band for band in range(BANDS) if not np.all(np.isnan(self.freq[band]))]

    @property
    def transfers(self):
        return Transfers((Transfer(tuple(self.transfer_offset_s), tuple(charges), float(up), float(down), float(v))
                          for v, up, down, charges in zip(self.transfer_vctrl, self.transfer_iup_a,
                                                          self.transfer_idn_a, self.transfer_charge_c)), least=1)

    def text(self):
        lines = ["# sibpll loop model parameters, written by measure/fit.py from the block benches"]
        lines += ["# " + note for note in self.notes]
        lines.append(f"corner {self.corner}")
        lines += [f"{name} {getattr(self, name):.6g}" for name in SCALARS]
        lines.append(f"bands {BANDS}")
        lines.append(f"points {self.vctrl.size}")
        lines.append("vctrl " + " ".join(f"{v:.4f}" for v in self.vctrl))
        for name in ROWS:
            rows = getattr(self, name)
            for band in self.bands:
                lines.append(f"{name} {band} " + " ".join(f"{x:.6e}" for x in rows[band]))
        lines.append(f"transfers {self.transfer_vctrl.size}")
        lines.append(f"transfer_points {self.transfer_offset_s.size}")
        lines.append("transfer_vctrl " + " ".join(f"{v:.6f}" for v in self.transfer_vctrl))
        for name in TRANSFER_VALUES[1:] + ("transfer_offset_s",):
            lines.append(name + " " + " ".join(f"{x:.6e}" for x in getattr(self, name)))
        for k, charges in enumerate(self.transfer_charge_c):
            lines.append(f"transfer_charge_c {k} " + " ".join(f"{x:.6e}" for x in charges))
        return "\n".join(lines) + "\n"

    def write(self, path):
        path = Path(path)
        path.write_text(self.text())
        return path


def read(path):
    """Read a fit file back; an unknown, repeated or missing key is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such fit file")
    values = {}
    rows = {name: {} for name in ROWS + ("transfer_charge_c",)}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key, rest = words[0], words[1:]
        where = f"{path.name} line {number}"
        if key in rows:
            if len(rest) < 2:
                raise MeasureError(f"{where}: {key} needs a band and values")
            band = _integer(rest[0], where)
            if band in rows[key]:
                raise MeasureError(f"{where}: {key} {band} repeated")
            rows[key][band] = [_float(word, where) for word in rest[1:]]
            continue
        if key in values:
            raise MeasureError(f"{where}: {key} repeated")
        if key == "corner":
            if len(rest) != 1:
                raise MeasureError(f"{where}: corner takes one name")
            values[key] = rest[0]
        elif key in ("bands", "points", "transfers", "transfer_points"):
            if len(rest) != 1:
                raise MeasureError(f"{where}: {key} takes one number")
            values[key] = _integer(rest[0], where)
        elif key in ("vctrl", "transfer_offset_s") + TRANSFER_VALUES:
            values[key] = [_float(word, where) for word in rest]
        elif key in SCALARS:
            if len(rest) != 1:
                raise MeasureError(f"{where}: {key} takes one number")
            values[key] = _float(rest[0], where)
        else:
            raise MeasureError(f"{where}: unknown key {key!r}")

    needed = (("corner", "bands", "points", "vctrl") + SCALARS + ("transfers", "transfer_points", "transfer_offset_s")
              + TRANSFER_VALUES)
    missing = [key for key in needed if key not in values]
    if missing:
        raise MeasureError(f"{path.name}: missing {', '.join(missing)}")
    if values["bands"] != BANDS:
        raise MeasureError(f"{path.name}: {values['bands']} bands, expected {BANDS}")
    if len(values["vctrl"]) != values["points"]:
        raise MeasureError(f"{path.name}: vctrl holds {len(values['vctrl'])} points, points says {values['points']}")
    if len(values["transfer_offset_s"]) != values["transfer_points"]:
        raise MeasureError(f"{path.name}: transfer_offset_s holds {len(values['transfer_offset_s'])} values, "
                           f"transfer_points says {values['transfer_points']}")
    for name in TRANSFER_VALUES:
        if len(values[name]) != values["transfers"]:
            raise MeasureError(f"{path.name}: {name} holds {len(values[name])} values, "
                               f"transfers says {values['transfers']}")
    # the band rows may leave bands out, the same ones in every table
    arrays = {}
    present = sorted(rows[ROWS[0]])
    for name, count, length in [(name, BANDS, values["points"]) for name in ROWS] + [
            ("transfer_charge_c", values["transfers"], values["transfer_points"])]:
        expected = present if name in ROWS else list(range(count))
        if sorted(rows[name]) != expected or not expected or expected[-1] >= count:
            raise MeasureError(f"{path.name}: {name} rows {sorted(rows[name])}, expected "
                               + (f"{expected} within 0..{count - 1}" if name in ROWS else f"0..{count - 1}"))
        for index, row in rows[name].items():
            if len(row) != length:
                raise MeasureError(f"{path.name}: {name} {index} holds {len(row)} values, expected {length}")
        arrays[name] = np.array([rows[name].get(index, [math.nan] * length) for index in range(count)])
    return Fit(corner=values["corner"], vctrl=values["vctrl"],
               **{name: values[name] for name in SCALARS + TRANSFER_VALUES + ("transfer_offset_s",)}, **arrays)


def _float(word, where):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {word!r} is not finite")
    return value


def _integer(word, where):
    value = _float(word, where)
    if value != int(value):
        raise MeasureError(f"{where}: {word!r} is not an integer")
    return int(value)


# pump currents

def pump_ratios(log, vctrl):
    """Up and down current over the reference current the band table bench sees, per band and vctrl.

    Returns two arrays of shape (bands, points).
    """
    points = read_points(log, "cp_point", ("state", "vctrl", "i", "iref", "vref"))
    vctrl = np.asarray(vctrl, dtype=float)
    grid = {}
    for state, v, current, reference, _ in points:
        if state != int(state) or not 0 <= state < BANDS * PUMP_STATES:
            raise MeasureError(f"cp_point: state {state!r} is out of range")
        k = int(np.argmin(np.abs(vctrl - v)))
        if abs(vctrl[k] - v) > 1e-6:
            raise MeasureError(f"cp_point: vctrl {v:g} V is not on the band table's grid")
        if (int(state), k) in grid:
            raise MeasureError(f"cp_point: state {int(state)} at {v:g} V repeated")
        grid[int(state), k] = (current, reference)
    missing = BANDS * PUMP_STATES * vctrl.size - len(grid)
    if missing:
        raise MeasureError(f"cp_point: {missing} of {BANDS * PUMP_STATES * vctrl.size} points missing")

    up = np.empty((BANDS, vctrl.size))
    down = np.empty((BANDS, vctrl.size))
    for band in range(BANDS):
        for k in range(vctrl.size):
            i_up = grid[PUMP_STATES * band, k][0]
            i_down = -grid[PUMP_STATES * band + 1, k][0]
            held = grid[PUMP_STATES * band + 2, k][1]
            if min(i_up, i_down, held) <= 0:
                raise MeasureError(
                    f"cp_point: band {band} at {vctrl[k]:.2f} V has up {i_up:.3g} A, down {i_down:.3g} A, "
                    f"reference {held:.3g} A; each must be positive")
            up[band, k] = i_up / held
            down[band, k] = i_down / held
    return up, down


# filter, control node and preset path

def filter_values(log):
    """(vmid, R, C1, C2, cnode, preset_ohm) from the filter deck's log.

    At one frequency the filter's admittance Y and its inner node's voltage Vm
    (for 1 V at vctrl) fix the three elements: Vm = 1 / (1 + jwRC1) and
    Y = jwC2 + jwC1 Vm.
    """
    vmid = read_points(log, "lpf_vmid", ("vmid", "vnode"))
    if len(vmid) != 1:
        raise MeasureError(f"lpf_vmid: {len(vmid)} lines, expected 1")
    rows = read_points(log, "lpf_point", ("f", "yf_re", "yf_im", "vm_re", "vm_im", "yc_re", "yc_im",
                                          "zp_re", "zp_im"))
    by_f = {}
    for row in rows:
        by_f[round(row[0])] = row
    for needed in (FILTER_HZ, PRESET_HZ):
        if round(needed) not in by_f:
            raise MeasureError(f"lpf_point: no line at {needed:g} Hz")

    f, yf_re, yf_im, vm_re, vm_im, _, yc_im, _, _ = by_f[round(FILTER_HZ)]
    w = 2 * math.pi * f
    if vm_im >= 0:
        raise MeasureError(f"lpf_point: inner node phase {vm_im:g} at {f:g} Hz does not lag")
    c1 = -yf_re / (w * vm_im)
    c2 = (yf_im - w * c1 * vm_re) / w
    r = (vm_im / -(vm_re**2 + vm_im**2)) / (w * c1)
    cnode = yc_im / w
    preset = by_f[round(PRESET_HZ)][7]
    values = (vmid[0][0], r, c1, c2, cnode, preset)
    names = ("vmid", "R", "C1", "C2", "cnode", "preset resistance")
    for name, value in zip(names, values):
        if not value > 0:
            raise MeasureError(f"lpf_point: {name} comes out as {value:g}")
    return values


def build(corner, vdd, table, pump_log, filter_log, pfd_reset, div_delay, transfers, fref=F_REF):
    """The corner's Fit from its band table, the pump and filter decks' logs and the PFD and pump's
    charge transfers (a Transfers)."""
    if table.count != BANDS:
        raise MeasureError(f"fit: band table holds {table.count} bands, expected {BANDS}")
    up, down = pump_ratios(pump_log, table.vctrl)
    vmid, r, c1, c2, cnode, preset = filter_values(filter_log)
    fit = Fit(corner=corner, vdd=vdd, vmid=vmid, fref=fref, r_ohm=r, c1_f=c1, c2_f=c2, cnode_f=cnode,
              preset_ohm=preset, pfd_reset_s=pfd_reset, div_delay_s=div_delay, vctrl=table.vctrl.copy(),
              freq=table.f.copy(), iup=table.icp * up, idn=table.icp * down,
              transfer_vctrl=[item.vctrl for item in transfers.items],
              transfer_iup_a=[item.i_up for item in transfers.items],
              transfer_idn_a=[item.i_down for item in transfers.items],
              transfer_offset_s=transfers.items[0].offsets_s,
              transfer_charge_c=[item.charges_c for item in transfers.items])
    fit.notes.append("pump currents are the band table's reference current times the pump's own ratios")
    fit.notes.append("the charge transfers are the PFD and pump bench's at each held vctrl, at its own DC currents")
    return fit


def build_band(corner, vdd, band, vctrl, freq, icp, pump_log, filter_log, pfd_reset, div_delay, transfers, fref=F_REF):
    """A Fit that holds BAND alone, from that band's tuning run (its FREQ and pump reference current ICP on
    the VCTRL grid), the pump and filter decks' logs and the transfers; the other bands are left out."""
    if band != int(band) or not 0 <= band < BANDS:
        raise MeasureError(f"fit: no band {band!r}")
    vctrl = np.asarray(vctrl, dtype=float)
    up, down = pump_ratios(pump_log, vctrl)
    vmid, r, c1, c2, cnode, preset = filter_values(filter_log)
    rows = {name: np.full((BANDS, vctrl.size), math.nan) for name in ROWS}
    rows["freq"][band] = freq
    rows["iup"][band] = np.asarray(icp) * up[band]
    rows["idn"][band] = np.asarray(icp) * down[band]
    fit = Fit(corner=corner, vdd=vdd, vmid=vmid, fref=fref, r_ohm=r, c1_f=c1, c2_f=c2, cnode_f=cnode,
              preset_ohm=preset, pfd_reset_s=pfd_reset, div_delay_s=div_delay, vctrl=vctrl.copy(),
              transfer_vctrl=[item.vctrl for item in transfers.items],
              transfer_iup_a=[item.i_up for item in transfers.items],
              transfer_idn_a=[item.i_down for item in transfers.items],
              transfer_offset_s=transfers.items[0].offsets_s,
              transfer_charge_c=[item.charges_c for item in transfers.items], **rows)
    fit.notes.append(f"band {band} alone, from its own tuning run; the pump currents are its reference current "
                     "times the pump's own ratios")
    fit.notes.append("the charge transfers are the PFD and pump bench's at each held vctrl, at its own DC currents")
    return fit
