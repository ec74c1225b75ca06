#!/usr/bin/env python3
"""The oscillator at both ends of its range in three readings of its netlist, at three corners.

usage: tools/vco_readings.py [FOLDER]

Runs the bench vco_reading of benches/vco_readings.toml (band 7 with vctrl at 0.80 V, band 0
with vctrl at 0.30 V and at the bias's vmid, the unit current from the bias block, vco_out and
icp_ref loaded as in the loop) through the sign-off command, once for each reading and corner:

- schematic: ip/vco.sp with its wire estimates (signoff sim --schematic);
- project: the extraction as the project's benches read it, every MOS with pre_layout=1 and
  the long devices' fingers merged (build/layout/vco_merged.spice, from make extracted);
- command: the sign-off command's own extraction of build/layout/vco.gds, which it reads with
  pre_layout=0 on every MOS.

Band 0 at vmid is also given as the band search's count at N = 16, against the count above
which the search fails on band 0 (TARGET + FAIL_MARGIN of rtl/sequencer.sv). Each run folder's
vco netlist is checked to hold the reading it is named for. The table goes to
FOLDER/table.rst (build/readings by default) and is printed. A run that ends without a
frequency is printed with the bench's own error line. Outside CI.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, bands  # noqa: E402
from measure.fit import F_REF  # noqa: E402

CONFIG = "benches/vco_readings.toml"
BENCH = "vco_reading"
CORNERS = ("tt", "ss_hot", "ff_cold")
READINGS = (
    ("schematic", ["--schematic"], "vco.schematic.spice", None),
    ("project", ["-D", "extracted=build/layout/vco_merged.spice"], "vco.spice", "1"),
    ("command", [], "vco.spice", "0"),
)
FIGURES = ("f_band7_ghz", "f_band0_ghz", "f_band0_vmid_ghz")
SEQUENCER = ROOT / "rtl/sequencer.sv"
SEARCH_N = 16
MOS = re.compile(r"\bsg13_lv_[np]mos\b")


class ReadingError(Exception):
    pass


def figures(output, corner):
    """{figure: GHz} from the sign-off command's line for the bench's corner; a figure it lacks is absent."""
    found = {}
    for line in output.splitlines():
        if line.startswith("%s %s:" % (BENCH, corner)):
            for name in FIGURES:
                match = re.search(r"\b%s=([-+0-9.eE]+)(?:,|\s|$)" % name, line)
                if match:
                    try:
                        found[name] = float(match.group(1))
                    except ValueError:
                        raise ReadingError("garbled %s in %r" % (name, line)) from None
            return found
    raise ReadingError("no line of bench %s at %s in the command's output" % (BENCH, corner))


def bench_error(log_text):
    """The bench's own error lines, if it printed any, in one."""
    lines = [line.strip() for line in log_text.splitlines() if line.startswith("vco_reading_error")]
    return "; ".join(lines) if lines else None


def check_reading(netlist_text, pre_layout):
    """Fail unless every MOS line of the oscillator's netlist carries the reading's pre_layout.

    The schematic (pre_layout None) must name no pre_layout at all, so that the kit's default
    of 1 holds.
    """
    lines = [line for line in netlist_text.splitlines() if MOS.search(line) and line[:1] in "Xx"]
    if not lines:
        raise ReadingError("the oscillator's netlist holds no MOS")
    for line in lines:
        values = re.findall(r"\bpre_layout=(\S+)", line)
        if pre_layout is None and values:
            raise ReadingError("the schematic sets pre_layout: %s" % line.strip())
        if pre_layout is not None and values != [pre_layout]:
            raise ReadingError("a MOS is not read with pre_layout=%s: %s" % (pre_layout, line.strip()))
    return len(lines)


def run_one(folder, reading, corner):
    name, arguments, netlist, pre_layout = reading
    out = folder / ("%s_%s" % (name, corner))
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(out)] + arguments
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    output = done.stdout + done.stderr
    (folder / ("%s_%s.log" % (name, corner))).write_text(" ".join(command) + "\n" + output)
    path = out / "netlists" / netlist
    if not path.is_file():
        raise ReadingError("%s at %s: no %s in the run" % (name, corner, path))
    devices = check_reading(path.read_text(), pre_layout)
    found = figures(output, corner)
    log = out / "spec" / BENCH / corner / "run.log"
    error = bench_error(log.read_text()) if log.is_file() else None
    if len(found) < len(FIGURES) and not error:
        raise ReadingError("%s at %s: no frequency and no error line; see %s" % (name, corner, log))
    return {"found": found, "error": error, "devices": devices, "out": out}


def search_limits(text):
    """(window cycles, count above which the search fails on band 0) from the sequencer's source."""
    try:
        window = bands.sequencer_parameter(text, "WINDOW_CYCLES")
        limit = bands.sequencer_parameter(text, "TARGET") + bands.sequencer_parameter(text, "FAIL_MARGIN")
    except MeasureError as error:
        raise ReadingError(str(error)) from None
    return window, limit


def cell(result, figure):
    value = result["found"].get(figure)
    return "%.4f" % value if value is not None else "none"


def count_cell(result, window):
    value = result["found"].get(FIGURES[2])
    return "%.2f" % bands.search_count(value * 1e9, SEARCH_N, F_REF, window) if value is not None else "none"


def table(results, window, limit):
    """The reStructuredText table, a row for each reading and corner."""
    rule = "=========  =======  ===  ==================  ==================  ==================  ==========="
    lines = [rule,
             "reading    corner   MOS  band 7, 0.80 V GHz  band 0, 0.30 V GHz  band 0, vmid GHz    count N %d" % SEARCH_N,
             rule]
    notes = []
    for (name, corner), result in results.items():
        lines.append("%-9s  %-7s  %3d  %18s  %18s  %18s  %11s" % (
            name, corner, result["devices"], cell(result, FIGURES[0]), cell(result, FIGURES[1]),
            cell(result, FIGURES[2]), count_cell(result, window)))
        if result["error"]:
            notes.append("%s at %s: %s" % (name, corner, result["error"]))
    lines.append(rule)
    notes.append("The band search fails on band 0 above a count of %d in its %d reference cycles." % (limit, window))
    return "\n".join(lines + [""] + notes) + "\n"


def main(argv):
    folder = Path(argv[1]).resolve() if len(argv) > 1 else ROOT / "build/readings"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        window, limit = search_limits(SEQUENCER.read_text())
    except ReadingError as error:
        sys.exit("vco_readings: %s" % error)
    jobs = [(reading, corner) for reading in READINGS for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as pool:
        futures = {(reading[0], corner): pool.submit(run_one, folder, reading, corner) for reading, corner in jobs}
        try:
            results = {key: future.result() for key, future in futures.items()}
        except ReadingError as error:
            sys.exit("vco_readings: %s" % error)
    text = table(results, window, limit)
    (folder / "table.rst").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv)
