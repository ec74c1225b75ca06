Strike campaign
===============

A charge strike at the pump output lands on the filter's shunt capacitor C2 and moves vctrl, and
with it the output period, until the filter and the loop have taken the charge away. The loop is
sized so that a 0.2 pC strike there moves the period by 4 to 10 % and is forgotten within a
fraction of a microsecond. The strike campaign checks the control-voltage pulse-response model
of this behaviour against short transistor runs of the closed loop, at the pump output and at the
other nodes where a strike reaches the loop: the C1 node of the filter, the pump's source, idle
and reference nodes, the oscillator's tail and starving nodes, and the two ends of the bias's vref
filter (vref and vrf). It runs outside CI with ``make strikes``.

Pulse-response model
--------------------

The model follows the pulse response of "Modeling and analysis of single-event transients in
charge pumps" (Zhao, Li, Zhang and Li, section 2), with the shunt capacitor kept. A charge Q at
the pump output first lands on the output capacitance, C2 and the node's own capacitance C_node,
and then shares onto C1 through R. What is left on the whole filter is removed by the loop at the
rate ζ·ω_n:

.. math::

   C_o = C_2 + C_{node}, \qquad C_t = C_1 + C_o, \qquad \tau = R\,\frac{C_1 C_o}{C_t}

   \Delta V(t) = Q\left(\frac{1}{C_o} - \frac{1}{C_t}\right) e^{-t/\tau}
               + \frac{Q}{C_t}\, e^{-\zeta\omega_n t}, \qquad \Delta V_{peak} = \frac{Q}{C_o}

   \zeta\omega_n = \frac{R\,C_1\,\omega_n^2}{2}, \qquad \omega_n^2 = \frac{I_{cp} K_v}{N\,C_t}

The period moves by :math:`|f/(f + K_v \Delta V) - 1|`, with f = N·f_ref and K_v in Hz/V, so a
negative strike moves it further than a positive one of the same size. The model's recovery time
is the time after the strike from which this stays within 1 %. Both terms of ΔV(t) decay with
the sign of Q, so the deviation falls monotonically and the time is found by bisection
(``measure/strike.py``).

The values come from the corner's own block benches, as the loop model's fit takes them (the
filter deck for R, C1, C2 and C_node, the band table for K_v, the pump ratios for I_cp), at the
band and vctrl where the transistor runs start in lock. K_v is the slope of the band table
between the two grid points around that vctrl.

Correction pulses
~~~~~~~~~~~~~~~~~

The model leaves out the phase that the excursion leaves behind. While vctrl is off, the divided
clock gains or loses time, and the shared term of ΔV(t) leaves

.. math::

   \Delta\varphi = \frac{K_v}{f}\, Q\left(\frac{1}{C_o} - \frac{1}{C_t}\right)\tau

at the PFD. The loop removes it over the following reference cycles, each comparison with a pump
pulse of I_cp for Δφ, which puts I_cp·Δφ onto C_o and moves the period once more. A pulse moves
the period by 1 % when

.. math::

   \Delta\varphi_{1\%} = 0.01\,\frac{f}{K_v}\,\frac{C_o}{I_{cp}}

and the model's recovery can only hold while the phase left is below that, that is for charges
up to 0.1 pC·Δφ_1%/Δφ(0.1 pC). I_cp is the pump current at the lock point, the one that
gives the loop its ζ·ω_n. The model table below lists this largest charge for each corner.

Runs
----

Every case is one transistor run of ``benches/loop.sp``, the closed-loop deck of the loop bench,
with the extracted pump and the other blocks from their schematics, trap integration, a 20 ps
step limit and one thread. It starts in lock as the loop bench's frequency step run does: two
open-loop start runs give the starting vctrl, and the model fitted at the corner gives the static
phase offset at which the first reference edge is placed (``start_runs`` and ``start_in_lock`` in
``benches/loop.py``, once a corner, stored in ``build/strikes/CORNER/start.json`` under a digest
of the corner, its netlist and the loop decks). The campaign recorded below was run when a
settling run with the oscillator and divider behavioural placed that edge instead. The strike comes 1.5 reference cycles after the first reference edge at the
PFD, midway between two comparisons. It is the loop bench's double-exponential current of 50 ps
rise and 200 ps fall, carrying exactly Q into the node for a positive charge and out of it for a
negative one.

.. list-table::
   :header-rows: 1

   * - Node
     - Net in the loop deck
     - Model
   * - vctrl, the pump output
     - ``vctrl``
     - applies
   * - c1, the C1 node of the filter
     - ``xdut.xlpf.mid``
     - bound
   * - up_source, the up current source's drain
     - ``xdut.xcp.su``
     - bound
   * - down_source, the down current source's drain
     - ``xdut.xcp.sd``
     - bound
   * - idle, the node held at vctrl by the replica amplifier
     - ``xdut.xcp.idle``
     - bound
   * - icp_ref, the pump's reference from the oscillator
     - ``xdut.icp_ref``
     - none
   * - vco_tail, the oscillator's tail diode and n-side starving gate
     - ``xdut.xvco.nsum``
     - none
   * - vco_starve_p, the oscillator's p-side starving gate
     - ``xdut.xvco.pst``
     - none

A charge at a bound node reaches vctrl only in part, so the model's figures for the same charge
at vctrl bound what the transistors may show there. Inside the oscillator and at the pump's
reference the model does not apply, and the transistor figures stand alone. The pump's inner
nets are reached from the top deck by their schematic names, which the extracted netlist keeps.
Each run also writes the struck node's voltage, and its level before the strike and its move
after it are recorded, so a name that missed its net would show as a node at 0 V with no load.
Every inner node sat at its bias before the strike (0.39 to 0.79 V over the three corners) and
moved with the charge.

A run's figures are taken from the strike to the end of the run:

- vctrl peak: the largest move of vctrl from its time average over the 5 ns before the strike,
  with its sign,
- period: the largest deviation of an output period from 1/(N·f_ref), over the period in progress
  at the strike and every later one (``max_period_deviation_pct``),
- recovery: the time from the strike to the end of the last period outside 1 %, with at least
  10 ns of good periods before the run ends; a case with less is not back
  (``period_recovery`` in ``measure/edges.py``).

A strike at vctrl is watched for three times the model's recovery and 60 ns more, and any other
strike for 60 ns. A case that is not back by then is run once more with the watch lengthened by
the vctrl watch for the same charge, and a case that is still not back is recorded as not back
within that watch. The least deviation recorded after a strike at the pump's inner nodes, which
barely reach vctrl, is 0.16 % at ff_cold, 0.34 % at ss_hot and 0.26 % at tt. That is the loop's
own deviation in lock, from the pump's pulses at each comparison, and lies well inside the 1 %.

Running
-------

``make strikes`` runs ``signoff sim benches/strikes.toml strikes`` at tt, ss_hot and ff_cold in
turn, each into ``build/signoff/strikes_CORNER``. The configuration holds the loop configuration's
library with the extracted pump and the one bench, which judges no row and is never part of a
sign-off run. The bench, ``benches/strikes.py``, runs four cases at a time (``STRIKES_CORES`` sets
the number), each in ``build/strikes/CORNER/CASE``, and adds each case's result and CPU time to
``build/strikes/results.csv`` as it ends. A case already recorded for the same start is not run
again, so an interrupted campaign resumes where it stopped. At the end ``doc/strikes.py`` writes
``doc/strikes_results.csv``, the tables in ``doc/strikes_table.rst`` and ``doc/img/strikes.png``
from that file, and lists every case that did not run.

The cases of a corner run in order of weight: the pump output at every charge, then every other
node at the specification's 0.2 and 0.5 pC, then the rest. ``STRIKE_CASES=N`` covers only the
first N of them, ``STRIKE_NODES`` (names separated by commas, such as
``bias_vrf,bias_vref``) only the cases of those nodes, and ``STRIKE_CORNERS`` names the corners.
A strike in the bias's vref filter moves the band unit current until the filter has recovered,
so those cases are watched for 4.5 µs, against the 3.7 µs that the bias's own strike bench needs
to bring the current back within 1 %.

Results
-------

The tables below are generated by ``make strikes`` from the campaign's runs, transistor runs of the
closed loop with the extracted pump, the released oscillator and the 9.1 kohm filter resistor. All
80 cases ran at each of tt, ss_hot and ff_cold from commit 7b10481 in a clean clone, with
``STRIKES_CORES=2 signoff sim benches/strikes.toml strikes --corner CORNER --out
build/signoff/strikes_CORNER`` for the three corners side by side. Every case of a corner started
from the start in lock made in that run, and every strike at vctrl was watched for three times the
model's recovery and 60 ns. No case failed, and ``doc/strikes_results.csv`` holds every case with
its CPU time. The campaigns on commit 457b51a (10 kohm filter) and before are superseded by this
one and their results are not kept.

.. figure:: img/strikes.png

   Largest period deviation and recovery time against the strike charge. Lines are the
   pulse-response model at each corner, solid for positive and dashed for negative charge.
   Triangles are the transistor runs at vctrl, and the small translucent marks in the corner's
   colour are the other nodes. Deviations above 35 % are drawn at the top with their values.

At the pump output
~~~~~~~~~~~~~~~~~~

The peak of vctrl follows Q/C_o at every charge and corner, 5 to 7 % below it (0.928 to 0.949 of the
model), because part of the charge has already left for C1 when the strike current ends. The largest
period deviation lies between 2 % below and 33 % above the model's up to 0.3 pC, and in 14 of those
24 cases between 5 and 16 % above it. The loop in lock already deviates by 0.16 to 0.34 % before any
strike, which weighs most at the smallest charge (ss_hot at +0.05 pC, 1.08 against 0.82 %), and the
model takes K_v from two grid points of the band table around the lock voltage. At −0.5 pC and
ff_cold the model gives 28.2 % against 20.3 %, since it keeps K_v constant over a move of a quarter
of a volt while the oscillator's gain falls towards the bottom of the window.

The model's recovery holds where the correction pulses stay small, up to about the largest charge
of the model table: 0.14 pC at tt, 0.31 pC at ss_hot and 0.09 pC at ff_cold. Up to 0.1 pC at tt,
0.2 pC at ss_hot and 0.05 pC at ff_cold the transistor runs come back within 3.6 ns of the model
(20.8 against 21.1 ns at +0.1 pC and tt, 32.5 against 29.2 ns at −0.2 pC and ss_hot). From 0.2 pC
at tt and ff_cold and from 0.3 pC at ss_hot they take 2.5 to 3.4 times as long: 113 to 114 ns after
0.2 pC at tt and 113 to 115 ns at ff_cold against the model's 36 to 38 ns, 114 to 133 ns after
0.3 pC at ss_hot against 40 ns, and 159 to 176 ns after 0.5 pC at every corner against 55 to 69 ns.
In the run of +0.2 pC at tt the divided clock is 0.83 ns early at the second comparison after the
strike and 0.86 ns early at the third, and each down pulse then lengthens the period by up to
1.5 %. The last period outside 1 % ends 113 ns after the strike, just after the comparison at which
the divided clock is still 0.46 ns early (read from the run's stored waveform).

The largest charge of the table leaves no margin. At ss_hot 0.3 pC lies just below it, where the
correction pulses alone would move the period by 0.97 %. The loop's own deviation in lock adds to
them, and with the divided clock up to 0.93 ns off, the period stayed 1.1 to 1.2 % off until 133 ns
after +0.3 pC and 114 ns after −0.3 pC. ff_cold at 0.1 pC lies just above its largest charge, and
there the negative strike came back after 93 ns and the positive one after 21 ns.

The loop model of ``doc/model.rst``, which samples the PFD and pump at each comparison, gives
0.09863, 0.02974 and 0.09997 µs after 0.2 pC and 0.1767, 0.1764 and 0.1601 µs after 0.5 pC (rows
strike_recovery and strike_recovery_05 of ``signoff sim signoff/sibpll.toml model --corner
CORNER`` on commit 7b10481, at tt, ss_hot and ff_cold). Against the transistor runs' 113 to 114,
30 to 33 and 113 to 115 ns after 0.2 pC and 176, 159 to 174 and 173 to 175 ns after 0.5 pC, it is
within 3 ns at ss_hot after 0.2 pC and within 1 ns at tt after 0.5 pC, and above both runs at
ss_hot after 0.5 pC. It is short by 13 to 16 ns at tt and ff_cold after 0.2 pC (12 to 13 %) and at
ff_cold after 0.5 pC (8 to 9 %). It follows the transistor runs far better than the pulse-response
model, because it includes the correction pulses, but it does not bound them. The largest period
deviation after 0.2 pC was 6.5 % at tt, 3.9 % at ss_hot and 10.0 % at ff_cold, and every case at
the pump output was back within 1 % within 177 ns (+0.5 pC at tt), far inside the 2 µs of the
specification.

At the other nodes
~~~~~~~~~~~~~~~~~~

A strike at the C1 node, at the pump's source and idle nodes or at its reference moves vctrl by at
most 17 mV and the period by at most 1.59 % (both icp_ref at +0.5 pC and ff_cold, back after 12.6
ns). At the bound nodes the model's peak and period for the same charge at vctrl bound every case.
Its recovery does not bound the C1 node at 0.5 pC and ff_cold: there the charge leaves Q/C_t, 1.2
to 1.4 % of period, on the whole filter, which the loop removes at its own rate. The period came
back after 253 ns at −0.5 pC and 70.7 ns at +0.5 pC, against the model's 69.5 and 68.3 ns for the
pump output.

The up source's drain is a p-type diffusion and the down source's an n-type one, so a strike there
collects positive charge at su and negative charge at sd. The other sign was run as the sweep asks,
and with no junction to clamp it the node went far outside the supplies (su to −6.8 V after −0.5 pC
at tt and −7.3 V at ff_cold, sd to +6.8 V after +0.5 pC at tt) while vctrl moved by 2.5 to 6.2 mV.

The oscillator's tail node and its p-side starving gate are the sensitive nodes. They set the
current of every ring stage, and a strike there moves the period directly, without the filter in
between. A charge of 0.2 pC moved the node by 59 to 132 mV over the three corners. The tail node
(nsum) is the drain of an n-type diode and collects negative charge, which slows the ring. After
−0.2 pC there the period moved by 41.0 % at tt and 43.2 % at ff_cold, and after −0.5 pC by 107.4 %
and 111.0 %, a period more than twice the nominal one. The three corners move by about the same
amount at the tail node, 37 to 43 % after −0.2 pC and 100 to 111 % after −0.5 pC. The p-side
starving gate (pst) moved the period by up to 21.0 % at tt and 14.0 % at ff_cold after 0.2 pC and
68.9 % and 42.8 % after 0.5 pC, each at a positive charge.

Where only the periods during the strike are off, the period is back within 1 % after 1 to 3 ns. A
larger strike at the tail node (from 0.2 pC at ff_cold, −0.3 and 0.5 pC at tt, −0.5 pC at ss_hot),
and +0.5 pC at pst at tt, leaves a phase error at the PFD (the divided clock 1.17 ns late at the
first comparison after −0.5 pC at tt, 0.99 ns at ss_hot). The same correction pulses then keep the
period 1 to 2 % off until the phase has been removed, at most 96 ns after the strike (−0.5 pC at
tt). The specification's 25 % applies to a strike at the pump output, and these nodes lie outside it
(``doc/failures.rst``).

In the bias's vref filter
~~~~~~~~~~~~~~~~~~~~~~~~~

The nodes bias_vrf and bias_vref (``xdut.xbias.vrf`` and ``xdut.xbias.vref`` in these runs; vrf is now a port of the bias, reached as ``xdut.vrf``) are the two ends
of the bias's vref filter, 12 pF behind 163 kΩ with its T-switch (commit f1fe8d7). Their cases
ran at tt only, at ±0.2 and ±0.5 pC, each watched for 4.5 µs from the strike
(``STRIKES_NODES=bias_vrf,bias_vref STRIKES_CASES=8 signoff sim benches/strikes.toml strikes
--corner tt`` on commit 54e6bd0, whose circuits are those of f1fe8d7). Each case simulated 4.55 µs of the closed
loop in about 25 CPU-minutes. The runs recorded a failure because the stimulus then wrote the stop
time to six digits, 5 ps short of the stop that the measurement asked for at 4.5 µs; the stimulus
now writes it to 1 fs, and the eight records were measured again against the stop their stimulus
wrote (``benches/strikes.py --remeasure`` on commit ffdd9e2). These cases are not in
``doc/strikes_results.csv`` and the table above, which hold the campaign of commit 7b10481.

.. list-table:: Strikes in the bias's vref filter at tt (transistors, pump extracted, other blocks schematic)
   :header-rows: 1

   * - Node
     - Charge (pC)
     - Node moves (mV)
     - vctrl moves (mV)
     - Period, largest move (%)
     - Back within 1 % after (ns)
   * - vrf
     - +0.2
     - +16.3
     - −23.7
     - 0.52
     - never off by 1 %
   * - vrf
     - −0.2
     - −16.3
     - +23.6
     - 0.61
     - never off by 1 %
   * - vrf
     - +0.5
     - +40.9
     - −58.8
     - 1.08
     - 513
   * - vrf
     - −0.5
     - −40.9
     - +58.0
     - 1.12
     - 553
   * - vref
     - +0.2
     - +510
     - −1.6
     - 0.31
     - never off by 1 %
   * - vref
     - −0.2
     - −878
     - +1.6
     - 0.31
     - never off by 1 %
   * - vref
     - +0.5
     - +605
     - −1.8
     - 0.32
     - never off by 1 %
   * - vref
     - −0.5
     - −1462
     - +9.1
     - 0.51
     - never off by 1 %

A strike on vrf moves the band unit current for about 3 µs while the filter recovers, and the
loop follows it with vctrl, about 24 mV for 0.2 pC, so the period moves by well under the 25 %
that the specification allows at the pump output. vref swings far past the rails, but the T-switch
keeps that charge off vrf, and vctrl moves by at most 9 mV. The cases at ss_hot and ff_cold and at
0.05, 0.1 and 0.3 pC were not run. The bias alone, struck at every one of its nets that touches a
junction, moves the band unit current by at most 2.25 % (bench ``bias_strike``, section Bias of
the datasheet). Before this filter, 0.2 pC at vrf moved the band current by up to 47 % for about
12 µs.

What ran
--------

The campaign's cases took 15 822 s of CPU (4.4 CPU-hours) on one core each: 5391 s at tt, 4591 s at
ss_hot and 5840 s at ff_cold, 80 cases a corner. A case took 42 to 153 s in one run, and 167 to
234 s in the 12 cases that were watched again (four at tt, one at ss_hot and seven at ff_cold, all
at the C1 node or inside the oscillator at 0.2 to 0.5 pC). The start in lock took 225 s at tt, 244 s
at ss_hot and 207 s at ff_cold (settling run and both start runs), besides the block benches behind
the model. With those, the three ``signoff sim`` runs took 17 473 s of CPU, and the campaign took
62.4 minutes of wall time. No run ended before its result and none was run again after a failure.

Tables
------

The model's values at each corner, and every case with both signs of a charge on one row
(positive / negative). Model figures marked <= bound a node whose charge reaches vctrl only in
part. A recovery of 0.0 means that no period left the 1 % after the strike.

.. include:: strikes_table.rst
