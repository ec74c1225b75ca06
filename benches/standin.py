#!/usr/bin/env python3
"""Closed loop with behavioural stand-ins for the blocks not named real, outside sign-off.

usage: benches/standin.py CORNER [BLOCK,BLOCK,...]   (the blocks to take from ip/)
"""

import os
import sys
import tomllib
from pathlib import Path

import numpy as np

import loop
import blocks
from measure import bands
from deckrun import ROOT, Corner, bench_main, note

BLOCKS = ["bias", "pfd", "cp", "lpf", "vco", "prescaler", "counter", "outbuf"]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
# the oscillator stand-in's parameters, as in benches/standin/vco.sp
STANDIN = {"f0": 0.52e9, "fstep": 0.09e9, "kv": 0.4e9, "ibase": 120e-6, "iu": 64e-6, "rd": 3.5e3}


def header(corner):
    rc = corner.get("res", "typ")
    process = corner.get("process", "tt")
    params = dict(corner.get("params", {}), vdd=corner["vdd"])
    lines = ["* %s" % corner["name"],
             ".lib %s/cornerMOSlv.lib mos_%s" % (MODELS, process),
             ".lib %s/cornerMOShv.lib mos_%s" % (MODELS, process),
             ".lib %s/cornerRES.lib res_%s" % (MODELS, rc),
             ".lib %s/cornerCAP.lib cap_%s" % (MODELS, corner.get("cap", "typ")),
             ".lib %s/cornerHBT.lib hbt_%s" % (MODELS, corner.get("hbt", "typ")),
             ".lib %s/cornerDIO.lib dio_%s" % (MODELS, process),
             ".option seed=1",
             ".temp %g" % corner["temp"]]
    lines += [".param %s=%g" % item for item in params.items()]
    return "\n".join(lines) + "\n"


def main(name, real):
    limits = tomllib.loads((ROOT / "signoff/sibpll.limits.toml").read_text())
    corner = next(c for c in limits["corner"] if c["name"] == name)
    folder = ROOT / "build/standin" / (name + "_" + ("_".join(real) or "none"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    cells = [(ROOT / "ip" if block in real else ROOT / "benches/standin") / (block + ".sp")
             for block in BLOCKS]
    (folder / "cells.spice").write_text("".join(path.read_text() for path in cells))
    env = {"SIGNOFF_CORNER": name, "SIGNOFF_HEADER": str(folder / "header.spice"),
           "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder),
           "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"]),
           "SIGNOFF_SWALLOW": str(corner["params"]["swallow"])}
    dev = Corner(env)
    n = 16 + dev.swallow
    target = n * loop.F_REF
    note("stand-ins for %s" % (", ".join(b for b in BLOCKS if b not in real) or "no block"))

    if "vco" in real:
        table, _ = blocks.oscillator(dev)
        band, vctrl0 = blocks.lock_point(table, n)
    else:
        table = standin_table()
        band = int(round((target - STANDIN["f0"] - 0.25 * STANDIN["kv"]) / STANDIN["fstep"]))
        vctrl0 = 0.3 + (target - STANDIN["f0"] - band * STANDIN["fstep"]) / STANDIN["kv"]
    note("preset band %d, vctrl started at %.4f V" % (band, vctrl0))

    loop.closed_loop(dev, table, band, vctrl0, n)


def standin_table():
    """The band table of the oscillator stand-in, from its own equations."""
    rows = []
    for band in range(8):
        for vctrl in np.linspace(0.30, 0.80, 11):
            f = STANDIN["f0"] + band * STANDIN["fstep"] + STANDIN["kv"] * (vctrl - 0.3)
            icp = (STANDIN["ibase"] + band * STANDIN["iu"] + vctrl / STANDIN["rd"]) / 8
            rows.append((band, vctrl, f, icp, 0.0))
    return bands.BandTable(rows)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    chosen = [b for b in (sys.argv[2].split(",") if len(sys.argv) > 2 else []) if b]
    unknown = [b for b in chosen if b not in BLOCKS]
    if unknown:
        sys.exit("unknown block %s" % ", ".join(unknown))
    bench_main(main, sys.argv[1], chosen)
