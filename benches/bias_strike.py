#!/usr/bin/env python3
"""Band unit current after 0.2 pC strikes at the bias's nets, from benches/bias_strike.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from deckrun import bench_main, figure, note  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.biasstrike import read_cases, strike_results, worst  # noqa: E402
from measure.spice import read_wrdata  # noqa: E402

DATA = "bias_strike.txt"
LOG = "run.log"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("not run by the sign-off command: SIGNOFF_DIR unset")
    folder = Path(folder)
    if not (folder / LOG).is_file():
        raise MeasureError("%s: no such file" % (folder / LOG))
    cases = read_cases((folder / LOG).read_text(errors="replace"))
    results = strike_results(read_wrdata(folder / DATA), cases)

    for result in results:
        note("%s %+.1f pC moves the band unit current by %+.3f %%, back within 1 %% after %.3f us"
             % (result.case.node, result.case.charge_pc, result.move_pct, result.recovery_s * 1e6))
    largest = worst(results, "move_pct")
    slowest = worst(results, "recovery_s")
    note("largest move at %s, %+.1f pC" % (largest.case.node, largest.case.charge_pc))
    note("slowest recovery at %s, %+.1f pC" % (slowest.case.node, slowest.case.charge_pc))
    figure("iunit_move_pct", abs(largest.move_pct))
    figure("iunit_recovery_us", slowest.recovery_s * 1e6)


if __name__ == "__main__":
    bench_main(main)
