import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spice import run_ngspice  # noqa: E402

STANDIN = ROOT / "tests/cases/vco_standin.sp"


def run_standin(bench, folder, params=""):
    """The deck benches/BENCH.sp on the oscillator stand-ins, with PARAMS overriding theirs; the log."""
    lines = (ROOT / "benches" / (bench + ".sp")).read_text().splitlines()
    head = [lines[0], ".param vdd=1.2", ".include %s" % STANDIN]
    if params:
        head.append(".param %s" % params)
    deck = folder / (bench + ".sp")
    deck.write_text("\n".join(head + lines[1:]) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    log, _ = run_ngspice(deck, folder, timeout_s=120)
    return log
