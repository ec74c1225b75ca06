Control logic
=============

The control logic ``ctrl`` starts the loop, picks the oscillator band, and reports lock and loss
of lock. It is synthesisable SystemVerilog under ``rtl/`` and runs from the 50 MHz reference,
except for an edge counter clocked by the divided clock. The divided clock runs up to 150 MHz
during band search, so it cannot be sampled by the reference directly. Its edges are counted by a
Gray-coded counter in the fdiv domain, whose value is synchronised into the reference domain by
two flip-flops and differenced every reference cycle. Only one bit of a Gray code changes on each
edge, so a sample taken during a change is either the old or the new count.

Reset asserts asynchronously and is released synchronously in each clock domain by its own
two-flip-flop synchroniser, so the reference domain leaves reset two reference cycles after
``rst_n`` rises and the fdiv domain two divided edges after it. No register has an initial value.
Every output is taken from a flip-flop except ``reg_rdata``, so the analog controls never glitch.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ``ctrl``
     - top level, reference-domain reset synchroniser
   * - ``reset_sync``
     - two-flip-flop reset synchroniser
   * - ``edge_counter``
     - 5-bit Gray counter and its reset synchroniser in the fdiv domain, two-flip-flop
       synchroniser and edge difference in the reference domain
   * - ``registers``
     - register block and restart requests
   * - ``sequencer``
     - start-up sequence, band search, lock and loss-of-lock detection
   * - ``gate_enable``
     - output clock enable, three flip-flops in the fdiv domain cleared by ``lock``

``yosys -p "read_slang rtl/*.sv --top ctrl; synth -top ctrl; check -assert"`` synthesises the logic
without latches to 828 generic cells, 121 of them flip-flops.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``ref_clk``
     - in
     - 50 MHz reference
   * - ``fdiv``
     - in
     - divided clock, up to 150 MHz during band search
   * - ``rst_n``
     - in
     - reset, asserted low
   * - ``reg_addr[2:0]``
     - in
     - register address
   * - ``reg_wdata[7:0]``
     - in
     - write data, taken on a ``ref_clk`` edge with ``reg_we`` high
   * - ``reg_we``
     - in
     - write enable
   * - ``reg_rdata[7:0]``
     - out
     - read data of ``reg_addr``, combinational
   * - ``band[2:0]``
     - out
     - oscillator band
   * - ``swallow[2:0]``
     - out
     - swallow value S, N = 16 + S
   * - ``cp_en``
     - out
     - pump enable
   * - ``preset``
     - out
     - holds vctrl at vmid
   * - ``div_rst``
     - out
     - holds the divider in reset
   * - ``clk_en``
     - out
     - opens the output clock gate, high only in lock, changes with a rising edge of ``fdiv``
       or falls with ``lock``
   * - ``lock``
     - out
     - lock
   * - ``lol``
     - out
     - loss of lock

Registers
---------

Addresses 6 and 7 read as zero. Bits not listed read as zero.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0
     - CTRL
     - rw
     - [0] enable, [1] force (1 selects the forced band, 0 the automatic search)
     - 0x01
   * - 1
     - BAND
     - rw
     - [2:0] forced band
     - 0x03
   * - 2
     - SWALLOW
     - rw
     - [2:0] S, a value above 4 is stored as 4
     - 0x02
   * - 3
     - STATUS
     - ro
     - [0] lock, [1] lol, [2] cal_fail, [3] busy (wait or search), [6:4] band in use
     - 0x48
   * - 4
     - STICKY
     - rw1c
     - [0] loss of lock seen since last cleared
     - 0x00
   * - 5
     - COUNT
     - ro
     - divided edges in the last completed window, saturating at 255
     - 0x00

A write to SWALLOW or BAND, a write to CTRL that changes force, and a write that sets enable
while it is clear all restart the sequence from the wait. The new values are in place when the
wait begins, and ``swallow`` is loaded from SWALLOW only then. A loss of lock in the same cycle
as a write of one to STICKY leaves the flag set.

Sequence
--------

From reset, or when enabled, the sequencer holds preset and keeps the pump off for 192 reference
cycles (3.84 µs). C1 behind the filter resistor needed 2.4 µs at tt and 2.9 µs at ss_hot
to come within 1 mV of vmid from 0 V with the first 10 kΩ resistor (9.1 kΩ now, a 9 % shorter time
constant), so a wait of 128 cycles would be too short. Band search
follows in automatic mode. With a forced band the search is skipped and BAND is used.

Band search takes five count windows of 8 reference cycles of settling and 64 of counting each
(360 cycles). A binary search over band[2], band[1] and band[0] starts at 3'b100 and keeps a bit
when the count is below 64 (oscillator too slow). The chosen code and its neighbour, on the side
that the chosen code's count points to and clamped to 0 to 7, are then counted in two fresh
windows. The code whose count is closer to 64 is kept, and a tie keeps the chosen code. The
search fails (cal_fail) when the kept code is 7 with a count below 58, or 0 with a count above
70. Preset then stays asserted and the pump off, so the output runs free at a known frequency,
until a register write restarts the sequence.

Acquisition resets the divider for one cycle, then releases preset and enables the pump in the
same cycle. Abutting windows of 64 cycles count divided edges from then on, and lock is asserted
at the end of a window as described below. A cold start that locks in the first two windows
takes 687 reference cycles (13.7 µs) from the release of ``rst_n``.

.. list-table::
   :header-rows: 1

   * - State
     - preset
     - cp_en
     - div_rst
     - lock
     - busy
     - band
     - Duration (reference cycles)
   * - disabled (enable low)
     - 1
     - 0
     - 1
     - 0
     - 0
     - held
     - until enabled
   * - wait
     - 1
     - 0
     - 0
     - 0
     - 1
     - held for one cycle, then 3'b100, or BAND when forced
     - 192
   * - search
     - 1
     - 0
     - 0
     - 0
     - 1
     - code under test
     - 5 × (8 + 64)
   * - failed
     - 1
     - 0
     - 0
     - 0
     - 0
     - kept code
     - until a register write
   * - divider reset
     - 1
     - 0
     - 1
     - 0
     - 0
     - kept code
     - 1
   * - acquire
     - 0
     - 1
     - 0
     - 0
     - 0
     - kept code
     - 2 to 16 windows of 64
   * - locked
     - 0
     - 1
     - 0
     - 1
     - 0
     - kept code
     - until loss of lock

Edge counting
-------------

A divided edge reaches the sequencer's registers three reference cycles after the reference edge
that follows it (two synchroniser stages and the difference register). The first acquisition window
is shifted by these three cycles, so it holds the edges after the divider's release and none
from before. Search windows need no shift because their 8 settling cycles absorb it. A divided
edge that falls close to a reference edge can be counted one cycle late, so any difference of
edge counts is exact to one count.

Lock and loss of lock
---------------------

Lock is asserted at the end of acquisition window k (k of at least 2) when
(c[k] − 64) + (c[k−1] − 64) is within ±1, where c is the window count. No lock within 16
windows is treated as a loss of lock.

From the lock edge on, the sequencer adds (divided edges in this cycle) − 1 to a running phase
count on every reference cycle. That count is the phase drift in divided cycles since lock, exact
to one count. It is never cleared by the passing of windows, only by the next lock edge. Loss of
lock is asserted when it reaches +2 or −2, and lock is removed at the same edge. The threshold
leaves room for the one count of sampling error, so a phase change below one divided cycle never
asserts loss of lock and a change of more than two cycles always does.

A held frequency error of 1 % drifts two divided cycles in 200 reference cycles, so loss of lock
is asserted within 4 µs plus four reference cycles (4.08 µs), one for the count's quantisation and
three for the counter's latency. A held error of 0.5 %, as with vctrl at a rail, trips within
8.08 µs. A 0.5 pC strike moves the phase by at most 0.2 divided cycle, so no strike asserts loss
of lock.

A loop pinned at a rail with its band's top 0.7 % below the target counts 127.1 edges in two
windows, so lock is asserted. The phase count then falls by 0.007 every reference cycle and
reaches −2 within 290 cycles (5.8 µs) of the lock edge. A sum of window errors over a sliding set
of windows is not used, because it would stay at −1 or −2 for ever in that case. An error below
one count a window never reaches the threshold of such a sum.

In automatic mode a loss of lock restarts the sequence from the wait, with preset asserted and
the pump off for 192 cycles, so vmid and C1 recover before the first search window. With a
forced band it returns to the divider reset and acquisition. ``lol`` stays asserted until lock is
asserted again or a register write restarts the sequence, and every loss of lock sets STICKY.

Output clock gate
-----------------

The output buffer passes the oscillator to ``clk_out`` through the kit's latch clock gate
(sg13g2_lgcp_1), whose enable is ``clk_en``. The clock tree therefore sees no band search and no
acquisition. Every search starts at band 4, which runs at 1.20 GHz at ff_cold with vctrl at vmid,
20 % above the top of the range, and a swallow write from 4 to 0 would otherwise drive the cores
50 % above a 0.8 GHz target for a whole window.

``clk_en`` leaves the logic through a flip-flop clocked by ``fdiv``, behind two flip-flops that
synchronise the rise of ``lock`` into the fdiv domain. It rises on the third divided edge after
lock is asserted (about 60 ns), always at the same phase of the oscillator. Lock clears all three
flip-flops asynchronously, because ``fdiv`` stops whenever the divider is held in reset (disabled,
or in the cycle before acquisition) and a clear that waited for a divided edge could leave the
gate open through the next search. The enable then falls at any phase of the oscillator, which is
safe because the latch in the gate holds it while the oscillator is high, so a pulse that has
begun at ``clk_out`` is completed and none is cut short.

Lock falls at the reference edge at which a restart or a loss of lock takes effect. The band
moves to 3'b100 (or to BAND when forced) one reference cycle later, at the first cycle of the
wait, and the new swallow value reaches the counter only at its next terminal count, so the gate
is shut before the oscillator's frequency moves. A strike never closes the gate, because it
never asserts loss of lock.

``lock`` is a flip-flop output, so the clear carries no glitch. The clear's release is the one
crossing that the fdiv domain sees, and the first two flip-flops resolve it as in a reset
synchroniser.

Verification
------------

The self-checking bench of the logic closes the loop around the fitted model. It must include a
case at a held error of 1 %, a reference that the chosen band can follow only with a persistent
error of 0.5 % with vctrl at a rail, where loss of lock is expected, and a case where band search
cannot succeed.

The bench also models the latch clock gate on the model's oscillator and checks, in every case,
that ``clk_en`` is low in every reference cycle out of lock, that ``clk_out`` delivers no edge out
of lock (its highest frequency during search and acquisition is 0 MHz), that the band never
moves while the gate is open or within half a reference cycle of its closing, that ``clk_en`` is
high within five reference cycles of lock, and that ``clk_out`` delivers N × 64 edges in 64
reference cycles of lock. These are checked separately after the start from reset, after a loss
of lock in automatic mode, after each swallow write, after a band write, after a reset during
search and after the enable is cleared and set, and the strike case checks that the gate stays
open. ``signoff sim signoff/sibpll.toml logic`` (the model with the typical fit and the RTL)
reports no failed check in these and the earlier cases, and no unknown output bit after reset.

``tests/test_rtl.py`` runs a testbench in Icarus with an ideal divided clock whose frequency
follows the band and a target, and which follows the reference exactly once the pump is enabled
unless the band is too far off. ``benches/reset_test.py`` runs the logic from the all-unknown
state through a reset and counts the output bits still unknown, of every output and of
``reg_rdata`` at every address.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
     - Result
   * - cold start, target swept over bands 0 to 7
     - nearest band, lock after 687 or 751 cycles
     - met
   * - target beyond band 7 or below band 0
     - cal_fail, preset kept, no lock
     - met
   * - held error of ±1 % after lock, four seeds
     - loss of lock within 4.08 µs
     - 2.05 to 4.07 µs
   * - held error of ±0.5 % after lock, two seeds
     - loss of lock within 8.08 µs
     - 4.07 to 8.07 µs
   * - band 3.5 % off with 3 % of pull (rail at 0.5 %)
     - lock, loss of lock within 8.08 µs, search again, lock again
     - 5.46 µs after lock
   * - phase jump of ±0.2 divided cycle
     - no loss of lock in 20 µs
     - met
   * - phase jump of −2.2 divided cycles
     - loss of lock within 5 cycles
     - 4.5 cycles
   * - band 2 % off with 3 % of pull
     - loss of lock after 3 + 16 × 64 cycles, search again
     - met
   * - registers, forced band, STICKY, restarts
     - every check passes
     - met
   * - gate enable alone: lock rises between divided edges
     - ``clk_en`` rises on the third divided edge and never between edges
     - met
   * - gate enable alone: lock falls with ``fdiv`` running, or after ``fdiv`` has stopped
     - ``clk_en`` falls at once and stays low when ``fdiv`` returns
     - met
   * - gate enable alone: lock for one divided period
     - ``clk_en`` stays low
     - met
   * - reset from the unknown state
     - no unknown output bit
     - 0 of 20

Synthesis and layout
--------------------

The logic is taken to a routed block on sg13g2_stdcell by the stock OpenROAD flow scripts
(ihp-sg13g2 platform). ``flow/config.mk`` and ``flow/ctrl.sdc`` hold the design's settings and
constraints, and ``flow/run.sh WORK [TARGET ...]`` runs the flow's Makefile with every work folder
under ``WORK`` and two cores. The flow bench (``benches/flow.py``) runs the targets ``finish`` and
``drc`` under its own run folder (``build/flow/work`` when run by hand), then times the routed
block once at each corner in an OpenROAD session of its own (``flow/sta.tcl``) with only that
corner's Liberty loaded, the same constraints and the parasitics that the flow extracted from the
routing with its own rules. ``make flow`` runs the bench through ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - the RTL is SystemVerilog
   * - ``CORNERS``
     - slow (1.08 V, 125 °C), fast (1.32 V, −40 °C)
     - the flow repairs setup and hold at both corners, not at the typical one alone
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - room for the difference between the flow's two-corner session and one corner at a time
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40 %, 0.6
     - a square block with room for the clock tree and hold buffers
   * - ``CELL_PAD_IN_SITES_*_PLACEMENT``
     - 1
     - a free site beside each cell halves the detailed router's pin access time
   * - ``MAKE_TRACKS``
     - 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - ``PDN_TCL``
     - ``flow/pdn.tcl``: TopMetal1 and TopMetal2 ring, Metal1 rails into it, no straps
     - the platform's straps drop a via stack onto every rail they cross, and the router
       spent about two minutes of CPU on one spacing error beside such a stack
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3
     - together with the tracks above, shortens detailed routing on this kit
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 µm
     - the Liberty's fanout limit of 8 binds the clock tree too
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - timing is repaired after the tree with the constraints read again, so clocks are propagated
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells
   * - ``TMPDIR``
     - /tmp
     - Yosys's abc hangs under a long temporary path

Constraints
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Clock
     - Port
     - Period
     - Source
   * - ``ref_clk``
     - ``ref_clk``
     - 20.0 ns
     - 50 MHz reference
   * - ``fdiv``
     - ``fdiv``
     - 8.60 ns
     - band 7 with vctrl at vdd reaches 1.818 GHz at ff_cold (oscillator schematic, model bench
       on the oscillator starved at 3/8 of I_t), divided by 16, less 2 % for the spread between
       runs

Both clocks carry 0.2 ns of setup and 0.05 ns of hold uncertainty. Every cell and net is derated
by 5 % (``set_timing_derate -early 0.95``, ``-late 1.05``) at both corners. The clocks are ideal
until the tree is built and propagated after it (``::clock_tree_built``).

The two clocks are asynchronous. The Gray count crosses from ``fdiv`` into ``ref_clk`` through
two flip-flops, and ``lock`` crosses into the fdiv domain as the asynchronous clear of the
enable's three flip-flops, whose release two flip-flops resolve. Paths between the clocks
therefore have no hold check (``set_false_path -hold``) and a delay bound of one divided period,
8.60 ns, without clock latency (``set_max_delay -ignore_clock_latency``), which keeps the skew
between Gray bits below one count. ``rst_n`` is asserted at any time and released through a
reset synchroniser in each domain, so it has no removal check and the same bound of 8.60 ns,
which brings its release to both synchronisers within one divided period.

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Maximum, minimum delay
     - Reason
   * - ``reg_addr``, ``reg_wdata``, ``reg_we`` (in)
     - ``ref_clk``
     - 8.0 ns, 0.5 ns
     - the register interface keeps 40 % of the period for its flip-flop and wiring
   * - ``reg_rdata`` (out)
     - ``ref_clk``
     - 8.0 ns, 0
     - sampled by the register interface at the next edge, the same 40 %
   * - ``band``, ``swallow``, ``cp_en``, ``preset``, ``div_rst``, ``lock``, ``lol`` (out)
     - ``ref_clk``
     - 10.0 ns, 0
     - levels for the analog blocks, half a reference period
   * - ``clk_en`` (out)
     - ``fdiv``
     - 4.30 ns, 0
     - half a divided period, so the gate sees each change in the divided cycle that launched it; its latch takes the enable at any phase
   * - ``rst_n`` (in)
     - ``ref_clk``
     - 0, bound of 8.60 ns
     - asynchronous assertion, synchronised release

Inputs are driven by sg13g2_buf_4, outputs carry 10 fF, and the fanout limit is 8.

Design rules
~~~~~~~~~~~~

The flow's ``drc`` target runs the platform's KLayout deck (sg13g2_minimal) on the final GDS.
Its global density and coverage rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and
TopMetal2) are met by the chip's fill, which a block without fill of its own cannot pass, so the
bench prints them apart and counts every other rule. The judged ``violations`` is the sum of the
detailed router's last count, the nets that ``check_antennas`` reports on the final database and
those DRC markers.

Results
~~~~~~~

Every figure below is from ``make flow`` (``signoff sim signoff/sibpll.toml flow``) on the
constraints above, the extracted routed block (6_final.spef of the flow) timed one corner at a
time. The run took 262 s of wall time and 367 s of CPU on two cores, while other simulations
shared the machine. Runs of the same settings have varied by about 15 % in CPU, most of it in
the detailed router. The paths named with the worst slacks and the IR drop are from an earlier run with fdiv at
8.90 ns, whose slacks were within 0.06 ns of these. The fresh-clone run of ``make test`` of
commit dba6234 gave the same cells, violations and slacks, in 271 s of wall time and 381 s of
CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - block (die), core area
     - 224.2 × 224.2 µm, 34 940 µm²
   * - cells, of which flip-flops
     - 999, 121
   * - cell area, utilisation of the core
     - 14 952 µm², 42.8 %
   * - detailed router violations, antenna violations (nets), DRC violations
     - 0, 0, 0
   * - density rules left to the chip's fill
     - 15 of 15 fail without fill
   * - worst setup, worst hold at slow (1.08 V, 125 °C)
     - 2.247 ns (``reg_addr`` to ``reg_rdata``), 0.308 ns (``reg_wdata`` to a register)
   * - worst setup, worst hold at fast (1.32 V, −40 °C)
     - 3.151 ns (``reg_addr`` to ``reg_rdata``), 0.099 ns (``lol_event`` to STICKY)
   * - worst static IR drop in the flow's final report, VDD and VSS
     - 2.6 mV, 2.6 mV

The worst setup path is the combinational read port, which gets what the register interface
leaves of the reference period (20 ns less 8 ns on each side, less uncertainty). The figures
``slack_slow_ns`` and ``slack_fast_ns`` are the worse of setup and hold at each corner, so hold
sets both.

.. image:: img/ctrl_layout.png
   :width: 60 %
   :alt: routed control logic

``doc/ctrl_layout_plot.py`` drew the picture above from the final GDS of the same run.
