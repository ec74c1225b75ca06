#!/usr/bin/env python3
"""Strike campaign at one corner, outside sign-off, beside the control-voltage pulse-response model."""

import csv
import hashlib
import json
import os
import subprocess
import threading
from pathlib import Path
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict
from types import SimpleNamespace

import numpy as np

import loop
from deckrun import ROOT, Corner, MeasureError, bench_main, figure, note, run
from measure import edges, fit, strike
from measure.spice import read_wrdata

FOLDER = ROOT / "build/strikes"
RESULTS = FOLDER / "results.csv"
WORKERS = int(os.environ.get("STRIKES_CORES", "4"))
TIMEOUT_S = 3600

Node = namedtuple("Node", "name net model")

# The model applies at the pump output. Where the charge reaches vctrl only in part, its figures
# for a strike at vctrl bound the move there; inside the oscillator and at the pump's reference
# it does not apply.
NODES = (
    Node("vctrl", "vctrl", "applies"),
    Node("c1", "xdut.xlpf.mid", "bound"),
    Node("up_source", "xdut.xcp.su", "bound"),
    Node("down_source", "xdut.xcp.sd", "bound"),
    Node("idle", "xdut.xcp.idle", "bound"),
    Node("icp_ref", "xdut.icp_ref", "none"),
    Node("vco_tail", "xdut.xvco.nsum", "none"),
    Node("vco_starve_p", "xdut.xvco.pst", "none"),
    Node("bias_vrf", "xdut.vrf", "none"),  # the bias brings vrf out as a port
    Node("bias_vref", "xdut.xbias.vref", "none"),
)
CHARGES = (0.05e-12, 0.1e-12, 0.2e-12, 0.3e-12, 0.5e-12)
NAMED_PC = (0.2, 0.5)
# STRIKES_CASES limits a run to the first cases of that order, so that a campaign kept to a CPU
# budget still covers the pump output and the named charges at every node
LIMIT = int(os.environ.get("STRIKES_CASES") or 0)
# STRIKES_NODES (names, separated by commas) limits a run to those nodes' cases
ONLY = tuple(name for name in os.environ.get("STRIKES_NODES", "").split(",") if name)

# the strike falls midway between two reference edges, away from the pump's pulses
STRIKE_CYCLES = 1.5
TOLERANCE_PCT = 1.0
# a case counts as back only with this much of good periods before its record ends
HOLD = 10e-9
BASELINE = 5e-9
SHORT_WATCH = 60e-9
# A strike in the bias's vref filter moves the band current until the filter has recovered, which
# took up to 3.7 us in the bias's own strike bench, so those cases are watched for longer
FILTER_NODES = ("bias_vrf", "bias_vref")
FILTER_WATCH = 4.5e-6
# Watch of a strike at vctrl: three times the model's recovery and a margin. The model leaves out
# the loop's correction pulses, and the transistor loop at tt came back after 96 to 136 ns from
# 0.2 and 0.3 pC, where the model gives 38 to 50 ns; with 1.5 times, every such run was run twice.
WATCH_FACTOR = 3.0
WATCH_MARGIN = 60e-9

COLUMNS = ("corner", "node", "net", "model", "charge_pc", "vctrl_peak_mv", "node_level_v", "node_peak_mv",
           "period_pct", "recovery_ns", "watch_ns", "model_peak_mv", "model_period_pct", "model_recovery_ns",
           "cpu_s", "error", "start_key")

_writing = threading.Lock()


def case_name(node, charge):
    return "%s_%s%.2fpc" % (node.name, "p" if charge > 0 else "m", abs(charge) * 1e12)


def cases():
    """Every (node, charge) with both signs: the pump output first, then the other nodes at the
    charges that the specification names, then the rest."""
    every = [(node, sign * size) for node in NODES for size in CHARGES for sign in (+1, -1)]
    first = [case for case in every if case[0].model == "applies"]
    named = [case for case in every if case not in first and round(abs(case[1]) * 1e12, 3) in NAMED_PC]
    return first + named + [case for case in every if case not in first and case not in named]


def chosen_cases(limit=LIMIT, names=ONLY):
    """The cases of a run: the first LIMIT of the campaign's order, of the nodes NAMES if any are given."""
    known = {node.name for node in NODES}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise MeasureError("no strike node %s; the nodes are %s" % (", ".join(unknown), ", ".join(sorted(known))))
    every = [case for case in cases() if not names or case[0].name in names]
    return every[:limit] if limit > 0 else every


def vctrl_watch(model, charge):
    return WATCH_FACTOR * model.recovery_s(charge, TOLERANCE_PCT) + WATCH_MARGIN


def first_watch(node, model, charge):
    if node.name in FILTER_NODES:
        return FILTER_WATCH
    return vctrl_watch(model, charge) if node.model == "applies" else SHORT_WATCH


def longer_watch(node, model, charge, watch):
    return watch + vctrl_watch(model, charge)


def start_key(corner):
    """Digest of what the start in lock depends on: the corner, its netlist and the loop decks."""
    digest = hashlib.sha256()
    for path in (corner.header, corner.netlist, ROOT / "benches/loop.sp", ROOT / "benches/loop.py"):
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def source_state():
    """Commit of the working tree, marked when it differs from that commit."""
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                               capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError("git describe: %s" % error) from None
    if found.returncode != 0 or not found.stdout.strip():
        raise MeasureError("git describe failed: %s" % found.stderr.strip())
    return found.stdout.strip()


def recorded(key):
    """Cases already in the results file for this start: (corner, node, charge) of every row that
    has a result."""
    if not RESULTS.is_file():
        return set()
    with RESULTS.open() as source:
        rows = list(csv.DictReader(source))
    for number, row in enumerate(rows, start=2):
        if any(row.get(column) is None for column in COLUMNS):
            raise MeasureError("%s line %d lacks a column" % (RESULTS, number))
    return {(row["corner"], row["node"], round(float(row["charge_pc"]), 3)) for row in rows
            if row["start_key"] == key and not row["error"]}


def record(row):
    with _writing:
        new = not RESULTS.is_file()
        with RESULTS.open("a", newline="") as out:
            writer = csv.DictWriter(out, COLUMNS)
            if new:
                writer.writeheader()
            writer.writerow(row)


def prepare_start(corner, key):
    """The start in lock and the corner's model, from the stored start when its key matches."""
    path = corner.folder / "start.json"
    if path.is_file():
        stored = json.loads(path.read_text())
        if stored.get("key") == key:
            note("start in lock taken from %s" % path)
            return stored
    n = 16 + corner.swallow
    sweep, vctrl0 = loop.preset(corner, n)
    band = sweep.band
    begun = loop.start_runs(corner, band, vctrl0, n)
    fit_path = loop.fitted_model(corner, sweep, vctrl0)
    first_reference, offset, _ = loop.start_in_lock(corner, fit_path, band, begun)
    model = strike.from_fit(fit.read(fit_path), band, begun.vctrl, n)
    stored = {"key": key, "source": source_state(), "corner": corner.name, "vdd": corner.vdd, "n": n,
              "band": band, "vctrl": begun.vctrl, "lead": begun.lead, "first_reference": first_reference,
              "offset": offset, "model": asdict(model)}
    path.write_text(json.dumps(stored, indent=1) + "\n")
    return stored


def measure_case(corner, wave, net, charge, at, stop, period):
    """(vctrl peak, struck node's level before the strike and its peak, period deviation, recovery or
    None) of one strike run."""
    t = wave["time"]
    out = edges.crossings(t, wave["v(clk_out)"], corner.vdd / 2, "rise", "clk_out")
    if t[-1] < stop - 1e-12:
        raise MeasureError("run ends at %.4g s, before its stop at %.4g s" % (t[-1], stop))
    # ngspice's last point can fall short of the stop by rounding
    stop = min(stop, float(t[-1]))
    vctrl_peak = edges.peak_excursion(t, wave["v(vctrl)"], at, stop, BASELINE)
    probe = "v(%s)" % net
    if probe not in wave:
        raise MeasureError("run wrote no %s" % probe)
    node_peak = edges.peak_excursion(t, wave[probe], at, stop, BASELINE)
    level = float(np.interp(at, t, wave[probe]))
    deviation = edges.strike_period_deviation_pct(out, at, stop, period)
    recovery = edges.period_recovery(out, at, period, TOLERANCE_PCT, HOLD)
    return vctrl_peak, level, node_peak, deviation, recovery


def strike_time(start):
    return start["first_reference"] + STRIKE_CYCLES * loop.T_REF


def nominal_period(start):
    return 1 / (start["n"] * loop.F_REF)


def measured_fields(vctrl_peak, level, node_peak, deviation, recovery):
    """A case's measured columns of the results file."""
    return {"vctrl_peak_mv": "%.3f" % (vctrl_peak * 1e3), "node_level_v": "%.4f" % level,
            "node_peak_mv": "%.3f" % (node_peak * 1e3), "period_pct": "%.3f" % deviation,
            "recovery_ns": "" if recovery is None else "%.2f" % (recovery * 1e9)}


def run_case(corner, start, model, node, charge):
    period = nominal_period(start)
    at = strike_time(start)
    source_first = start["first_reference"] - start["lead"]
    name = case_name(node, charge)
    probes = () if node.net == "vctrl" else (node.net,)
    watch = first_watch(node, model, charge)
    cpu = 0.0
    for attempt in (0, 1):
        stop = at + watch
        loop.stimulus(corner.folder / name, corner, start["band"], start["vctrl"], stop,
                      loop.reference_edges(source_first, stop), [(charge, at, node.net)], True, probes)
        _, seconds, folder = run(corner, "loop", timeout_s=TIMEOUT_S, name=name)
        cpu += seconds
        found = measure_case(corner, read_wrdata(folder / "loop.txt"), node.net, charge, at,
                             loop.written_stop(folder), period)
        if found[-1] is not None or attempt:
            return found, watch, cpu
        note("%s %s: period not back within %.0f ns, watched again for longer" % (corner.name, name, watch * 1e9))
        watch = longer_watch(node, model, charge, watch)


def error_text(error):
    """A measurement error as one line of the results file, which may hold no '='."""
    return str(error).replace("\n", " ").replace("=", ":")


def campaign_case(corner, start, model, key, node, charge):
    row = {"corner": corner.name, "node": node.name, "net": node.net, "model": node.model,
           "charge_pc": "%.3f" % (charge * 1e12), "start_key": key, "error": ""}
    if node.model != "none":
        row.update({"model_peak_mv": "%.2f" % (model.peak_v(charge) * 1e3),
                    "model_period_pct": "%.3f" % model.peak_period_pct(charge),
                    "model_recovery_ns": "%.2f" % (model.recovery_s(charge, TOLERANCE_PCT) * 1e9)})
    try:
        (vctrl_peak, level, node_peak, deviation, recovery), watch, cpu = run_case(corner, start, model, node, charge)
    except MeasureError as error:
        row["error"] = error_text(error)
        record(row)
        note("%s %s failed: %s" % (corner.name, case_name(node, charge), row["error"]))
        return False
    row.update(measured_fields(vctrl_peak, level, node_peak, deviation, recovery))
    row.update({"watch_ns": "%.1f" % (watch * 1e9), "cpu_s": "%.0f" % cpu})
    record(row)
    note("%s %s: vctrl %+.1f mV, node at %.3f V moves %+.1f mV, period up to %.2f %%, %s, %.0f s of CPU" % (
        corner.name, case_name(node, charge), vctrl_peak * 1e3, level, node_peak * 1e3, deviation,
        "not back within %.0f ns" % (watch * 1e9) if recovery is None else "back within 1 %% after %.1f ns" % (
            recovery * 1e9), cpu))
    return True


def remeasure(folder=FOLDER):
    """Measure every recorded case again from its stored run, and write the results file anew."""
    results = folder / "results.csv"
    if not results.is_file():
        raise MeasureError("%s: no results" % results)
    rows = list(csv.DictReader(results.open()))
    starts = {}
    for row in rows:
        node = next(node for node in NODES if node.name == row["node"])
        charge = float(row["charge_pc"]) * 1e-12
        run_folder = folder / row["corner"] / case_name(node, charge)
        # a case whose run never wrote its record keeps its error
        if row["error"] and not (run_folder / "loop.txt").is_file():
            continue
        corner = row["corner"]
        if corner not in starts:
            starts[corner] = json.loads((folder / corner / "start.json").read_text())
        start = starts[corner]
        if start["key"] != row["start_key"]:
            raise MeasureError("%s %s: recorded from another start" % (corner, row["node"]))
        at = strike_time(start)
        stop = loop.written_stop(run_folder)
        try:
            found = measure_case(SimpleNamespace(vdd=start["vdd"]), read_wrdata(run_folder / "loop.txt"), node.net,
                                 charge, at, stop, nominal_period(start))
        except MeasureError as error:
            row["error"] = error_text(error)
            continue
        row.update(measured_fields(*found))
        row.update({"watch_ns": "%.1f" % ((stop - at) * 1e9), "error": ""})
    with results.open("w", newline="") as out:
        writer = csv.DictWriter(out, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return len(rows)


def main():
    given = Corner()
    corner = Corner(dict(os.environ, SIGNOFF_DIR=str(FOLDER / given.name)))
    corner.folder.mkdir(parents=True, exist_ok=True)
    note("corner %s, vdd %.2f V, %.0f C, N %d, runs in %s" % (
        corner.name, corner.vdd, corner.temp, 16 + corner.swallow, corner.folder))
    key = start_key(corner)
    start = prepare_start(corner, key)
    model = strike.PulseModel(**start["model"])
    note("pulse model: C2 %.3f pF with %.1f fF of node, C1 %.2f pF, R %.2f kohm, tau %.1f ns, K_v %.3f GHz/V, "
         "zeta*wn %.3g per s" % (model.c2_f * 1e12, model.cnode_f * 1e15, model.c1_f * 1e12, model.r_ohm / 1e3,
                                 model.tau_s * 1e9, model.kv_hz_per_v / 1e9, model.zeta_wn))

    done = recorded(key)
    missing = [(node, charge) for node, charge in cases()
               if (corner.name, node.name, round(charge * 1e12, 3)) not in done]
    chosen = chosen_cases()
    todo = [case for case in missing if case in chosen]
    note("%d of %d cases recorded for this start, %d of the first %d to run on %d cores" % (
        len(cases()) - len(missing), len(cases()), len(todo), len(chosen), WORKERS))
    failed = 0
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(campaign_case, corner, start, model, key, node, charge) for node, charge in todo]
        for future in as_completed(futures):
            failed += not future.result()
    figure("cases_run", len(todo) - failed)
    figure("cases_failed", failed)
    if failed:
        raise MeasureError("%d strike cases failed, listed in %s" % (failed, RESULTS))


if __name__ == "__main__":
    import sys
    if sys.argv[1:2] == ["--remeasure"]:
        # outside sign-off: the stored runs of build/strikes, or of the folder given, measured again
        bench_main(lambda: note("%d cases measured again" % remeasure(Path(sys.argv[2]) if len(sys.argv) > 2 else FOLDER)))
    else:
        bench_main(main)
