#!/usr/bin/env python3
"""Block benches at the corner crossings that the specification's ranges allow, outside sign-off.

usage: benches/crossings.py [CROSSING ...] [--blocks BLOCK,BLOCK,...] [--table]
"""

import argparse
import concurrent.futures
import json
import multiprocessing
import os
import re
import subprocess
import sys
import time
import tomllib
from collections import namedtuple
from pathlib import Path

import blocks
from deckrun import KIT_CELLS, ROOT, Corner, run
from measure import MeasureError, bands
from measure.spice import read_points, read_wrdata

LIMITS = ROOT / "signoff/sibpll.limits.toml"
CONFIG = ROOT / "signoff/sibpll.toml"
FOLDER = ROOT / "build/crossings"
WORKERS = 2

PROCESSES = ("tt", "ss", "ff")
PASSIVES = ("typ", "wcs", "bcs")

# the logic waits 192 reference cycles with preset high before the first count window
PRESET_WAIT_S = 192 / 50e6

Crossing = namedtuple("Crossing", "name process vdd temp res cap hbt swallow")

CROSSINGS = [
    Crossing("ss_cold", "ss", 1.14, -40, "typ", "typ", "typ", 4),
    Crossing("ss_cold_wcs", "ss", 1.14, -40, "wcs", "wcs", "wcs", 4),
    Crossing("ff_hot_low", "ff", 1.14, 125, "typ", "typ", "typ", 0),
    Crossing("ff_rc_wcs", "ff", 1.2, 27, "wcs", "wcs", "typ", 0),
    Crossing("ss_rc_bcs", "ss", 1.2, 27, "bcs", "bcs", "typ", 4),
]

Figure = namedtuple("Figure", "block key label unit scale digits")

FIGURES = [
    Figure("oscillator", "f_band0_low", "band 0 at 0.30 V", "GHz", 1e-9, 3),
    Figure("oscillator", "f_band7_high", "band 7 at 0.80 V", "GHz", 1e-9, 3),
    Figure("oscillator", "f_rail", "band 7 at vdd", "GHz", 1e-9, 3),
    Figure("oscillator", "f_low_ghz", "lowest in the window", "GHz", 1, 3),
    Figure("oscillator", "f_high_ghz", "highest in the window", "GHz", 1, 3),
    Figure("oscillator", "overlap_pct", "smallest overlap", "%", 1, 1),
    Figure("oscillator", "band_step_pct", "smallest band step", "%", 1, 2),
    Figure("oscillator", "ge_min_low", "g*e at 0.30 V, smallest", "", 1, 2),
    Figure("oscillator", "ge_max_low", "g*e at 0.30 V, largest", "", 1, 2),
    Figure("oscillator", "ge_min_high", "g*e at 0.80 V, smallest", "", 1, 2),
    Figure("oscillator", "ge_max_high", "g*e at 0.80 V, largest", "", 1, 2),
    Figure("bias", "bias_start_us", "start-up", "us", 1, 3),
    Figure("divider", "ratio_error", "worst ratio error, N 16 to 20", "", 1, 4),
    Figure("divider", "f_div_max", "counts right up to", "GHz", 1e-9, 2),
    Figure("divider", "div_margin_pct", "margin over band 7 at vdd", "%", 1, 1),
    Figure("pfd", "width_zero", "pulses at zero offset", "ps", 1e12, 0),
    Figure("pfd", "reset_width", "reset pulse", "ps", 1e12, 0),
    Figure("pfd", "gain_error", "worst width error, offsets to 1 ns", "ps", 1e12, 1),
    Figure("pump", "mismatch_pct", "up against down", "%", 1, 2),
    Figure("pump", "i_min", "smallest current", "uA", 1e6, 1),
    Figure("pump", "i_max", "largest current", "uA", 1e6, 1),
    Figure("pump step", "idle_rest", "idle against vctrl, at rest", "mV", 1, 1),
    Figure("pump step", "idle_steered", "idle against vctrl, one current steered", "mV", 1, 1),
    Figure("pump step", "idle_pulse", "idle against vctrl, during pulses", "mV", 1, 1),
    Figure("vmid preset", "vmid", "vmid", "V", 1, 3),
    Figure("vmid preset", "settle_lumped", "34 pF within 1 mV", "us", 1e6, 2),
    Figure("vmid preset", "settle_vctrl", "vctrl within 1 mV", "us", 1e6, 2),
    Figure("vmid preset", "settle_c1", "C1 within 1 mV", "us", 1e6, 2),
    Figure("output buffer", "rise", "rise time, 200 fF", "ps", 1e12, 0),
    Figure("output buffer", "fall", "fall time, 200 fF", "ps", 1e12, 0),
    Figure("output buffer", "delay", "delay", "ps", 1e12, 0),
    Figure("output buffer", "current", "supply current at 0.9 GHz", "uA", 1e6, 0),
]

BLOCKS = ["oscillator", "bias", "divider", "pfd", "pump", "pump step", "vmid preset", "output buffer"]
LONGEST_FIRST = ["oscillator", "divider", "pump step", "pfd", "pump", "vmid preset", "bias", "output buffer"]


def limits():
    return tomllib.loads(LIMITS.read_text())


# corner header and netlist

def check_crossing(crossing, spec):
    if crossing.process not in PROCESSES:
        raise MeasureError("%s: unknown process %r" % (crossing.name, crossing.process))
    for kind in ("res", "cap", "hbt"):
        if getattr(crossing, kind) not in PASSIVES:
            raise MeasureError("%s: unknown %s corner %r" % (crossing.name, kind, getattr(crossing, kind)))
    for key in ("vdd", "temp"):
        values = [corner[key] for corner in spec["corner"]]
        value = getattr(crossing, key)
        if not min(values) <= value <= max(values):
            raise MeasureError("%s: %s %g is outside the specification's %g to %g" % (
                crossing.name, key, value, min(values), max(values)))


def header(crossing, kit, pdk_root, spec):
    """Corner header in the form that sign-off writes."""
    if kit != spec["kit"]:
        raise MeasureError("kit %r is not the specification's %r" % (kit, spec["kit"]))
    check_crossing(crossing, spec)
    models = Path(pdk_root) / kit / "libs.tech/ngspice/models"
    if not models.is_dir():
        raise MeasureError("no model folder %s" % models)

    lines = ["* %s: %s, %g V, %g C, res %s, cap %s, hbt %s" % (
                 crossing.name, crossing.process, crossing.vdd, crossing.temp,
                 crossing.res, crossing.cap, crossing.hbt),
             ".lib %s mos_%s" % (models / "cornerMOSlv.lib", crossing.process),
             ".lib %s mos_%s" % (models / "cornerMOShv.lib", crossing.process),
             ".lib %s res_%s" % (models / "cornerRES.lib", crossing.res),
             ".lib %s cap_%s" % (models / "cornerCAP.lib", crossing.cap),
             ".lib %s hbt_%s" % (models / "cornerHBT.lib", crossing.hbt),
             ".lib %s dio_%s" % (models / "cornerDIO.lib", crossing.process),
             ".include %s" % (models / "sg13g2_bondpad.lib"),
             ".option seed=1",
             ".temp %g" % crossing.temp,
             ".param vdd=%g" % crossing.vdd,
             ".param swallow=%d" % crossing.swallow]
    return "\n".join(lines) + "\n"


def kit_subcircuits(text):
    cells = {}
    name = None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            name = fields[1].lower()
            cells[name] = [line]
        elif name:
            cells[name].append(line)
            if fields and fields[0].lower() == ".ends":
                name = None
    return {key: "\n".join(value) + "\n" for key, value in cells.items()}


def kit_cells_used(text):
    used = []
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        names = [field for field in fields[1:] if "=" not in field]
        if names and names[-1].lower().startswith("sg13g2_") and names[-1].lower() not in used:
            used.append(names[-1].lower())
    return used


def netlist(config=CONFIG, kit_cells=KIT_CELLS):
    """The leaf blocks of the sign-off library, each after the kit cells it uses."""
    library = tomllib.loads(Path(config).read_text())["library"]
    kit = kit_subcircuits(Path(kit_cells).read_text())
    parts = []
    written = set()
    for cell in library["cells"]:
        path = ROOT / library["schematic"].format(cell=cell)
        if not path.is_file():
            raise MeasureError("no schematic %s" % path)
        text = path.read_text()
        parts.append("* %s\n" % cell)
        for name in kit_cells_used(text):
            if name not in kit:
                raise MeasureError("%s uses %s, which the kit's cell library lacks" % (path.name, name))
            if name not in written:
                parts.append(kit[name])
                written.add(name)
        parts.append(text if text.endswith("\n") else text + "\n")
    return "".join(parts)


def write_header(crossing, spec):
    folder = FOLDER / crossing.name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header(crossing, spec["kit"], os.environ.get("PDK_ROOT", "/opt/pdk"), spec))
    return path


def corner(crossing, cells, root=FOLDER):
    folder = root / crossing.name
    return Corner({"SIGNOFF_CORNER": crossing.name, "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_VDD": str(crossing.vdd), "SIGNOFF_TEMP": str(crossing.temp),
                   "SIGNOFF_SWALLOW": str(crossing.swallow)})


# block benches

def only(log, tag, columns):
    points = read_points(log, tag, columns)
    if len(points) != 1:
        raise MeasureError("%d %s lines, expected one" % (len(points), tag))
    return points[0]


def oscillator(corner):
    table, f_rail = blocks.oscillator(corner)
    ends = [(band, end) for band in range(table.count) for end in table.window]
    falling = ["band %d at %.2f V" % (band, end) for band, end in ends if table.kv_hz_per_v(band, end) <= 0]
    figures = {"f_band0_low": table.f_at(0, table.window[0]),
               "f_band7_high": table.f_at(table.count - 1, table.window[1]),
               "f_rail": f_rail, "f_low_ghz": table.f_low_ghz(), "f_high_ghz": table.f_high_ghz(),
               "overlap_pct": table.overlap_pct(), "band_step_pct": table.band_step_pct()}
    for end, tag in zip(table.window, ("low", "high")):
        ge = [table.g_times_e(band, end)[2] for band in range(table.count)]
        figures["ge_min_" + tag] = min(ge)
        figures["ge_max_" + tag] = max(ge)
    faults = ["frequency falls with vctrl at %s" % ", ".join(falling)] if falling else []
    return figures, faults


def bias(corner):
    return {"bias_start_us": blocks.bias_start(corner) * 1e6}, []


def divider(corner):
    log, _, _ = run(corner, "div_ratio")
    ratios = read_points(log, "div_ratio", ("s", "n"))
    _, _, folder = run(corner, "div_fmax")
    sweep = blocks.divider_sweep(blocks.divided_periods(read_wrdata(folder / "div_fmax.txt"), corner.vdd))
    return divider_figures(ratios, sweep)


def divider_figures(ratios, sweep):
    """Figures and faults from the ratios at 0.9 GHz and the (f_in, ok) sweep of each S."""
    error = max(abs(n - (16 + s)) for s, n in ratios)
    faults = ["divides by %.3f at S %d" % (n, s) for s, n in ratios if abs(n - (16 + s)) > 0.01]
    if sorted(int(s) for s, _ in ratios) != list(range(5)):
        faults.append("ratios reported for S %s, not 0 to 4" % sorted(int(s) for s, _ in ratios))

    figures = {"ratio_error": error}
    good = []
    for value in sorted(sweep):
        points = sorted(sweep[value])
        if not points[0][1]:
            faults.append("miscounts at S %d from %.2f GHz, the lowest point" % (value, points[0][0] / 1e9))
        else:
            good.append(bands.highest_good_frequency(points))
    if good and len(good) == len(sweep):
        figures["f_div_max"] = min(good)
        # sweep frequencies read from a waveform carry a few ppm of error
        if min(good) >= (1 - 1e-5) * max(f for points in sweep.values() for f, _ in points):
            figures["f_div_max_top"] = 1.0
    return figures, faults


def pfd(corner):
    log, _, _ = run(corner, "pfd_reset")
    points = read_points(log, "pfd_point", ("dt", "up", "dn"))
    zero = [(up + dn) / 2 for dt, up, dn in points if dt == 0]
    if not zero:
        raise MeasureError("pfd_reset gave no point at zero offset")
    # fdiv late by dt must lengthen up over down by dt
    errors = [(up - dn) - dt for dt, up, dn in points]
    faults = ["up minus down is %.0f ps at an offset of %.0f ps" % ((up - dn) * 1e12, dt * 1e12)
              for (dt, up, dn), error in zip(points, errors) if abs(error) > 20e-12 + 0.1 * abs(dt)]
    figures = {"width_zero": min(zero), "reset_width": only(log, "pfd_reset_width", ("t",))[0],
               "gain_error": max(errors, key=abs)}
    return figures, faults


def pump(corner):
    log, _, _ = run(corner, "pump")
    points = read_points(log, "pump_point", ("band", "vctrl", "up", "dn"))
    match = re.search(r"^mismatch_pct = (\S+)", log, re.MULTILINE)
    if not match:
        raise MeasureError("pump printed no mismatch_pct")
    currents = [value for _, _, up, dn in points for value in (up, dn)]
    return {"mismatch_pct": float(match.group(1)), "i_min": min(currents), "i_max": max(currents)}, []


def pump_step(corner):
    log, _, _ = run(corner, "cp_step")
    match = re.findall(r"^idle_error_mv rest (\S+) steered (\S+) pulse (\S+)\s*$", log, re.MULTILINE)
    if len(match) != 1:
        raise MeasureError("%d idle_error_mv lines, expected one" % len(match))
    try:
        rest, steered, pulse = (float(value) for value in match[0])
    except ValueError as error:
        raise MeasureError("idle_error_mv: %s" % error) from error
    return {"idle_rest": rest, "idle_steered": steered, "idle_pulse": pulse}, []


def vmid_preset(corner):
    log, _, _ = run(corner, "bias_vmid")
    figures = {"vmid": only(log, "vmid_final", ("v",))[0]}
    for node in ("lumped", "vctrl", "c1"):
        figures["settle_" + node] = only(log, "vmid_settle_" + node, ("t",))[0]
    faults = []
    if figures["settle_vctrl"] > PRESET_WAIT_S:
        faults.append("vctrl settles %.2f us after preset, later than the %.2f us wait" % (
            figures["settle_vctrl"] * 1e6, PRESET_WAIT_S * 1e6))
    return figures, faults


def output_buffer(corner):
    log, _, _ = run(corner, "outbuf_load")
    rise, fall, current = only(log, "outbuf_point", ("rise", "fall", "current"))
    delay = only(log, "outbuf_delay", ("delay",))[0]
    return {"rise": rise, "fall": fall, "delay": delay, "current": current}, []


BENCHES = {"oscillator": oscillator, "bias": bias, "divider": divider, "pfd": pfd, "pump": pump,
           "pump step": pump_step, "vmid preset": vmid_preset, "output buffer": output_buffer}


# one block at one crossing, in a worker process of its own

def job(crossing, block, cells):
    before = os.times()
    started = time.monotonic()
    try:
        figures, faults = BENCHES[block](corner(crossing, cells))
        error = None
    except Exception as failure:  # a crash is recorded like any other failed run
        figures, faults, error = {}, [], "%s: %s" % (type(failure).__name__, failure)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return {"crossing": crossing.name, "block": block, "figures": figures, "faults": faults,
            "error": error, "cpu": cpu, "wall": time.monotonic() - started}


# rows of the specification that a block bench gives

def rows(spec):
    judged = []
    keys = {figure.key for figure in FIGURES}
    for row in spec["spec"]:
        bench, _, key = row["figure"].partition(".")
        if bench in ("model", "pump") and key in keys and "samples" not in row and "corners" not in row:
            judged.append(row)
    return judged


def misses(figures, spec):
    missed = []
    for row in rows(spec):
        key = row["figure"].partition(".")[2]
        if key not in figures:
            continue
        value = figures[key]
        if "min" in row and value < row["min"]:
            missed.append((row["name"], key, value, "at least %g" % row["min"]))
        if "max" in row and value > row["max"]:
            missed.append((row["name"], key, value, "at most %g" % row["max"]))
    return missed


def combine(results, spec):
    """Per crossing and block: figures, faults, run error, missed and unjudged rows, the divider margin added."""
    table = {}
    for result in results:
        copy = dict(result, figures=dict(result["figures"]), faults=list(result["faults"]), unjudged=[])
        table.setdefault(result["crossing"], {})[result["block"]] = copy
    for blocks_of in table.values():
        divider_result = blocks_of.get("divider")
        oscillator_result = blocks_of.get("oscillator")
        if divider_result and "f_div_max" in divider_result["figures"]:
            if oscillator_result and "f_rail" in oscillator_result["figures"]:
                divider_result["figures"]["div_margin_pct"] = bands.divider_margin_pct(
                    divider_result["figures"]["f_div_max"], oscillator_result["figures"]["f_rail"])
            else:
                divider_result["unjudged"].append(("divider_margin", "since the oscillator gave no rail frequency"))
        for result in blocks_of.values():
            result["missed"] = misses(result["figures"], spec)
    return table


# result table

def cell(result, figure):
    if result is None:
        return "not run"
    if result["error"]:
        return "failed to run"
    if figure.key not in result["figures"]:
        return "none"
    value = result["figures"][figure.key] * figure.scale
    text = "%.*f" % (figure.digits, value)
    if figure.key == "f_div_max" and result["figures"].get("f_div_max_top"):
        text = "%s or more" % text
    for name, key, _, _ in result["missed"]:
        if key == figure.key:
            text += ", misses %s" % name
    return text


def status(result):
    if result is None:
        return "not run"
    if result["error"]:
        return "failed to run"
    if result["faults"]:
        return "stops working"
    if result["missed"]:
        return "works, misses a row"
    if result["unjudged"]:
        return "works, a row not judged"
    return "works"


def rst_table(table, names, commit):
    lines = [".. list-table:: Block figures at the corner crossings (schematic, %s)" % commit,
             "   :header-rows: 1", "   :stub-columns: 2", "", "   * - Block", "     - Figure"]
    lines += ["     - %s" % name for name in names]
    for block in BLOCKS:
        figures = [figure for figure in FIGURES if figure.block == block]
        for number, figure in enumerate(figures):
            label = figure.label + (" (%s)" % figure.unit if figure.unit else "")
            lines += [("   * - %s" % (block if number == 0 else "")).rstrip(), "     - %s" % label]
            lines += ["     - %s" % cell(table.get(name, {}).get(block), figure) for name in names]
        lines += ["   * -", "     - status"]
        lines += ["     - %s" % status(table.get(name, {}).get(block)) for name in names]

    notes = []
    for name in names:
        for block in BLOCKS:
            result = table.get(name, {}).get(block)
            if result is None:
                continue
            if result["error"]:
                detail = "; ".join(line.strip() for line in result["error"].splitlines() if line.strip())
                notes.append("%s, %s: failed to run (%s)" % (name, block, detail))
            for fault in result["faults"]:
                notes.append("%s, %s: %s" % (name, block, fault))
            for row, reason in result["unjudged"]:
                notes.append("%s, %s: row %s not judged, %s" % (name, block, row, reason))
            for row, key, value, limit in result["missed"]:
                unit = next(figure.unit for figure in FIGURES if figure.key == key)
                notes.append("%s, %s: row %s missed, %.4g %s against %s" % (name, block, row, value, unit, limit))
    if notes:
        lines += [""] + ["- %s" % text for text in notes]
    return "\n".join(lines) + "\n"


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "ip", "benches", "measure"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError("cannot read the commit: %s" % error) from error
    return "commit %s%s" % (head, " with local changes" if dirty else "")


def main(argv):
    parser = argparse.ArgumentParser(description="block benches at the corner crossings")
    parser.add_argument("crossings", nargs="*", help="crossings to run, all by default")
    parser.add_argument("--blocks", help="comma-separated blocks to run, all by default")
    parser.add_argument("--table", action="store_true", help="write the table again from the last results")
    arguments = parser.parse_args(argv)

    spec = limits()
    if arguments.table:
        return table_again(spec)
    known = {crossing.name: crossing for crossing in CROSSINGS}
    unknown = [name for name in arguments.crossings if name not in known]
    chosen = [known[name] for name in arguments.crossings] or CROSSINGS
    selected = arguments.blocks.split(",") if arguments.blocks else BLOCKS
    unknown += [block for block in selected if block not in BENCHES]
    if unknown:
        raise MeasureError("unknown crossing or block: %s" % ", ".join(unknown))

    source = commit()
    for crossing in chosen:
        write_header(crossing, spec)
    cells = FOLDER / "cells.spice"
    cells.write_text(netlist())

    # longest runs first, so the two workers finish together
    order = sorted(selected, key=LONGEST_FIRST.index)
    jobs = [(crossing, block) for block in order for crossing in chosen]
    started = time.monotonic()
    results = []
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS, mp_context=context) as pool:
        pending = [pool.submit(job, crossing, block, cells) for crossing, block in jobs]
        for future in concurrent.futures.as_completed(pending):
            result = future.result()
            results.append(result)
            print("crossing %s %s: %s, %.0f s of CPU" % (
                result["crossing"], result["block"], "failed to run" if result["error"] else "ran",
                result["cpu"]), flush=True)
            if result["error"]:
                print("  " + result["error"].replace("\n", "\n  "), flush=True)
    wall = time.monotonic() - started
    cpu = sum(result["cpu"] for result in results)

    (FOLDER / "results.json").write_text(json.dumps({"source": source, "wall_s": wall, "cpu_s": cpu,
                                                     "results": results}, indent=1) + "\n")
    code = write_table(results, spec, source)
    print("crossings: %d runs on %s, wall %.0f s, CPU %.0f s of ngspice" % (len(results), source, wall, cpu))
    return code


def write_table(results, spec, source):
    table = combine(results, spec)
    names = [crossing.name for crossing in CROSSINGS if crossing.name in table]
    text = rst_table(table, names, source)
    (FOLDER / "table.rst").write_text(text)
    print(text)
    broken = [result for blocks_of in table.values() for result in blocks_of.values()
              if result["error"] or result["faults"] or result["missed"] or result["unjudged"]]
    return 1 if broken else 0


def table_again(spec):
    path = FOLDER / "results.json"
    if not path.is_file():
        raise MeasureError("no results in %s; run the crossings first" % path)
    try:
        data = json.loads(path.read_text())
        results, source = data["results"], data["source"]
    except (ValueError, KeyError) as error:
        raise MeasureError("%s cannot be read: %s" % (path, error)) from error
    return write_table(results, spec, source)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print("crossings: %s" % error, file=sys.stderr)
        sys.exit(2)
