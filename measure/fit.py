"""Loop model parameters of one corner, from the block benches, and the fit file that carries them."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import MeasureError
from .spice import read_points
from .transfer import Transfer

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
TRANSFER_CURRENTS = ("transfer_iup_a", "transfer_idn_a")
TRANSFER_ROWS = ("transfer_offset_s", "transfer_charge_c")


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
    transfer_offset_s: np.ndarray
    transfer_charge_c: np.ndarray
    transfer_iup_a: float
    transfer_idn_a: float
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
        for name in ROWS:
            rows = np.asarray(getattr(self, name), dtype=float)
            if rows.shape != (BANDS, self.vctrl.size):
                raise MeasureError(f"fit: {name} holds {rows.shape}, expected {(BANDS, self.vctrl.size)}")
            if not np.all(np.isfinite(rows)) or np.any(rows <= 0):
                raise MeasureError(f"fit: {name} holds a value that is not a positive number")
            setattr(self, name, rows)
        for name in TRANSFER_ROWS:
            row = np.asarray(getattr(self, name), dtype=float)
            if row.ndim != 1:
                raise MeasureError(f"fit: {name} must be one row")
            setattr(self, name, row)
        self.transfer.intervals()

    @property
    def transfer(self):
        return Transfer(tuple(self.transfer_offset_s), tuple(self.transfer_charge_c), self.transfer_iup_a,
                        self.transfer_idn_a)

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
            for band in range(BANDS):
                lines.append(f"{name} {band} " + " ".join(f"{x:.6e}" for x in rows[band]))
        lines += [f"{name} {getattr(self, name):.6e}" for name in TRANSFER_CURRENTS]
        lines.append(f"transfer_points {self.transfer_offset_s.size}")
        for name in TRANSFER_ROWS:
            lines.append(name + " " + " ".join(f"{x:.6e}" for x in getattr(self, name)))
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
    rows = {name: {} for name in ROWS}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key, rest = words[0], words[1:]
        where = f"{path.name} line {number}"
        if key in ROWS:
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
        elif key in ("bands", "points", "transfer_points"):
            if len(rest) != 1:
                raise MeasureError(f"{where}: {key} takes one number")
            values[key] = _integer(rest[0], where)
        elif key in ("vctrl",) + TRANSFER_ROWS:
            values[key] = [_float(word, where) for word in rest]
        elif key in SCALARS + TRANSFER_CURRENTS:
            if len(rest) != 1:
                raise MeasureError(f"{where}: {key} takes one number")
            values[key] = _float(rest[0], where)
        else:
            raise MeasureError(f"{where}: unknown key {key!r}")

    needed = ("corner", "bands", "points", "vctrl") + SCALARS + ("transfer_points",) + TRANSFER_ROWS + TRANSFER_CURRENTS
    missing = [key for key in needed if key not in values]
    if missing:
        raise MeasureError(f"{path.name}: missing {', '.join(missing)}")
    if values["bands"] != BANDS:
        raise MeasureError(f"{path.name}: {values['bands']} bands, expected {BANDS}")
    if len(values["vctrl"]) != values["points"]:
        raise MeasureError(f"{path.name}: vctrl holds {len(values['vctrl'])} points, points says {values['points']}")
    for name in TRANSFER_ROWS:
        if len(values[name]) != values["transfer_points"]:
            raise MeasureError(f"{path.name}: {name} holds {len(values[name])} values, "
                               f"transfer_points says {values['transfer_points']}")
    arrays = {}
    for name in ROWS:
        if sorted(rows[name]) != list(range(BANDS)):
            raise MeasureError(f"{path.name}: {name} rows for bands {sorted(rows[name])}, expected 0..{BANDS - 1}")
        for band, row in rows[name].items():
            if len(row) != values["points"]:
                raise MeasureError(f"{path.name}: {name} {band} holds {len(row)} values, expected {values['points']}")
        arrays[name] = np.array([rows[name][band] for band in range(BANDS)])
    return Fit(corner=values["corner"], vctrl=values["vctrl"],
               **{name: values[name] for name in SCALARS + TRANSFER_ROWS + TRANSFER_CURRENTS}, **arrays)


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


def build(corner, vdd, table, pump_log, filter_log, pfd_reset, div_delay, transfer, fref=F_REF):
    """The corner's Fit from its band table, the pump and filter decks' logs and the PFD and pump's
    charge transfer."""
    if table.count != BANDS:
        raise MeasureError(f"fit: band table holds {table.count} bands, expected {BANDS}")
    up, down = pump_ratios(pump_log, table.vctrl)
    vmid, r, c1, c2, cnode, preset = filter_values(filter_log)
    fit = Fit(corner=corner, vdd=vdd, vmid=vmid, fref=fref, r_ohm=r, c1_f=c1, c2_f=c2, cnode_f=cnode,
              preset_ohm=preset, pfd_reset_s=pfd_reset, div_delay_s=div_delay, vctrl=table.vctrl.copy(),
              freq=table.f.copy(), iup=table.icp * up, idn=table.icp * down,
              transfer_offset_s=transfer.offsets_s, transfer_charge_c=transfer.charges_c,
              transfer_iup_a=transfer.i_up, transfer_idn_a=transfer.i_down)
    fit.notes.append("pump currents are the band table's reference current times the pump's own ratios")
    fit.notes.append("the charge transfer is the PFD and pump bench's, at its own DC currents")
    return fit
