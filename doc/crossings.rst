Corner crossings
================

The three sign-off corners move process, supply, temperature and the passives together. At
ss_hot slow devices and slow passives meet 1.14 V and 125 °C, and at ff_cold fast devices and
fast passives meet 1.26 V and −40 °C. The specification's ranges (1.2 V ± 5 %, −40 to 125 °C)
allow the same quantities to cross, and a block can fail where they do. Each analog block's
shortest bench is therefore run once at four crossings, outside CI, by ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - rppd and cap_cmim
     - Swallow S
     - Case
   * - ss_cold
     - ss
     - 1.14 V
     - −40 °C
     - typical
     - 4
     - slow devices with high thresholds at the lowest supply
   * - ss_cold_wcs
     - ss
     - 1.14 V
     - −40 °C
     - wcs (HBT wcs too)
     - 4
     - the same with the slow corner's passives, as ss_hot pairs them
   * - ff_hot_low
     - ff
     - 1.14 V
     - 125 °C
     - typical
     - 0
     - fast, leaky devices at the lowest supply
   * - ff_rc_wcs
     - ff
     - 1.20 V
     - 27 °C
     - wcs
     - 0
     - fast devices against slow passives
   * - ss_rc_bcs
     - ss
     - 1.20 V
     - 27 °C
     - bcs
     - 4
     - slow devices against fast passives

The HBT and diode libraries follow sign-off (HBT typical except at ss_cold_wcs, diodes at the
MOS process). The bias's bandgap core uses the kit's npn13G2, so its HBT corner matters now; a
crossing of the HBT corner against the MOS corner is not run. S only
sets ``.param swallow``, which none of these benches reads.

Running
-------

``make crossings`` runs ``benches/crossings.py``. For each crossing it writes a corner header
in the form that sign-off writes, with the kit's corner libraries, ``.temp`` and the parameters
vdd and swallow, into ``build/crossings/CROSSING/header.spice``. The netlist
``build/crossings/cells.spice`` holds the leaf blocks listed in ``signoff/sibpll.toml``, each
after the kit cells that it instantiates. The benches run through ``benches/deckrun.py`` as they
do under sign-off, two ngspice runs at a time, each in ``build/crossings/CROSSING/BENCH``.
The result table is written to ``build/crossings/table.rst`` and the raw figures to
``build/crossings/results.json``, from which ``benches/crossings.py --table`` writes the table
again. Crossings and blocks can be chosen on the command line, for example
``benches/crossings.py ss_cold --blocks pfd,divider``. The command exits with status 1 when a bench fails to run, a
block stops working, a row is missed or a row cannot be judged. A supply or temperature outside
the specification's range, or a kit other than the specification's, stops it before any run.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Stops working when
   * - oscillator
     - ``vco_tune``, through the oscillator bench of ``benches/blocks.py``
     - a point of the band table does not oscillate, or the frequency falls with vctrl at
       either end of the window in any band
   * - bias
     - ``bias_start``, through ``benches/blocks.py``
     - the bench fails
   * - divider
     - ``div_ratio``, and ``div_fmax`` read through the divider helpers of ``benches/blocks.py``
     - N differs from 16 + S by more than 0.01 at 0.9 GHz, or an S miscounts at the lowest
       frequency of the top-frequency sweep
   * - pfd
     - ``pfd_reset``
     - up minus down differs from the offset by more than 20 ps plus 10 % of the offset, at any
       offset that the bench applies
   * - pump
     - ``pump``
     - the bench fails (a current below 5 µA)
   * - pump step
     - ``cp_step``
     - the bench fails
   * - vmid preset
     - ``bias_vmid``
     - vctrl is not within 1 mV of vmid 3.84 µs after preset, when the logic's wait ends
   * - output buffer
     - ``outbuf_load``
     - the bench fails

A failed bench is recorded as a failure with ngspice's failure lines and is never skipped.

The rows that these benches give are judged against the specification's limits, read from
``signoff/sibpll.limits.toml``: range_low, range_high, band_overlap, band_order,
divider_margin, bias_start and pump_match_corners. The divider margin is taken against the
oscillator's band 7 with vctrl at vdd at the same crossing. Rows of the loop model and the
transistor loop are not judged here.

The vmid preset is read from ``bias_vmid``, whose settling times are the last excursion beyond
1 mV. ``cp_preset`` takes the first crossing of 1 mV instead, which at ff_rc_wcs falls at
10 ns while C2 overshoots vmid, so its figure there would read 0.01 µs.

Results
-------

The figures below come from one run of ``make crossings`` on the sources of commit 739ba63
(schematic), with every block as it stands in ``ip/``: the oscillator with its base of four
units and its wire estimates, the bias with its bandgap core for vmid, the filter on vref and
the 16.4 kΩ iunit filter, the pump with its static switch drivers and the PFD with its delayed
reset. The run took 16.1 min of wall time and 64.9 min of CPU in 40 runs. A block's status is
"failed to run" when its bench stopped with an error, "stops working" when it ran but failed the
test above, and "works, a row not judged" when a row's figure is missing. The table is the one
that the run wrote to ``build/crossings/table.rst``.

.. list-table:: Block figures at the corner crossings (schematic, commit 739ba63)
   :header-rows: 1
   :stub-columns: 2

   * - Block
     - Figure
     - ss_cold
     - ss_cold_wcs
     - ff_hot_low
     - ff_rc_wcs
     - ss_rc_bcs
   * - oscillator
     - band 0 at 0.30 V (GHz)
     - 0.529
     - 0.494
     - 0.711
     - 0.648
     - 0.663
   * -
     - band 7 at 0.80 V (GHz)
     - 1.107
     - 1.040
     - 1.583
     - 1.454
     - 1.329
   * -
     - band 7 at vdd (GHz)
     - 1.159
     - 1.093
     - 1.724
     - 1.565
     - 1.401
   * -
     - lowest in the window (GHz)
     - 0.529
     - 0.494
     - 0.711
     - 0.648
     - 0.663
   * -
     - highest in the window (GHz)
     - 1.107
     - 1.040
     - 1.583
     - 1.454
     - 1.329
   * -
     - smallest overlap (%)
     - 63.8
     - 63.6
     - 62.0
     - 62.0
     - 62.9
   * -
     - smallest band step (%)
     - 5.36
     - 5.43
     - 5.71
     - 5.91
     - 4.97
   * -
     - g*e at 0.30 V, smallest
     - 0.73
     - 0.73
     - 0.50
     - 0.55
     - 0.65
   * -
     - g*e at 0.30 V, largest
     - 0.77
     - 0.77
     - 0.55
     - 0.61
     - 0.72
   * -
     - g*e at 0.80 V, smallest
     - 0.73
     - 0.72
     - 0.76
     - 0.75
     - 0.65
   * -
     - g*e at 0.80 V, largest
     - 0.75
     - 0.77
     - 0.87
     - 0.82
     - 0.69
   * -
     - status
     - works
     - works
     - works
     - works
     - works
   * - bias
     - start-up (us)
     - 1.498
     - 1.638
     - 1.686
     - 1.523
     - 1.295
   * -
     - status
     - works
     - works
     - works
     - works
     - works
   * - divider
     - worst ratio error, N 16 to 20
     - 0.0003
     - 0.0003
     - 0.0002
     - 0.0002
     - 0.0003
   * -
     - counts right up to (GHz)
     - 3.00 or more
     - 3.00 or more
     - 3.00 or more
     - 3.00 or more
     - 3.00 or more
   * -
     - margin over band 7 at vdd (%)
     - 158.8
     - 174.5
     - 74.0
     - 91.6
     - 114.2
   * -
     - status
     - works
     - works
     - works
     - works
     - works
   * - pfd
     - pulses at zero offset (ps)
     - 596
     - 601
     - 535
     - 446
     - 582
   * -
     - reset pulse (ps)
     - 546
     - 550
     - 490
     - 414
     - 537
   * -
     - worst width error, offsets to 1 ns (ps)
     - 12.0
     - 11.4
     - 5.6
     - 4.6
     - 10.2
   * -
     - status
     - works
     - works
     - works
     - works
     - works
   * - pump
     - up against down (%)
     - 6.18
     - 6.09
     - 7.44
     - 5.67
     - 6.37
   * -
     - smallest current (uA)
     - 34.9
     - 32.1
     - 38.8
     - 35.4
     - 39.4
   * -
     - largest current (uA)
     - 93.3
     - 86.0
     - 101.7
     - 95.5
     - 106.5
   * -
     - status
     - works
     - works
     - works
     - works
     - works
   * - pump step
     - idle against vctrl, at rest (mV)
     - 4.8
     - 4.2
     - 5.9
     - 4.4
     - 4.2
   * -
     - idle against vctrl, one current steered (mV)
     - 4.2
     - 4.2
     - 6.6
     - 5.0
     - 2.9
   * -
     - idle against vctrl, during pulses (mV)
     - 81.2
     - 77.3
     - 70.2
     - 60.9
     - 69.5
   * -
     - status
     - works
     - works
     - works
     - works
     - works
   * - vmid preset
     - vmid (V)
     - 0.542
     - 0.546
     - 0.542
     - 0.546
     - 0.541
   * -
     - 34 pF within 1 mV (us)
     - 1.94
     - 2.17
     - 1.63
     - 1.70
     - 1.44
   * -
     - vctrl within 1 mV (us)
     - 2.02
     - 2.50
     - 2.17
     - 2.25
     - 1.86
   * -
     - C1 within 1 mV (us)
     - 2.53
     - 3.03
     - 2.25
     - 1.99
     - 1.97
   * -
     - status
     - works
     - works
     - works
     - works
     - works
   * - output buffer
     - rise time, 200 fF (ps)
     - 96
     - 96
     - 75
     - 65
     - 93
   * -
     - fall time, 200 fF (ps)
     - 86
     - 86
     - 73
     - 60
     - 81
   * -
     - delay (ps)
     - 375
     - 375
     - 255
     - 224
     - 337
   * -
     - supply current at 0.9 GHz (uA)
     - 367
     - 367
     - 380
     - 398
     - 386
   * -
     - status
     - works
     - works
     - works
     - works
     - works

Every block works at every crossing, and every row that these benches give is met.

The slow and cold range case
----------------------------

At ss_cold_wcs (ss, 1.14 V, −40 °C, passives and HBT at wcs) band 7 reaches 1.040 GHz at vctrl
0.80 V, 4.0 % above 1.0 GHz, and 1.093 GHz with vctrl at vdd; with typical passives (ss_cold)
1.107 GHz. Row range_high_ss_cold judges the same figure in every sign-off run, since the model
bench at ss_hot runs band 7 again at −40 °C through its own corner netlist.

A cold start locks at every divide ratio at ss_cold_wcs. ``signoff sim signoff/sibpll.toml
model --corner ss_hot --at temp=-40`` on the sources of commit 739ba63 ran the block benches
at that crossing and wrote the model's fit from them (band table, PFD and pump transfers,
filter, divider and bias), then stopped in its drift decks, whose case at 1.14 V and −65 °C,
25 K below the specification's range, found no operating point. From that fit the model bench's
cold-start runs with the logic (``benches/modelrun.py``, S = 0 to 4, outside CI) locked in
13.77 µs at every N: N = 16 in band 4 at 0.503 V, N = 19 in band 7 at 0.483 V and N = 20 in
band 7 at 0.662 V. The sampled loop there gave f_c of 1.81 to 2.05 MHz and a phase margin of at
least 60.8° over the lock points.

Failures and mended blocks
--------------------------

The divider's bench ``div_ratio`` failed to run at ss_cold. ngspice found no operating point
(gmin and source stepping failed, then the transient operating point stopped with its time step
too small) and wrote no data. The divider is dynamic logic, and with clk held low at the start
the prescaler's outputs, the count (u, v) and the retimed swallow bits are held by charge alone.
The operating point must then set them from leakage, and at ss and −40 °C an off device leaks 10
to 40 fA, far below the solver's current tolerance of 1 pA, so whether the solver converges on
these nodes is a matter of chance. Without the counter's keepers the deck converged there. With
them, trial runs of the unchanged deck converged at ss with 1.14 V and −20 °C, at ss with 1.2 V
and −40 °C, and at tt and ff with 1.14 V and −40 °C. The bench now starts those nodes with
``.ic`` as rst leaves them with clk low (prescaler state (p, q, r) = 001, count at 00), the way
the loop decks start the PFD. From that start, and from each of the other three count states, the
counter parks at 00 under rst and then divides by 16 + S at every S at ss_cold, so the keepers
make no state that the counter cannot leave. ``div_fmax``, which starts with its clock at half the
supply, found its operating point at ss_cold only through the transient operating point, and was
left unchanged then. In the first run on commit 53ef47d it failed to run at ss_cold in the same
way (the transient operating point stopped on node rst), so it now starts each of its five
dividers as ``div_ratio`` does, with the retimed swallow bits at that divider's own S; it then
ran at ss_cold and gave the figures above.

The same check of other start states found a fault of the counter, since mended. With
the prescaler started in state 000 or 010 instead of 001, ``div_ratio`` at ss_cold divided by
19.0002 and 17.0011 at S = 2 instead of 18. The swallow bits are retimed by a clocked inverter
(m0 to m2), which drives while u is low, and a transmission gate to ns0 to ns2, which passes while
u is high. While the gate passes the clocked inverter is off, so ns receives only the charge
stored on m, and the mc gate on ns loads it more than m holds. In a waveform of the bench at tt,
ns0 had to rise from about 0 V to 1.2 V after S changed and read 0.33, 0.53 and 0.64 V in the
first three divided periods, and mc sat between 0.80 and 0.91 V through a whole count. A new S
is therefore taken up over several divided periods with mc at an intermediate level, and a count
in that time can come out wrong. The sequencer counts only after its wait of 192 reference
cycles, which follows every write of the swallow value, so the loop's counts in the runs so far
are not affected. With a clocked inverter that drives while u is high in place of each
transmission gate, followed by an inverter to ns, the bits were taken up within the first
divided period and the bench divided by 16 + S at every S from both start states above (ss_cold,
a trial netlist outside ``ip/`` with the same devices that ``ip/counter.sp`` now holds). The same trial divided by 16 + S within 0.0003 at tt, ss_hot,
ff_cold, ss_cold and ff_hot_low, counted right up to 3.00 GHz at every S in ``div_fmax`` at each
of them, and lengthened the mean clock to fdiv delay by 1.4, 2.2 and 1.1 ps at tt, ss_hot and
ff_cold.

The first run of ``make crossings`` (commit 05e9b59) found two blocks that stopped working, and
both were mended before this run (``doc/failures.rst``):

* the oscillator at ss_cold, whose NMOS band switches passed 11 to 47 % of the band current,
  so band 7 reached only 0.767 GHz at 0.80 V; the switches are now PMOS;
* the divider at ff_hot_low, which divided by 14, 14 and 15 at 0.9 GHz with S = 2, 3 and 4,
  because the first stages of the counter's flip-flops leaked while pre_out was high; each now
  has a weak keeper.

Band 0 at ss_cold runs at 0.391 GHz with vctrl at 0.30 V, close to the 0.42 GHz below which the
oscillator bench's 6 ns window is not sure to hold a whole period. This run read it, and a run
from another start state may report that point as not oscillating although the ring runs.
