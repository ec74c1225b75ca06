Jitter budget
=============

The jitter of clk_out is an estimate from simulated noise sensitivities and device noise, shaped
by the fitted loop. No transient noise run is made, and no noiseless transient is taken as random
jitter. The model bench runs the budget at each corner and prints ``jitter_ps``, the rms jitter
from 10 kHz to 25 MHz, which row jitter holds at 15 ps. Every source is printed as a note of the
bench, and the output phase noise of each is written to ``jitter_phase_noise.txt`` in the run
folder.

The budget is taken at one lock point a corner, that of the corner's own divide ratio
(N = 16 + S, so 18 at tt, 20 at ss_hot and 16 at ff_cold): the band that the loop bench
presets and the lock voltage that the band table gives for N·f_ref. The oscillator decks hold
that band and vctrl, and the loop is the model bench's sampled loop at that point, with the
fitted filter, divider delay, oscillator gain and pump current times the charge transfer's
slope at lock.

Sources
-------

.. list-table::
   :header-rows: 1

   * - Source
     - Deck and method
     - Shaping
   * - ring devices
     - ``jitter_ring``: a transient of the oscillator with its loads, band bits and vctrl held,
       trap at 100 steps a period, first without kicks to measure the ring's own period, then
       with 40 current kicks of 0.5 fC into r1. The even kicks step by the golden section of a
       cycle and every odd kick lands half a cycle after the even one before it, so each half
       spreads evenly over the cycle on its own. Each kick's lasting phase shift is read from the
       output edges against the unkicked period, which gives the impulse sensitivity of r1 in
       rad/C. ``jitter_ring_noise``: ``.noise`` at 16 instants of one unkicked cycle, with r1,
       r2, r3 and both starving gates held at their voltages of that instant, gives the noise
       current of each stage device into r1, fitted as white plus flicker. White noise is
       weighted by the sensitivity squared over the cycle, and each device's flicker by the
       square of the cycle average of sensitivity times its noise amplitude. r2 and r3 count as
       r1 shifted by a third of the cycle.
     - 1/(1+G)
   * - unit-current chain
     - ``jitter_noise``: ``.noise`` of the bias, band DAC, V-to-I converter and the mirrors that
       set the starving gates, taken at a mix of the two gate voltages. Each gate is divided by
       its gain from vctrl and weighted by its share of the ring's frequency change, so the mix
       is the chain's noise referred to vctrl, and the oscillator gain K_v turns it into
       frequency noise. ``jitter_split`` measures the shares at the lock point (see below). The
       bench also prints the chain's noise as tail-current noise, through the band table's
       dI_t/dvctrl. The starving devices themselves belong to the ring, whose deck holds their
       gates, so nothing is counted twice.
     - 1/(1+G)
   * - pump
     - ``jitter_noise``: ``.noise`` of the extracted pump with both branches on and vctrl held,
       its reference current fed by the oscillator's tail copy. White noise is weighted by the
       on-time over the reference period (the PFD pulse at zero offset, 511, 726 and 376 ps at
       tt, ss_hot and ff_cold), flicker by its square.
     - N·(2π/I_cp)·G/(1+G)
   * - filter resistor
     - 4kTR of the fitted R at the corner's temperature, reaching vctrl through C1/(C1+C2) with
       the filter's pole
     - K_v·1/(1+G)
   * - reference
     - the assumption below
     - N·G/(1+G)

Split between the starving gates
--------------------------------

The two starving gates do not set the ring's speed alike. ``jitter_split`` holds nsum and pst
with voltage sources at their averages over the unkicked cycle, which overrides both diodes, and
runs the oscillator for three windows of 8 periods: both gates at rest, nsum 5 mV higher, and
pst 5 mV lower. The frequency of each window gives the slopes S_n and S_p of the frequency
against each gate alone. With g_n and g_p the gates' gains from vctrl, nsum carries the share

.. math::

   s_n = \frac{S_n g_n}{S_n g_n + S_p g_p}

of the frequency's move and pst the rest, and ``jitter_noise`` mixes the gates as
s_n·v(nsum)/g_n + (1 − s_n)·v(pst)/g_p. The bench checks that vctrl itself reaches the mix at a
gain of 1 and prints the slopes, gains and shares as notes.

Resolution of the sensitivity
-----------------------------

The bench also evaluates the ring's white frequency noise from the even and from the odd kicks
alone and prints both. The model bench fails when the two differ by more than 25 %, because the
sensitivity would then be unresolved or some kicks misread.

G is the sampled open-loop gain of the model bench (impulse-invariant, as for the phase margin).
Spectra are integrated from 10 kHz to 25 MHz and the phase variance is turned into time at
N·f_ref.

Reference assumption
--------------------

The reference is taken as a 50 MHz crystal oscillator with the phase noise below, interpolated
linearly in dB against log offset. It integrates to 0.41 ps rms from 10 kHz to 25 MHz at 50 MHz,
inside the datasheet's assumption of at most 2 ps.

.. list-table::
   :header-rows: 1

   * - Offset
     - 1 kHz
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - 25 MHz
   * - L(f) (dBc/Hz)
     - −120
     - −140
     - −150
     - −155
     - −155
     - −155

Budget by source
----------------

From bench ``model`` in the fresh-clone run of ``make test`` of commit 7b10481, with the 9.1 kΩ
filter resistor: the pump is its extracted layout, the other blocks are schematics, and the loop
is the fitted model's. Each figure is an estimate in ps rms from 10 kHz to 25 MHz. With the
earlier 10 kΩ resistor (``signoff sim signoff/sibpll.toml model --corner tt,ss_hot,ff_cold -j 2
--out build/signoff/jit2`` on commit eb17f97) the totals were 13.01, 14.05 and 13.33 ps, with
the ring at 9.38, 8.63 and 10.08 ps and the chain at 8.91, 11.03 and 8.61 ps.

.. list-table::
   :header-rows: 1

   * - Source
     - tt, N = 18
     - ss_hot, N = 20
     - ff_cold, N = 16
   * - ring devices
     - 9.68
     - 8.91
     - 10.41
   * - unit-current chain
     - 9.25
     - 11.43
     - 8.96
   * - pump
     - 0.88
     - 0.85
     - 0.82
   * - filter resistor
     - 1.02
     - 0.83
     - 1.06
   * - reference, assumed
     - 0.20
     - 0.18
     - 0.21
   * - total (``jitter_ps``)
     - 13.46
     - 14.54
     - 13.80
   * - f_c at that point (MHz)
     - 2.19
     - 1.78
     - 2.53
   * - share of nsum in the frequency's move (%)
     - 74
     - 79
     - 58
   * - ring white frequency noise, even and odd kicks (10³ Hz²/Hz)
     - 2.54, 2.60
     - 2.07, 2.01
     - 2.88, 2.92
   * - CPU of the five jitter runs (s)
     - 48
     - 45
     - 48

The estimate meets the 15 ps of row jitter at every corner, with the least room (0.46 ps) at
ss_hot, where the chain's share is largest. The 9.1 kΩ resistor, which keeps f_c inside the
design's 1.6 to 2.8 MHz at ff_cold, took 0.49 ps of that room (``doc/failures.rst``). The ring and the chain set it together, and both
act above the loop's bandwidth, where the loop does not correct them. With the gates weighted
alike and 20 kicks (run ``build/signoff/vco_a2`` on commit 69a4bf4) the same bench gave 13.05,
14.18 and 13.29 ps. The oscillator of commit c4c4c4f, with its ring starved at I_t/4 and its
starving bias branch at I_t/4, gave 16.90, 16.38 and 16.66 ps in the bench of that time.

.. image:: img/phase_noise_tt.png

The plot is drawn by ``doc/plots.py --phase-noise`` from the tt run above.

Where the noise comes from
--------------------------

Most of the ring's share is white noise of the starving devices xps1 and xns1, which spend part
of each cycle in the triode region. Every ring device is 1.5 times that of a ring starved at
I_t/4, so the ring runs at 3/8 of I_t on each side at nearly the same frequency, and its white
frequency noise is 2.1 to 3.0·10³ Hz²/Hz at the three corners (run ``build/signoff/jit2``; 2.9 to 4.7·10³ Hz²/Hz before, from 20 kicks).
A ring of twice the devices was quieter still (7.2, 6.1 and 7.0 ps for the ring, run
``build/signoff/vco_a1`` on commit 2eefc62), but it ran 6 % slower at the same current and moved
further with temperature, so the drift row failed at ss_hot (−23.0 mV).

The starving bias branch xnp and xpp carries I_t, as xnd does. At I_t/4 its noise against its
current was four times that of xnd, and it gave 44 % of the chain's noise at 1 MHz at tt. The
chain's noise at 1 MHz now comes mostly from the tail diode xnd and from the unit-current device
xu of the bias (xnd 32 % and xu 21 % at tt, xu 35 % and xnd 20 % at ss_hot, xnd 33 % and xu
16 % at ff_cold, run ``build/signoff/jit2``). The candidates left are a filter on the unit-current device's gate line
(iunit), whose current is static once the band is chosen, and xu with the band DAC's devices at
a longer length and the same W/L. A wider loop would lower both shares
too, but f_c at ff_cold already sits near the design's 2.8 MHz (2.758 MHz).

Checks and limits of the estimate
---------------------------------

Four kicks of 1.0 fC, each 4 periods after a 0.5 fC kick at the same phase, read 0.93 to 1.06 of
the smaller kicks' sensitivity (0.84 at one phase at tt), so the kicks are in the linear range.
The ring in the kick deck runs 0.06 to 0.08 % above N·f_ref at every corner. With 200 steps a
period in place of 100, the ring's white noise from the same 40 kicks moved by 0.8 % (tt, band 3
at vctrl 0.466 V, oscillator schematic, the kick deck run alone). The
even and the odd kicks give white noise within 1.4 to 3.1 % of each other, and the five jitter
runs take 45 to 48 s of CPU a corner (bench ``model`` in the fresh-clone run of commit 7b10481).

The budget leaves out the level restorer's load on r3, the noise of the level restorer, the
output buffer and clock gate, the divider and the PFD, and supply noise. The oscillator moves by
0.665 GHz/V of supply at band 4 (``make supply``, tt, oscillator schematic, commit 3946ed7, as in
the datasheet's Integration table), so 1 mV of supply noise inside the loop's bandwidth is 0.67 MHz
of frequency error before the loop corrects it. The budget is taken at the corner's own N and the lock point of the loop bench's preset
band, not at every N and band, and the oscillator's noise is shaped by the sampled gain as if it
were sampled too. The split between the starving gates is measured with 5 mV steps, so it is
the split of small moves around the lock point.
