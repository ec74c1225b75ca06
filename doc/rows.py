#!/usr/bin/env python3
"""Write doc/rows.rst, the datasheet's table of specification rows, from one sign-off run.

usage: doc/rows.py SIGNOFF_FOLDER "RUN"   (for example build/signoff "make test in a fresh clone of commit abc1234")
       doc/rows.py --markdown SIGNOFF_FOLDER   (the same rows as a Markdown table on standard output, for the README)
SIGNOFF_FOLDER holds sibpll/spec/values.csv and cp/spec/values.csv; RUN names that run in the table's caption.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (("sibpll", ROOT / "signoff/sibpll.toml"), ("cp", ROOT / "signoff/cp.toml"))
CORNERS = ("tt", "ss_hot", "ff_cold")

BLOCKS = "block benches in ngspice on the schematics"
LOOP = "ngspice, pump extracted, other blocks schematic"
ACQUIRED = "ngspice lock run from preset codes and a 2 ns phase error, pump extracted, other blocks schematic"
SOURCES = {
    "range_low": BLOCKS, "range_high": BLOCKS, "band_overlap": BLOCKS, "band_order": BLOCKS,
    "range_high_ss_cold": "oscillator schematic in ngspice at ss, 1.14 V, -40 C",
    "search_count_band0": BLOCKS, "divider_margin": BLOCKS, "bias_start": BLOCKS, "drift_reading": BLOCKS,
    "drift": "model on the schematic band tables",
    "drift_supply": "model on the schematic band tables at three supplies",
    "supply_pushing": "oscillator schematic in ngspice at three supplies",
    "cold_lock": "model with the logic", "strike_lol": "model with the logic", "lol_detect": "model with the logic",
    "bandwidth": "model", "phase_margin": "model", "strike_recovery": "model", "strike_recovery_05": "model",
    "jitter": "model, estimate from simulated noise sensitivities",
    "pfd_gain_low": "PFD schematic, pump extracted", "pfd_gain_high": "PFD schematic, pump extracted",
    "lock_typical": ACQUIRED, "lock_corners": ACQUIRED, "spur": ACQUIRED, "strike_period": ACQUIRED,
    "power": ACQUIRED, "agree_phase": ACQUIRED + ", its trajectory against the model from the same start",
    "agree_frequency": LOOP + ", frequency step run from lock, against the model",
    "pump_match": "ngspice, pump extracted", "pump_match_corners": "ngspice, pump extracted",
    "logic_bench": "RTL in Icarus around the model", "logic_reset": "RTL in Icarus",
    "flow_violations": "routed logic (OpenROAD)", "slack_slow": "routed logic (OpenROAD)",
    "slack_fast": "routed logic (OpenROAD)",
    "clk_gate_pulse": "output buffer schematic", "cp_match": "ngspice, pump extracted",
    "bias_strike": "bias schematic alone, loaded as in the loop",
    "pump_tail_share": "ngspice DC, pump extracted, oscillator and bias schematic",
    "ringreg_pm": "regulator and bias schematic, load standing for the ring",
    "ringreg_hold": "regulator and bias schematic, load standing for the ring",
    "ringreg_start": "regulator and bias schematic, load standing for the ring",
}


def rows_of(config):
    """The [[spec]] rows of a configuration and the files it includes, in their order."""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(ROOT / data["include"])
    return rows + data.get("spec", [])


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return values


def margin(row, value):
    """Distance of VALUE inside the row's limits, negative when it misses."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise ValueError("row %s has no limit" % row["name"])
    return min(sides)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = "%g to %g" % (row["min"], row["max"])
    elif "min" in row:
        text = "at least %g" % row["min"]
    else:
        text = "at most %g" % row["max"]
    return (text + " " + unit).strip()


def cell(values):
    if not values:
        return "not run"
    low, high = min(values), max(values)
    return "%.4g" % low if low == high else "%.4g to %.4g" % (low, high)


def records(signoff):
    """(row name, limit, three corner cells, margin, bench, source) of every row, in order."""
    found_rows = []
    for name, config in CONFIGS:
        values = read_values(signoff / name / "spec/values.csv")
        for row in rows_of(config):
            found = values.get(row["name"], {})
            every = [v for corner in CORNERS for v in found.get(corner, [])]
            if every:
                worst = min(margin(row, v) for v in every)
                margin_text = ("%.4g %s" % (worst, row.get("unit", ""))).strip()
                margin_text += " (stretch)" if row.get("stretch") else ""
            else:
                margin_text = "not measured"
            corners = row.get("corners", CORNERS)
            cells = [cell(found.get(c, [])) if c in corners else "not judged" for c in CORNERS]
            found_rows.append([row["name"], limit_text(row)] + cells +
                              [margin_text, row["figure"].split(".")[0], SOURCES[row["name"]]])
    return found_rows


def table(signoff, run):
    lines = ["..", "   Generated by doc/rows.py from %s; do not edit." % run, "",
             ".. list-table:: Specification rows, %s" % run, "   :header-rows: 1", ""]
    lines += ["   * - " + "\n     - ".join(("Row", "Limit") + CORNERS + ("Margin", "Bench", "Source"))]
    for fields in records(signoff):
        fields[6] = "``%s``" % fields[6]
        lines.append("   * - " + "\n     - ".join(fields))
    return "\n".join(lines) + "\n"


def markdown(signoff):
    lines = ["| Row | Limit | tt | ss_hot | ff_cold | Margin | Bench | Source |", "|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(fields) + " |" for fields in records(signoff)]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    if sys.argv[1] == "--markdown":
        sys.stdout.write(markdown(Path(sys.argv[2])))
    else:
        (ROOT / "doc/rows.rst").write_text(table(Path(sys.argv[1]), sys.argv[2]))
