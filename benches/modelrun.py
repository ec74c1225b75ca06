"""Runs of the real-number loop model in Icarus, with and without the control logic."""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.edges import phase_error_series  # noqa: E402
from measure.spice import run_command  # noqa: E402

MODEL = ROOT / "model"
RTL = ROOT / "rtl"
RTL_TOP = RTL / "ctrl.sv"
CLOSED_BENCH = ROOT / "benches" / "model_tb.sv"
OPEN_BENCH = ROOT / "benches" / "step_tb.sv"

CLOSED = "model_tb.vvp"
OPEN = "step_tb.vvp"
WORKERS = 2
TIMEOUT_S = 600

SWALLOWS = range(5)
STRIKE_SWALLOW = 2
STRIKES_PC = (0.2, -0.2, 0.5, -0.5)
WATCH_US = 3.0

_FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")


class Run:
    """What one simulation printed: its results by name, its trace lines and its CPU seconds."""

    def __init__(self, name, results, trace, cpu_s):
        self.name = name
        self.results = results
        self.trace = trace
        self.cpu_s = cpu_s

    def value(self, key):
        if key not in self.results:
            raise MeasureError("%s: no result %s" % (self.name, key))
        return self.results[key]


def sources(with_logic=True):
    """The SystemVerilog files of one simulation, checked to exist."""
    model = sorted(MODEL.glob("*.sv"))
    if not model:
        raise MeasureError("no model sources in %s" % MODEL)
    files = model
    if with_logic:
        if not RTL_TOP.is_file():
            raise MeasureError("control logic missing: %s" % RTL_TOP)
        files = files + sorted(RTL.glob("*.sv")) + [CLOSED_BENCH]
    else:
        files = files + [OPEN_BENCH]
    for path in files:
        if not path.is_file() or path.stat().st_size == 0:
            raise MeasureError("missing or empty source %s" % path)
    return files


def compile(folder):
    """Compile the closed loop (model, logic, benches/model_tb.sv) and the open loop into FOLDER.

    Returns the path of the closed-loop simulation."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    closed = build(sources(True), "model_tb", folder / CLOSED)
    build(sources(False), "step_tb", folder / OPEN)
    return closed


def build(files, top, output):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)] + [str(path) for path in files]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError("iverilog of %s failed to run: %s" % (top, error)) from error
    if done.returncode != 0 or not output.is_file():
        message = (done.stdout + done.stderr).strip().splitlines()[-10:]
        raise MeasureError("iverilog of %s failed:\n  %s" % (top, "\n  ".join(message)))
    return output


def check_fit(fit):
    fit = Path(fit)
    if not fit.is_file():
        raise MeasureError("no fit file %s" % fit)
    if not fit.read_text().strip():
        raise MeasureError("fit file %s is empty" % fit)
    return fit.resolve()


def simulate(simulation, fit, plusargs, name, expect=(), trace=()):
    """Run one vvp simulation with +fit=FIT and the PLUSARGS; return a Run."""
    simulation = Path(simulation).resolve()
    if not simulation.is_file():
        raise MeasureError("%s: not compiled (%s)" % (name, simulation))
    fit = check_fit(fit)
    command = ["vvp", "-n", str(simulation), "+fit=%s" % fit] + ["+%s" % arg for arg in plusargs]
    output, status, cpu = execute(command, simulation.parent, name)
    results, rows = parse(output, status, name, expect, trace)
    return Run(name, results, rows, cpu)


def parse(output, status, name, expect=(), trace=()):
    """Results and trace rows of one simulation's output.

    Every line must be a result line (result NAME NUMBER), a trace line whose first word is in
    TRACE followed by numbers, the closing done, or the simulator's own $finish line. Each name
    in EXPECT must be given exactly once."""
    lines = output.splitlines()
    fatal = [line for line in lines if "FATAL" in line or "ERROR" in line]
    if fatal or status != 0:
        shown = fatal or lines[-5:]
        raise MeasureError("%s: simulation failed (exit %d):\n  %s" % (name, status, "\n  ".join(shown)))

    results = {}
    rows = []
    finished = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "result":
            if len(words) != 3:
                raise MeasureError("%s: garbled result line %r" % (name, line))
            if words[1] in results:
                raise MeasureError("%s: result %s given twice" % (name, words[1]))
            results[words[1]] = _number(words[2], name, line)
        elif words[0] in trace:
            rows.append((words[0], [_number(word, name, line) for word in words[1:]]))
        elif words == ["done"]:
            finished = True
        elif not _FINISH.match(line.strip()):
            raise MeasureError("%s: unexpected line %r" % (name, line))
    if not finished:
        raise MeasureError("%s: the simulation did not finish" % name)
    for key in expect:
        if key not in results:
            raise MeasureError("%s: no result %s" % (name, key))
    return results, rows


def _number(word, name, line):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError("%s: not a number in %r" % (name, line)) from None
    if not math.isfinite(value):
        raise MeasureError("%s: not a finite number in %r" % (name, line))
    return value


def execute(command, folder, name):
    """Run COMMAND; return its output, exit status and its own CPU seconds."""
    return run_command(command, folder, TIMEOUT_S, name)


def simulate_all(jobs):
    """Run (simulation, fit, plusargs, name, expect) jobs, two at a time, in order."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, *job) for job in jobs]
        return [future.result() for future in futures]


def cold_lock_us(fit, folder, swallow):
    """Reset to lock with band search, vctrl from 0 V, at N = 16 + SWALLOW."""
    simulation = compile(folder)
    return simulate(*_cold_job(simulation, fit, swallow)).value("cold_lock_us")


def _cold_job(simulation, fit, swallow):
    return (simulation, fit, ["run=cold", "swallow=%d" % swallow], "cold_s%d" % swallow,
            ("cold_lock_us", "band", "vctrl_v"))


def figures(fit, folder, runs=None):
    """Loop figures of the model closed by the control logic.

    cold_lock_us     worst reset to lock over N = 16..20
    recovery_us      worst over both signs of a 0.2 pC strike in lock: the time from the strike
                     to the end of the last oscillator period whose frequency (one over the
                     period) lies more than 1 % from N fref, watched for 3 us at N = 18
    recovery_05_us   the same at 0.5 pC
    strike_lol       loss-of-lock assertions over the four strikes
    lol_detect_us    worst over both rails of the time from a reference step, to 1 % beyond
                     what the locked band reaches with vctrl at the rail, to lol asserted

    A strike whose frequency is still outside 1 % at the end of the watch gives the watch's
    length. RUNS, when a list, receives (name, cpu seconds) of every simulation."""
    check_fit(fit)
    simulation = compile(folder)
    jobs = [_cold_job(simulation, fit, swallow) for swallow in SWALLOWS]
    for charge in STRIKES_PC:
        jobs.append((simulation, fit, ["run=strike", "swallow=%d" % STRIKE_SWALLOW,
                                       "charge=%.4e" % (charge * 1e-12)],
                     "strike_%+.1fpc" % charge, ("recovery_us", "settled", "strike_lol", "lock")))
    for sign in (1, -1):
        jobs.append((simulation, fit, ["run=lol", "swallow=%d" % STRIKE_SWALLOW, "sign=%d" % sign],
                     "lol_%s" % ("high" if sign > 0 else "low"), ("lol_detect_us", "band")))
    done = simulate_all(jobs)
    if runs is not None:
        runs.extend((run.name, run.cpu_s) for run in done)

    cold = done[:len(SWALLOWS)]
    strikes = dict(zip(STRIKES_PC, done[len(SWALLOWS):len(SWALLOWS) + len(STRIKES_PC)]))
    lols = done[len(SWALLOWS) + len(STRIKES_PC):]
    return {
        "cold_lock_us": worst([run.value("cold_lock_us") for run in cold]),
        "recovery_us": worst([recovery(strikes[q]) for q in (0.2, -0.2)]),
        "recovery_05_us": worst([recovery(strikes[q]) for q in (0.5, -0.5)]),
        "strike_lol": int(sum(run.value("strike_lol") for run in strikes.values())),
        "lol_detect_us": worst([run.value("lol_detect_us") for run in lols]),
    }


def recovery(run):
    """Recovery time of one strike run, or the watch's length if it never settled."""
    if run.value("settled") == 0:
        return WATCH_US
    return run.value("recovery_us")


def worst(values):
    """Largest of the values, which must not be empty."""
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worst of")
    return max(values)


def step_response(fit, folder, swallow, band, vctrl0, stop, phase_step=None, frequency_step=None, phase_error0=0.0):
    """Reference steps at BAND with vctrl and C1 at VCTRL0, pump on, no logic, until STOP, the
    first reference edge PHASE_ERROR0 seconds ahead of the first divided edge.

    PHASE_STEP is (time, seconds) and FREQUENCY_STEP (time, share), either left out with None.
    Rows are (reference edge time, phase error, vctrl at the edge); the phase error is the
    nearest divided rising edge minus the reference edge, late positive."""
    if not (math.isfinite(phase_error0) and abs(phase_error0) < 10e-9):
        raise MeasureError("step response: starting phase error %r s is not within half a reference period" % phase_error0)
    args = ["run=step", "swallow=%d" % swallow, "band=%d" % band, "vctrl=%.6f" % vctrl0, "step_stop=%.6e" % stop,
            "phase_error0=%.6e" % phase_error0]
    for name, step in (("phase", phase_step), ("freq", frequency_step)):
        if step is not None:
            at, size = step
            if not (0 < at < stop and size > 0):
                raise MeasureError("step response: %s step %r does not lie inside the run of %.4g s" % (name, step, stop))
            args += ["%s_at=%.6e" % (name, at), "%s_size=%.6e" % (name, size)]
    compile(folder)
    run = simulate(Path(folder) / OPEN, fit, args, "step_s%d_b%d" % (swallow, band), trace=("ref", "fdiv"))
    reference = [(values[0], values[1]) for kind, values in run.trace if kind == "ref"]
    divided = [values[0] for kind, values in run.trace if kind == "fdiv"]
    if len(reference) < 10 or len(divided) < 10:
        raise MeasureError("step response: %d reference and %d divided edges"
                           % (len(reference), len(divided)))
    times = np.array([row[0] for row in reference])
    errors = phase_error_series(times, np.array(divided))
    return np.column_stack([times, errors, np.array([row[1] for row in reference])])


def vco_frequency(fit, folder, band, vctrl):
    """Free-running oscillator frequency at BAND with vctrl held at VCTRL."""
    compile(folder)
    run = simulate(Path(folder) / OPEN, fit, ["run=vco", "band=%d" % band, "vctrl=%.6f" % vctrl],
                   "vco_b%d" % band, expect=("freq_hz",))
    return run.value("freq_hz")


def strike_steps(fit, folder, charge, vctrl):
    """Change of vctrl 5 ns and 1 us after a strike of CHARGE coulombs, pump off."""
    compile(folder)
    run = simulate(Path(folder) / OPEN, fit, ["run=strike", "charge=%.6e" % charge, "vctrl=%.6f" % vctrl],
                   "strike", expect=("step_5ns_v", "step_1us_v"))
    return run.value("step_5ns_v"), run.value("step_1us_v")


def comparison_step(fit, folder, offset, vctrl):
    """Change of vctrl over one comparison with fdiv OFFSET seconds after the reference, pump on."""
    compile(folder)
    run = simulate(Path(folder) / OPEN, fit, ["run=comparison", "offset=%.6e" % offset, "vctrl=%.6f" % vctrl],
                   "comparison", expect=("step_v",))
    return run.value("step_v")


def filter_response(fit, folder):
    """Rows (time, vctrl, C1 voltage) with the up current held on from 0 V."""
    compile(folder)
    run = simulate(Path(folder) / OPEN, fit, ["run=filter"], "filter", trace=("filter",))
    rows = [values for kind, values in run.trace if kind == "filter"]
    if not rows or any(len(row) != 3 for row in rows):
        raise MeasureError("filter response: garbled rows")
    return np.array(rows)


# the model's static phase offset: a run from lock, judged over its last reference cycles
OFFSET_STOP = 3e-6
OFFSET_CYCLES = 10
OFFSET_SPREAD = 0.5e-12


def static_offset(fit, folder, swallow, band, vctrl, stop=OFFSET_STOP):
    """Settled phase error in seconds, late positive, of the model started in lock at BAND and
    VCTRL with N = 16 + SWALLOW, pump on and no logic: the mean over its last ten reference
    edges, which must lie within 0.5 ps of each other."""
    rows = step_response(fit, folder, swallow, band, vctrl, stop)
    if rows.shape[0] < 2 * OFFSET_CYCLES:
        raise MeasureError("static offset: %d reference edges in %.3g s" % (rows.shape[0], stop))
    errors = rows[-OFFSET_CYCLES:, 1]
    if errors.max() - errors.min() > OFFSET_SPREAD:
        raise MeasureError("static offset: the phase error still moves from %.2f to %.2f ps over the last %d "
                           "reference edges" % (errors[0] * 1e12, errors[-1] * 1e12, OFFSET_CYCLES))
    return float(errors.mean())
