"""Block decks with identical inputs run once; later runs take the stored log and output files.

The key holds the bench deck's text, the corner header, every file in the run folder before the
run, the text of each subcircuit that the deck reaches through its instances (and every netlist
line outside a subcircuit), and the size and time of the kit's ngspice models and of ngspice.
"""

import contextlib
import fcntl
import hashlib
import json
import os
import shutil
from pathlib import Path

from measure.spice import MeasureError

STORED = "stored.json"


def logical_lines(text):
    """Lines with their continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit_of(line):
    """The subcircuit that an instance line names: its last word that is not a parameter."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if not words:
        raise MeasureError("deck cache: instance line %r names no subcircuit" % line)
    return words[-1].lower()


def instances(lines):
    return {subcircuit_of(line) for line in lines if line[0] in "xX"}


def netlist(text, source):
    """Subcircuit definitions (name to their lines) and the lines outside any subcircuit."""
    definitions, loose, current = {}, [], None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise MeasureError("deck cache: %s opens a subcircuit inside %s" % (source, current))
            current = line.split()[1].lower()
            definitions[current] = [line]
        elif word == ".ends":
            if current is None:
                raise MeasureError("deck cache: %s closes a subcircuit it never opened" % source)
            definitions[current].append(line)
            current = None
        elif current is not None:
            definitions[current].append(line)
        else:
            loose.append(line)
    if current is not None:
        raise MeasureError("deck cache: %s leaves subcircuit %s open" % (source, current))
    return definitions, loose


def reached(roots, definitions):
    """Names of the defined subcircuits that ROOTS instantiate, directly or through others.
    Names defined nowhere are the kit's devices, which the kit stamp covers."""
    found, waiting = set(), sorted(roots)
    while waiting:
        name = waiting.pop()
        if name in found or name not in definitions:
            continue
        found.add(name)
        waiting.extend(instances(definitions[name][1:-1]))
    return sorted(found)


def kit_stamp(pdk, ngspice):
    """Size and modification time of every file of the kit's ngspice models and of ngspice."""
    files = sorted(path for path in (Path(pdk) / "libs.tech/ngspice").rglob("*") if path.is_file())
    program = shutil.which(ngspice)
    if not files or program is None:
        raise MeasureError("deck cache: no kit models under %s or no %s on the path" % (pdk, ngspice))
    stamp = hashlib.sha256()
    for path in files + [Path(program)]:
        status = path.stat()
        stamp.update(("%s %d %d\n" % (path, status.st_size, status.st_mtime_ns)).encode())
    return stamp.hexdigest()


def key(source, header, inputs, libraries, stamp):
    """Key of one run. SOURCE is the bench deck's text, HEADER the corner header's, INPUTS maps
    each file name in the run folder to its bytes, LIBRARIES lists (name, text) of the netlists
    that the deck may draw subcircuits from."""
    definitions, loose = {}, []
    for name, text in libraries:
        found, outside = netlist(text, name)
        for subcircuit in found:
            # the first definition wins in ngspice, so a later one changes nothing
            definitions.setdefault(subcircuit, found[subcircuit])
        loose += outside

    deck_lines = logical_lines(source)
    for name, data in inputs.items():
        if name.endswith((".spice", ".sp")):
            deck_lines += logical_lines(data.decode(errors="replace"))

    digest = hashlib.sha256()
    for part in [source, header, stamp] + loose:
        digest.update(part.encode() + b"\0")
    for name in sorted(inputs):
        digest.update(name.encode() + b"\0" + inputs[name] + b"\0")
    for name in reached(instances(deck_lines), definitions):
        digest.update("\n".join(definitions[name]).encode() + b"\0")
    return digest.hexdigest()


class Cache:
    """Stored runs under FOLDER, one folder a key; a lock a key makes a second run of the same
    inputs wait for the first and take its results."""

    def __init__(self, folder):
        self.folder = Path(folder)

    @contextlib.contextmanager
    def hold(self, run_key):
        self.folder.mkdir(parents=True, exist_ok=True)
        with open(self.folder / (run_key + ".lock"), "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            try:
                yield
            finally:
                fcntl.flock(lock, fcntl.LOCK_UN)

    def fetch(self, run_key, workdir):
        """Copy a stored run's output files into WORKDIR; return (log, cpu, first folder) or None."""
        stored = self.folder / run_key
        if not (stored / STORED).is_file():
            return None
        record = json.loads((stored / STORED).read_text())
        for name in record["outputs"]:
            shutil.copyfile(stored / name, Path(workdir) / name)
        return (stored / "run.log").read_text(), record["cpu_s"], record["folder"]

    def store(self, run_key, workdir, inputs, deck, log, cpu):
        """Store with the log every file of WORKDIR, the deck aside, that the run wrote or
        changed: INPUTS maps the names found before the run to their bytes, so that an output
        left there by an earlier run and written again is stored too."""
        stored = self.folder / run_key
        partial = self.folder / (run_key + ".partial")
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir(parents=True)
        outputs = sorted(path.name for path in Path(workdir).iterdir()
                         if path.is_file() and path.name not in (deck, "run.log")
                         and inputs.get(path.name) != path.read_bytes())
        for name in outputs:
            shutil.copyfile(Path(workdir) / name, partial / name)
        (partial / "run.log").write_text(log)
        (partial / STORED).write_text(json.dumps({"outputs": outputs, "cpu_s": cpu, "folder": str(workdir)}))
        shutil.rmtree(stored, ignore_errors=True)
        os.replace(partial, stored)
