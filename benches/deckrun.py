"""Run the project's bench decks through the corner that the sign-off command hands over."""

import os
import resource
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.slots import FIRST, LATER, Slots, cores  # noqa: E402,F401
from measure.spice import MeasureError, run_ngspice  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]

# levels above the leaf blocks, which the sign-off netlist leaves out
UPPER_LEVELS = [ROOT / "ip/divider.sp", ROOT / "ip/sibpll.sp"]

NGSPICE = "ngspice"
PROGRESS_LOG = "progress.log"
SLOT_FOLDER = "ngspice_slots"

_printing = threading.Lock()
_announced = set()


class Corner:
    """The corner of this run, from the sign-off environment."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                   "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not env.get(key)]
        if missing:
            raise MeasureError("not run by the sign-off command: %s unset" % ", ".join(missing))
        self.name = env["SIGNOFF_CORNER"]
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.folder = Path(env["SIGNOFF_DIR"])
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.swallow = int(env.get("SIGNOFF_SWALLOW") or 0)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError("%s does not exist" % path)
        self.priority = LATER
        self._slots = None

    @property
    def slots(self):
        """The ngspice slots of the sign-off run, one for each core that the run may use."""
        if self._slots is None:
            folder = run_folder(self.folder) / SLOT_FOLDER
            folder.mkdir(parents=True, exist_ok=True)
            self._slots = Slots(folder, cores())
        return self._slots


def run_folder(folder):
    """The folder of the whole sign-off run that a bench's corner folder lies in.

    The sign-off command runs a bench's corner in RUN/spec/BENCH/CORNER, and a fault's in
    RUN/faults/FAULT/run/spec/BENCH/CORNER while the other faults run, so both map to RUN. A folder
    of another form (the crossings, the stand-ins) is its own run, in its parent.
    """
    folder = Path(folder).resolve()
    if folder.parent.parent.name != "spec":
        return folder.parent
    run = folder.parents[2]
    if run.name == "run" and run.parent.parent.name == "faults":
        return run.parents[2]
    return run


def prepare(corner, bench, workdir):
    """Write the run deck of benches/BENCH.sp into WORKDIR and return its path."""
    source = ROOT / "benches" / (bench + ".sp")
    if not source.is_file():
        raise MeasureError("no bench deck %s" % source)
    lines = source.read_text().splitlines()
    if not lines:
        raise MeasureError("%s is empty" % source)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        + "".join("osdi %s\n" % (PDK / "libs.tech/ngspice/osdi" / (name + ".osdi")) for name in OSDI))

    head = [lines[0], ".include %s" % corner.header, ".include %s" % corner.netlist,
            ".include %s" % KIT_CELLS]
    head += [".include %s" % path for path in UPPER_LEVELS]
    deck = workdir / (bench + ".sp")
    deck.write_text("\n".join(head + lines[1:]) + "\n")
    return deck


def run(corner, bench, timeout_s=1800, name=None):
    """Prepare and run one bench deck in its own folder (NAME, else BENCH); return (log, cpu seconds, folder)."""
    workdir = corner.folder / (name or bench)
    deck = prepare(corner, bench, workdir)
    label = "%s %s" % (name or bench, corner.name)
    log, cpu = run_ngspice(deck, workdir, timeout_s, NGSPICE, progress=reporter(corner), label=label,
                           slots=corner.slots, priority=corner.priority)
    (workdir / "run.log").write_text(log)
    return log, cpu, workdir


def children_cpu():
    """User and system CPU of every child process that has ended, in seconds."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def reporter(corner):
    """Progress lines of the corner's runs, printed and added to progress.log in its folder.

    The sign-off command shows a bench's output only when the bench ends, so the bench names
    the log once, before its first run reports.
    """
    path = corner.folder / PROGRESS_LOG
    with _printing:
        if path not in _announced:
            _announced.add(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            note("progress of the ngspice runs in %s" % path)

    def report(text):
        with _printing:
            note(text)
            with open(path, "a") as log:
                log.write(text + "\n")
    return report


def bench_main(function, *args):
    """Run a bench script's main; a measurement error fails the bench with its message."""
    try:
        function(*args)
    except MeasureError as error:
        print("bench_error %s" % error, file=sys.stderr)
        sys.exit(1)


def figure(name, value, digits=4):
    """Print one judged figure."""
    # one write a line, so that lines from bench threads never interleave
    sys.stdout.write("%s = %.*g\n" % (name, digits, value))
    sys.stdout.flush()


def note(text):
    """Print a line that is not a figure; it must carry no equals sign."""
    if "=" in text:
        raise MeasureError("a note may not carry '=': %r" % text)
    sys.stdout.write(text + "\n")
    sys.stdout.flush()
