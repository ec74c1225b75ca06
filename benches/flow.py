#!/usr/bin/env python3
"""Flow bench: the control logic through the stock OpenROAD flow, then its violations and slack."""

import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from deckrun import bench_main, children_cpu, figure, note  # noqa: E402
from measure import MeasureError, flowreport  # noqa: E402

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY = {
    "slow": LIBRARY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBRARY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_TIMEOUT_S = 900
TIMING_TIMEOUT_S = 300


def execute(command, log, timeout, env=None):
    """Run command with its output in log; a failure or a time-out fails the bench."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT, env=env,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            # make leaves its tools running when only make is killed, so the whole group goes
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise MeasureError("%s: timed out after %d s, log in %s" % (command[0], timeout, log)) from None
    if status != 0:
        raise MeasureError("%s failed with status %d, log in %s" % (" ".join(map(str, command)), status, log))
    return log.read_text()


def read(path):
    if not path.is_file():
        raise MeasureError("missing report %s" % path)
    return path.read_text()


def time_corner(corner, results, reports):
    if not LIBERTY[corner].is_file():
        raise MeasureError("missing Liberty %s" % LIBERTY[corner])
    env = dict(os.environ, CTRL_CORNER=corner, CTRL_LIB=str(LIBERTY[corner]), CTRL_RESULTS=str(results),
               CTRL_SDC=str(ROOT / "flow" / "ctrl.sdc"), CTRL_REPORTS=str(reports))
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow" / "sta.tcl")]
    return execute(command, reports / ("timing_%s.log" % corner), TIMING_TIMEOUT_S, env)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "work"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results/ihp-sg13g2/ctrl/base"
    reports = work / "reports/ihp-sg13g2/ctrl/base"
    logs = work / "logs/ihp-sg13g2/ctrl/base"
    start_wall, start_cpu = time.monotonic(), children_cpu()

    # synthesis to the routed block, then the platform's DRC deck on its GDS
    execute([str(ROOT / "flow" / "run.sh"), str(work), "finish", "drc"], folder / "flow.log", FLOW_TIMEOUT_S)
    flow_wall, flow_cpu = time.monotonic() - start_wall, children_cpu() - start_cpu

    # each corner on its own, with only its Liberty loaded
    timing = {corner: time_corner(corner, results, reports) for corner in flowreport.CORNERS}

    summary = flowreport.design_summary(read(logs / "6_report.json"))
    router = flowreport.router_violations(read(logs / "5_2_route.log"))
    antenna_nets, antenna_pins = flowreport.antenna_violations(timing["slow"])
    drc, chip_level = flowreport.drc_violations(read(reports / "6_drc.lyrdb"))

    note("cells %d, of which %d flip-flops, area %.0f um2, utilisation %.1f %%"
         % (summary["cells"], summary["flip_flops"], summary["area"], 100 * summary["utilisation"]))
    note("detailed router violations %d" % router)
    note("antenna violations %d nets, %d pins" % (antenna_nets, antenna_pins))
    note("DRC violations %d%s" % (sum(drc.values()), "".join(" %s %d" % item for item in sorted(drc.items()))))
    note("density rules left to the chip's fill %d (%s)"
         % (sum(chip_level.values()), " ".join(sorted(chip_level)) or "none"))

    slack = {}
    for corner in flowreport.CORNERS:
        setup, hold, endpoints = flowreport.corner_timing(timing[corner], corner)
        slack[corner] = flowreport.worst_slack(setup, hold)
        note("%s corner %d endpoints, worst setup %.3f ns, worst hold %.3f ns" % (corner, endpoints, setup, hold))

    total_wall, total_cpu = time.monotonic() - start_wall, children_cpu() - start_cpu
    note("flow took %.0f s wall and %.0f s CPU, the whole bench %.0f s wall and %.0f s CPU"
         % (flow_wall, flow_cpu, total_wall, total_cpu))
    figure("violations", router + antenna_nets + sum(drc.values()))
    figure("slack_slow_ns", slack["slow"])
    figure("slack_fast_ns", slack["fast"])


if __name__ == "__main__":
    bench_main(main)
