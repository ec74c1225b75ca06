"""Reading ngspice output and running ngspice in batch mode."""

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


def run_command(command, workdir, timeout_s, name, program=None):
    """Run COMMAND in WORKDIR; return its output, exit status and its own CPU seconds.

    The child is reaped with wait4 for its own CPU time, because runs of one bench go side by
    side and RUSAGE_CHILDREN would add them up. A run still going after TIMEOUT_S is killed
    and raises.
    """
    program = program or Path(command[0]).name
    with tempfile.TemporaryFile(mode="w+", errors="replace") as output_file:
        try:
            child = subprocess.Popen(command, cwd=workdir, stdin=subprocess.DEVNULL,
                                     stdout=output_file, stderr=subprocess.STDOUT)
        except OSError as error:
            raise MeasureError(f"{name}: cannot start {program}: {error}") from error
        expired = threading.Event()

        def stop():
            expired.set()
            child.kill()

        timer = threading.Timer(timeout_s, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(child.pid, 0)
        finally:
            timer.cancel()
        output_file.seek(0)
        output = output_file.read()
    if expired.is_set():
        raise MeasureError(f"{name}: {program} still running after {timeout_s:g} s, killed")
    return output, os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def run_ngspice(deck_path, workdir, timeout_s, ngspice="ngspice"):
    """Run `ngspice -b deck` in workdir; return the log text and the child's CPU seconds."""
    deck = Path(deck_path).resolve()
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such deck")
    workdir = Path(workdir)
    if not workdir.is_dir():
        raise MeasureError(f"{workdir}: no such working directory")

    started = time.monotonic()
    output, returncode, cpu = run_command([ngspice, "-b", str(deck)], workdir, timeout_s, deck.name, "ngspice")
    if returncode != 0:
        tail = "\n  ".join(output.strip().splitlines()[-10:])
        raise MeasureError(
            f"{deck.name}: ngspice exited with code {returncode} after "
            f"{time.monotonic() - started:.1f} s:\n  {tail}"
        )
    check_log(output, source=deck.name)
    return output, cpu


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
