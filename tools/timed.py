#!/usr/bin/env python3
"""Run a command, then print its wall time and the CPU time of every child it waited for."""

import os
import subprocess
import sys
import time

if len(sys.argv) < 2:
    sys.exit("usage: tools/timed.py COMMAND [ARGUMENT ...]")

started = time.monotonic()
code = subprocess.call(sys.argv[1:])
wall = time.monotonic() - started
usage = os.times()
cpu = usage.children_user + usage.children_system
print("%s: wall %.1f s (%.1f min), CPU %.1f s (%.1f min) user and system of every child" % (
    " ".join(sys.argv[1:]), wall, wall / 60, cpu, cpu / 60), flush=True)
sys.exit(code)
