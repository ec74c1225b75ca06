"""Series regulator figures: the loop cut open in a copy of the cell, loop gain margins, supply
rejection at spot frequencies, and the output's noise density."""

import math
import re

import numpy as np

from measure import MeasureError

CELL = "ringreg"
OPEN_CELL = "ringreg_open"
FEEDBACK_NET = "fb"
CUT_NET = "fbi"
# the loop is cut with a large inductor, which closes it at DC so that the operating point is
# the regulator's own, and the test signal enters through a large capacitor
CUT_LINES = ("lcut %s %s 1g" % (FEEDBACK_NET, CUT_NET),
             "ccut %s ncut 1" % CUT_NET,
             "vcut ncut vss dc 0 ac 1")


def _cell_lines(netlist, cell):
    lines = netlist.splitlines()
    start = [k for k, line in enumerate(lines)
             if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(start) != 1:
        raise MeasureError("%d subcircuits named %s in the netlist, expected one" % (len(start), cell))
    end = next((k for k in range(start[0] + 1, len(lines))
                if lines[k].split() and lines[k].split()[0].lower() == ".ends"), None)
    if end is None:
        raise MeasureError("subcircuit %s has no .ends" % cell)
    return lines[start[0]:end + 1]


def open_copy(netlist, cell=CELL, open_cell=OPEN_CELL):
    """The subcircuit CELL of NETLIST renamed OPEN_CELL, with every MOS gate on the divider tap
    fb moved to the cut net fbi, which the cut lines tie to fb through 1 GH and to the test
    source through 1 F. Only gates move: the divider and every drain or source on fb stay."""
    lines = _cell_lines(netlist, cell)
    words = lines[0].split()
    if "vss" not in words[2:]:
        raise MeasureError("%s has no port vss for the cut's source" % cell)
    body, moved = [], []
    for line in lines[1:-1]:
        fields = line.split()
        # the kit's MOS are subcircuits with terminals d g s b; any device with its second
        # terminal on fb and a MOS model is a gate on the divider tap
        if (len(fields) >= 6 and fields[0][0].lower() == "x" and fields[2] == FEEDBACK_NET
                and re.match(r"sg13_(lv|hv)_[np]mos$", fields[5])):
            fields[2] = CUT_NET
            moved.append(fields[0])
            line = " ".join(fields)
        elif any(field == CUT_NET for field in fields):
            raise MeasureError("%s already holds a net %s" % (cell, CUT_NET))
        body.append(line)
    if not moved:
        raise MeasureError("no MOS gate of %s is on its divider tap %s" % (cell, FEEDBACK_NET))
    if not any(FEEDBACK_NET in line.split()[1:3] for line in body if line.split()[:1]
               and line.split()[0][0].lower() == "x" and "rppd" in line.split()):
        raise MeasureError("no divider resistor of %s ends on %s" % (cell, FEEDBACK_NET))
    head = " ".join([words[0], open_cell] + words[2:])
    return "\n".join([head] + body + list(CUT_LINES) + [lines[-1]]) + "\n", moved


def loop_margins(f, returned):
    """Loop gain T = -returned at each frequency F (the signal that comes back at fb for a unit
    signal at the cut). Returns (DC gain in dB at the first frequency, unity-gain frequency in
    Hz, phase margin in degrees) at the first fall of |T| through 1."""
    f = np.asarray(f, dtype=float)
    t = -np.asarray(returned, dtype=complex)
    if f.ndim != 1 or f.size < 3 or t.shape != f.shape:
        raise MeasureError("loop gain: %d frequencies against %d values" % (f.size, t.size))
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise MeasureError("loop gain: values that are not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("loop gain: frequencies do not rise from above zero")
    magnitude = np.abs(t)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain: |T| is %.3g at %.3g Hz, the loop has no gain" % (magnitude[0], f[0]))
    if t[0].real <= 0:
        raise MeasureError("loop gain: T is %.3g%+.3gj at %.3g Hz, so the loop feeds back positively"
                           % (t[0].real, t[0].imag, f[0]))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain: |T| stays above 1 up to %.3g Hz" % f[-1])
    k = below[0]
    # interpolate log |T| against log f to the crossing
    a, b = math.log(magnitude[k - 1]), math.log(magnitude[k])
    x = a / (a - b)
    ugf = math.exp(math.log(f[k - 1]) + x * (math.log(f[k]) - math.log(f[k - 1])))
    phase = np.unwrap(np.angle(t))
    at = phase[k - 1] + x * (phase[k] - phase[k - 1])
    return 20 * math.log10(magnitude[0]), ugf, 180.0 + math.degrees(at)


def spot_values(f, values, points, what):
    """VALUES interpolated in log frequency at each of POINTS (Hz), which F must span."""
    f = np.asarray(f, dtype=float)
    values = np.asarray(values, dtype=float)
    if f.ndim != 1 or f.size < 2 or values.shape != f.shape:
        raise MeasureError("%s: %d frequencies against %d values" % (what, f.size, values.size))
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("%s: frequencies do not rise from above zero" % what)
    if not np.all(np.isfinite(values)):
        raise MeasureError("%s: values that are not finite" % what)
    out = []
    for point in points:
        if not f[0] <= point <= f[-1]:
            raise MeasureError("%s: %.3g Hz is outside %.3g to %.3g Hz" % (what, point, f[0], f[-1]))
        out.append(float(np.interp(math.log(point), np.log(f), values)))
    return out


def rejection_db(f, real, imag, points):
    """Supply rejection in dB (20 log |vring / vdd| for a unit signal on vdd) at POINTS."""
    gain = np.abs(np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float))
    if np.any(gain <= 0):
        raise MeasureError("supply rejection: a zero gain")
    return spot_values(f, 20 * np.log10(gain), points, "supply rejection")
