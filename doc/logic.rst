Control logic
=============

The control logic is not built yet. This page holds the rules that its RTL and its
self-checking bench must follow. The logic runs from the reference, except for an edge counter
clocked by fdiv whose Gray-coded value is synchronised into the reference domain by two
flip-flops, because fdiv runs up to 150 MHz during band search.

Sequence
--------

From reset the sequencer asserts preset and holds cp_en low. It waits 128 reference cycles
(2.56 µs) for the bias, the oscillator and the filter to settle at vmid, then runs band search.
A window counts divided edges over 64 reference cycles after 8 cycles of settling. The search
is binary over the three band bits, and the chosen code and its neighbour are then counted in
two fresh windows, keeping the one whose count is closest to 64. If even the extreme band cannot
reach the target, cal_fail is set and preset and cp_en stay as they are, so the output runs free
at a known frequency. Otherwise preset is released, cp_en is asserted and the sequencer waits for
lock.

Lock and loss of lock
---------------------

Lock asserts when the sum of (count − 64) over the last two abutting windows is within ±1.

From the moment lock asserts, the error count − 64 of every window is added to a running total
that is never cleared by the passing of old windows. Loss of lock asserts when that total
reaches +3 or −3. A sum over a sliding set of four windows is not used, because a persistent
error below one count per window never reaches ±3 in it. A loop pinned at a rail with its band's
top 0.7 % below the target counts 127.1 edges in two windows, so lock would assert, and 254.2 in
four, so a sliding sum would stay at −1 or −2 for ever while the phase error grows without limit.
The running total reaches −3 within seven windows (9 µs) in that case, and within five windows
(6.4 µs) at an error of 1 %.

A strike moves the phase by well under one divided cycle, so it changes the total by at most one
count and never asserts loss of lock. The total is cleared when band search starts again.

A write to the swallow value, the band mode or the forced band, and in automatic mode a loss of
lock, start band search again.

Bench cases
-----------

The self-checking bench closes the loop around the fitted model and must include a reference
that the chosen band can follow only with a persistent error of 0.5 %, and expect loss of lock.
