#!/usr/bin/env python3
"""Read an extracted netlist as the kit's models intend, merging the fingers of long devices.

usage: layout/merge_fingers.py EXTRACTED OUT

Every MOS gets pre_layout=1. The sign-off command's extraction writes pre_layout=0, which takes
the gate's fringe to its contacts out of the model (9 nm of overlap length, 20 to 30 nm of
charge length) for the extractor to supply, and Magic extracts no such fringe: the drawn ring
reads about 1.4 times fast that way.

Magic extracts every finger as its own MOS, and the transistor loop's CPU grows with the device
count. Fingers that share model, gate, bulk, length, width and the pair of diffusion nets are
one device with ng fingers, with the junction areas and perimeters added on the side each
belongs to, but only from MERGE_MIN_LENGTH on. The kit's model divides a device's outer gate
fringe by its ng, so the ng form drops up to 0.4 fF/um (nmos) and 0.2 fF/um (pmos) of gate
capacitance against separate fingers; from these lengths that is at most 3.4 % of the gate
at 0.6 V of drive (tools/gate_fringe.py prints the table). Shorter fingers (the ring, the
switches, the short mirrors) stay separate devices. A dummy with every terminal on one rail
carries no current and no charge, and is left out. Wiring capacitors and every other line pass
unchanged.
"""

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("as", "ad", "ps", "pd")
# shortest fingers merged: the whole outer fringe against the gate is 3.3 % for the nmos at 1 um
# and 3.4 % for the pmos at 0.5 um, and 6.5 % and 6.3 % at the next length down (0.5 and 0.26 um)
MERGE_MIN_LENGTH = {"sg13_lv_nmos": 1e-6, "sg13_lv_pmos": 0.5e-6}


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError("not a number: %r" % text)
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, parameters) of one MOS line."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS:
        raise NetlistError("not a MOS line: %r" % line)
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError("parameter without a value in %r" % line)
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l") + SUMMED:
        if key not in parameters:
            raise NetlistError("%s has no %s" % (words[0], key))
        value(parameters[key])
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def merge(lines):
    """The netlist with parallel fingers merged, in the order each group first appears."""
    out = []
    groups = {}
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "Xx" and any(model in words for model in MOS)):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = parse_mos(line)
        if drain == gate == source == bulk:
            continue
        parameters["pre_layout"] = "1"
        if value(parameters["l"]) < MERGE_MIN_LENGTH[model] * (1 - 1e-6):
            out.append(" ".join(words[:6] + ["%s=%s" % item for item in parameters.items()]))
            continue
        key = (model, gate, bulk, frozenset((drain, source)), parameters["l"], parameters["w"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                           "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0, "extra": parameters}
            out.append(key)
        group = groups[key]
        group["fingers"] += int(value(parameters.get("ng", "1")))
        swapped = drain != group["drain"]
        for side in ("s", "d"):
            other = {"s": "d", "d": "s"}[side] if swapped else side
            group["a" + other] += value(parameters["a" + side])
            group["p" + other] += value(parameters["p" + side])

    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        group = groups[item]
        model, gate, bulk, _, length, width = item
        fingers = group["fingers"]
        rest = " ".join("%s=%s" % (key, text_value) for key, text_value in group["extra"].items()
                        if key not in ("w", "l", "ng", "m") + SUMMED)
        text.append("%s %s %s %s %s %s w=%.6gu l=%s ng=%d as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu %s" % (
            group["name"], group["drain"], gate, group["source"], bulk, model,
            fingers * value(width) * 1e6, length, fingers,
            group["as"] * 1e12, group["ad"] * 1e12, group["ps"] * 1e6, group["pd"] * 1e6, rest))
    return [line.rstrip() for line in text]


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2])
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit("merge_fingers: %s holds no subcircuit" % argv[1])
    try:
        merged = merge(lines)
    except NetlistError as error:
        sys.exit("merge_fingers: %s" % error)
    with open(argv[2], "w") as handle:
        handle.write("* read with pre_layout=1, long devices' fingers merged, by layout/merge_fingers.py from %s\n"
                     % argv[1])
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main(sys.argv)
