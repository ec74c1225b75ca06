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
     - ``jitter_ring``: one transient of the oscillator with its loads, band bits and vctrl
       held, trap at 200 steps a period, with 20 current kicks of 0.5 fC into r1 at phases
       spread over the cycle. Each kick's lasting phase shift is read from the output edges
       against the unkicked period, which gives the impulse sensitivity of r1 in rad/C.
       ``jitter_ring_noise``: ``.noise`` at 16 instants of one unkicked cycle, with r1, r2, r3
       and both starving gates held at their voltages of that instant, gives the noise current
       of each stage device into r1, fitted as white plus flicker. White noise is weighted by
       the sensitivity squared over the cycle, and each device's flicker by the square of the
       cycle average of sensitivity times its noise amplitude. r2 and r3 count as r1 shifted by
       a third of the cycle.
     - 1/(1+G)
   * - unit-current chain
     - ``jitter_noise``: ``.noise`` of the bias, band DAC, V-to-I converter and the mirrors that
       set the starving gates, at the average of the two gate voltages, each divided by its gain
       from vctrl. This is the chain's noise referred to vctrl, and the oscillator gain K_v turns
       it into frequency noise. The bench also prints it as tail-current noise, through the
       band table's dI_t/dvctrl. The starving devices themselves belong to the ring, whose deck
       holds their gates, so nothing is counted twice.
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

From ``signoff sim signoff/sibpll.toml model --corner tt,ss_hot,ff_cold --out
build/signoff/vco_a2`` on commit 69a4bf4: the pump is its extracted layout, the other blocks
are schematics, and the loop is the fitted model's. Each figure is an estimate in ps rms from
10 kHz to 25 MHz.

.. list-table::
   :header-rows: 1

   * - Source
     - tt, N = 18
     - ss_hot, N = 20
     - ff_cold, N = 16
   * - ring devices
     - 8.88
     - 8.17
     - 9.85
   * - unit-current chain
     - 9.46
     - 11.52
     - 8.82
   * - pump
     - 0.90
     - 0.87
     - 0.84
   * - filter resistor
     - 1.02
     - 0.83
     - 1.06
   * - reference, assumed
     - 0.20
     - 0.18
     - 0.22
   * - total (``jitter_ps``)
     - 13.05
     - 14.18
     - 13.29
   * - f_c at that point (MHz)
     - 2.36
     - 1.92
     - 2.73
   * - CPU of the three jitter decks (s)
     - 39
     - 42
     - 45

The estimate meets the 15 ps of row jitter at every corner, with the least room (0.8 ps) at
ss_hot, where the chain's share is largest. The ring and the chain set it together, and both
act above the loop's bandwidth, where the loop does not correct them. The oscillator of commit
c4c4c4f, with its ring starved at I_t/4 and its starving bias branch at I_t/4, gave 16.90,
16.38 and 16.66 ps in the same bench.

.. image:: img/phase_noise_tt.png

The plot is drawn by ``doc/plots.py --phase-noise`` from the tt run above.

Where the noise comes from
--------------------------

Most of the ring's share is white noise of the starving devices xps1 and xns1, which spend part
of each cycle in the triode region. Every ring device is 1.5 times that of a ring starved at
I_t/4, so the ring runs at 3/8 of I_t on each side at nearly the same frequency, and its white
frequency noise is 1.9 to 2.8·10³ Hz²/Hz at the three corners (2.9 to 4.7·10³ Hz²/Hz before).
A ring of twice the devices was quieter still (7.2, 6.1 and 7.0 ps for the ring, run
``build/signoff/vco_a1`` on commit 2eefc62), but it ran 6 % slower at the same current and moved
further with temperature, so the drift row failed at ss_hot (−23.0 mV).

The starving bias branch xnp and xpp carries I_t, as xnd does. At I_t/4 its noise against its
current was four times that of xnd, and it gave 44 % of the chain's noise at 1 MHz at tt. The
chain's noise at 1 MHz now comes mostly from the tail diode xnd and from the unit-current device
xu of the bias (xnd 28 % and xu 18 % at tt, xu 32 % and xnd 18 % at ss_hot, xnd 31 % and xu
15 % at ff_cold). The candidates left are a filter on the unit-current device's gate line
(iunit), whose current is static once the band is chosen, and xu with the band DAC's devices at
a longer length and the same W/L. A bandwidth closer to the 3 MHz limit would lower both shares
too, but the bandwidth row leaves almost no room at ff_cold (2.97 MHz).

Checks and limits of the estimate
---------------------------------

Four kicks of 1.0 fC, each 4 periods after a 0.5 fC kick at the same phase, read 0.93 to 1.07 of
the smaller kicks' sensitivity (0.77 at one phase at ff_cold), so the kicks are in the
linear range. The ring in the kick deck runs about 0.1 % above N·f_ref at every corner, and the
three jitter decks take 39 to 45 s of CPU a corner.

The budget leaves out the level restorer's load on r3, the noise of the level restorer, the
output buffer and clock gate, the divider and the PFD, and supply noise. The oscillator moves by
0.68 GHz/V of supply at band 4 (``make supply``, tt, oscillator schematic, as in the datasheet's
Integration table, measured on the ring starved at I_t/4 and not repeated since), so 1 mV of
supply noise inside the loop's bandwidth is 0.68 MHz of frequency error before the loop corrects
it. The budget is taken at the corner's own N and the lock point of the loop bench's preset
band, not at every N and band, and the oscillator's noise is shaped by the sampled gain as if it
were sampled too. The chain's two starving gates are weighted alike, as the ring is starved
alike on both sides.
