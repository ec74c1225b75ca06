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

The HBT and diode libraries follow sign-off (HBT typical, diodes at the MOS process). S only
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

The figures below come from one run of ``make crossings`` on commit 05e9b59 (schematic), which
holds the circuits of main at 212df03: the pump reference copy with its regulated cascode and
the replica amplifier with summed pair currents, and the PFD with its first flip-flops. A later
change to any block in ``ip/`` needs a new run before these figures stand for it. The run took
21.6 min of wall time and 42.4 min of ngspice CPU in 32 runs. The oscillator bench took 176 to
203 s of CPU a crossing, the divider benches 287 to 320 s and the pump step bench 103 to 129 s.
A block's status is "failed to run" when its bench stopped with an error, "stops working" when
it ran but failed the test above, and "works, a row not judged" when a row's figure is missing.
The table is the one that the run wrote to ``build/crossings/table.rst``.

.. list-table:: Block figures at the corner crossings (schematic, commit 05e9b59)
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
     - failed to run
     - 0.519
     - 0.479
     - 0.500
   * -
     - band 7 at 0.80 V (GHz)
     - failed to run
     - 1.487
     - 1.389
     - 1.184
   * -
     - band 7 at vdd (GHz)
     - failed to run
     - 1.654
     - 1.517
     - 1.248
   * -
     - lowest in the window (GHz)
     - failed to run
     - 0.519
     - 0.479
     - 0.500
   * -
     - highest in the window (GHz)
     - failed to run
     - 1.487
     - 1.389
     - 1.184
   * -
     - smallest overlap (%)
     - failed to run
     - 64.5
     - 61.3
     - 56.3
   * -
     - smallest band step (%)
     - failed to run
     - 6.93
     - 7.48
     - 3.50
   * -
     - g*e at 0.30 V, smallest
     - failed to run
     - 0.55
     - 0.60
     - 0.64
   * -
     - g*e at 0.30 V, largest
     - failed to run
     - 0.58
     - 0.66
     - 0.76
   * -
     - g*e at 0.80 V, smallest
     - failed to run
     - 0.77
     - 0.47
     - 0.67
   * -
     - g*e at 0.80 V, largest
     - failed to run
     - 1.29
     - 0.86
     - 0.74
   * -
     - status
     - failed to run
     - works
     - works
     - works
   * - bias
     - start-up (us)
     - 0.954
     - 0.953
     - 0.952
     - 0.954
   * -
     - status
     - works
     - works
     - works
     - works
   * - divider
     - worst ratio error, N 16 to 20
     - 0.0003
     - 5.0005
     - 0.0003
     - 0.0003
   * -
     - counts right up to (GHz)
     - 2.80
     - none
     - 3.00 or more
     - 3.00 or more
   * -
     - margin over band 7 at vdd (%)
     - none
     - none
     - 97.8
     - 140.4
   * -
     - status
     - works, a row not judged
     - stops working
     - works
     - works
   * - pfd
     - pulses at zero offset (ps)
     - 596
     - 419
     - 366
     - 543
   * -
     - reset pulse (ps)
     - 572
     - 389
     - 344
     - 522
   * -
     - worst width error, offsets to 1 ns (ps)
     - 6.0
     - 3.6
     - 3.1
     - 5.1
   * -
     - status
     - works
     - works
     - works
     - works
   * - pump
     - up against down (%)
     - 5.33
     - 6.20
     - 7.31
     - 5.78
   * -
     - smallest current (uA)
     - 21.9
     - 25.4
     - 23.4
     - 25.5
   * -
     - largest current (uA)
     - 53.0
     - 86.3
     - 83.1
     - 82.4
   * -
     - status
     - works
     - works
     - works
     - works
   * - pump step
     - idle against vctrl, at rest (mV)
     - 2.7
     - 6.3
     - 4.3
     - 2.9
   * -
     - idle against vctrl, one current steered (mV)
     - 3.2
     - 7.3
     - 4.8
     - 2.5
   * -
     - idle against vctrl, during pulses (mV)
     - 57.7
     - 67.2
     - 58.9
     - 63.8
   * -
     - status
     - works
     - works
     - works
     - works
   * - vmid preset
     - vmid (V)
     - 0.520
     - 0.525
     - 0.553
     - 0.548
   * -
     - 34 pF within 1 mV (us)
     - 0.80
     - 0.25
     - 0.32
     - 0.42
   * -
     - vctrl within 1 mV (us)
     - 2.28
     - 1.61
     - 1.90
     - 1.58
   * -
     - C1 within 1 mV (us)
     - 2.76
     - 2.34
     - 2.74
     - 2.07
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
     - 82
   * -
     - delay (ps)
     - 323
     - 225
     - 199
     - 297
   * -
     - supply current at 0.9 GHz (uA)
     - 340
     - 352
     - 368
     - 357
   * -
     - status
     - works
     - works
     - works
     - works

- ss_cold, oscillator: failed to run (MeasureError: vco_tune.sp: 3 failure line(s):; vco_error band 0 vctrl 0.3 does not oscillate; vco_error band 0 vctrl 0.35 does not oscillate; vco_error 2 points without oscillation)
- ss_cold, divider: row divider_margin not judged, since the oscillator gave no rail frequency
- ff_hot_low, divider: divides by 14.000 at S 2
- ff_hot_low, divider: divides by 14.000 at S 3
- ff_hot_low, divider: divides by 14.999 at S 4
- ff_hot_low, divider: miscounts at S 4 from 1.00 GHz, the lowest point

Blocks that stop working
------------------------

The oscillator stops at ss_cold. Band 0 does not oscillate with vctrl at 0.30 and 0.35 V, so
``vco_tune`` fails and no band table is formed. The same deck, run again on its own in its run
folder (``ngspice -b vco_tune.sp`` in ``build/crossings/ss_cold/vco_tune``), gives the other
points. Band 0 runs from 0.40 V (0.437 GHz), and band 7 reaches only
0.767 GHz at 0.80 V and 0.822 GHz with vctrl at vdd. Neither 0.8 nor 1.0 GHz is reached
inside the window, so the row range_high would be missed there (0.767 GHz against at least
1.0 GHz) and the loop cannot lock at any N. The band steps collapse: at 0.80 V band 7 is
only 142 MHz above band 0, against 406 MHz at ss_rc_bcs, which has the same devices at
1.2 V and 27 °C.

The divider stops working at ff_hot_low. At 0.9 GHz it divides by 14, 14 and 15 with S = 2, 3
and 4 instead of 18, 19 and 20, while S = 0 and 1 are right. With S = 4 it miscounts from 1.0 to
2.0 GHz and counts right from 2.2 to 3.0 GHz, and S = 0 counts right over the whole sweep.
A fault that goes away at a higher input frequency points to a dynamic node that loses its
charge within a cycle to the leakage of fast devices at 125 °C. The TSPC stages of the
prescaler and the swallow retiming of the counter hold such nodes. No divider margin can be
given at this crossing, and for N = 18 to 20 the loop would lock to a wrong frequency.

The divider itself works at ss_cold (every ratio right, correct counts up to 2.80 GHz), but
its margin is not judged there because the oscillator gave no rail frequency. Against the rail
frequency of the separate run (0.822 GHz) it would be 241 %.

Every other block works at every crossing. Every row judged here is met at ff_rc_wcs and
ss_rc_bcs, and at ff_hot_low every row but divider_margin, which the divider's failure leaves
without a figure.

Figures near their limits
-------------------------

The product g·e spans 0.47 (ff_rc_wcs, 0.80 V) to 1.29 (ff_hot_low, 0.80 V) over the crossings.
The bandwidth and phase margin rows depend on it and are judged by the loop model at the
sign-off corners only, so the model must also be run on the band tables of these crossings
before the corners count as closed.

The replica amplifier holds the idle node within 7.3 mV of vctrl at rest and with one current
steered, but during pulses (2 ns on one side, 0.5 ns on both) it moves by 58 to 67 mV. The vmid buffer brings vctrl
within 1 mV of vmid after 1.58 to 2.28 µs and C1 after 2.07 to 2.76 µs, inside the logic's
3.84 µs wait at every crossing. The pump's mismatch reaches 7.31 % at ff_rc_wcs against the
10 % limit, and its smallest current is 21.9 µA at ss_cold. The smallest band step falls to
3.50 % at ss_rc_bcs against the 2 % limit. The PFD's reset pulse grows to
572 ps at ss_cold, and its output widths follow the phase offset within 6 ps at every crossing.

Later circuits
--------------

After this run the PFD's flip-flops changed, ``pfd_reset`` gained offsets down to ±10 ps, and
``div_fmax`` now sweeps every S from 2.0 GHz and writes its waveform. Two partial runs of
``benches/crossings.py`` were made on those circuits. They are not part of the table above.

.. list-table:: PFD on commit c0f5645 (``benches/crossings.py --blocks pfd``, schematic)
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ff_rc_wcs
     - ss_rc_bcs
   * - pulses at zero offset (ps)
     - 275
     - 201
     - 186
     - 245
   * - reset pulse (ps)
     - 221
     - 153
     - 144
     - 197
   * - worst width error, offsets to 1 ns (ps)
     - 13.9
     - 8.6
     - 6.9
     - 11.5
   * - status
     - works
     - works
     - works
     - works

The divider was run again at ff_hot_low and ss_cold on commit a1f0f8d
(``benches/crossings.py ff_hot_low ss_cold --blocks divider``). Its circuits had not changed,
and at ff_hot_low it still divides by 14, 14 and 15 with S = 2, 3 and 4 at 0.9 GHz. The new
sweep has points at 2.0 and 3.0 GHz only, and S = 2 and 4 miscount at 2.0 GHz while every S
counts right at 3.0 GHz. At ss_cold every ratio is right and every S counts right at both
points.
