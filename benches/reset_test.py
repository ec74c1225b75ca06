"""Output bits of the control logic still unknown after reset, from an Icarus run of the reset bench."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402

BENCH = ROOT / "benches/reset_tb.sv"
REPORT = re.compile(r"^unknown_bits (\d+) of (\d+)$")
DONE = "reset_tb done"


def reset_unknown(folder, sources=None, bench=BENCH, timeout_s=120):
    """Compile the RTL (rtl/*.sv unless SOURCES) with BENCH into FOLDER, run it and return the count."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError("%s is not installed" % tool)
    sources = sorted((ROOT / "rtl").glob("*.sv")) if sources is None else [Path(p) for p in sources]
    if not sources:
        raise MeasureError("no RTL sources")
    for path in [Path(bench)] + sources:
        if not path.is_file():
            raise MeasureError("%s does not exist" % path)

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench)] + [str(p) for p in sources],
                              capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise MeasureError("iverilog failed: %s" % (compiled.stderr.strip().splitlines() or ["no message"])[-1])

    try:
        ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                             timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise MeasureError("reset bench did not finish within %g s" % timeout_s) from None
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasureError("vvp exited with code %d" % ran.returncode)

    lines = ran.stdout.splitlines()
    if DONE not in lines:
        raise MeasureError("reset bench did not reach its end")
    reports = [line for line in lines if line.startswith("unknown_bits")]
    if len(reports) != 1:
        raise MeasureError("%d report lines, one expected" % len(reports))
    match = REPORT.match(reports[0])
    if not match:
        raise MeasureError("garbled report line %r" % reports[0])
    unknown, total = int(match.group(1)), int(match.group(2))
    if unknown > total:
        raise MeasureError("report counts %d unknown of %d bits" % (unknown, total))
    return unknown
