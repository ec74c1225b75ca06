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

The HBT and diode libraries follow sign-off (HBT typical, diodes at the MOS process). The
bias's bandgap core uses the kit's npn13G2, so its HBT corner matters now; a crossing of the
HBT corner against the MOS corner is not run. S only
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

The figures below come from one run of ``make crossings`` on commit e5db1b3 (schematic), with
every block as it stands in ``ip/``: the bias with its bandgap core for vmid and the filter on
vref, the oscillator with its wire estimates and its bands 3 % higher, the pump with its static
switch drivers and the PFD with its delayed reset. The run took 8.0 min of wall time and 34.0 min
of CPU in 32 runs. A block's status is "failed to run" when its bench stopped with an error,
"stops working" when it ran but failed the test above, and "works, a row not judged" when a
row's figure is missing. The table is the one that the run wrote to ``build/crossings/table.rst``.

.. list-table:: Block figures at the corner crossings (schematic, commit e5db1b3)
   :header-rows: 1
   :stub-columns: 2

   * - Block
     - Figure
     - ss_cold
     - ff_hot_low
     - ff_rc_wcs
     - ss_rc_bcs
   * - oscillator
     - band 0 at 0.30 V (GHz)
     - 0.378
     - 0.503
     - 0.454
     - 0.469
   * -
     - band 7 at 0.80 V (GHz)
     - 1.027
     - 1.457
     - 1.327
     - 1.226
   * -
     - band 7 at vdd (GHz)
     - 1.081
     - 1.619
     - 1.449
     - 1.305
   * -
     - lowest in the window (GHz)
     - 0.378
     - 0.503
     - 0.454
     - 0.469
   * -
     - highest in the window (GHz)
     - 1.027
     - 1.457
     - 1.327
     - 1.226
   * -
     - smallest overlap (%)
     - 63.6
     - 62.5
     - 62.3
     - 62.7
   * -
     - smallest band step (%)
     - 6.52
     - 7.07
     - 7.33
     - 6.15
   * -
     - g*e at 0.30 V, smallest
     - 0.74
     - 0.53
     - 0.59
     - 0.68
   * -
     - g*e at 0.30 V, largest
     - 0.79
     - 0.58
     - 0.64
     - 0.77
   * -
     - g*e at 0.80 V, smallest
     - 0.75
     - 0.81
     - 0.79
     - 0.68
   * -
     - g*e at 0.80 V, largest
     - 0.77
     - 0.92
     - 0.86
     - 0.73
   * -
     - status
     - works
     - works
     - works
     - works
   * - bias
     - start-up (us)
     - 1.490
     - 1.509
     - 1.537
     - 1.337
   * -
     - status
     - works
     - works
     - works
     - works
   * - divider
     - worst ratio error, N 16 to 20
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
   * -
     - margin over band 7 at vdd (%)
     - 177.5
     - 85.3
     - 107.1
     - 129.8
   * -
     - status
     - works
     - works
     - works
     - works
   * - pfd
     - pulses at zero offset (ps)
     - 596
     - 535
     - 446
     - 582
   * -
     - reset pulse (ps)
     - 546
     - 490
     - 414
     - 537
   * -
     - worst width error, offsets to 1 ns (ps)
     - 12.0
     - 5.6
     - 4.6
     - 10.2
   * -
     - status
     - works
     - works
     - works
     - works
   * - pump
     - up against down (%)
     - 5.99
     - 6.09
     - 7.27
     - 5.97
   * -
     - smallest current (uA)
     - 22.8
     - 26.2
     - 23.6
     - 25.8
   * -
     - largest current (uA)
     - 82.2
     - 89.7
     - 84.0
     - 93.7
   * -
     - status
     - works
     - works
     - works
     - works
   * - pump step
     - idle against vctrl, at rest (mV)
     - 4.0
     - 6.3
     - 4.4
     - 3.5
   * -
     - idle against vctrl, one current steered (mV)
     - 3.9
     - 7.2
     - 4.9
     - 2.5
   * -
     - idle against vctrl, during pulses (mV)
     - 73.1
     - 69.3
     - 61.3
     - 65.9
   * -
     - status
     - works
     - works
     - works
     - works
   * - vmid preset
     - vmid (V)
     - 0.543
     - 0.542
     - 0.546
     - 0.541
   * -
     - 34 pF within 1 mV (us)
     - 1.88
     - 1.65
     - 1.66
     - 1.43
   * -
     - vctrl within 1 mV (us)
     - 2.12
     - 2.11
     - 2.09
     - 1.78
   * -
     - C1 within 1 mV (us)
     - 2.60
     - 1.70
     - 2.08
     - 1.45
   * -
     - status
     - works
     - works
     - works
     - works
   * - output buffer
     - rise time, 200 fF (ps)
     - 96
     - 75
     - 65
     - 93
   * -
     - fall time, 200 fF (ps)
     - 86
     - 73
     - 60
     - 81
   * -
     - delay (ps)
     - 375
     - 255
     - 224
     - 337
   * -
     - supply current at 0.9 GHz (uA)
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

Every block works at every crossing, and every row that these benches give is met.

The slow and cold range case
----------------------------

At ss_cold (ss, 1.14 V, −40 °C) band 7 reaches 1.027 GHz at vctrl 0.80 V in the run above, 2.7 %
above range_high's 1.0 GHz. Its frequency rises with temperature there: the same oscillator at
ss, 1.14 V and −15 °C runs at 1.049 GHz at 0.80 V, 2.2 % higher (``vco_supply.sp`` with band 7
and vctrl 0.80 V, run through the corner netlist on the bias and oscillator of commit 53ef47d,
outside CI). So a calibration at −15 °C that is then cooled by 25 K to −40 °C still holds
1.0 GHz in band 7 below 0.80 V, with 0.5 % to spare, and the specification's range ends at
−40 °C, so no colder drift is asked for. The case is listed here with its figure and is not a
row of the configuration, since its corner would run every bench at a fourth corner in CI. The
bare ring, before the wire estimates, reached 1.061 GHz there, and the wired ring with the bands
of the earlier unit resistor 1.012 GHz (``doc/failures.rst``).

The previous run, on commit a7ba94b before the bandgap core, the wire estimates and two changes
of the ring, read band 7 at 1.043 GHz at 0.80 V at ss_cold and found every block working once
the divider's bench there had its start state (below).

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
