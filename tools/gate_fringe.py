#!/usr/bin/env python3
"""Gate capacitance of four fingers written as one ng=4 device and as four devices, by length.

usage: tools/gate_fringe.py [FOLDER]

The kit's model divides a device's outer gate fringe by its ng (cfrw = 2e-16/ng for the nmos,
1e-16/ng for the pmos), so a device written with ng has less gate capacitance than the same
fingers written as separate devices, which is how Magic extracts them. The table gives both at
tt, 27 C, with 0.6 V of gate drive and drain, source and bulk on the rail, from the imaginary
part of the gate current at 1 MHz, and the share of the gate that the ng form drops: for these
four fingers, and for many fingers (the whole fringe), which sets the length from which
layout/merge_fingers.py merges fingers. The deck and its log are written to FOLDER
(build/gate_fringe by default). Outside CI.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LENGTHS_UM = (0.13, 0.26, 0.5, 1.0, 2.0, 5.0)
FINGERS = 4
FINGER_UM = 4.0
KINDS = (("nmos", "sg13_lv_nmos", "0", 0.6), ("pmos", "sg13_lv_pmos", "vdd", 0.6))
LINE = re.compile(r"^c_(nmos|pmos)_(\d+)_(ng|sep)\s*=\s*([-+0-9.eE]+)\s*$")


class FringeError(Exception):
    pass


def deck():
    """The deck: per length and kind, one ng=4 device and four devices on their own gate source."""
    lines = ["* gate capacitance, ng form against separate fingers",
             ".lib cornerMOSlv.lib mos_tt", "vdd vdd 0 1.2"]
    prints = []
    for index, length in enumerate(LENGTHS_UM):
        for kind, model, rail, drive in KINDS:
            level = drive if rail == "0" else 1.2 - drive
            for form in ("ng", "sep"):
                gate = "g_%s_%d_%s" % (kind, index, form)
                lines.append("v%s %s 0 dc %g ac 1" % (gate, gate, level))
                if form == "ng":
                    lines.append("x%s %s %s %s %s %s w=%gu l=%gu ng=%d" % (
                        gate, rail, gate, rail, rail, model, FINGERS * FINGER_UM, length, FINGERS))
                else:
                    lines += ["x%s_%d %s %s %s %s %s w=%gu l=%gu" % (
                        gate, finger, rail, gate, rail, rail, model, FINGER_UM, length)
                        for finger in range(FINGERS)]
                prints.append("let c_%s_%d_%s = -imag(i(v%s))/(2*pi*1e6)*1e15" % (kind, index, form, gate))
                prints.append("echo c_%s_%d_%s = $&c_%s_%d_%s" % ((kind, index, form) * 2))
    return "\n".join(lines + [".control", "set num_threads=1", "ac lin 1 1meg 1meg"] + prints
                     + [".endc", ".end"]) + "\n"


def parse(log):
    """{(kind, length in um, form): fF} from the log; every value must be there."""
    found = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if match:
            kind, index, form, text = match.groups()
            found[kind, LENGTHS_UM[int(index)], form] = float(text)
    missing = [(kind, length, form) for length in LENGTHS_UM for kind, *_ in KINDS
               for form in ("ng", "sep") if (kind, length, form) not in found]
    if missing:
        raise FringeError("no gate capacitance in the log for %s" % ", ".join(map(str, missing[:3])))
    if any(value <= 0 for value in found.values()):
        raise FringeError("a gate capacitance is not positive")
    return found


def table(found):
    """Rows (kind, length, ng fF, separate fF, share dropped by ng=4 %, share of the whole fringe %)."""
    rows = []
    for kind, *_ in KINDS:
        for length in LENGTHS_UM:
            merged, apart = found[kind, length, "ng"], found[kind, length, "sep"]
            if merged > apart:
                raise FringeError("%s at %g um: the ng form holds more than the fingers" % (kind, length))
            dropped = (apart - merged) / apart
            whole = dropped * FINGERS / (FINGERS - 1)
            rows.append((kind, length, merged, apart, 100 * dropped, 100 * whole))
    return rows


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build/gate_fringe"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nsetcs sourcepath = ( $sourcepath %s )\n"
        % (PDK / "libs.tech/ngspice/models")
        + "".join("osdi %s\n" % (PDK / "libs.tech/ngspice/osdi" / (name + ".osdi"))
                  for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    (folder / "gate_fringe.sp").write_text(deck())
    done = subprocess.run(["ngspice", "-b", "gate_fringe.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    (folder / "gate_fringe.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit("gate_fringe: ngspice failed, see %s" % (folder / "gate_fringe.log"))
    try:
        rows = table(parse(done.stdout))
    except FringeError as error:
        sys.exit("gate_fringe: %s" % error)
    print("kind  L (um)  ng=4 (fF)  4 devices (fF)  dropped by ng=4 (%)  whole fringe (%)")
    for kind, length, merged, apart, dropped, whole in rows:
        print("%-5s %6.2f  %9.2f  %14.2f  %19.2f  %16.2f" % (kind, length, merged, apart, dropped, whole))


if __name__ == "__main__":
    main(sys.argv)
