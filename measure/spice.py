"""Reading ngspice output and running ngspice in batch mode."""

import codecs
import math
import os
import re
import subprocess
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

from . import MeasureError
from .slots import LATER


def read_wrdata(path):
    """Read a file written by `wrdata` with `wr_singlescale` and `wr_vecnames` set.

    Returns a dict from vector name to a numpy array, in file order, the
    scale (usually `time`) first.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = next((number for number, line in enumerate(lines) if line.strip()), None)
    if header is None:
        raise MeasureError(f"{path}: file is empty")

    names = lines[header].split()
    if _is_number(names[0]):
        raise MeasureError(f"{path}: first line holds numbers, not vector names (wr_vecnames not set?)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header {names}")

    rows = sum(1 for line in lines[header + 1 :] if line.strip())
    if rows < 2:
        raise MeasureError(f"{path}: {rows} data rows, at least 2 needed")

    # the fast reader gives poor messages, so a file it rejects is walked
    # line by line to name the bad field
    try:
        data = np.loadtxt(path, skiprows=header + 1, ndmin=2)
        good = data.shape[1] == len(names) and bool(np.all(np.isfinite(data)))
    except ValueError:
        good = False
    if not good:
        _find_bad_field(path, lines, header, len(names))
        raise MeasureError(f"{path}: cannot be read as a wrdata table")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def _find_bad_field(path, lines, header, width):
    for number in range(header + 1, len(lines)):
        fields = lines[number].split()
        if fields and len(fields) != width:
            raise MeasureError(
                f"{path}: line {number + 1} has {len(fields)} fields, header has {width} (wr_singlescale not set?)"
            )
        for field in fields:
            if _number(field) is None:
                raise MeasureError(f"{path}: line {number + 1}: {field!r} is not a number")


def read_points(log_text, tag, columns):
    """Collect the lines `tag v1 v2 ...` printed by a bench, as a list of float tuples."""
    points = []
    for number, line in enumerate(log_text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        values = fields[1:]
        if len(values) != len(columns):
            raise MeasureError(
                f"{tag} line {number}: {len(values)} values, expected {len(columns)} ({' '.join(columns)})"
            )
        point = []
        for name, field in zip(columns, values):
            value = _number(field)
            if value is None:
                raise MeasureError(f"{tag} line {number}: {name} = {field!r} is not a number")
            point.append(value)
        points.append(tuple(point))

    if not points:
        raise MeasureError(f"no {tag} line in the log")
    return points


# ngspice keeps going after many control-block errors and still exits 0, so
# the log is scanned for these
_FAILURES = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no simulations run", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"vector \S+ is not available", re.IGNORECASE),
    re.compile(r"failed!"),
    re.compile(r"^\s*\w+_(error|failed)\b"),
]


def check_log(log_text, source="ngspice log"):
    """Raise MeasureError if an ngspice log shows a failed run."""
    if not log_text.strip():
        raise MeasureError(f"{source}: log is empty")

    bad = [line.strip() for line in log_text.splitlines() if any(p.search(line) for p in _FAILURES)]
    if bad:
        shown = "\n  ".join(bad[:10])
        more = f"\n  ... and {len(bad) - 10} more" if len(bad) > 10 else ""
        raise MeasureError(f"{source}: {len(bad)} failure line(s):\n  {shown}{more}")


def run_command(command, workdir, timeout_s, name, program=None, watch=None, hold=None):
    """Run COMMAND in WORKDIR; return its output, exit status and its own CPU seconds.

    The child is reaped with wait4 for its own CPU time, because runs of one bench go side by
    side and RUSAGE_CHILDREN would add them up. A run still going after TIMEOUT_S is killed
    and raises. WATCH, if given, is handed the output text as it grows. HOLD, a descriptor, is
    handed to the child, so that a lock on it outlives this process for as long as the child runs.
    """
    program = program or Path(command[0]).name
    with tempfile.TemporaryFile(mode="w+", errors="replace") as output_file:
        try:
            child = subprocess.Popen(command, cwd=workdir, stdin=subprocess.DEVNULL,
                                     stdout=output_file, stderr=subprocess.STDOUT,
                                     pass_fds=() if hold is None else (hold,))
        except OSError as error:
            raise MeasureError(f"{name}: cannot start {program}: {error}") from error
        expired = threading.Event()

        def stop():
            expired.set()
            child.kill()

        finished = threading.Event()
        follower = None
        if watch is not None:
            follower = threading.Thread(target=_follow, args=(output_file.fileno(), finished, watch), daemon=True)
            follower.start()
        timer = threading.Timer(timeout_s, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(child.pid, 0)
        finally:
            timer.cancel()
            finished.set()
            if follower is not None:
                follower.join()
        output_file.seek(0)
        output = output_file.read()
    if expired.is_set():
        raise MeasureError(f"{name}: {program} still running after {timeout_s:g} s, killed")
    return output, os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def _follow(descriptor, finished, watch):
    # pread leaves the file position alone, so the log is read whole at the end as before
    decoder = codecs.getincrementaldecoder("utf-8")(errors="replace")
    offset = 0
    while True:
        last = finished.wait(FOLLOW_S)
        while True:
            chunk = os.pread(descriptor, 1 << 16, offset)
            if not chunk:
                break
            offset += len(chunk)
            watch(decoder.decode(chunk))
        if last:
            break
    watch(decoder.decode(b"", final=True))


def run_ngspice(deck_path, workdir, timeout_s, ngspice="ngspice", progress=None, label=None, slots=None,
                priority=LATER):
    """Run `ngspice -b deck` in workdir; return the log text and the child's CPU seconds.

    PROGRESS, if given, is called with a line of text at every tenth of the simulated time,
    which is named LABEL (the deck's name by default). With SLOTS (a Slots) the run waits for a
    slot at PRIORITY and holds it until ngspice ends; TIMEOUT_S counts from its start.
    """
    deck = Path(deck_path).resolve()
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such deck")
    workdir = Path(workdir)
    if not workdir.is_dir():
        raise MeasureError(f"{workdir}: no such working directory")

    slot = slots.take(priority) if slots is not None else None
    try:
        tracker = Progress(label or deck.name, tran_stop(deck), progress) if progress else None
        started = time.monotonic()
        output, returncode, cpu = run_command([ngspice, "-b", str(deck)], workdir, timeout_s, deck.name, "ngspice",
                                              watch=tracker.feed if tracker else None,
                                              hold=slot.descriptor if slot else None)
    finally:
        if slot is not None:
            slot.release()
    if tracker:
        tracker.close()
    if returncode != 0:
        tail = "\n  ".join(output.strip().splitlines()[-10:])
        raise MeasureError(
            f"{deck.name}: ngspice exited with code {returncode} after "
            f"{time.monotonic() - started:.1f} s:\n  {tail}"
        )
    check_log(output, source=deck.name)
    return output, cpu


# progress of a batch run

FOLLOW_S = 0.5
STEPS = 10

# ngspice -b writes this to stdout about four times a CPU second, ended by a carriage return
_REFERENCE = re.compile(r"Reference value\s*:\s*(\S+)\s*$")

_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
           "mil": 25.4e-6}
_SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
_UNITS = ((1.0, "s"), (1e-3, "ms"), (1e-6, "us"), (1e-9, "ns"), (1e-12, "ps"))


class Progress:
    """Turns the reference values that ngspice prints into a line at every tenth of STOP."""

    def __init__(self, label, stop, emit, clock=time.monotonic):
        self.label = label
        self.stop = stop
        self.emit = emit
        self.clock = clock
        self.started = clock()
        self.rest = ""
        self.last = None
        self.step = 0
        self.analysis = 1
        if stop is None:
            emit(f"{label}: no stop time found in the deck, so no progress is shown")
        else:
            self.scale, self.unit = next(((scale, unit) for scale, unit in _UNITS if stop >= scale), _UNITS[-1])

    def feed(self, text):
        pieces = re.split(r"[\r\n]", self.rest + text)
        self.rest = pieces.pop()
        for piece in pieces:
            self._line(piece)

    def close(self):
        if self.rest:
            self._line(self.rest)
        self.rest = ""

    def _line(self, line):
        match = _REFERENCE.search(line)
        if self.stop is None or not match:
            return
        value = _number(match.group(1))
        # a dc sweep or an operating point prints its own reference values, which are no times
        if value is None or value < 0 or value > self.stop * (1 + 1e-6):
            return

        # a deck with several transient analyses starts each one again from zero
        if self.last is not None and value < self.last:
            self.analysis += 1
            self.step = 0
        self.last = value

        step = math.floor(value / self.stop * STEPS + 1e-9)
        if step > self.step:
            self.step = step
            name = self.label if self.analysis == 1 else f"{self.label}, analysis {self.analysis}"
            self.emit(f"{name}: {value / self.scale:.3g} of {self.stop / self.scale:.3g} {self.unit} simulated "
                      f"after {self.clock() - self.started:.0f} s")


def tran_stop(deck_path):
    """Stop time in seconds of the deck's transient analyses, the longest if it has several.

    The stop may be a number or a parameter set by .param in the deck or a file it includes.
    Returns None when no stop can be read.
    """
    try:
        lines = _deck_lines(Path(deck_path), depth=4)
    except (OSError, UnicodeDecodeError):
        return None
    parameters = {}
    stops = []
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword in (".param", ".csparam"):
            text = re.sub(r"\s*=\s*", "=", " ".join(fields[1:]))
            for assignment in text.split():
                name, _, value = assignment.partition("=")
                if value:
                    parameters[name.lower()] = value
        elif keyword in (".tran", "tran") and len(fields) >= 3:
            stops.append(fields[2])
    values = [value for value in (_evaluate(stop, parameters) for stop in stops) if value is not None]
    return max(values) if values else None


def _deck_lines(path, depth):
    # continuation lines joined, comments dropped, .include files followed in place
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        text = re.split(r"\s\$|;", raw)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    joined = []
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".include" and len(fields) > 1 and depth > 0:
            included = Path(fields[1].strip("\"'"))
            included = included if included.is_absolute() else path.parent / included
            if included.is_file():
                joined += _deck_lines(included, depth - 1)
            continue
        joined.append(line)
    return joined


def _evaluate(text, parameters, depth=4):
    text = text.strip("{}'\"")
    match = _SPICE_NUMBER.match(text)
    if match:
        value = float(match.group(1)) * _SCALES.get((match.group(2) or "").lower(), 1.0)
        return value if math.isfinite(value) and value > 0 else None
    if depth > 0 and text.lower() in parameters:
        return _evaluate(parameters[text.lower()], parameters, depth - 1)
    return None


def _number(field):
    try:
        value = float(field)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
