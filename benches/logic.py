#!/usr/bin/env python3
"""Logic bench: the control RTL closed around the loop model, and the Icarus reset test."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import modelrun  # noqa: E402
import reset_test  # noqa: E402
from deckrun import bench_main, figure, note  # noqa: E402
from modelrun import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic_tb.sv"
FIT = ROOT / "model" / "typical.fit"
SIMULATION = "logic_tb.vvp"

CASES = [
    "cold_n16", "cold_n17", "cold_n18", "cold_n19", "cold_n20",
    "cal_fail_high", "cal_fail_low",
    "swallow_write", "forced_band",
    "held_error_1pct", "held_error_05pct",
    "strikes",
    "rail_high", "rail_low",
    "reset_in_search", "enable",
]


def compile_bench(folder):
    files = modelrun.sources(True)
    files = [path for path in files if path != modelrun.CLOSED_BENCH] + [BENCH]
    return modelrun.build(files, "logic_tb", Path(folder).resolve() / SIMULATION)


def checks(output, status, case):
    """(name, passed, detail) of every check one case printed, read strictly."""
    lines = [line for line in output.splitlines() if line.split() and line.split()[0] != "check"]
    modelrun.parse("\n".join(lines), status, case)
    found = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "check":
            continue
        if len(words) < 3 or words[2] not in ("pass", "fail") or (words[2] == "pass" and len(words) != 3):
            raise MeasureError("%s: garbled check line %r" % (case, line))
        if not words[1].startswith(case + "_"):
            raise MeasureError("%s: check %s belongs to another case" % (case, words[1]))
        if any(name == words[1] for name, _, _ in found):
            raise MeasureError("%s: check %s given twice" % (case, words[1]))
        found.append((words[1], words[2] == "pass", " ".join(words[3:])))
    if not found:
        raise MeasureError("%s: no checks" % case)
    return found


def run_case(simulation, case):
    command = ["vvp", "-n", str(simulation), "+fit=%s" % modelrun.check_fit(FIT), "+case=%s" % case]
    output, status, cpu = modelrun.execute(command, simulation.parent, case)
    return checks(output, status, case), cpu


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    simulation = compile_bench(folder)

    with ThreadPoolExecutor(max_workers=modelrun.WORKERS) as pool:
        results = list(pool.map(lambda case: run_case(simulation, case), CASES))

    failures = 0
    total_cpu = 0.0
    for case, (found, cpu) in zip(CASES, results):
        failed = [(name, detail) for name, passed, detail in found if not passed]
        failures += len(failed)
        total_cpu += cpu
        note("case %s: %d checks, %d failed, %.1f s CPU" % (case, len(found), len(failed), cpu))
        for name, detail in failed:
            note(("failed %s: %s" % (name, detail)).replace("=", " "))
    note("logic cases took %.1f s CPU" % total_cpu)

    unknown = reset_test.reset_unknown(folder / "reset")
    figure("failures", failures)
    figure("reset_unknown", unknown)


if __name__ == "__main__":
    bench_main(main)
