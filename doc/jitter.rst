Jitter budget
=============

The jitter of clk_out is an estimate from simulated noise sensitivities and device noise, shaped
by the fitted loop. No transient noise run is made, and no noiseless transient is taken as random
jitter. The model bench runs the budget at each corner and prints ``jitter_ps``, the rms jitter
from 10 kHz to 25 MHz, which row jitter holds at 15 ps. Every source is printed as a note of the
bench, and the output phase noise of each at the worst lock point is written to
``jitter_phase_noise.txt`` in the run folder.

The budget is taken at the lock points that bound it (below), each with its own band, vctrl,
divide ratio and loop: the model bench's sampled loop at that point, with the fitted filter and
divider delay, the point's oscillator gain, and its pump current times its own charge gain.
The oscillator decks hold the point's band and vctrl. The worst total is the figure, and the
notes name its lock point and give every source of it and of each other point budgeted.

Lock points
-----------

The band search can leave the loop at one of two bands for each divide ratio, so a corner has
ten lock points, which the model bench lists with their f_c. The budget runs its decks at the
points below, each distinct band and vctrl once:

- of the lowest divide ratio (N = 16), the point of lower f_c. There the ring runs at its lowest
  frequency and current, so the same relative noise is the most time, and the lower f_c leaves
  more of the ring's and the chain's noise uncorrected;
- the lowest f_c of all, since the ring and the chain are high-passed by 1/(1 + G) and their
  phase noise falls as 1/f² above f_c;
- the largest share of iunit's mirrors (the base's four units and the band's units) in I_t, where
  the unit-current chain weighs most against the V-to-I converter. One unit is the slope of I_t
  against the band code at the point's vctrl, from the oscillator bench's table.

All ten lock points at ss_hot were budgeted once, outside the bench (the model bench's functions
driven on the block runs of ``build/signoff/c_ss_hot``, commit 4b40560, 1071 s of CPU). The
totals fall with the divide ratio, and within a ratio the point of lower f_c is the worse:

.. list-table::
   :header-rows: 1

   * - N, band
     - 16, 2
     - 16, 3
     - 17, 3
     - 17, 4
     - 18, 4
     - 18, 5
     - 19, 4
     - 19, 5
     - 20, 5
     - 20, 6
   * - f_c (MHz)
     - 2.03
     - 1.92
     - 1.95
     - 1.86
     - 1.90
     - 1.78
     - 1.94
     - 1.84
     - 1.88
     - 1.79
   * - jitter (ps)
     - 13.37
     - 13.68
     - 12.81
     - 13.12
     - 12.29
     - 12.70
     - 11.48
     - 11.81
     - 11.09
     - 11.42

An earlier form of the bench took only the lowest f_c and the largest share (N = 18, band 5 at
ss_hot), which missed the worst point by 0.98 ps. The pump, the filter resistor and the reference
add under 1.6 ps together at every point.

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
       edges of r2 against the unkicked period, which gives the impulse sensitivity of r1 in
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

Every oscillator deck loads vco_out as the loop does: the output buffer (``ip/outbuf.sp``)
with clk_en tied high into the 200 fF clock tree root, and the prescaler, dividing by 4 with mc
tied low, its output into 8 fF for the counter's clock gates. The counter itself is left out,
because the operating point of the noise deck did not converge with it at ff_cold. icp_ref
feeds the pump's reference diode, in the extracted pump held idle (cp_en high, up and down low)
in the transient decks and with both branches on in ``jitter_noise``. The kicks are read on r2
rather than vco_out, because the prescaler loads vco_out differently in each of its states and
moved the output edges by a fraction of a kick's shift. Read on vco_out, with the whole divider
as its load, a 1 fC kick read 2.75 times the sensitivity of the 0.5 fC kicks at its phase, and
the even and odd kicks' white noise differed by 8.4 % (ss_hot, commit 1b4be5e with the new
loads); read on r2, the same run gave 1.01 to 1.04 and a mean sensitivity of −0.0046 rad/fC
against −0.0109 rad/fC.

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

From ``signoff sim signoff/sibpll.toml model --corner C`` at tt, ss_hot and ff_cold on commit
53ef47d, outside CI: the pump is its extracted layout, the other blocks are schematics, and the
loop is the fitted model's. Each figure is an estimate in ps rms from 10 kHz to 25 MHz at the
worst lock point of the corner. Each corner ran its decks at two points, since the lowest f_c and
the largest share fall on the same point at every corner.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - worst lock point (N, band, vctrl)
     - 16, 3, 0.364 V
     - 16, 4, 0.391 V
     - 16, 1, 0.600 V
   * - f_c at that point (MHz)
     - 2.11
     - 1.82
     - 2.54
   * - share of iunit's mirrors in I_t (%)
     - 71
     - 72
     - 47
   * - ring devices
     - 9.99
     - 10.16
     - 9.42
   * - unit-current chain
     - 7.86
     - 8.17
     - 7.37
   * - pump
     - 0.84
     - 0.94
     - 0.79
   * - filter resistor
     - 1.00
     - 1.03
     - 1.00
   * - reference, assumed
     - 0.19
     - 0.18
     - 0.21
   * - total (``jitter_ps``)
     - 12.78
     - 13.11
     - 12.03
   * - the other point: lowest f_c and largest share (N, band, f_c, total)
     - 20, 5, 2.03 MHz, 10.75
     - 20, 7, 1.70 MHz, 11.13
     - 20, 4, 2.47 MHz, 9.98
   * - share of nsum in the frequency's move at the worst point (%)
     - 71
     - 76
     - 59
   * - ring white frequency noise, even and odd kicks (10³ Hz²/Hz)
     - 2.11, 2.15
     - 1.86, 1.85
     - 2.34, 2.38
   * - CPU of the jitter runs at both points (s)
     - 246
     - 268
     - 258

Row jitter holds 15 ps, and every corner meets it with more than the 1.5 ps of margin the design
aims at (13.5 ps). The bias's vmid now comes from a bandgap core whose vref reaches the vmid
buffer through a filter near 80 kHz; without that filter the core's white noise took the chain to
12.8 to 14.4 ps and row jitter to 16.25 and 17.62 ps at tt and ss_hot (``doc/failures.rst``).
The margin on a pump gain 4 to 15 % below the model's has not been run on this design. On commit
f77b140, before the bandgap core, each point's pump current scaled by 0.90 gave 14.54, 14.46 and
13.71 ps against 13.76, 13.68 and 12.99 ps (f_c 1.93, 1.75 and 2.27 MHz; ring 11.57, 11.50 and
10.93 ps, chain 8.66, 8.61 and 8.16 ps), a study outside the bench in which the model bench's
functions were driven again on that commit's block and jitter runs.

Before the unit-current chain was mended (commit 1b4be5e, the jitter decks already loaded as in
the loop, ss_hot alone, outside the bench), the point of lowest f_c (N = 18, band 5) gave 15.84
ps, and 16.71 ps at 0.90 of the gain, with the chain at 12.15 and 12.85 ps. The same point gives
12.70 and 13.47 ps on commit f77b140. The release before that, budgeted at the corner's own divide ratio with
kit inverters on vco_out and vco_out's edges read, gave 13.46, 14.54 and 13.80 ps.

.. image:: img/phase_noise_tt.png

The plot is drawn by ``doc/plots.py --phase-noise`` from the model bench at tt in the fresh-clone
``make test`` of commit 54a8f7b, at its worst point, which reads 12.78 ps at tt, as in the table.

Where the noise comes from
--------------------------

Most of the ring's share is white noise of the starving devices xps1 and xns1, which spend part
of each cycle in the triode region. Every ring device is 1.5 times that of a ring starved at
I_t/4, so the ring runs at 3/8 of I_t on each side at nearly the same frequency, and its white
frequency noise is 1.6 to 2.4·10³ Hz²/Hz at the three corners and every lock point budgeted, so the
same noise is the most time at N = 16. A ring of twice the devices was
quieter still (7.2, 6.1 and 7.0 ps for the ring, run ``build/signoff/vco_a1`` on commit
2eefc62), but it ran 6 % slower at the same current and moved further with temperature, so the
drift row failed at ss_hot (−23.0 mV).

The unit current reaches the oscillator through xu's gate, whose noise the oscillator's base and
band mirrors copy into I_t. xu and each mirror unit run at W/L 8 (40/5 µm), twice the
overdrive of the earlier 16/1 µm, which halves their white noise against their current, and
their gate area cuts the flicker. A 16.4 kΩ rppd from the bias buffer's output to iunit works into
the mirrors' own gate as a filter below the loop's bandwidth (20 kΩ before the base grew from two
units to four, which keeps the pole). With the mirrors at 5 µm a band
change moved iunit through the switched-off mirrors' channel charge, so an unused band's
current is taken to vss by a dump switch and the mirror stays saturated. At 1 MHz the chain's
noise now comes mostly from the tail diode xnd (41 to 45 %), then the filter resistor (11 to
17 %) and the V-to-I converter's xpc and xpd (5 to 13 % each), at the points budgeted on commit
53ef47d; the bandgap core, behind its 80 kHz filter, is not among the four largest at any of
them. The candidates left are xnd with
the starving mirrors it feeds, at a longer length or a higher overdrive, which changes the
ring, and a wider loop, which f_c at ff_cold (2.71 MHz) leaves little room for.

Checks and limits of the estimate
---------------------------------

Four kicks of 1.0 fC, each 4 periods after a 0.5 fC kick at the same phase, read 0.98 to 1.08 of
the smaller kicks' sensitivity at 22 of the 24 kicks of the runs above, and 0.90 (tt, N 20, band
5, phase 0.951) and 1.23 (ff_cold, N 20, band 4, phase 0.934) at two kicks late in the cycle,
where the sensitivity is small; neither is at a worst point. The ring in the kick deck runs
within 0.06 % of N·f_ref at every corner. With 200 steps a period in place of 100, the
ring's white noise from the same 40 kicks moved by 0.8 % (tt, band 3 at vctrl 0.466 V,
oscillator schematic, the kick deck run alone, before the loads of the loop were added). The even
and the odd kicks give white noise within 0.5 to 2.7 % of each other (runs above).

The budget leaves out the level restorer's load on r3, the noise of the level restorer, the
output buffer and clock gate, the divider and the PFD, and supply noise. The oscillator moves by
up to 0.288, 0.470 and 0.144 GHz/V of supply at tt, ss_hot and ff_cold over the lock points
(drift bench of the model bench, commit 53ef47d, oscillator schematic, as in the datasheet's
Integration table), so 1 mV of supply noise inside the loop's bandwidth is up to 0.47 MHz of
frequency error before the loop corrects it. The oscillator's noise is shaped by the
sampled gain as if it were sampled too. The split between the starving gates is measured with
5 mV steps, so it is the split of small moves around the lock point.
