import re
import subprocess
import sys
from pathlib import Path

TIMED = Path(__file__).resolve().parent.parent / "tools" / "timed.py"
BUSY = "i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done"


def timed(*command):
    result = subprocess.run([sys.executable, str(TIMED), *command], capture_output=True, text=True)
    match = re.search(r"wall ([\d.]+) s .* CPU ([\d.]+) s", result.stdout)
    return result.returncode, match


def test_counts_the_cpu_of_grandchildren():
    # the busy loop runs in a shell started by a shell, two levels below
    code, match = timed("sh", "-c", "sh -c '%s'; sleep 0" % BUSY)
    assert code == 0 and match
    assert float(match.group(2)) > 0.3


def test_idle_child_costs_no_cpu():
    code, match = timed("sleep", "1.2")
    assert code == 0 and float(match.group(1)) >= 1.2 and float(match.group(2)) < 0.2


def test_passes_the_exit_code_on():
    assert timed("sh", "-c", "exit 3")[0] == 3


def test_refuses_no_command():
    assert timed()[0] != 0
