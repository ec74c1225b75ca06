#!/bin/sh
# stands in for ngspice -b: notes its start and end in $FAKE_SLOT_LOG, with the name of the run's
# folder, and holds the slot for $FAKE_SLOT_S seconds; with FAKE_SLOT_CRASH set it kills the
# process that started it before it ends
echo "start $(basename "$PWD") $(date +%s.%N)" >> "$FAKE_SLOT_LOG"
if [ -n "$FAKE_SLOT_CRASH" ]; then
    kill -9 $PPID
fi
sleep "${FAKE_SLOT_S:-0.3}"
echo "end $(basename "$PWD") $(date +%s.%N)" >> "$FAKE_SLOT_LOG"
echo "Note: Simulation executed from .control section"
