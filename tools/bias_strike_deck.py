#!/usr/bin/env python3
"""Write benches/bias_strike.sp from the nets of ip/bias.sp that touch a junction.

usage: tools/bias_strike_deck.py [OUT]
"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from loop import strike_source  # noqa: E402

BIAS = ROOT / "ip" / "bias.sp"
DECK = ROOT / "benches" / "bias_strike.sp"
RAILS = ("vdd", "vss")
CHARGE = 0.2e-12
NETS_A_COPY = 3
FIRST_STRIKE = 4e-6
SPACING = 10e-6

# the bias loaded as in the loop: the iamp consumers and the band mirrors on iunit
LOAD = """\
xa1_{k} da{k} iamp{k} 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vamp{k} vdd da{k} 0
xa2_{k} vdd iamp{k} 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3_{k} vdd iamp{k} 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa4_{k} vdd iamp{k} 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xu1_{k} du{k} iunit{k} vdd vdd sg13_lv_pmos w=40.4u l=5u ng=8 as=9.191p ad=7.676p ps=54.14u pd=43.44u
vunit{k} du{k} dsum{k} 0
xu2_{k} dsum{k} iunit{k} vdd vdd sg13_lv_pmos w=404u l=5u ng=80 as=78.28p ad=76.76p ps=445.1u pd=434.4u
xsum_{k} dsum{k} dsum{k} 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u"""


def junction_nets(text):
    """Ports and nets of the bias subcircuit that a MOS drain or source or a bipolar terminal
    touches, in the order of their first appearance; returns (ports, nets)."""
    ports, nets = None, []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if words[1] != "bias":
                raise ValueError("%s: subcircuit %s, not bias" % (BIAS, words[1]))
            ports = words[2:]
            continue
        if not words[0].lower().startswith("x"):
            continue
        if any(word.startswith(("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")) for word in words):
            touched = (words[1], words[3])
        elif any(word.startswith("npn13G2") for word in words):
            touched = tuple(words[1:4])
        else:
            continue
        for net in touched:
            if net not in RAILS and net not in nets:
                nets.append(net)
    if ports is None or not nets:
        raise ValueError("%s: no bias subcircuit with junction nets" % BIAS)
    return ports, nets


def deck(text):
    ports, nets = junction_nets(text)
    copies = math.ceil(len(nets) / NETS_A_COPY)
    stop = FIRST_STRIKE + 2 * NETS_A_COPY * SPACING
    lines = ["bias struck with 0.2 pc of either sign at every net that touches a junction",
             "* written by tools/bias_strike_deck.py from ip/bias.sp; edit that script, not this deck",
             "",
             "* %d copies of the bias loaded as in the loop, each struck at up to %d nets with +0.2 and" % (
                 copies, NETS_A_COPY),
             "* -0.2 pc, %.0f us apart; the strike is the loop's double exponential (50 ps rise, 200 ps fall)" % (
                 SPACING * 1e6),
             "vdd vdd 0 {vdd}"]
    for k in range(1, copies + 1):
        nodes = [{"vdd": "vdd", "vss": "0"}.get(port, "%s%d" % (port, k)) for port in ports]
        lines.append("xbias%d %s bias" % (k, " ".join(nodes)))
        lines.append(LOAD.format(k=k))
    lines.append("")

    cases = []
    for index, net in enumerate(nets):
        copy = index // NETS_A_COPY + 1
        slot = index % NETS_A_COPY
        node = "%s%d" % (net, copy) if net in ports else "xbias%d.%s" % (copy, net)
        for sign, tag in ((+1, "p"), (-1, "m")):
            start = FIRST_STRIKE + (2 * slot + (0 if sign > 0 else 1)) * SPACING
            lines.append(strike_source("istrike_%d_%s_%s" % (copy, net, tag), sign * CHARGE, start, node))
            cases.append("echo bias_strike_case %d %s %+.1f %.4e" % (copy, net, sign * CHARGE * 1e12, start))

    lines += ["", ".options method=trap", ".control", "set num_threads=1",
              "tran 5n %.0fu 0 50n" % (stop * 1e6), "set wr_singlescale", "set wr_vecnames",
              "wrdata bias_strike.txt " + " ".join("i(vunit%d)" % k for k in range(1, copies + 1))]
    lines += cases + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else DECK
    out.write_text(deck(BIAS.read_text()))


if __name__ == "__main__":
    main(sys.argv)
