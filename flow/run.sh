#!/usr/bin/env bash
# usage: flow/run.sh WORK_FOLDER [TARGET...]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
shift
targets=("${@:-finish}")

# abc hangs when TMPDIR is a long path
export TMPDIR=/tmp
# the flow's makefile runs its steps one at a time; a caller's make -j would otherwise reach it
# through MAKEFLAGS and start steps before the files they need exist
unset MAKEFLAGS MFLAGS MAKELEVEL

cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "${targets[@]}"
