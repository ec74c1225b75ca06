Design failures
===============

Each entry gives what failed, its cause and the fix, or says plainly that it is still open.
All runs named here are schematic runs at tt unless another corner is given.

Ring at twice the minimum length too slow
-----------------------------------------

With 0.26 µm inverters the unstarved ring reached 1.6 GHz at ss_hot (1.77 GHz with wider
starving devices) against the 3.3 GHz that keeps e above 0.7 at 1.0 GHz. The inverters were
moved to the minimum length, which reaches 3.35 GHz at ss_hot. The starving mirrors keep
0.26 µm. The ring's flicker noise is higher than with long devices, and the jitter budget must
show the cost once it exists.

Pump reference copy runs high
-----------------------------

The NMOS copy of the tail current that sinks icp_ref was meant to be I_t/8 and runs about
1.25 times that at tt, because its drain sits near 0.7 V while the diode's sits near 0.35 V and
the devices are only 0.26 µm long. The pump current and the loop gain were 9 to 39 % above their
design values, by an amount that moved with the corner, band and vctrl, and the loop reached
3.32 MHz at ff_cold (N = 16, band 0) against the 3 MHz limit. Fixed: a cascode now sits between
the copy and icp_ref, and a device at the diode's current density drives its gate so that the
copy's drain stays at the diode's voltage. The copy holds 0.983 to 1.008 of I_t/8 at bands 0, 3
and 7 and vctrl 0.30, 0.55 and 0.80 V at every corner (DC operating points of ``ip/vco.sp``),
and the model bench's f_c at ff_cold fell to 2.26 to 2.67 MHz (``signoff sim ... model --corner
ff_cold`` on the schematic).

Replica amplifier does not hold the idle node within 10 mV
----------------------------------------------------------

The pump's replica amplifier sums both input halves into one node, whose swing is too narrow
for its output device over the whole window. While sourcing, the idle node is 38 mV low at
0.80 V (66 mV at ff_cold), and while sinking 59 mV high at 0.30 V and 69 mV at 0.80 V (ss_hot).
During 2 ns up pulses it moves by −125 to +157 mV (``benches/cp_step.sp``). The DC currents are
not affected and the mismatch rows are met, but charge is shared when a switch changes sides.
Fixed for the steady state: both input pairs now feed two mirrors that drive the first stage's
output from opposite rails, so either pair alone keeps its range at both window ends, and the
output device is 32 µm wide. The idle node stays within 2.9 to 3.7 mV of vctrl at rest and 3.7
to 4.2 mV with one current steered into it, at every corner over 0.30 to 0.80 V. Open: during a
2 ns pulse it still moves by 57 to 66 mV, set by the output device's gm and the first stage's
slew, and settles within 4 mV before the next reference edge (``idle_error_mv`` of
``benches/cp_step.sp``).

A third design was studied on the schematic outside CI, with ``benches/cp_step.sp`` run by hand
through each corner's header on copies of the pump subcircuit (``ip/cp.sp`` unchanged). During a
pulse vctrl ramps at I_cp/C2, 39 mV/ns in band 7 at tt, and idle must follow it while it gains
or loses a whole pump current through the output device's gm. The closed-loop impedance of idle
peaks at 1.20 kΩ in band 0 and 579 Ω in band 7 (tt, vctrl at 0.55 V), about 1.5 times 1/gm of
the output device, which gives 40 to 45 mV, and the switches' gate charge adds about 20 mV when
they change back. The same runs read 61.8, 67.3 and 56.6 mV on the pump as it is (tt, ss_hot,
ff_cold, worst of bands 0 and 7).

- A capacitor from idle to ground (5 or 10 pF) held idle still while vctrl ramped: 69 to 73 mV
  at tt in band 7.
- 4 pF of cap_cmim from idle to vctrl lets idle follow the ramp and absorbs the switch kick:
  27.7, 25.2 and 30.9 mV, at no power cost, for 2663 µm² of capacitor.
- The same with a second output source (output branch at 4·I_cp) and half the Miller
  capacitor: 24.8, 25.2 and 22.5 mV, at 0.315 to 0.831 mW for the pump instead of 0.203 to
  0.596 mW (bands 0 and 7 over the corners). The mismatch at tt stayed at 5.10 %.

10 mV would need an output device of about 1.5·I_cp/10 mV = 11.7 mS in band 7 at tt, four to
five times the present output current and about 0.6 mW more, with a closed-loop bandwidth near
620 MHz. A class-A replica follower cannot reach it within the pump's budget, so the target is
out of reach for this pump, and the drawn pump is kept. The best figure, 22.5 to 25.2 mV, would
need the pump redrawn, and it was not drawn. The effect that the target guards against is
judged by rows pfd_gain_low and pfd_gain_high on the extracted pump, which are met.

Pump power over its budget
--------------------------

The pump draws 0.418 mW at tt against a budget of 0.25 mW, with I_cp = 65 µA, vctrl at 0.55 V
and both currents steered into idle (DC operating point with a 0 V source in each rail
connection, schematic and extracted pump alike within 0.03 µA, run by hand on commit 81cc4d8
outside CI). Pulsing both sides for 0.5 ns
every reference cycle adds 0.021 mW in the gates, latches and drivers (0.027 mW on the extracted
pump). The branches take:

.. list-table::
   :header-rows: 1

   * - Branch
     - Current (µA)
     - Power (mW)
   * - reference diode xpr, whose current the oscillator's copy sinks
     - 65.0
     - 0.078
   * - up source xpu
     - 64.8
     - 0.078
   * - down mirror xpc and xnr
     - 16.5
     - 0.020
   * - replica amplifier's input halves and summing mirrors
     - 70.7
     - 0.085
   * - replica amplifier's output source xo2 at 2·I_cp
     - 131.0
     - 0.157

The down source takes its current from idle or vctrl. An earlier figure of 0.344 mW had left out
the reference diode.

While an up pulse steers its current away from idle, the down source still takes I_cp from idle,
so a class-A output source must carry at least I_cp. The reference diode, the up source, the down
mirror and such a source draw 3.25·I_cp, or 0.254 mW, before the amplifier's first stage, so the
budget is out of reach for a pump of this kind at this current. Three output sources were run on
schematic copies of ``ip/cp.sp`` (only xo2 changed), with ``benches/cp_step.sp`` run by hand
through each corner's header on the same commit, worst of bands 0 and 7:

.. list-table::
   :header-rows: 1

   * - Output source
     - Power at tt (mW)
     - Idle error during pulses, tt, ss_hot, ff_cold (mV)
     - Idle error at DC, worst (mV)
   * - 2·I_cp (drawn)
     - 0.418
     - 62.1, 67.3, 56.7
     - 4.2
   * - 1.5·I_cp
     - 0.378
     - 95.2, 99.5, 92.4
     - 5.0
   * - 1.25·I_cp
     - 0.359
     - 152.2, 147.5, 165.3
     - 6.1
   * - 1.0·I_cp
     - 0.339
     - 313.4, 267.0, 344.1
     - 232 to 322

The worst case is always an up pulse, when xo1 is left with (ratio − 1)·I_cp and loses its gm.
At 1.0·I_cp the output device is cut off once the up current is steered out. The mismatch at tt
read 5.10 % in every case. The drawn pump is kept. A smaller reference copy or an output stage
that sources current only during pulses might reach the budget, but neither was studied. The IP
draws 2.62 mW in lock at tt against its 3.0 mW budget (loop bench). Open, in ``signoff/pending``.

Oscillator power over its budget
--------------------------------

The oscillator draws 1.622 mW at tt against its 1.2 mW budget, from its own supply at band 2 and
0.900 GHz (schematic, average current of its vdd over 20 whole periods, bias on a supply of its
own, the oscillator bench's loads, a deck run by hand outside CI on commit 81cc4d8). The pump's
reference current is drawn from the pump's supply and is not counted. The starving bias branch
at I_t costs 0.42 mW of it, more than I_t·vdd because xnp sits at a higher drain voltage than
xnd. Three designs were run through ``signoff sim signoff/sibpll.toml model`` at the corners
named, with the 10 kΩ filter and the jitter budget of that commit:

.. list-table::
   :header-rows: 1

   * - Design
     - Power at tt (mW)
     - Jitter tt, ss_hot, ff_cold (ps)
     - Other rows
   * - ring at 1.5 times, branch at I_t (released)
     - 1.622
     - 13.01, 14.05, 13.33
     - all met
   * - ring at 1.5 times, branch at I_t/4
     - 1.202
     - 13.47, 14.34, 14.31
     - all model rows met, drift 29.9 mV at ss_hot
   * - ring and starving mirrors at 1.25 times, starved at 5/16 of I_t, branch at I_t/4
     - 1.150
     - 14.63, 14.19, 15.88
     - jitter missed at ff_cold, drift 10.2 mV at ss_hot
   * - ring at its first size, branch at I_t/4 (as commit c4c4c4f)
     - 1.132
     - not run, 15.56, not run
     - jitter missed at ss_hot, drift 2.9 mV at ss_hot

With the branch at I_t/4, pst sets 42 to 46 % of the frequency's move at ff_cold against 21 to
24 % at ss_hot, so ff_cold becomes as tight as ss_hot. The smaller rings save 50 to 70 µW more
and lose 1.5 ps or more of jitter at one corner. The closest design misses the budget by 2 µW
with 0.66 ps of jitter left at ss_hot, and the 9.1 kΩ filter that followed costs about 0.5 ps of
jitter at ss_hot and ff_cold (`Unity-gain frequency above the design window at ff_cold`_), which
would leave it about 0.2 ps (an estimate, not run). The budget is out of reach for this ring
within the jitter row, and the released oscillator is kept. Its loop rows were not run on any of
these designs. Open, in ``signoff/pending``.

Unity-gain frequency above the design window at ff_cold
--------------------------------------------------------

With the 10 kΩ filter resistor the model bench gave f_c of 2.592 to 2.971 MHz at ff_cold, where
band 0 at N = 17 lay above the design's own window of 1.6 to 2.8 MHz and 0.029 MHz inside the
specification's 3 MHz. f_c scales with R, so only the rppd was shortened, with C1 and C2 kept,
each length set so that the fit of ``benches/lpf_values.sp`` reads the intended R. The model
bench ran at ss_hot and ff_cold on commit 81cc4d8 for each length, and at tt for the last:

.. list-table::
   :header-rows: 1

   * - Length (µm), R at tt (Ω)
     - f_c at ss_hot, ff_cold (MHz)
     - Phase margin at ff_cold (deg)
     - Jitter at ss_hot, ff_cold (ps)
   * - 8.7, 9988 (before)
     - 1.916 to 2.171, 2.592 to 2.971
     - 59.70
     - 14.05, 13.33
   * - 8.41, 9690
     - 1.871 to 2.120, 2.531 to 2.901
     - 59.89
     - 14.20, 13.48
   * - 8.115, 9387
     - 1.825 to 2.068, 2.468 to 2.829
     - 60.02
     - 14.37, 13.63
   * - 7.825, 9088
     - 1.778 to 2.016, 2.406 to 2.758
     - 60.07
     - 14.54, 13.80

The narrower loop suppresses less of the oscillator's noise, mostly the unit-current chain's, and
the jitter estimate rises by about 0.16 ps at ss_hot for every 3 % of R. The phase margin rises a
little, since the zero and the pole move up while f_c falls. Fixed: R = 9.1 kΩ (7.825 µm, commit
7b10481), which keeps every lock point inside the window at every corner and leaves 0.46 ps of
jitter at ss_hot. The fresh-clone run of ``make test`` of that commit ended SIGNOFF PASS with the
same model figures, and its transistor loop read 21.9, 17.0 and 4.6 ppm, −57.3, −52.5 and
−61.7 dBc, 7.69, 4.39 and 9.50 % after the strikes, and agreement with the model of 1.48 to
1.77 % (phase step) and 4.66 to 5.82 % (frequency step).

Filter capacitor C1 cannot reach 1 mV before the first count window
-------------------------------------------------------------------

The vmid buffer was meant to bring C1 and C2 within 1 mV of vmid before the first window.
C1 sits behind the 10 kΩ filter resistor, and from 0 V it reaches 1 mV after 2.38 µs at tt and
2.92 µs at ss_hot, while the first window opens 2.72 µs after reset. vctrl itself, which sets the
counted frequency, is within 1 mV after 1.71 µs at tt and 2.20 µs at ss_hot
(``benches/bias_vmid.sp`` with the filter). Fixed in the logic: the wait before band search is
192 reference cycles (3.84 µs), and the logic bench checks that vctrl and C1 are within 1 mV of
vmid when the first window opens, on the model from 0 V and from either rail.

Stand-in oscillator on a growing phase node
-------------------------------------------

The first behavioural oscillator integrated its phase on one capacitor, whose voltage grew to
thousands of volts over the run. The relative tolerance then allowed volts of error on it, and
the stand-in loop took over 12 minutes of CPU without finishing. It was replaced by a quadrature
pair of integrators with its amplitude held near 1 V, which ran the whole stand-in loop in
257 s of CPU.

Initial error read after the loop had acted
-------------------------------------------

With the transistor divider in place of its stand-in, the first divided edge came 5.8 ns before
the first reference edge instead of after it, and the loop bench printed an initial error of
−8 % with the stand-in oscillator. The error was taken over the first 60 ns after the first
divided edge, when the first long down pulse had already pulled vctrl by about 0.2 V. The bench
now reads the free-running frequency between 3 ns and the first edge at the PFD (0.40 % on the
same run), and the first reference edge was moved to 14.5 ns so that it leads the first divided
edge by about 2 ns at tt. The printed first phase error shows where it falls at each corner.

Stand-in PFD quantises edges to the time step
---------------------------------------------

The stand-in PFD and divider use XSPICE bridges, which place a digital edge at a time step, so
the loop's phase error moves in steps of about 14 ps. The stand-in loop read 157 ppm over the
judged window. This belongs to the stand-ins and not to the IP, and the transistor loop does not
use them.

Transistor loop over its CPU budget
-----------------------------------

The transistor loop deck was given 30 minutes of CPU a corner. The deck ran 4.5 µs with
trap at 20 ps steps, about 225,000 time points at 3.6 Newton iterations each, and every one of
the IP's 269 MOS costs about 9 µs of PSP evaluation per iteration whether it switches or not.
The first whole run at tt, with nine more kit buffers driving the static controls, took 2679 s
(45 minutes). The static controls were then driven through 1 kΩ instead, which removes 36 MOS
that only held DC levels. Changes of tolerances (vntol, abstol, reltol) saved under 5 % of the
iterations and were not kept, and ``.options klu`` saved 3 % on a 150 ns slice at tt on this
machine (95 s against 98 s). Whole runs of the deck took 2010 to 2602 s of CPU a corner.

The deck was split into a lock run (settling, judged window and both strikes) and a step run
(both steps), which go side by side, and the loop bench now reruns only the oscillator bench.
A first split that watched each strike for 0.3 µs and each step for 1 µs took 1341 s and
1381 s at tt (``signoff sim signoff/sibpll.toml loop --corner tt``). In that run the phase error
was within 15 ps of its final value 0.75 µs after each step, against peaks of 1 ns and 0.27 ns.
The period deviation had fallen from about 6 % to under 0.3 % 0.2 µs after each strike, against
0.19 % in the settled window. The watches were cut to 0.75 µs for a step and 0.25 µs for a
strike, which left 2.01 µs for the lock run and 1.70 µs for the step run, and every run then
took under 30 minutes. The lock run still took more than the 20 minutes a run that leaves CI
room for the loop model and the logic. The strike watch was then cut to 0.15 µs, since the
period is back within 1 % about 110 ns after a 0.2 pC strike at tt, and the lock run is now
1.81 µs. Fixed: in the four fresh-clone runs of ``.ci/run`` in the README's CPU table (commits
7b2f873, 2165f51, 218665c and b880c76) the lock run took 696 to 1055 s of CPU a corner and the
step run 642 to 992 s, which is under 20 minutes for every run.

Step run started off the divided edge
-------------------------------------

The first step runs placed the reference source's first edge on the first divided edge of the
open-loop start runs. In the first ``.ci/run`` of the split they started 0.113 to 0.181 ns out
of phase, because the reference reached the PFD through two kit buffers, and the loop was still
pulling that error in when the phase step came (61 to 619 ppm off over the five cycles before
it). The start runs now time a reference edge at 5 ns through the bench's reference buffer, and
the source edges are placed earlier by that delay. In the fresh-clone run recorded in the
README the lock runs started 1.993 to 2.000 ns out and the step runs within 1 ps.

Starting window too short after a bench change
----------------------------------------------

When the loop deck's reference went through one kit buffer instead of two and its divider reset
through 1 kΩ instead of a buffer, the first divided edge at tt came at 11.07 ns instead of
16.60 ns. The operating point leaves the counter in a state that depends on the whole deck, so
the first divided cycle can be a prescaler cycle shorter. The lock run's reference would then
have started at 9 ns, and the initial error, read between the ring's start at 3 ns and the
first edge at the PFD, would have rested on a few cycles of the ring's start-up. The bench now
aligns the reference to the first divided edge that leaves it at least 5 ns, checks that the
two start runs agree on that edge within 1 ns, and reads the initial error from the open-loop
run at the starting vctrl between 25 and 60 ns.

Stand-in loop starts off lock
-----------------------------

With every block a stand-in (``make standin CORNER=tt``), the stand-in divider gives a rising
edge at 0.03 ns, before its reset is released. The start runs skip it, since it leaves no room
for the reference, but in the closed runs the stand-in PFD answers it with a down pulse until the
first reference edge. The lock run then started 3.94 ns out instead of 2 ns, and the step run
2.02 ns out and 79 000 ppm slow before its steps. Open: this belongs to the stand-ins, which run
outside CI. The transistor divider gives no edge before 11 ns at any corner.

Loop deck started with the compact PFD already set
--------------------------------------------------

With the compact PFD the first lock run at tt read 117 ppm. Its state nodes are dynamic, and with
fdiv held high by the divider reset the operating point left the down side set, so the pump
pulled vctrl from 0.468 V to 0.19 V before the first reference edge, and that edge only cleared
the false state. The loop then ran a reference cycle behind and was still settling at 1.5 µs.
Fixed in the deck: the state nodes start cleared and the fdiv side disarmed, as a reset leaves
them while fdiv is high, and the next lock run at tt read 13.9 ppm with a first phase error of
1.999 ns. In the product the preset phase keeps the pump off for microseconds while both inputs
toggle, so the PFD is cleared before cp_en rises.

Charge gain of the compact PFD near zero offset
-----------------------------------------------

The compact PFD (28 MOS and 2 rppd, in place of two kit flip-flops of 32 MOS each) keeps its
pulses at 164 to 289 ps at zero offset, but with the real pump the net charge follows the offset
with 1.3 to 1.5 times the pump current within ±25 ps, and with 0.95 to 1.06 times it beyond
±50 ps (``benches/pfd_gain.sp``, net charge per comparison at offsets up to ±300 ps, at tt,
ss_hot and ff_cold). Most of the excess comes from the pump's switch drivers, which have not
finished switching when a pulse of 200 to 290 ps ends, and about a tenth from the PFD, whose two
pulses do not end together near zero. The kit flip-flops gave the pump current because their
pulses were about 440 ps wide. Longer pulses alone (up to 480 ps at ss_hot with a longer rppd)
still left 1.2 to 1.36. The loop's small-signal gain near lock is therefore up to 1.5 times what
the model assumes. With the schematic pump, the 1 ns phase step and the 0.5 % frequency step,
which are large signals, agreed with the model within 8 % at every corner (agree_phase 2.05 to
5.55 % and agree_frequency 3.97 to 7.79 %, fresh-clone run of commit 2165f51 in the README).
With the drawn pump the same rows read 6.64 to 10.98 % and 33.1 to 50.6 % (fresh-clone run of
commit 218665c), for the reasons given under the dead zone of the drawn pump's switch drivers
below. The drivers were replaced by static ones and the PFD's reset delayed, as described
under static switch drivers and a delayed PFD reset.

Oscillator bench read single points low
---------------------------------------

The oscillator bench now and then read one point 0.5 to 3 % low, at a point that moved with the
order of the included files, and ff_cold printed a negative g·e. The measurement started at
``rise=1`` after a delay, and when the crossing fell between the first two time points after
it, ngspice counted the rise at the second point and extrapolated its time from two points
above the threshold, up to 120 ps early. The 40 ps maximum step also read the ring 0.5 to 1 %
low against a 5 ps reference. Fixed: the count never uses the first rise, and each band runs at
50 steps of its expected top period with shorter 11 ns steps of vctrl, which read within 0.14 %
of the 5 ps reference and took less CPU than before.


Band switches starved at slow and cold
--------------------------------------

At the crossing of ss devices, 1.14 V and −40 °C, band 7 reached only 0.767 GHz at 0.80 V and
0.822 GHz with vctrl at vdd, and the bands lay within 142 MHz of one another
(``make crossings``). The NMOS band switches had their gate at vdd and their source at the
diode voltage of about 0.5 V, which left them too little drive with cold slow thresholds, so the
band sources passed 11 to 47 % of their current. Fixed: the switches are PMOS, each driven by a
small inverter, so every switch has the whole supply less its source voltage as drive. Band 7
now reaches 1.043 GHz at 0.80 V there, and at the sign-off corners the bands moved by under
0.5 % (``signoff sim ... model`` at tt, ss_hot and ff_cold).

Counter miscounted at fast, hot and low supply
----------------------------------------------

At ff devices, 1.14 V and 125 °C the divider divided by 14, 14 and 15 at 0.9 GHz with S = 2, 3
and 4. The first stages of the counter's two flip-flops float low while pre_out is high for three
clock periods, and leakage and the dips of pre_out at each clock edge charged them until the
count skipped a state. Fixed: a weak keeper (0.15/1 µm) on each first stage, gated by the second
stage and off while pre_out is low. A keeper of 0.3 µm length overpowered the second stage and
stuck the counter. The divider now counts right at every S at that crossing and up to 3.0 GHz at
every sign-off corner.

Jitter estimate over its limit
------------------------------

The first jitter budget estimated 16.90, 16.38 and 16.66 ps rms from 10 kHz to 25 MHz (tt,
ss_hot, ff_cold) against the 15 ps of row jitter (``signoff sim signoff/sibpll.toml model`` at
each corner on commit c4c4c4f). Two sources set it nearly equally: white noise of the ring's
starving devices (10.0 to 12.7 ps) and the unit-current chain (10.7 to 12.9 ps), in which the
starving bias branch xnp and xpp ran at I_t/4 and so carried four times the relative noise of the
tail diode. The review's hand estimate of 6 to 9 ps had counted white noise only.

- Longer starving mirrors at the same W/L were not usable. The ring's speed is set by the
  starving devices' drain junctions, and a screen at tt of the budget's own code with the
  mirrors at 0.52 µm ran the ring 138 % fast (a scratch run, not a bench figure).
- Every ring device and its current doubled (I_t/2 a side), with xnp and xpp at I_t (commit
  2eefc62, ``signoff sim ... model --corner tt,ss_hot,ff_cold``): 12.18, 12.87 and 11.2 ps,
  but the ring ran 6 % slower at the same current and drifted more with temperature, and the
  lowest lock point at ss_hot (N = 19, band 7) left the window after 25 K (drift margin
  −23.0 mV).
- Kept: the ring devices at 1.5 times their old size, starved at 3/8 of I_t a side, with xnp
  and xpp at I_t (commit 69a4bf4, the same command): 13.05, 14.18 and 13.29 ps, with every other
  model row met (drift 58.6, 27.4 and 46.2 mV, bandwidth 1.92 to 2.97 MHz). The loop at tt met
  every row on it (``signoff sim ... loop --corner tt``: 21.7 ppm, −57.5 dBc, 7.58 %, 2.62 mW,
  agreement 1.44 % and 4.46 %).

The least room left is 0.8 ps of jitter at ss_hot, where the bias's unit-current device xu and
the tail diode xnd carry half of the chain's noise, and 0.03 MHz of bandwidth at ff_cold.

Jitter budget: gate weighting and kick resolution
-------------------------------------------------

The unit-current chain's noise was referred to vctrl by weighting the ring's two starving gates
alike, but the ring's frequency follows nsum for 74, 79 and 58 % of its move (tt, ss_hot,
ff_cold). The impulse sensitivity came from 20 kicks, and the white noise of its two halves
differed by a factor of 2.3 at ss_hot (927 and 2160 Hz²/Hz). With 40 kicks on the same spacing
the halves still differed by 66 % at tt, because the ring runs about 0.1 % off the planned
period, so the kick phases drifted over the run, and the even kicks stepped by twice the golden
section, about a quarter cycle, so they bunched together. Fixed: the budget measures each gate's
slope with the other gate held (``benches/jitter_split.sp``) and mixes the gate noise by the
measured shares, measures the ring's own period before it plans 40 kicks whose even and odd halves
each spread evenly over the cycle, and fails when the halves differ by more than 25 %. ``signoff
sim signoff/sibpll.toml model --corner tt,ss_hot,ff_cold`` on commit eb17f97 gives halves within
2.5, 3.1 and 1.4 % and 13.01, 14.05 and 13.33 ps (before, 13.05, 14.18 and 13.29 ps). The starving
bias branch had been raised to I_t against the overstated share of pst, and with the measured
shares its old current of I_t/4 would have met the row too (14.1 ps at ss_hot, recombined from the
chain deck outside the bench). It stays at I_t in this release, since the strike campaign and the
loop runs were made on it, and the oscillator's power is listed in ``signoff/pending``.

Largest charge of the pulse-response model leaves no margin
-----------------------------------------------------------

With the 9.1 kΩ filter resistor (strike campaign on commit 7b10481, transistor runs of the closed
loop with the extracted pump) the largest charge for which the pulse-response model's recovery
can hold is 0.31 pC at ss_hot, just above the campaign's 0.3 pC. The runs of +0.3 and −0.3 pC
there came back within 1 % only after 133 and 114 ns, against the model's 40 ns. At that charge
the correction pulses alone move the period by 0.97 %, and the loop's own deviation in lock
(0.34 % at ss_hot) adds to them, so the period stayed 1.1 to 1.2 % off while the divided clock
was up to 0.93 ns from the reference. The largest charge is an estimate and is not used as a
bound. No row depends on it, since rows strike_recovery and strike_recovery_05 come from the loop
model (0.030 to 0.177 µs against 2 µs). Open.

Oscillator bias nodes under strikes
-----------------------------------

A strike at the oscillator's tail node (nsum) or its p-side starving gate (pst) moves the output
period far more than one at the pump output (strike campaign on commit 7b10481, all 80 cases at
each corner, transistor runs of the closed loop with the extracted pump, ``doc/strikes.rst``).
After −0.2 pC at nsum the period moved by 41.0, 36.6 and 43.2 % (tt, ss_hot, ff_cold), and after
−0.5 pC by 107.4, 100.4 and 111.0 %. At pst the worst cases were +0.2 pC (21.0, 15.9 and 14.0 %)
and +0.5 pC (68.9, 62.3 and 42.8 %). These nodes set the current of every ring stage with only
their own capacitance and no filter in between, so 0.2 pC moves them by 59 to 132 mV and the
ring's delay follows at once. The period is back within 1 % at most 96 ns after the strike. No
row judges this, since rows strike_period, strike_recovery and strike_recovery_05 apply to a
strike at the pump output, and no remedy was studied. Open.

The campaign on commit 457b51a first judged only the periods that start after a strike, which left
out the period in progress and read 0.90 to 12.5 % at ss_hot for these cases. The measurement now
includes that period, with a test, and every case was measured again from its stored run. The loop
bench's row strike_period now takes the period in progress by the same function. Judged again from
the lock runs of the fresh-clone ``make test`` of commit 81cc4d8, it reads the same 7.588, 4.427
and 9.986 % (tt, ss_hot, ff_cold), since a strike at the pump output moves the periods after it
most.

Lock run judged nine reference edges at ff_cold
-----------------------------------------------

The fresh-clone run of ``make test`` of commit fed6ac0 ended SIGNOFF FAIL: the loop bench at
ff_cold stopped with "lock run: 9 reference edges in its ten judged cycles", so rows
lock_corners, spur, strike_period, agree_phase and agree_frequency had no value there. The judged
window starts and ends at the computed arrival of a reference edge at the PFD, and the measured
edge came 0.5 ps earlier (53.5945 against 53.5950 ns), so the first judged edge fell outside it.
Fixed: the judged reference and divided edges are taken half a reference period early, with a
test of edges a few ps either side. Judged again from that run's stored lock run, the ff_cold
figures are 10 against 10 edges, 18.1 ppm, −60.8 dBc, 2.63 mW and 9.99 % after the strikes. The
strikes keep their times, midway between comparisons.

Divider bench found no operating point at slow and cold
--------------------------------------------------------

At ss devices, 1.14 V and −40 °C, ``div_ratio`` failed gmin stepping, source stepping and the
transient operating point, and wrote no data (``make crossings``). The divider is dynamic logic.
With clk held low at the start, the prescaler's outputs, the count and the retimed swallow bits
are held by charge alone, and the operating point had to set them from 10 to 40 fA of leakage,
far below the solver's 1 pA current tolerance. The keepers tipped it, but the deck converged with
them at neighbouring conditions, and the counter leaves every start state under rst. Fixed in the
bench: those nodes start with ``.ic`` as rst leaves them with clk low, as the loop decks start the
PFD. The bench now divides right at every S there (``benches/crossings.py ss_cold --blocks
divider``, schematic).

Swallow bits taken up over several divided periods
--------------------------------------------------

Each swallow bit passed a clocked inverter (m0 to m2), which drives while u is low, and then a bare
transmission gate to ns0 to ns2, which passes while u is high. While the gate passed, the
inverter was off, so ns received only m's stored charge, and the mc gates on ns load it more than
m holds. In ``div_ratio`` at tt (schematic) ns0 read 0.33, 0.53 and 0.64 V in the first three
divided periods after S changed, mc sat at 0.80 to 0.91 V through a whole count, and at the
slow and cold crossing the prescaler started in states 000 and 010 divided by 19.0002 and 17.0011
at S = 2. The sequencer counts only after its wait of 192 reference cycles after every swallow
write, so no loop run was affected. Fixed: each transmission gate is a clocked inverter that
drives while u is high, followed by an inverter to ns, so ns is driven at all times. On a trial
netlist with these devices the divider divided by 16 + S within 0.0003 at tt, ss_hot, ff_cold and
the slow-cold and fast-hot-low crossings, counted right up to 3.00 GHz at every S, and its clock
to fdiv delay grew by 1.4, 2.2 and 1.1 ps at tt, ss_hot and ff_cold (``div_ratio`` and
``div_fmax`` run alone through each corner's header). The counter holds 12 more MOS.

Flow: router time beside the platform's strap vias
--------------------------------------------------

With the ihp-sg13g2 platform's power grid, the detailed router left one Metal2 spacing error
beside a via stack that runs from a TopMetal1 strap down to a Metal1 rail, and its last pass spent
about 2 CPU-minutes clearing it, which put the flow bench at 7.8 CPU-minutes. The block's rails
are now fed from the TopMetal1 and TopMetal2 ring alone, with no straps over the cells
(``flow/pdn.tcl``). Routing needs no extra pass, the bench takes 5.3 to 6.1 CPU-minutes, and the
worst static IR drop in the flow's report is 2.6 mV (``signoff sim signoff/sibpll.toml flow`` on
the flow's own commits, whose figures are the same with either grid).

Pump layout: DRC and LVS errors on the way to a clean block
-----------------------------------------------------------

The errors below were met while ``layout/cp.tcl`` was built, each on a ``signoff run`` of the
pump or of one of its subcells with ``--only drc,lvs``. All are fixed, and the final pump has
zero DRC errors and an LVS match (``signoff run signoff/cp.toml``).

.. list-table::
   :header-rows: 1

   * - Error
     - Cause
     - Fix
   * - M1.e (14)
     - a Metal1 strap along a whole guard ring made the ring a wide line, 0.21 µm from the
       generator's gate bar
     - rings join the rails at two corners only
   * - pSD.i (30), pSD.j (22)
     - the generator's ``topc 0`` and ``botc 0`` on the amplifier's devices put the p+ ring too
       close to the gates
     - gate contacts kept on both sides there
   * - V2.c1 (4)
     - the same options moved the strips' Via1 pads, so a Via2 fell off a strip end
     - gone with the previous fix
   * - M3.c1 (4), M3.d (14), V3.c1 (12), and 24 layout nets against 14
     - four channel tracks of the amplifier (nb, s, t, na) had only their via pads drawn
     - tracks drawn
   * - M4.c1 (8)
     - a 0.62 µm Via3 array in a 0.6 µm Metal4 riser
     - riser widened to 0.8 µm
   * - V3.c1 (2)
     - a Via3 array at the end of the idle track
     - array 0.4 µm high, track extended 0.2 µm past it
   * - LVS: resistor has no EXTBlock
     - Magic writes rppd without layer 111/0, and a first fix-up covered only the resistor's
       heads, so two 0.68 µm stubs were extracted instead of one 3.8 µm body
     - ``layout/extblock.py`` draws EXTBlock over the resistor's poly and its body, grown by
       0.18 µm
   * - LVS: ports vdd and vss have no label in the top cell
     - only the signal ports were labelled
     - vdd and vss labelled on the core's rail tracks
   * - M1.b (8), M2.b (6), LVS: icp_ref shorted to vdd
     - after the logic channel was shortened, the PMOS array's tracks ran over the amplifier's
       top guard ring
     - the script reads the amplifier's height first and keeps those tracks above it

Magic's ``getcell`` also placed ``cp_core`` 0.2 µm off its origin, which moved every label;
subcells are now placed at their origin by a small helper.

The pump's own row did not move with extraction: ``cp_match`` reads 5.10 % at tt, 6.80 % at
ss_hot and 4.77 % at ff_cold on the schematic and on the extracted netlist alike, as a DC sweep
must.

Pump bench at a fixed low current
---------------------------------

The pump's own bench holds its reference current fixed while vctrl sweeps the window. A first
version swept 22, 55 and 91 µA, the ends and middle of the range that the bands give. At 22 µA
the down current rises with vctrl by 12 % over the window at ff_cold, and the schematic read
11.1 % at ff_cold and 10.4 % at ss_hot (``signoff sim signoff/cp.toml cp --schematic``). In the
loop the pump current follows vctrl, so 22 µA occurs only near 0.30 V in band 0, and the pump
bench of the loop configuration, which ties the oscillator's vctrl to the pump output at bands 0
and 7, reads 5.1 to 7.0 % over the whole window. The pump's own bench now runs at its 65 µA
design current. The down source's output resistance at low current is unchanged, and the rows
pump_match and pump_match_corners judge the pump at the currents the loop gives it.

Extracted pump slows the transistor loop
----------------------------------------

Magic extracted each finger of the first drawn pump as its own device, 116 MOS where its
schematic had 43 instances with multiple fingers. With that netlist the open-loop start runs at
tt took 49 and 51 s of CPU against 39 and 40 s on the schematic, and the lock run and the step
run had each taken 1082 s when they were stopped, against 936 and 881 s for the whole of each
run on the schematic (``signoff sim signoff/sibpll.toml loop --corner tt``). Three corners of
two such runs would have taken CI's CPU past its 180 minutes. Fixed: ``make extracted`` merges
parallel fingers into multi-finger devices and leaves out the dummies on a rail
(``layout/merge_fingers.py``, 45 MOS for that pump), which the loop configuration simulates as
the pump's extracted netlist with all of Magic's wiring capacitance. These counts precede the
inverters on the switch gates (below). The pump now holds 51 MOS in ``ip/cp.sp``, Magic
extracts 124 and the merged netlist holds 53, as ``doc/layout.rst`` gives.

Dead zone of the drawn pump's switch drivers
--------------------------------------------

With the first drawn pump in the loop, the tt loop bench read 83.5 ppm for lock, −58.4 dBc for
the spur, 10.4 % for agree_phase and 115.8 % for agree_frequency, against 15.6 ppm, −64.4 dBc,
4.75 % and 7.79 % on the schematic (``signoff sim signoff/sibpll.toml loop --corner tt``).
After a step the phase error crept back over microseconds instead of settling. The PFD and pump
bench (``benches/pfd_gain.sp``, net charge per reference period at tt) showed why: with the
extracted pump the net charge was zero from −100 to +25 ps of offset, 1.2 fC at +50 ps and
10.8 fC at +100 ps, where the schematic gave 1.4 fC at zero and 9.0 and −6.2 fC at ±100 ps.
The switch gates of that pump were driven by differential gates whose cross-coupled loads
(1 µm PMOS, 0.4 µm NMOS) were the only pull in one direction, and the layout put 14 to 16 fF of
wiring on each gate. A pulse of the PFD's 200 to 300 ps was over before the gates moved, so
short pulses delivered no charge.

Attempts, each on the same bench at tt:

- Driver widths two and three times larger, on the extracted netlist: a dead zone of about
  ±25 ps remained (3 times: 1.0 fC at +25 ps, −1.4 fC at −25 ps).
- PFD reset pulses about twice as long (its rppd 14 µm instead of 7 µm): the down side stayed
  dead to −50 ps.
- Static NAND and NOR gates on the switch gates: the PFD's up output, through its pass gate,
  trails upb once the pump's input wiring loads it, so the up pair opened before it closed and
  short up pulses delivered nothing (zero from 0 to +50 ps, extracted). Rejected.
- Fixed: each pair's differential gate now drives an inverter on each switch gate, and its
  strong edge, through the inverter, turns a switch on, so each pair still makes before it
  breaks whatever the skew of the PFD's outputs. With the drive nodes routed to risers at the
  far left they carried 21 to 29 fF and the down pulses were still lost. The drivers now sit
  next to the switches, each drive node rises at the middle of its own drops (12 to 16 fF), the
  down stack is 3 µm wide and its cross-coupled loads 0.5 µm. The extracted pump then gives
  2.6 fC at zero offset, 6.3 and −0.4 fC at ±25 ps, 12.2 and −5.6 fC at ±100 ps and 29.1 and
  −22.7 fC at ±300 ps: no dead zone, 2.0 times the pump current within ±25 ps and 1.3 times
  beyond ±100 ps, with net charge zero about 20 ps before zero offset. At ss_hot the same bench
  gives 2.6 times within ±25 ps and 1.35 times over ±300 ps, and at ff_cold 1.5 and 1.2 times,
  again with no dead zone.

With these drivers the tt loop bench reads 17.5 ppm, −57.1 dBc, 7.21 % for strike_period,
9.5 % for agree_phase and 50.6 % for agree_frequency: the transistor loop answers the frequency
step with a peak of 0.20 ns where the model, whose pump delivers its current once, reaches
0.32 ns. The excess charge gain near lock and its causes are described in the two sections
that follow.

In the fresh-clone run of commit 218665c, against the schematic run of commit 2165f51, these
loop rows moved with the drawn pump: the spur from −64.4, −71.8 and −85.3 dBc to −57.1, −58.9
and −64.7 dBc (tt, ss_hot, ff_cold), agree_phase from 2.0 to 5.6 % to 6.6 to 11.0 %, and
agree_frequency from 4.0 to 7.8 % to 33.1 to 50.6 %, which misses its 20 %. Lock, strike period
and power moved by under 2 ppm, 0.2 points and 0.01 mW, and the pump's DC rows did not move.

One further trial, not kept: the PFD's reset resistors twice as long (rppd 14 µm, pulses of
267 and 262 ps at zero offset at tt instead of 214 ps). The PFD and pump bench then gives 1.34
times the pump current within ±25 ps and 1.27 times over ±300 ps at tt (1.52 and 1.34 at
ss_hot), and the tt loop bench reads 26.7 % for agree_frequency, 6.6 % for agree_phase, 19.3 ppm
and −56.6 dBc (``signoff sim signoff/sibpll.toml loop --corner tt``). The row is still missed,
so the change was not kept and was not run at the other corners.

Charge gain of the drawn pump near lock: the cause
--------------------------------------------------

The drawn pump with its differential drivers delivered 2.0, 2.6 and 1.5 times the pump current
within 25 ps of zero offset (tt, ss_hot, ff_cold) and 1.2 to 1.35 times it out to ±300 ps. The
waveforms were read from a copy of ``benches/pfd_gain.sp`` that adds comparisons at ±2 ns and
±8 ns and writes the PFD's outputs, the four switch gates, su, sd, idle, icp_ref and the current
into vctrl. It was run at tt and ss_hot through the loop configuration's corner netlist with the
extracted pump of commit 81ae240, and the copy was not kept. Times below are each switch gate's
time past vdd/2 less the PFD output's own pulse.

.. list-table::
   :header-rows: 1

   * - Offset
     - Up switch past the up pulse, tt / ss_hot (ps)
     - Down switch past the down pulse, tt / ss_hot (ps)
   * - 0
     - 135 / 198
     - 49 / 39
   * - ±25 ps
     - 150 / 212
     - 94 / 99
   * - ±50 ps
     - 167 / 230
     - 122 / 139
   * - ±100 ps
     - 197 / 261
     - 162 / 189
   * - ±300 ps
     - 257 / 356
     - 225 / 292
   * - ±2 ns
     - 263 / 396
     - 240 / 341

Two mechanisms show. Near zero the PFD's pulses (190 and 179 ps at tt, 257 and 240 ps at
ss_hot) ended before the drivers had switched at all. The idle switches never turned off for
pulses shorter than about 300 ps, and the down switch was on for 124 to 139 ps of a 160 ps down
pulse at tt (78 to 136 ps of 213 to 220 ps at ss_hot) whenever the up pulse was longer. Out to
±300 ps the turn-off delay grew with the pulse's length, because the weakly pulled node of each
differential gate (keepers of 0.4 and 0.5 µm against 12 to 16 fF of wiring) had not settled
when the pulse ended. The up switch's on-time grew 1.40 times as fast as the PFD's pulse from 0
to +300 ps at tt and 1.54 times at ss_hot, which confirms the mechanism there. Once the pulse
outlasted the settling, each extra picosecond delivered the DC current: from +300 ps to +2 ns
the on-time grew 1.003 times as fast as the pulse (1.02 at ss_hot), and the net charge rose by
66.1 µA per ns against a DC up current of 64.7 µA at tt. The DC currents under the same
conditions were 64.68 and 64.80 µA at tt and 64.30 and 63.38 µA at ss_hot.

Static switch drivers and a delayed PFD reset
---------------------------------------------

The differential gates were replaced by static logic in which every node is driven both ways.
Each PFD output enters the pump through one gate (upi, ubi, dni, dbi), and each switch pair is
driven by a cross-coupled pair of NAND gates (up) or NOR gates (down), which keeps one switch of
the pair on at every instant whatever the skew between up and upb. These attempts were run on
the same copy of the bench with the extracted netlist of commit 81ae240, its driver devices
replaced in the netlist, so the new devices carried estimated wiring (1 to 6 fF) and not drawn
wiring.

- The keepers replaced by complementary gates driven straight from the PFD (tt, ss_hot,
  ff_cold): the PFD's pass-gate outputs could not drive the added gates, up and dn reached
  only 0.74 to 0.83 V within a 190 ps pulse at tt, and the down switch never turned on for
  short pulses. Rejected.
- Input gates and cross-coupled pairs on the PFD's pulses of 190 to 260 ps: the chain from up
  to the switch gate takes about 230 ps, so at ss_hot no switch turned on within a zero-offset
  pulse and the slope reached 4.5 times the pump current. Not enough alone.
- The same with the PFD's reset delayed by four and by six minimum inverters (zero-offset pulses
  of 300 to 500 ps): 0.88 to 1.29 times the pump current at tt and 0.90 to 1.26 at ss_hot. The
  down pair's NOR gates, whose pull-ups are two PMOS in series, still settled for 400 ps, and
  the enable node enb, held by a 0.5 µm NMOS, coupled one side's edges into the other's timing.
  A capacitor of 2 pF on idle and a NOR with both input orders were tried beside these and
  moved the slope by under 0.07.
- Drawn, with the PFD's reset delayed by two inverters of 0.5 µm length, which track the
  drivers' gate delay over the corners: 0.95 to 1.15 at tt, 0.96 to 1.14 at ss_hot and 0.92 to
  1.22 at ff_cold, the excess near zero offset.
- Kept: the same with wider input pull-downs and latch NMOS and an enable inverter of 4 µm over
  2 µm, since enb reaches the input gates of both sides and a weak one let one side's edges move
  the other's timing.

On the drawn pump as kept, ``signoff sim signoff/sibpll.toml model --corner
tt,ss_hot,ff_cold`` (extracted pump, bench ``pfd_gain`` with each offset compared twice) gives
these slopes as a fraction of the DC current, with zero-offset pulses of 511, 726 and 376 ps
from ``pfd_reset``:

.. list-table::
   :header-rows: 1

   * - Interval (ps)
     - tt
     - ss_hot
     - ff_cold
   * - −300 to −100
     - 0.986
     - 0.976
     - 1.001
   * - −100 to −50
     - 1.023
     - 1.048
     - 0.974
   * - −50 to −25
     - 1.095
     - 1.082
     - 1.110
   * - −25 to −10
     - 1.099
     - 1.077
     - 1.074
   * - −10 to 0
     - 1.087
     - 1.061
     - 1.148
   * - 0 to 10
     - 1.073
     - 1.045
     - 1.097
   * - 10 to 25
     - 1.036
     - 1.023
     - 1.093
   * - 25 to 50
     - 0.995
     - 0.997
     - 0.953
   * - 50 to 100
     - 0.955
     - 0.977
     - 0.948
   * - 100 to 300
     - 0.965
     - 0.973
     - 0.948

The remaining excess near zero comes in about equal parts from the PFD, whose pulse difference
grows 1.03 to 1.05 times as fast as the offset there, and from the drivers. At ff_cold the
margin is 0.002 in the interval from −10 to 0 ps. There, two comparisons at the same offset in
a row deliver charges that differ by up to ±0.25 fC although every edge repeats within 0.1 ps,
because the replica amplifier's recovery from the previous pulses is not the same twice. A
change of the simulator's tolerances or a direct source on vctrl did not change it, so it is in
the circuit. The bench therefore compares every offset twice in a row and averages the two
charges, which is what the loop sees, since its bandwidth averages over tens of comparisons.
The spread was later traced to the bench itself, whose bias output iunit carried none of the
oscillator's mirror gates (`Static phase offset of the PFD and pump bench`_).

Charge transfer before and after the static drivers
----------------------------------------------------

The drawn pump first had a differential gate with cross-coupled keepers on each switch pair,
and the PFD's pulses of 164 to 289 ps ended before those weak nodes had settled. The pump now
has a static input gate on each PFD output and a cross-coupled NAND or NOR pair on each switch
pair, and the PFD's reset is delayed by two long inverters, so its pulses at zero offset are
511, 726 and 376 ps (tt, ss_hot, ff_cold) and end on settled drivers (entries above). The
before column has the differential drivers: its transfer, bandwidth and phase margin are from
``signoff sim signoff/sibpll.toml model`` at each corner on commit d4fd871, the first with the
model on the measured transfer, and its loop rows from the fresh-clone run of commit 218665c.
The after column is the fresh-clone run of commit cacfa46, the last on the earlier oscillator,
whose loop rows come from transistor runs started in lock (``doc/datasheet.rst``, closed-loop
bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, tt / ss_hot / ff_cold
     - After, tt / ss_hot / ff_cold
   * - smallest slope over the intervals
     - 0.982 / 0.820 / 1.020
     - 0.955 / 0.973 / 0.948
   * - largest slope over the intervals
     - 2.274 / 3.076 / 1.670
     - 1.099 / 1.082 / 1.148
   * - offset of zero net charge (ps), slope there
     - −21.7, 1.67 / −44.3, 1.61 / −8.3, 1.53
     - 10.5, 1.04 / −1.2, 1.06 / 19.5, 1.09
   * - bandwidth on the measured transfer (MHz)
     - 3.24 to 3.73 / 2.68 to 3.12 / 3.34 to 3.95
     - 2.12 to 2.45 / 1.85 to 2.17 / 2.46 to 2.92
   * - phase margin on the measured transfer (°)
     - 55.5 / 55.6 / 56.8
     - 60.3 / 60.1 / 59.8
   * - agree_phase (%)
     - 9.50 / 10.98 / 6.64
     - 1.95 / 1.15 / 1.53
   * - agree_frequency (%)
     - 50.6 / 36.3 / 33.1
     - 5.47 / 4.20 / 4.84
   * - lock_corners (ppm)
     - 17.5 / 12.1 / 1.3
     - 11.9 / 1.5 / 10.0
   * - spur (dBc)
     - −57.1 / −58.9 / −64.7
     - −53.2 / −53.9 / −61.9


Before, the model whose pump delivered its DC current once read 2.05 to 2.69 MHz and kept
bandwidth and phase margin met, while the transistor loop answered the frequency step as a loop
of 1.4 to 1.7 times that gain. The spur stays at least 18.2 dB inside its limit with the longer
pulses.

Duty cycle through the output clock gate
----------------------------------------

With the first stage after the latch clock gate sized like the rest of the chain (NMOS 0.8 µm,
PMOS 1.6 µm), clk_out ran at 46.9 % duty cycle at ss_hot and its shortest pulse was 0.454 of a
period, 0.004 above row clk_gate_pulse (``signoff sim signoff/sibpll.toml outbuf_gate``,
schematic). The gate's output rises through the series NMOS of its NAND but falls through a
single inverter, so each high phase arrives shortened, and a stage with a PMOS twice its NMOS
shortens it again. The first stage is now NMOS 1.3 µm and PMOS 1.0 µm, which gives 50.1 to
50.3 % and a shortest pulse of 0.474 to 0.499 of a period at the three corners.

Band changed at the edge that closed the gate
---------------------------------------------

The sequencer set the band to its search start (or the forced band) at the same reference edge
at which lock fell, so the band DAC could speed the oscillator while the gate was still
closing. The logic bench's gate checks failed in two cases, a forced band in automatic mode and
a relock from the upper rail. The band now moves one reference cycle later, in the first cycle
of the wait. Search timing and the model's cold lock time (13.77 µs) did not change.

Drift bench read the ring unlike the oscillator bench
-----------------------------------------------------

The drift bench read the ring with a 40 ps maximum time step and counted from the first rise
after its window opened, the two settings that the oscillator bench had dropped because they
read low, and it took the drift against the oscillator bench's table. Its own reading error of
0.2 to 0.8 % therefore counted as drift. At ss_hot row drift printed 14.5 mV where the lock point
sits 2.9 mV inside the window (N = 19, band 6, +25 K), and tt and ff_cold printed 51.5 and
55.6 mV instead of 55.2 and 61.5 mV (``signoff sim signoff/sibpll.toml model`` at each corner,
schematic oscillator). The drift bench now uses the oscillator bench's step for each band and
its period count, and it runs at the calibration temperature too, so each shift is taken
against its own run. Its difference from the oscillator bench at the calibration temperature is
printed as ``drift_zero_pct`` (0.007 to 0.030 %) and held at 0.1 % by row drift_reading. The
ring runs faster when warmer at every corner (about +2.5 % for +25 K at ss_hot), because its
band currents rise with temperature, so the drift moves every lock point down in vctrl as the
die warms. The margin of 2.9 mV at ss_hot meets the row, and no mend of the band search was
made.

Supply pushing above the review's estimate
------------------------------------------

The review estimated the oscillator's supply pushing at about 0.4 GHz/V. ``make supply`` (tt,
oscillator schematic, band 4, vctrl held at 0.55 V) read 0.68 GHz/V on the oscillator before the jitter change,
and reads 0.665 GHz/V on the present ring (commit 3946ed7): 0.773 GHz/V from 1.14 to 1.20 V and
0.557 GHz/V from 1.20 to 1.26 V. vmid is 0.47 of vdd and sets every band current, so
the pushing is about 1.4 times the band's own vctrl gain (about 0.50 GHz/V at band 4). No row
covers it. The datasheet states the measured figure. Supply noise is not in the jitter budget,
which says so.

Pump layout with static drivers: DRC
------------------------------------

The first drawing of the static drivers gave one track per net in the shared channel, 15 in
all, which put the vdd track 0.4 µm from the amplifier's vdd pin. The two via2 cuts of the jog
between them were then too close (V2.b) and the track ended 0.15 µm from the rail (M2.b, two
errors). The jog now joins the track to the pin on Metal2 when they are within 1 µm, and the
channel shares tracks between up and down nets whose stretches do not overlap (9 tracks
instead of 15), which moved vdd clear of the pin and took 3.6 µm off the block's height. LVS
matched at the first attempt.

CI over its CPU budget with the per-corner settle times
-------------------------------------------------------

With settle and watch lengths taken from the transistor loop's own settling, the fresh-clone
runs of commits a7ba94b and f138719 took 34.4 and 37.7 minutes and 200.6 and 222.5 minutes of
CPU, against 30 minutes and 120. The six transistor loop runs took 100.4 CPU minutes, the loop
bench's block decks and start runs 24.6, the model bench 30.7, and the planted fault on row
bandwidth about as much again, since it reruns the model bench at every corner. The loop bench
ran the same oscillator bench and fit decks as the model bench, and the fault's copy reran decks
that its patch does not reach.

The lock run now takes the specification's two runs: a settling run with the oscillator and
divider behavioural (``benches/loop_settle.sp``), and a transistor run started in lock at the
phase error where the settling run ended, which is judged over ten reference cycles and then
takes the strikes. The step run became one run a step, also started in lock, with each step at
0.1 µs. Block decks whose inputs match a run already made take its results
(``benches/deckcache.py``), so the loop bench reuses the model bench's decks and the fault's copy
reruns only the decks that instantiate the oscillator. In
``signoff sim signoff/sibpll.toml loop --corner tt,ss_hot,ff_cold`` on commit fd263b3, run beside
the model bench on a loaded machine, the settling run took 213 to 238 s of CPU, the transistor
lock run 427 to 461 s and the two step runs 1211 to 1289 s together, and the loop bench's fit
decks and oscillator bench took no CPU of their own.

The settling run's phase error depends on the step limit, because the pump's charge near lock
is a few fC. At tt it ended at −10.0 ps with 20 ps steps, −24.4 ps with 50 ps and −21.8 ps
with 200 ps (the deck run alone on the extracted pump and the netlists of the a7ba94b
fresh-clone run, outside CI), whose first comparison was already 35 ps off, against about −25 ps on the whole
transistor loop. The settling run keeps the transistor runs' 20 ps, and its trajectory then
follows the transistor loop's within 19 ps from 0.1 µs on. The transistor runs start
7 ps further out than asked, as the step runs did before, and drift by at most 2.9 ps over their
ten judged cycles (14.7, 1.5 and 3.8 ppm).

The first check of the correction's sign asked the phase error to come half way back within
each 0.15 µs strike watch. At ss_hot the −0.2 pC strike, which starts from the first strike's
remainder, came back from 484.5 ps only to 332.5 ps, about 30 % of the way, and the watch's last
reference edge fell on its end, where rounding took it in or left it out. The check now asks for
a tenth of the way, which a correction of the wrong sign cannot give, and the watch's phase
errors stop half a reference cycle before its end.

The fresh-clone run of commit cacfa46 with these runs took 26.9 minutes of wall time, inside
the 30, and 157.0 minutes of CPU. The transistor step runs took 56.4 CPU minutes of it, the
transistor lock runs 18.7, the settling runs 12.2, the oscillator bench, the start runs and the
rest of the model bench 37.6, and the fault on row bandwidth 15.1 instead of about 30. A shorter
oscillator bench was studied and gave no saving. The 120 minutes of CPU for the recorded run
stayed out of reach while the step windows lasted until the model's response had settled.

Both measures were later withdrawn. The settling run judged the start of the lock rows on a
behavioural oscillator, where the transistor loop's own settle from 2 ns took 15 to 20 minutes
of CPU a corner, well inside the 30 minutes that allow two runs in its place. The stored block
decks were results shared between benches and between a fault's copy and the run it checks.
The lock run now acquires on transistors from the 2 ns phase error, its trajectory serves as the
phase step, every bench runs its own decks, and the budget is a count of closed-loop transistor
time (`Lock rows judged after a behavioural settling run`_).

Lock rows judged after a behavioural settling run
-------------------------------------------------

The lock rows were judged on a transistor run started in lock at the phase error where a
settling run with the oscillator and divider behavioural had ended. That run placed the start
well at tt and ff_cold, but at ss_hot the transistor run started at −36.5 ps and slewed to
−43.7 ps over its judged cycles, so lock_ppm mostly measured how well the start had been
interpolated, and the transistor loop was never shown acquiring by itself. The specification
allows the two runs only where the transistor settle would take over 30 minutes a corner, and it
took 15 to 20 minutes of CPU.

The lock run now starts from the preset band and swallow value, vctrl from the open-loop start
runs and the reference 2 ns ahead of the divided edge, and settles on transistors. Its settle
time was measured with the loop bench at each corner (``signoff sim signoff/sibpll.toml loop
--corner tt``, then ss_hot and ff_cold, on commit 6cd1b16 with t_s set to 1.9 µs at every corner,
extracted pump, other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - phase error within 10 ps of its final value after (µs)
     - 1.00
     - 1.24
     - 0.80
   * - within 5 ps after (µs)
     - 1.12
     - 1.38
     - 0.88
   * - phase drift over ten cycles from 1.3 µs (ppm of the divided clock)
     - 5.0
     - 23.5
     - 6.0
   * - static phase offset over the last ten cycles at 1.9 µs (ps)
     - −2.3
     - −39.9
     - 4.3
   * - lock run of 2.42 µs, CPU on one core (s)
     - 742
     - 687
     - 727

The settle time t_s is the time to 5 ps plus 0.2 µs, rounded up to 0.1 µs: 1.4, 1.6 and 1.1 µs.
With the ten judged cycles and both strike watches the lock run lasts t_s plus 0.53 µs, and with
the frequency step run of 0.85 µs the closed-loop transistor time is at most 2.98 µs a corner
(ss_hot), inside the count of 3.0 µs, which the bench checks before it starts the runs. The
phase step run is gone, since the lock run's trajectory from 2 ns is the phase step that row
agree_phase compares with the model run from the same band, vctrl and phase error.

CI over 30 minutes with the benches' own decks
----------------------------------------------

The first fresh-clone ``.ci/run`` with the lock run acquiring on transistors and every bench
running its own decks (commit 898025d) ended green, with ``signoff/cp.toml`` SIGNOFF PASS and
``signoff/sibpll.toml`` SIGNOFF OPEN on its pending rows, but took 38.4 minutes of wall time and
179.7 minutes of CPU. The benches took 18.3 minutes, the loop benches the longest (lock runs of
1.62 to 2.12 µs), and the faults 19.3 minutes. The sign-off command ran the fault on row
bandwidth two corners at a time, so its copy of the model bench ran twice in a row, and that
bench took 8.7 and 10.7 minutes: its oscillator bench was two runs of four bands, each three
times heavier with the real loads, and its jitter budget ran its three lock points one after
another (320 to 340 s of CPU at ff_cold, 232 s of it the kick runs).

The band table was then taken in four runs of two bands side by side, each run's first band at
a step fine enough for it at every corner (20, 15, 10 and 10 ps), and the jitter budget's lock
points ran side by side. The model bench alone at ff_cold took 5.2 minutes of wall time
(``signoff sim signoff/sibpll.toml model --corner ff_cold``, commit 4f1e60a). In a fresh-clone
``.ci/run`` of that commit, though, the benches took about 26 minutes: the three model benches
and the loop benches' block decks put 20 to 24 ngspice runs on the 8 cores at first, and the
lock runs, which set the length of the sign-off run, advanced at about 1000 s of CPU a
microsecond until the model benches had ended. That run was stopped during its faults.

The band table is now one run a band, side by side, each at a step fine enough for its band at
every corner (20 to 10 ps), and the model bench runs its decks at a lower priority (nice 5), so
that the loop bench's runs take the cores first while both go. The model bench alone at tt then
took 5.6 minutes of wall time (same command, commit af7b8c5). The fresh-clone ``.ci/run`` of
af7b8c5 took 30.0 minutes (``make test`` 29.96 minutes and 209.0 minutes of CPU): the benches
19.6 minutes and the faults 9.4 minutes, in which the fault on row bandwidth ran its copy of the
model bench at tt and ss_hot together (5.4 and 6.1 minutes) and then at ff_cold (4.0 minutes),
once tt had ended. That is at the 30
minutes with no margin, and row ci-wall of ``signoff/pending`` kept it open. The three model
benches and the fault's copy take about 110 of the 209 CPU minutes, the oscillator bench with its
real loads and the jitter decks the largest parts of them.

The drift bench then took the supply cases of rows supply_pushing and drift_supply: the
calibration temperature and 25 K either side at the calibration supply and at the supply moved
by 5 %, and the calibration temperature at the far end of 1.14 to 1.26 V. In one run a supply,
side by side, its CPU rose from about 115 s to 357 s a model bench at tt, and the fresh-clone
``.ci/run`` of commit 622a2d0 took 32.6 minutes of ``make test`` (229.5 minutes of CPU): the
benches 20.8 minutes, bounded by the three model benches, which ended 1 to 2 minutes after
the last lock run, and the faults 10.9 minutes, the fault on row bandwidth running its copy of the
model bench at tt and ss_hot together (7.4 minutes) and then at ff_cold (4.7 minutes). With one
run a case, so that the longest case rather than a supply's three would set the bench's time
where cores were free, commit f139a12 took 33.9 minutes and 238.9 minutes of CPU: each of the
nine runs loads the kit's models and the netlist again, about 13 s of CPU a run, and the drift
bench's CPU rose to 453 s at tt, while the benches were bound by CPU and not by the longest
run. The design went back to one run a supply, and row ci-wall kept the time over the
limit open: the fresh-clone run of commit 1e58780, the same benches, took 31.6 minutes of
``make test`` and 220.7 minutes of CPU.

The oscillator bench and the drift bench, which run on every model bench and the oscillator
bench on every loop bench too, then loaded the oscillator's copy output with the pump's reference
mirror alone (its diode and the four gates it drives) in place of the whole idle pump. The rest
of the pump draws nothing from the oscillator's nets, but its 66 further devices took about 30 %
of those runs' CPU, and the band tables of bands 3 and 7 moved by under 0.005 % in frequency and
0.04 % in copy current at the three corners. The fresh-clone ``.ci/run`` of that commit
(a4d41be) took 28.0 minutes of ``make test`` and 197.0 minutes of CPU, the faults 9.5 minutes,
but failed: its lock run at ff_cold found no operating point (next note). With that mended, the
fresh-clone ``.ci/run`` of commit 54a8f7b ended green in 29.3 minutes (1756 s, 201.3 minutes of
CPU), the benches 18.6 minutes and the faults 9.8 minutes, while a layout script of the
oscillator was drawn and checked on up to two of the same 8 cores. The margin did not hold: the
fresh-clone run of commit 58649b6, which adds the oscillator's layout to ``make layout`` and ran
with nothing else on the machine, took 30.2 minutes (1813 s, 210.9 minutes of CPU), its band
table decks taking 10 to 11 % more CPU than the same decks in the run of 54a8f7b and its model
benches 1 to 4 % more. Row ci-wall
is open again. KLU in the band table's deck saved nothing (a study run at three corners).

Loop operating point at ff_cold
-------------------------------

In the fresh-clone run of commit a4d41be, the loop bench's lock run at ff_cold stopped at its
operating point: direct Newton, the default dynamic gmin steps, true gmin steps and source
steps all failed with KLU, and the pseudo-transient ended on a time step too small at the
bandgap core's xqa. Its start vctrl differed by 10 µV from that of the run of commit 1e58780,
which passed, and the same deck without its strike sources, which carry no current at that
time, did reach its operating point. Without KLU, source stepping reached it. The loop deck now
sets ``gminfactor=2``, so that dynamic gmin stepping goes in factors of 2 rather than 10. Rerun
with it, the lock, frequency step and first start decks of that CI run reached their operating
points at the three corners, all by gmin stepping except the start run at ff_cold, which got
there by source stepping. The option changes the path to the operating point, not the point,
and the fresh-clone run of commit 54a8f7b passed at every corner.


CPU of the recorded runs of make test
-------------------------------------

The runs below were made while the loop bench took lock in the specification's two runs, and
they are kept as the history of the CPU budget.

From commit cacfa46 to ad1d5c4 the loop bench ran a settling run of 1.3 µs at tt, 1.5 µs at
ss_hot and 1.2 µs at ff_cold with the oscillator and divider behavioural, beside two open-loop
start runs of 60 ns, and then three transistor runs side by side: a lock run of 0.57 µs and a
phase step run and a frequency step run of 0.85 µs each. Block decks that the model bench and the
loop bench both needed ran once a sign-off run, and a fault's copy reran only those that its
patch reached. Earlier commits had other runs, as the table says. Fifteen runs of ``.ci/run`` in fresh clones on the same kind of 8-core machine are
recorded here.

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - CPU
     - Loop runs a corner, CPU of each
     - Verdicts
   * - 7b2f873
     - 39.1 min
     - 166.5 min
     - lock and step, 996 to 1055 s and 916 to 992 s
     - red on a planted fault whose patch stopped the model from locking
   * - 2165f51
     - 35.7 min
     - 155.7 min
     - lock and step, 918 to 968 s and 847 to 907 s
     - SIGNOFF OPEN, every block from its schematic
   * - 218665c
     - 29.4 min
     - 161.0 min
     - lock and step, 889 to 932 s and 796 to 916 s
     - pump PASS, loop OPEN, drawn pump with differential drivers
   * - b880c76
     - 23.1 min
     - 125.8 min
     - lock and step, 696 to 758 s and 642 to 719 s
     - the same circuits
   * - a7ba94b
     - 34.4 min
     - 200.6 min
     - lock and step, 933 to 1058 s and 947 to 1043 s
     - static drivers, delayed PFD reset, gated clock, model on the measured transfer
   * - f138719
     - 37.7 min
     - 222.5 min
     - lock and step, 1078 to 1191 s and 1100 to 1182 s
     - the same circuits and benches, identical figures
   * - cacfa46
     - 26.9 min
     - 157.0 min
     - settling 216 to 278 s, lock 355 to 393 s, both steps 1061 to 1176 s
     - the same circuits, the runs above
   * - fed6ac0
     - 25.6 min
     - 151.1 min
     - not kept
     - red: the loop bench at ff_cold counted nine reference edges in its judged window (``doc/failures.rst``); flow bench, jitter budget, larger ring and new counter added
   * - dba6234
     - 24.4 min
     - 152.1 min
     - settling 189 to 249 s, lock 329 to 367 s, both steps 914 to 994 s
     - pump PASS, loop PASS
   * - 314c613
     - 22.4 min
     - 135.8 min
     - settling 175 to 213 s, lock 289 to 320 s, both steps 869 to 929 s
     - the same circuits, identical figures; only documents changed
   * - 81cc4d8
     - 23.6 min
     - 107.7 min
     - settling 118 to 153 s, lock 259 to 279 s, both steps 751 to 786 s
     - the same circuits, identical figures; three model bench studies ran beside it on 3 cores
   * - 7b10481
     - 30.8 min
     - 122.9 min
     - settling 146 to 184 s, lock 291 to 309 s, both steps 821 to 872 s
     - pump PASS, loop PASS, 9.1 kΩ filter; the strike campaign ran beside it on 6 cores
   * - 2898353
     - 20.9 min
     - 127.1 min
     - settling 125 to 162 s, lock 314 to 351 s, both steps 921 to 1023 s
     - the same circuits, identical figures, nothing else running
   * - 48ec94d
     - 23.2 min
     - 146.1 min
     - settling 154 to 201 s, lock 357 to 391 s, both steps 1048 to 1118 s
     - the same circuits, identical figures, nothing else running; only documents changed
   * - 33fda66
     - 22.6 min
     - 143.1 min
     - settling 150 to 203 s, lock 364 to 399 s, both steps 982 to 1059 s
     - the same circuits, identical figures, nothing else running; the pulse-response model's filter built once


Times are the whole ``make test``, wall time and the user and system CPU of every child. The
runs of the same circuits from dba6234 to 81cc4d8 took 107.7 to 152.1 minutes of CPU, a spread of
1.41, and the same step runs took 751 to 994 s a corner, so the machine's speed, not the work,
sets most of it. Runs 2898353, 48ec94d and 33fda66, of the same circuits on an otherwise idle
machine within two hours, took 127.1, 146.1 and 143.1 minutes. The recorded run, of commit 2898353, took 20.9
minutes, inside the 30 on 8 cores, and 127.1 minutes of CPU, inside the 180 that a 2-core
machine needs to finish within CI's 120 minutes but over the 120 minutes of CPU then set for the
recorded run. In that run the transistor step runs took
48.9 CPU minutes, the transistor lock runs 16.7, the settling runs 7.1, the model bench's decks,
model runs and jitter budget 16.2, the model bench's copy for the planted fault on row bandwidth
13.4, the flow bench 4.2, the open-loop start runs 3.1, and the rest 17.5: the loop bench's fit
decks, the pump bench, the logic bench, the other two faults, the tests and the pump's layout and
sign-off. The step windows end where the model's response has settled within 10 ps of its last
phase error, and the oscillator bench reads each point no sooner than its replica loop allows
(next entry), so the rest of that budget would have had to come from leaving out a judged run.
Because the same commit's CPU varied by 1.8 times between days, the budget is now a count of
closed-loop transistor time (at most 3.0 µs a corner), and the CPU of the recorded run is printed
beside it as a figure.

Oscillator bench reads before the replica loop has settled
----------------------------------------------------------

The oscillator bench starts reading the frequency 4 ns after each 50 mV step of vctrl. At
ss_hot the replica loop of the v-to-i converter, which rings with a period of about 4 ns, is
still moving then, and the ring runs up to 0.14 % off its final frequency 4 to 5 ns after the
step. The band table's frequencies are therefore up to 0.066 % from the settled values at ss_hot
and 0.023 % at tt, and they move by up to 0.059 % (0.047 % at tt) when the staircase is shifted
by 0.3 ns, so that the ring meets each step at another phase. Settled values were taken from
decks that hold every point for 16 ns, run at each corner with ngspice alone on the
oscillator's schematic. This is far below
what the loop rows resolve, and drift_reading (0.030 % at ss_hot) is of the same size. Points of
10 ns instead of 11 were tried to cut the bench's CPU, in ``signoff sim signoff/sibpll.toml
model --corner tt,ss_hot,ff_cold`` (schematic oscillator): they saved 3 to 7 % of its CPU and read up to 0.09 % away
from today's table at ss_hot. They were not kept. Not fixed: a reading within 0.02 % of the
settled frequency would need its window to start about 8 ns after the step and last at least
5.5 ns, which makes the points longer, not shorter.

Charge transfer away from the lock vctrl
----------------------------------------

Rows pfd_gain_low and pfd_gain_high were met with vctrl held at 0.55 V and 65 µA into the pump's
reference (0.948 to 1.148 over the three corners). Since the bench holds vctrl at both window ends
and at the corner's lock vctrl, with the band table's reference current of the lock band at each,
they miss: the smallest slope is 0.806, 0.844 and 0.806 and the largest 1.166, 1.091 and 1.348
(tt, ss_hot, ff_cold, ``signoff sim signoff/sibpll.toml model`` on commit f98e63f at tt and
ff_cold and on 6b0c3db at ss_hot, PFD schematic, pump extracted). Each miss lies at 0.30 V (0.806
from 50 to 100 ps at tt, 0.844 at ss_hot, 0.806 and 1.348 at ff_cold), except that at ff_cold the
transfer at the lock vctrl (0.495 V, 44.5 µA) also reaches 1.216 from 10 to 25 ps. The low end
comes with vctrl and not with the current: the same bench with 65 µA at 0.30 V gives 0.827 to
1.116 at tt and 0.827 to 1.183 at ff_cold, and at ff_cold 0.922 to 1.159 at the lock vctrl (runs
of the bench deck alone through each corner's netlist of those runs, not kept). Still open: no
change to the PFD or the pump was made or tried here. Bandwidth and phase margin, which take each
lock point's own gain, stay met (1.731 to 2.722 MHz, at least 60.1°).

Oscillator bench loaded by kit inverters
----------------------------------------

The oscillator bench (``benches/vco_tune.sp``), and the drift and supply benches built like it,
loaded vco_out with two kit inverters (sg13g2_inv_4 into 20 fF and sg13g2_inv_1 into 5 fF) and
held icp_ref at vdd − 0.5 V with an ideal source. These were stand-ins for the output buffer,
the prescaler and the pump's reference diode, so the band table and its pump reference current
were measured on loads that the loop does not have. The three benches now drive the output
buffer with its clock gate open, as in lock, into the 200 fF clock tree root, and the prescaler
with mc low and 10 fF on pre_out for the counter's clock inputs. The copy current flows through
a 0 V source, which reads it, into the reference diode of the pump. The pump is held idle with
cp_en and preset low, takes iamp and vmid from the bias block, and sees vctrl on the bench's
source. The step limits and reading windows are unchanged.

The figures below come from the model bench's oscillator, fit and drift steps (the functions of
``benches/blocks.py`` and ``benches/model.py``), run by a script outside the project with at
most two decks at a time, through each corner's header and a netlist in the sign-off command's
form (pump extracted, other blocks schematic). Before is commit 1b4be5e and after is commit
1c18e7d. The before runs reproduced the datasheet's figures at all three corners. The model runs
and the jitter budget were not run. The move of f and icp is taken over all 88 points of the
table, and the typical move is the median of its magnitude.

Later entries (`Static phase offset of the PFD and pump bench`_ and the three after it) take the
transfer again with the PFD's inputs and the bias loaded as in the loop and record what was tried.

Static phase offset of the PFD and pump bench
---------------------------------------------

The loop model settled 19 to 38 ps later than the transistor loop: the bench's zero of net charge
at the lock vctrl was 24.5, −5.6 and 21.7 ps (tt, ss_hot, ff_cold, ``signoff sim
signoff/sibpll.toml model`` on commit f98e63f, at ss_hot on 6b0c3db), and the transistor lock run
settled at −2.3, −39.9 and 4.3 ps over its judged cycles (``signoff sim signoff/sibpll.toml loop``
at each corner on commit 6cd1b16). The cause is the edge of fdiv. In the loop the counter's output
inverter drives fdiv into the counter's own gates and wire, the control logic's input and the
PFD, which gives a 20 to 80 % rise of 66, 90 and 48 ps (read from the lock runs' waveforms at
their 20 ps steps), while the reference comes through sg13g2_buf_2 in 16 to 22 ps. The bench drove
both inputs through sg13g2_buf_1 in 20 ps. The PFD's down flip-flop sets only once fdiv has turned
its series NMOS well on, so it sees a slow edge well after its mid-supply crossing. At tt, fdiv
through an inverter of the counter's output size into 20 fF (73 ps rise) moved the zero of net
charge, read at the PFD's inputs, from 24.5 to −3.5 ps.

The bench now drives ref through sg13g2_buf_2 and fdiv through sg13g2_inv_1 and an inverter of the
counter's output size into 17 fF, which gives a rise of 65, 90 and 45 ps at tt, ss_hot and
ff_cold. The two drivers differ in delay by 29.4, 41.5 and 19.8 ps, so a 20 ns run first
measures that skew at zero offset and the main run delays the faster source by it. The bench
then checks every comparison's offset at the PFD's inputs (mid-supply crossings, the loop's
definition) and fails if one lies more than 0.5 ps from its nominal value (0.1 ps in the runs
below). Neither the reference current from the oscillator's tail copy nor the filter in place of
the held vctrl was needed.

A second difference showed at ff_cold, where two identical comparisons in a row differed by up to
0.47 fC (−3.87 and −3.41 fC at −100 ps and 0.30 V). The bench left the bias's iunit output with
only its 20 fF of wire, where the loop hangs the oscillator's base and band mirror gates on it.
Unloaded, the bias's vmid loop rang after each comparison and reached vctrl through the open
preset switch. A vdd without its 1 Ω, a Miller capacitor of 17 µm square or a zero resistor twice
as long changed nothing, and 10 pF on vmid stopped it. The bench now loads iunit and iamp with
copies of the oscillator's mirror gates, and the two comparisons at each offset repeat within
0.02 fC at ff_cold.

The bench deck of commit 23343d0 was run alone through each corner's header of the model bench,
with the PFD schematic and the pump extracted by ``make extracted`` on the same commit, with the
reference currents of the runs above. The model's static offset was taken with
``modelrun.static_offset`` on those runs' fits with the new transfers in place, and bandwidth and
phase margin on those transfers and the runs' band tables (the model bench itself was not run,
so its other figures are the earlier ones):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before → after
     - ss_hot, before → after
     - ff_cold, before → after
   * - largest move of f (%)
     - −0.063 (band 0, 0.40 V)
     - −0.060 (band 1, 0.45 V)
     - −0.041 (band 0, 0.50 V)
   * - typical move of f (%)
     - 0.012
     - 0.012
     - 0.013
   * - largest move of icp (%), typical
     - −0.063 (band 7, 0.80 V), 0.025
     - −0.157 (band 7, 0.80 V), 0.040
     - +0.021 (band 0, 0.30 V), 0.005
   * - band 7 with vctrl at vdd (GHz)
     - 1.4992 → 1.4999
     - 1.2687 → 1.2690
     - 1.8175 → 1.8190
   * - f_low_ghz
     - 0.5066 → 0.5063
     - 0.4641 → 0.4640
     - 0.5570 → 0.5568
   * - f_high_ghz
     - 1.3964 → 1.3963
     - 1.1815 → 1.1813
     - 1.6483 → 1.6484
   * - overlap_pct
     - 63.80 → 63.79
     - 65.99 → 65.93
     - 61.43 → 61.45
   * - band_step_pct
     - 6.407 → 6.409
     - 5.778 → 5.779
     - 7.225 → 7.221
   * - div_margin_pct
     - 100.11 → 100.02
     - 136.46 → 136.40
     - 65.06 → 64.92
   * - drift_margin_mv
     - 58.56 → 58.74
     - 27.37 → 27.37
     - 46.20 → 46.20
   * - drift_zero_pct
     - 0.0092 → 0.0350
     - 0.0300 → 0.0599
     - 0.0080 → 0.0391
   * - CPU of vco_tune, both runs (s)
     - 88 → 288
     - 73 → 232
     - 90 → 328
   * - CPU of vco_drift (s)
     - 28 → 100
     - 34 → 117
     - 27 → 85

The table moved by less than 0.07 % in frequency and 0.16 % in pump reference current, and
no judged figure but drift_zero_pct moved by more than 0.3 % of its margin. The drift bench's
reading at the calibration temperature moved most, and it now reads up to 0.060 % above the
oscillator bench at 0.80 V (ss_hot, band 5), against the 0.1 % of row drift_reading. Band 5
alone at ss_hot was run through both benches with one load left out at a time: the difference
was 0.016 % with the old loads, 0.060 % with the new ones, 0.031 % without the pump and 0.045 %
without the prescaler. The drift bench reads its 0.80 V points 9 ns after a 0.5 V step of
vctrl, where the oscillator bench steps by 50 mV, and most of the rise comes with the pump.

The benches take 3.2 to 3.6 times their earlier CPU, on a machine shared with other runs. In the
band 5 runs at ss_hot the oscillator bench took 10.5 s with the old loads and 37.0 s with the new
ones, and leaving out the pump, the output buffer or the prescaler saved 14.4, 11.8 and 11.4 s.
KLU saved 5 % there and read the same frequencies within 0.001 %, and it was not adopted. At
ss_hot the operating point of the loaded benches is found only by source stepping, after gmin
stepping fails, and it converged in every run. ``make supply`` (tt, schematic pump) read a
pushing of 0.6643 GHz/V instead of 0.665 GHz/V. The pump benches (``benches/pump.sp``,
``benches/cp_step.sp``), in which the oscillator only feeds icp_ref, and the jitter decks keep
the kit inverters on vco_out, and ``benches/jitter_ring.sp``, ``benches/jitter_ring_noise.sp``
and ``benches/jitter_split.sp`` keep the ideal source on icp_ref.

Jitter margin on the transistors' loop gain
-------------------------------------------

Row jitter was judged at one lock point a corner, on the model's pump gain, which is 4 to 15 %
above the transistors'. Taken at the lock point of lowest f_c and largest share of iunit's
mirrors in I_t (ss_hot, N = 18, band 5, vctrl 0.382 V) with the jitter decks loaded as in the
loop, the estimate was 15.84 ps, and 16.71 ps with the pump gain at 0.90 of the model's (ring
10.59 ps, chain 12.85 ps), against the 13.5 ps that keeps 1.5 ps of margin. At 1 MHz the bias
gave 64 % of the chain's noise (the unit-current device xu 34 %, the vmid divider and buffer the
rest) and the tail diode xnd 20 %. The attempts below are chain figures at that point and gain,
from ``benches/jitter_noise.sp`` run alone through the ss_hot netlist of run
``build/signoff/c_base_ss`` (commit 1b4be5e, pump extracted, bias and oscillator schematic),
with the bias start bench run the same way.

- An RC on iunit, 40 kΩ rppd into 10 pF cap_cmim, with the mirrors as they were: chain 9.06 ps,
  but the bias settled 2.43 µs after the supply step (row bias_start, 2 µs), and the resistor gave
  23 % of what was left. Bias start bounds the time constant to about 0.4 µs, and at that time
  constant a resistor quiet enough to help needs about 40 pF, which the area budget does not hold.
- xu and the oscillator's base and band mirrors at a lower W/L, for a larger overdrive and less
  noise against their current: 16u/4u gave 8.83 ps and 16u/6u 7.31 ps, but the vmid buffer ran
  out of range at ss_hot (vmid 0.482 V for 0.513 V and the unit current 8 % low at 16u/4u, 20 %
  low at 16u/6u, where the bias also took 2.13 µs after the ramp).
- W/L 8, which the buffer still holds, with a resistor from the buffer to iunit working into the
  mirrors' own gate: at 32u/4u, 10.39, 9.00, 8.46 and 8.25 ps with 0, 15, 30 and 40 kΩ (bias
  start 0.29, 0.74, 1.30 and 1.68 µs); at 40u/5u with 20 kΩ, 8.10 ps and 1.44 µs. A band change
  (3 to 4 at vctrl 0.45 V, ss_hot, bias and oscillator alone, ``.tran`` 1.3 µs) then moved iunit
  by 30 mV through the switched-off mirrors' channel charge, and the ring was still 1.84 % fast
  160 ns later, when the band search's window opens.
- 40u/5u a unit, 20 kΩ, and a PMOS dump switch on each band mirror that takes an unused
  band's current to vss, so the mirror stays saturated with its drain near nsum (commit
  f08932d): chain 8.21 ps, and the same band change leaves the ring within 0.01 % after 10 ns.
  The bands then sat 0.5 to 0.8 % lower, N = 19 at ss_hot took bands 5 and 6 instead of 4 and 5,
  and its lock point at 0.358 V drifted to the window's edge at 150 °C (row drift −0.21 mV,
  ``signoff sim signoff/sibpll.toml model --corner ss_hot``).
- Kept (commit 4b40560): the same with the oscillator's mirrors 1 % wider than xu, which puts
  the bands back. At the point of lowest f_c, ``signoff sim signoff/sibpll.toml model`` at each
  corner gives 12.29, 12.70 and 11.09 ps (tt, ss_hot, ff_cold), and 13.03, 13.47 and 11.74 ps
  with the pump gain at 0.90 of the model's, with drift 41.2, 35.0 and 44.2 mV, bias start 1.33,
  1.45 and 1.25 µs, and every other row of the bench met. The dumped current costs 0.31 mW at tt
  in band 2, where the loop bench locks N = 18 (DC operating point of bias, oscillator and idle
  pump at vctrl 0.631 V, with and without the dump switches, commit f08932d), about 2.93 mW for
  the IP against its 3.0 mW budget. The loop bench was not run on this design. The new devices
  add about 2150 µm² of active area (W·(L + 0.8 µm) summed over bias, oscillator, PFD, divider
  and output buffer, 3925 against 1770 µm²), an estimate, since only the pump is drawn.

- The ring's starving mirrors at half their width (xnd, xnp, xpp, xcp, xrg, xrl and the six
  starving devices), for twice the overdrive, on commit bc30f88 (``signoff sim
  signoff/sibpll.toml model --corner tt``): the bands ran 16 to 20 % slower (band 7 up to 1.171
  GHz at tt, so about 0.99 GHz at ss_hot, under row range_high), and the kick deck found no
  falling edge of r2 in one stretch at N = 16, band 4. Not kept.

Not met: all ten lock points at ss_hot, budgeted outside the bench, showed that the lowest
divide ratio, not the lowest f_c, sets the worst total (13.68 ps at N = 16 against 12.70 ps at
N = 18), and the bench now takes that point as well (commit f77b140). There the model bench gives
13.76, 13.68 and 12.99 ps, and 14.54, 14.46 and 13.71 ps at 0.90 of the gain, so the 1.5 ps of
margin is missed by 1.04, 0.96 and 0.21 ps, while row jitter holds at every corner. The chain's
largest source is now the tail diode xnd (44 % at 1 MHz), which shares its length and overdrive
with the ring's starving devices, and the ring gives 10.4 to 11.0 ps, so the rest has to come from
the ring and its starving mirrors.

     - tt
     - ss_hot
     - ff_cold
   * - zero of net charge at the lock vctrl, before (ps)
     - 24.5
     - −5.6
     - 21.7
   * - zero of net charge at the lock vctrl, now (ps)
     - −0.2
     - −40.0
     - 5.6
   * - model's static offset, now (ps)
     - −0.2
     - −40.2
     - 5.6
   * - transistor lock run (ps)
     - −2.3
     - −39.9
     - 4.3
   * - slopes at 0.30 V
     - 0.768 to 1.172
     - 0.831 to 1.085
     - 0.721 to 1.334
   * - slopes at the lock vctrl
     - 0.956 to 1.094
     - 0.935 to 1.088
     - 0.852 to 1.155
   * - slopes at 0.80 V
     - 0.929 to 1.094
     - 0.930 to 1.063
     - 0.939 to 1.120
   * - bandwidth, phase margin
     - 2.163 to 2.337 MHz, 60.7°
     - 1.742 to 2.010 MHz, 60.9°
     - 2.516 to 2.642 MHz, 60.1°

The model now settles within 2.1 ps of the transistors at every corner. Rows pfd_gain_low and
pfd_gain_high miss at 0.30 V at every corner, by more than with the earlier drivers (0.806 to
1.348), and ff_cold also misses at its lock vctrl.

The miss at 0.30 V has one main cause. While only one pulse is on, the replica amplifier lets
idle move by up to 23 mV from vctrl (+300 ps at tt), and when the second pulse starts, its
source node, which followed idle through the idle-side switch, is moved to vctrl. At 0.30 V the
down switch runs in deep triode, so sd follows whichever node it is switched to, and its charge
goes into vctrl. At tt the up pulse of +300 ps delivered 6.62 fC more than that of +100 ps,
against 7.54 fC at the DC current: aligned on the fdiv edge, the difference reached 7.9 fC while
only the up pulse was on and lost 1.4 fC in the 150 ps after the down switch turned on, when sd
sat 17 mV lower in the longer comparison. At the lock vctrl sd sits 0.1 V below vctrl and the
same two comparisons differ by 9.55 fC against 9.80 fC.

Transfer at the window ends: PFD reset pulse
--------------------------------------------

Attempt 1. The PFD's two reset delay inverters were made 0.8 µm and 0.3 µm long instead of
0.5 µm (``ip/pfd.sp``), on the bench deck of commit 51252bd, which drives the inputs as in the
loop but leaves iunit unloaded, at tt and 0.30 V. The slopes were 0.770 to 1.163 with the longer
pulse and 0.780 to 1.268 with the shorter one, against 0.768 to 1.172. The pulse length does not
reach the charge that the second pulse's switch moves, and a shorter pulse ends before the
drivers settle. Not kept.

Transfer at the window ends: wider down current source
------------------------------------------------------

Attempt 2. The pump's down source xnd and its diode xnr were made twice as wide at the same
length, so that xnd stays further out of triode at 0.30 V, in the merged extracted netlist (not
drawn), on the same deck. The slopes at 0.30 V were 0.749 to 1.159 at tt and 0.740 to 1.406 at
ff_cold, against 0.768 to 1.172 and 0.742 to 1.412. Not kept.

Transfer at the window ends: capacitor on idle
----------------------------------------------

Attempt 3. A cap_cmim of 36.5 µm square (2 pF) from idle to vss was added to the pump in the
merged extracted netlist (not drawn), so that idle moves less while one pulse is on. The tt and
ss_hot figures are from the deck of commit 51252bd, whose comparisons repeat within 0.01 fC at
those corners, and the ff_cold figures from that of 23343d0:

.. list-table::
   :header-rows: 1

   * - Slopes
     - tt
     - ss_hot
     - ff_cold
   * - at 0.30 V
     - 0.955 to 1.115
     - 0.960 to 1.092
     - 0.958 to 1.174
   * - at the lock vctrl
     - 0.994 to 1.113
     - 0.984 to 1.094
     - 0.983 to 1.170
   * - at 0.80 V
     - 0.985 to 1.102
     - 0.988 to 1.078
     - 0.987 to 1.111
   * - zero of net charge at the lock vctrl (ps)
     - −1.2
     - −39.5
     - 10.1

Rows pfd_gain_low and pfd_gain_high would hold at tt and ss_hot. At ff_cold the slope from −50 to
−25 ps stays at 1.174 at 0.30 V (1.181 with 4 pF) and 1.170 at the lock vctrl. With the 2 pF and
the PFD's reset delay inverters 0.8 µm long, ff_cold gives 0.957 to 1.160 at 0.30 V and 0.982 to
1.151 at the lock vctrl, and with them 1.2 µm long 0.959 to 1.161 and 0.982 to 1.148, while the
zero of net charge at the lock vctrl moves from 10.1 to 14.0 and 19.0 ps. Not kept: the capacitor would have to be
drawn in ``layout/cp.tcl`` and checked in ``signoff run signoff/cp.toml``, and it does not make
the rows hold at ff_cold. Still open: rows pfd_gain_low and pfd_gain_high miss at every corner
with the present pump and PFD.

Bandgap core for vmid: start-up, a second operating point and flicker
---------------------------------------------------------------------

vmid now comes from a current-mode bandgap core (npn13G2, one and eight units, rppd r0, r1 and
r2) through the vmid buffer, in place of the 11/24 divider of vdd. Four faults were met on the
way, each in a study run through the corner netlists outside sign-off:

- A complementary input pair in the core's amplifier moved vref by 89 mV/V of supply, since its
  pmos half is referred to vss while bg must follow vdd. An nmos pair with a pmos mirror load
  at the branch mirrors' current density moves it by 8 to 12 mV/V.
- With the model's self-heating node the supply-ramp run of ``bias_start.sp`` stopped on a time
  step of 1e-19 s at ff_cold; the devices carry 2 µA, so self-heating is left out (selft=0).
- A start-up device of 1u/0.5u, and of 0.3u/2u at tt, took turns with the core in a relaxation
  oscillation while the ramp passed 0.7 V; 0.3u/5u starts the core at every corner tried.
- With r1b equal to r1a, the transient's operating point at ss, 1.2 V, −40 °C settled with na at
  0.41 V and vmid at 0.23 V, the diodes off, and the ring ran 30 % slow. r1b 3 % short makes
  that state move towards the right one; operating points at twelve corners and crossings at
  five supplies then agree in DC and transient.

The core's noise was the next fault. With branch mirrors of 8u/2u the model bench at tt read
row jitter at 16.98 ps against 15 ps, the unit-current chain's share having risen from about 9 to
13.7 ps, 45 % of it from the mirrors xbn and xbo. A noise run of the bias alone at tt puts
vmid's noise at 220 nV/√Hz at 1 MHz, white there and ten times a resistive divider's: a branch
of a few µA with a few hundred mV of headroom cannot be quieter. Three designs were run through
the model bench at tt, ss_hot and ff_cold (schematic, signoff sim outside CI; the first on commit
20a3938, the second on a copy of the bias block):

1. Mirrors of 32u/8u and amplifier devices at four times their area, against flicker: row
   jitter 16.25, 17.62 and 13.21 ps. Flicker was not the cause.
2. 2 pF of cap_cmim on vref, a pole near 0.9 MHz with r2: 14.54, 15.35 and 12.64 ps, and row
   bias_start 1.89 µs at ss_hot; 4 pF took bias_start to 2.10 µs there.
3. vref through 4 MΩ of rhigh onto 0.5 pF, a pole near 80 kHz, with a pass gate that shorts the
   resistor during a power-up pulse (1.5 pF and 1.5 MΩ on the supply, two inverters, about 1.2
   to 1.9 µs long) while the core starts: vmid's noise at 1 MHz falls to 31 nV/√Hz, bias_start
   is 1.25 to 1.69 µs at the three corners and at ss_cold and ff_hot_low, and row jitter reads
   12.78, 13.11 and 12.03 ps (commit 53ef47d), inside the 13.5 ps that keeps 10 % of margin. A
   first pulse of about 1 µs and a 1 MΩ, 2 pF filter left vref's filter 5 % short when the
   pulse ended at ss_hot and ff_hot_low, and bias_start at 2.07 and 2.10 µs.

The third is the design.

Filter bypass lifted by the supply's slope
------------------------------------------

The bypass across the vref filter was held by a pulse that the supply's slope lifted through
1.5 pF into 1.5 MΩ. On a ramp of a few microseconds the pulse ended before the core had settled,
and vrf then followed vref through 4 MΩ onto 0.5 pF. With only the ramp of
``benches/bias_start.sp`` changed, the bias started in 3.05 and 4.61 µs at tt for ramps of 5 and
10 µs, 1.52 and 5.32 µs at ss_hot and 3.59 and 2.89 µs at ff_cold (commit 359560a), against the
2 µs of row bias_start. The bench ran only a 10 ns step and a 100 µs ramp, which both passed.

Fixed: a ready detector in the bias holds the bypass closed. It needs the core up (sy low) and
bg above an nmos threshold, which puts the branch mirrors in saturation from about 0.8 V of
supply. A 1/128 copy of a branch current then charges 80 µm² of nmos gate and opens the bypass
4 to 6 µs later, and either condition failing discharges it. The bench runs supply shapes of
10 ns, 1, 5, 10, 20 and 100 µs side by side, and row bias_start takes the slowest.

vref filter node and pass gate under strikes
--------------------------------------------

A 0.2 pC strike on vrf, 0.5 pF behind 4 MΩ, moved the band unit current by +21 to +34 % or
−43 to −47 % and kept it more than 1 % off for about 12 µs. A −0.2 pC strike on vref moved it by
16 to 29 % for about 9 µs, because the pass gate's nmos conducts once vref falls below vss and
drains vrf into vref. Every other diffusion node of the bias moved it by 1.3 % or less (commit
359560a).

Fixed: the filter keeps its pole near 80 kHz with 163 kΩ of rppd onto 12 pF of cap_cmim, so
0.2 pC moves vrf by 15 to 18 mV and the band unit current by at most 2.25 %. The bypass is a
T-switch of two nmos whose middle node is held at vdd while it is open, so the inner switch's gate
stays 0.55 V below both of its ends whatever a strike does to vref. vref charges the larger
capacitor through an output branch of eight branch units into r2/8. Bench ``bias_strike`` strikes
every net of the bias that touches a junction with ±0.2 pC, and row bias_strike holds the largest
move at 5 %.

Attempts on the way to the ready detector and the larger filter
----------------------------------------------------------------

Each was a study run of the bias alone through the corner netlists, outside sign-off, with the
six supply shapes of the bias start bench, unless a bench is named.

- The eight-unit output branch with the core's start-up and amplifier as they were: the core
  took about 2 µs to bring vref up, since a 0.3u/5u device and a 10 µA amplifier tail pull ten
  branch gates on bg in place of three. The detector of that try sensed the supply through a
  PMOS whose gate was vref, and its timer ran 1.5 µs, so the bypass opened before vref had
  settled and at 0.6 V of a 100 µs ramp. Bias start after the step read 4.47, 6.27 and 3.43 µs
  at tt, ss_hot and ff_cold. The start-up device is now 1u/1u, the amplifier's tail and load
  are twice as wide, the supply is sensed on bg, and the timer runs 4 to 6 µs.
- An output branch of four units into 14 pF stopped on a time step of 6e-20 s at the npn of the
  core 1.1 µs after the supply step at tt, and was not pursued.
- With the timer's slow node read by two plain inverters, the clamp of the T-switch turned on
  while the switch still conducted and took 44 mV off vrf when the bypass opened, and bias start
  after the step read 4.3 to 5.7 µs at tt and ss_hot. A weak PMOS now latches the timer node
  once the first inverter has switched. An amplifier four times as wide moved vref by −1.6 mV at
  ss_hot and gained no speed over twice as wide.
- A 2 µs timer opened the bypass at 0.94 V on the 10 µs ramp, before vref had reached its final
  value, and bias start read 1.26 to 1.89 µs at tt for that ramp. The timer's capacitor is now
  10/8 µm.
- 21 pF of nmos gate (36 fingers of 10/5 µm, 10.9 to 12.3 fF/µm² at vrf's level) behind 96 kΩ
  met every bias figure, the worst strike moving the band current by 1.30 %, but broke the DC
  sweeps of the loop's benches. In ``benches/cp_ratio.sp`` at ff_cold, which sweeps vctrl and the
  band codes with the bias inside, vref wandered between 0.27 and 0.56 V from one point to the
  next, the pump currents read up to 1.4 % off, and one lock point's f_c rose to 3.18 MHz, so
  row bandwidth missed its 3 MHz (model bench at ff_cold on commit 2316455). Four fingers passed
  and eighteen failed, and the same deck with an ideal capacitor or cap_cmim in place of the gate
  agrees with the old bias within 0.05 %. The gate also leaked 7 pA/µm², which took 1.3 to
  2.5 mV off vrf. The filter is now cap_cmim.
- A T-switch of two transmission gates with its middle node held at vss leaked from vrf into the
  middle node through the inner nmos at 125 °C, which took 2.4 mV off vrf through 163 kΩ at
  ss_hot. A 1u/2u inner nmos cut that to 0.42 mV but slowed the charge of the filter, and bias
  start after the step read 2.04 µs at ss_hot. Holding the middle node at vdd leaves the inner
  nmos with its gate below both ends, and vrf now equals vref within 0.01 mV at every corner.

Bands re-centred for the wired ring and the slow and cold crossing
------------------------------------------------------------------

With the wire estimates in ``ip/vco.sp`` (rule beside them) band 7 at vctrl 0.80 V ran at
1.012 GHz at ss, 1.14 V, −40 °C, and at 1.035 GHz at −15 °C, so a calibration at −15 °C that
then cools by 25 K would have taken vctrl to 0.79 V. A unit resistor R_u 7 % short (12.4 µm
segments in place of 13.3 µm) took band 7 there to 1.04 GHz but moved the lock point of N 20 at
ss_hot to band 7 at 0.353 V, and row drift at ss_hot to −18.4 mV (model bench on a copy with the
2 pF vref capacitor, schematic). 3 % short (12.9 µm) gives 1.027 GHz at ss, 1.14 V, −40 °C and
1.049 GHz at −15 °C, and row drift 41.4, 38.8 and 78.9 mV at tt, ss_hot and ff_cold (commit
53ef47d).

Supply pushing at ss_hot: the ring's own dependence
---------------------------------------------------

With vmid from the bandgap core, the drift bench's supply pushing (largest over the lock points
and band 4 at 0.55 V, 1.14 to 1.26 V) is 0.288 GHz/V at tt and 0.144 GHz/V at ff_cold, but
0.470 GHz/V at ss_hot, at band 7 near 0.41 V (model bench, commit 53ef47d, against the 0.665
GHz/V of the divider at band 4 and tt). Row drift_supply then misses at ss_hot by 50 mV: a 60 mV
supply rise after calibration at 1.14 V takes the lock point below the window. At ss, 125 °C,
wcs passives, band 7 at 0.46 V, the pump copy of the ring's current moves by 2.2 % from 1.14 to
1.26 V, half of it vmid (the buffer's offset moves from −12 to −7 mV while vref moves by
12 mV/V), and the frequency by 5.9 %, so the ring at a fixed current gives about 0.33 to
0.36 GHz/V by itself, over the row. Three changes of the ring were run there with
``vco_supply.sp`` at band 7 and vctrl 0.46 V (study runs through the corner netlist, outside CI):

1. Starving devices, their diodes and the pump copy at twice length and width: the ring was no
   longer starved, ran at 1.77 GHz and moved by 3.7 GHz/V (typical passives).
2. PMOS starvers and their diode at twice width: 0.85 GHz/V.
3. PMOS starvers and their diode at 0.75 of their width: 0.38 GHz/V, and band 7 at 0.80 V fell
   to 0.992 GHz at ss, 1.14 V, −40 °C, out of range.

A fourth, longer loads (8u/4u) in the vmid buffer's pmos half, left vmid's supply slope as it
was. The more the ring is starved, the less it follows the supply and the less range it keeps
at the slow and cold crossing, so the step that would meet both is a regulated supply for the
ring, which is not built. Rows supply_pushing and drift_supply stay on the pending list at
ss_hot with these figures.

Divider top-frequency bench at ss_cold
--------------------------------------

In the first ``make crossings`` on commit 53ef47d, ``div_fmax`` failed to run at ss_cold (ss,
1.14 V, −40 °C): gmin and source stepping failed, and the transient operating point stopped on
node rst with its time step too small. Cause: the dividers are dynamic logic whose stored nodes,
with clk low at the start, are held only by leakage of 10 to 40 fA there, far below the solver's
current tolerance, as ``div_ratio`` had shown earlier (``doc/crossings.rst``). Fix: the bench
starts each of its five dividers with ``.ic`` as rst leaves them, the prescaler in state 001, the
count at 00 and the retimed swallow bits at that divider's own S. The next ``make crossings``
(commit e5db1b3) ran it at ss_cold: ratio error 0.0003, counting right up to 3.00 GHz or more,
177.5 % over band 7 at vdd.

Oscillator bench started from a ramped supply
---------------------------------------------

The first version of ``benches/vco.sp`` ramped the supply from 0 V so that the ring would
start without an initial condition on an inner net. The unit diode alone then charges the
band mirrors' 15 pF of gate on iunit with a time constant near 40 ns, so over the bench's window
of 14 to 30 ns the ring was still slowing, and band 7 at 0.80 V read 1.617 GHz at tt against
1.316 GHz once settled (study runs through the corner netlist with the schematic). The bench now
starts from the operating point at the full supply with ``.ic v(xdut.r1)=0``, as the band table
does.

Drawn ring faster than its schematic
------------------------------------

The first extraction of the drawn oscillator (``layout/vco.tcl``, capacitance only) runs band 7
at vctrl 0.80 V at 1.994, 1.651 and 2.491 GHz at tt, ss_hot and ff_cold (bench vco through a
scratch configuration, outside CI), against 1.316, 1.138 and 1.517 GHz on the schematic with its
wire estimates and 1.424 GHz at tt without them. The layout splits each ring inverter into
fingers of 3.75 µm (four for the pmos, two for the nmos), where the schematic writes one finger
of 15 and 7.5 µm. Study runs at tt with the bench's deck locate it: the schematic's ring
inverters with the drawn drain areas but one finger each read 1.437 GHz, the same inverters
written with ng=4 and ng=2 read 1.826 GHz, the extracted inverter fingers alone in the schematic
2.398 GHz, and the extracted starving devices alone 1.402 GHz. In the models, the finger split
itself, not the wiring, accounts for most of the difference. Its mechanism in the model has not
been traced. Physically the three forms differ only in drain junctions and gate resistance, so the readings
differ by more than the drawing explains, and ``layout/merge_fingers.py``, which writes fingers as one
device with ``ng`` fingers as for the pump, would itself move the ring by about a quarter. Which
form the model reads correctly is to be settled before the schematic follows the drawn fingers,
the bands are re-centred and the loop benches take the extracted ring.

The finger split does not explain it. In the kit's model four separate 3.75 µm fingers carry the
gate capacitance of one 15 µm finger within 1 % and its current within 10 %, and an unloaded
three-stage ring of each runs at 6.86 and 6.94 GHz. The cause is the model's ``pre_layout``
instance switch, which the sign-off command sets to 0 on every extracted MOS. At 0 the model
leaves the gate's fringe to its contacts to the extractor, and Magic extracts 0.58 fF between r1
and the diffusions of the stage it drives where the switch removes about 7 fF. The same extracted
netlist read with ``pre_layout=1`` runs at 1.428 GHz at tt, 8 % above the schematic with its
estimates. The 1.826 GHz of the ``ng`` form comes from the model dividing a device's outer gate
fringe by its finger count, so minimum-length fingers must be written as separate devices and
``layout/merge_fingers.py`` must not merge them. The extracted blocks are still read as the
sign-off command writes them; reading them with ``pre_layout=1`` and the schematic as drawn are
the next changes of the oscillator.

Loop model of one band read the bench's default band
----------------------------------------------------

The first loop bench that fitted the model on the preset band alone ran at tt (band 3) and
stopped at ss_hot (band 6): the model's run from the lock run's start ended with "band 3 is not
in the fit" (``signoff sim signoff/sibpll.toml loop --corner ss_hot`` on the tree of commit
f8817cc, after 762 s of CPU). ``benches/step_tb.sv`` declares its band as 3 and sets the band
of its plusarg at time 0, while the fit file raised its loaded flag at time 0 as well. Icarus
ran the oscillator's first read of the table before the bench's assignment, so every step run
of the model bench at a band other than 3 spent up to its first 1 ns step at band 3's frequency
too. Fixed: the fit file raises its loaded flag one delta later (``#0``), after every block's
start at time 0, and a test runs the step response of fits that hold band 0, 5 or 7 alone.

Loop bench listed first in its configuration
--------------------------------------------

To start the loop bench's corners ahead of the model bench's on a machine with fewer cores than
bench processes, its ``[[bench]]`` entry was moved to the top of ``signoff/sibpll.toml``. The
sign-off command does not follow that order. With fake command benches that only note their
start (a scratch copy of the project, ``signoff run`` under ``taskset`` on two and on four
cores), it started the model bench's corners first either way, and then the loop bench's, the
pump's, the logic, the flow and the project's own deck benches, which is the order in which the
rows name them, the locked rows first. The entry was put back. The loop bench's ngspice runs
take their slots ahead of every other bench's instead (datasheet, "Runs and cores"), and the
order of the bench processes is left to the sign-off command.

Strike runs of 4.5 µs judged short of their stop
------------------------------------------------

The first campaign runs at the bias's vrf and vref (eight cases at tt, 4.55 µs of closed loop
each, ``signoff sim benches/strikes.toml strikes --corner tt`` on commit 54e6bd0) all simulated
to the end and were all recorded as failed: "run ends at 4.547e-06 s, before its stop at
4.547e-06 s". The loop stimulus wrote the stop time with six significant digits, which at 4.5 µs
resolve only 5 ps, while the campaign measured against the stop it had asked for, with 1 ps of
tolerance. Earlier cases stopped below 1 µs, where six digits resolve 0.5 ps. Fixed: the stimulus
writes the stop to 1 fs, every case is measured up to the stop its own stimulus wrote, and
``--remeasure`` takes a failed case again when its run wrote its record. The eight records were
measured again that way (``doc/strikes.rst``).

Model bench stopped at its limit on two cores
---------------------------------------------

The fresh-clone ``.ci/run`` of commit b509a1f pinned to two cores (``taskset -c 0,1``) took
78.5 minutes of ``make test`` and 151.6 CPU-minutes, and ended SIGNOFF FAIL. The sign-off command
ran two bench processes at a time, and the loop bench's ngspice runs, which take the slots first,
held both slots through its closed runs while the model bench at ff_cold waited, until that
bench reached its 30-minute limit. Every row of the model bench at ff_cold then had no value.
The model bench's limit is now 90 minutes, as the loop bench's. That change has not been run on
two cores.

Oscillator written as drawn ran fast and locked a band lower
------------------------------------------------------------

``ip/vco.sp`` wrote each ring inverter as one 15 µm pmos and one 7.5 µm nmos finger with
single-finger junctions (5.1 and 2.55 µm² of drain area), while ``layout/vco.tcl`` draws them in
3.75 µm fingers on shared strips (2.85 and 1.425 µm²). Written as drawn (commit 465792c with
``ip/vco.sp`` so rewritten, bench ``vco_reading`` through ``signoff sim --schematic`` at tt),
band 7 at 0.80 V moved from 1.309 to 1.455 GHz and band 0 at 0.30 V from 0.472 to 0.586 GHz.
Every divide ratio then locked a band lower, at less ring current, and the model bench
(``signoff sim signoff/sibpll.toml model`` on that schematic, outside CI) printed jitter at
17.08, 15.76 and 20.80 ps (tt, ss_hot, ff_cold) against 15, the ring's part at ff_cold rising
from 9.30 ps (band 1) to 19.26 ps (band 0), with drift at −5.6 mV at ss_hot. The old schematic's
extra junction capacitance had been holding the ring's current up at each frequency. Fixed: the
ring's fingers are 4.25 µm in the layout and the schematic (17 and 8.5 µm an inverter), which
puts band 7 at 1.300 GHz and band 0 at 0.483 GHz at tt, within 1 % and 2.4 % of the old table,
on more gate area; the same model bench on the 4.25 µm ring printed jitter at 13.51 ps (tt) and
14.06 ps (ss_hot) and drift at 55.3 and 17.7 mV. Widths of 4, 4.5, 5 and 6 µm were read in the
same deck at tt (1.374, 1.232, 1.113 and 0.928 GHz at band 7): 4.5 µm and wider would leave band 7
near or under 1.0 GHz at ss_hot.

DC sweep stopped at ff_cold
---------------------------

With the 4.25 µm ring, ``benches/cp_ratio.sp`` at ff_cold (model bench, ``signoff sim`` outside
CI) stopped part way through its nested sweep of 264 points: from one point to the next at
band 4, Newton's default 100 iterations ran out, dynamic and true gmin stepping and source
stepping failed, and the transient operating point that ngspice tried last failed too. The bias
block's bandgap core and latch and the ring together leave the sweep's operating points close
to where Newton stalls. Fixed: the DC sweep decks that hold the bias and the oscillator
(``cp_ratio``, ``pump_ratio``, ``pump``) give Newton 500 iterations a point
(``.options itl1=500 itl2=500``); the deck then ran all 264 points with no gmin stepping at all.
The 21 pF nmos-gate filter of "Attempts on the way to the ready detector and the larger filter"
broke the same sweep at the same corner; it has not been run again with the new limit.

The limit of 500 cost CPU where it was not needed: at every new band or pump state the sweep
restarts far from its last point, and Newton spent up to 500 iterations there before gmin
stepping took over, so cp_ratio took 122 to 145 CPU-s a corner against 26 to 28 s before the
drawn fingers (fresh-clone ``.ci/run`` of commit 08a7936 against that of commit 1ca9304). The
same decks of that run, rerun outside CI with ``itl2=150`` and the default ``itl1``, met every
point of cp_ratio within 1.6e-6 (0.13 % on one hold current of 5.5 pA at tt) and every figure of
pump_ratio and pump (tt, ss_hot, ff_cold) exactly, in 45 to 67 CPU-s for cp_ratio, 44 to 106 s for
pump_ratio and 11 to 27 s for pump. With the default limits cp_ratio at ff_cold completed but
landed on other operating points, up to 1.87 times off in current, and with ``itl1=500`` alone
0.44 times off. The three decks now take ``itl2=150``.

Divider reset raced the prescaler's first edge
----------------------------------------------

With the oscillator written in its drawn fingers, the loop bench at tt (fresh-clone ``.ci/run``
of commit 7c82dde) stopped at its start runs: "divided edge 0 differs by over 1 ns between
them". The two open-loop runs, at 0.5671 and 0.5571 V, ran their rings edge for edge, but the
divider reset was released at 2 ns through 1 kΩ, and the prescaler's first pre_out edge came at
2.10 ns in one run and 2.12 ns in the other. The counter took that edge in the second run and
not in the first, and the first divided edges fell 16.70 and 11.20 ns. Which edge the counter
takes at a release is a race, and the bench had only been clear of it by where the ring's
edges happened to fall. Fixed: the bench releases the divider reset at 0.5 ns, before the ring's
first edge (1.1 ns at tt) and well before the prescaler's; the two start runs then put the first
divided edges at 2.30 and 2.32 ns (the same decks at tt outside CI). The reference edges still
come no earlier than 5 ns.

Ring supply regulator: the pass device in triode, and a loop with two low poles
-------------------------------------------------------------------------------

Three regulators were drawn up before ``ip/ringreg.sp`` (study decks outside sign-off, a 1 mA
load with 1.4 kΩ standing for the ring, supply rejection at 1 MHz with an ideal 0.5436 V
reference unless said otherwise).

1. One complementary-pair amplifier driving the gate of a 160/0.5 µm pass device directly, 30 pF
   of decoupling: vring 0.985 V, but the pass device sat in triode (0.79 V of source-gate
   voltage against 0.215 V across it), the loop gain was 22.5 dB and the supply rejection
   −16 dB (tt, vmid as reference). A pass device wide enough for saturation puts several pF on
   the amplifier's high-impedance output, a pole near the output's own.
2. The amplifier's error current into a PMOS diode whose mirror is the pass device (600 to
   1000/0.5 µm at 25 to 200 to one), with the whole decoupling on vring: the diode's pole, about
   the pass device's f_T over the ratio, sits within a factor of a few of the output's, and the
   phase margin read 19 to 40° at tt and ff_cold for ratios of 50 to 200, 41 to 64° only at
   25 to one, where the rejection fell to −12 to −21 dB. Shorter pass devices bought margin only
   with rejection: 300/0.13 µm read 62 to 76° and −15 to −20 dB.
3. The same with the reference taken from vmid: vmid carries the vmid buffer's supply ripple,
   −30.4 dB at 1 MHz at tt and −24.8 dB at ss_hot, and 31 nV/√Hz, so vring's rejection was
   −17.9 and −13.1 dB at 1 MHz, rose to +7 dB at 30 MHz at ss_hot, and vring's noise was 55 to
   64 nV/√Hz at 1 MHz.

Fixed, as far as the regulator alone goes: 200 to one with 120 µA tails and wider input pairs for
the loop gain, most of the decoupling (40 pF) behind about 0.2 kΩ, whose zero near 20 MHz gives
50 to 77° of margin at every corner and load, and the bias's filtered reference vrf brought out
as a port. Still open: its rejection is −20 to −24 dB at 1 MHz and −3 to −18 dB at 30 MHz, and
its noise 37 to 42 nV/√Hz, both short of what the ring on a 1.0 V rail needs (datasheet, "What
the ring needs from it"), so the ring is not on its rail yet.

The regulator's planted fault read as an error, and the flow under make -j2
---------------------------------------------------------------------------

The fresh-clone ``.ci/run`` of commit f22cb52 ended SIGNOFF FAIL on two items. First, the fault
``ringreg_no_zero`` was not counted as caught: with the zero gone the regulator's transient no
longer settled, the one bench that held the loop gain, the supply decks and the transient exited
with an error, and an error drops every figure of the run, so row ringreg_pm was not measured
rather than missed. Fixed: the transient is a bench of its own (``ringreg_start``); on a patched
copy bench ``ringreg`` then prints 15.83° at tt and misses the row. Second, the flow bench
stopped at its floorplan with "No rule to make target ... 2_1_floorplan.sdc": ``make test`` now
runs the unit tests beside the sign-off with ``make -j2``, and the flow's makefile, reached
through the sign-off command, inherited the -j from MAKEFLAGS and started a step before the file
it needs existed. Fixed: ``flow/run.sh`` clears MAKEFLAGS, MFLAGS and MAKELEVEL; with
MAKEFLAGS=-j2 the flow bench failed the same way before the fix and met its three rows after it
(``signoff sim signoff/sibpll.toml flow``, outside CI).

Top band short of 1.0 GHz at slow devices, 1.14 V and −40 °C
-------------------------------------------------------------

With the slow corner's passives (rppd, cap_cmim and HBT at wcs) band 7 reached 0.943 GHz at
vctrl 0.80 V and 0.998 GHz with vctrl at the rail, so no control voltage gave 1.0 GHz there
(``signoff sim signoff/sibpll.toml model --corner ss_hot``, whose band 7 now also runs at −40 °C).
At a fixed band code and the same tail current (79.2 against 79.1 µA of copy current) the
starved ring ran 16 % slower at −40 °C than at 125 °C, and the top band had been centred with
12.8 % to spare at ss_hot alone. Sign-off pairs slow devices with 125 °C only, and the crossing
of slow devices, 1.14 V and −40 °C had been run with typical passives, before the bias's output
branch and the ring's drawn fingers.

Attempts, each through the model bench at tt, ss_hot and ff_cold (``signoff sim``, outside CI)
or through the tuning deck alone at the crossings named:

1. Every unit mirror of the oscillator 1.25 times as wide (6.31 µm fingers): band 7 reached
   1.046 GHz at the crossing, but the band step grew with the units, so the lock points that band
   search can leave moved further from vmid, and row drift fell from 55.3, 17.7 and 96.1 mV to
   9.2, −19.8 and 13.1 mV (tt, ss_hot, ff_cold). The extra gate on iunit slowed bias start at
   ss_hot from 1.59 to 1.95 µs.
2. The band units alone 1.25 times as wide reached 1.028 GHz at the crossing, with the same
   larger band step; a base of three units 0.992 GHz. Changes to the ring at a fixed current did
   not take its slope with temperature down without slowing it: at band 4 and vctrl 0.55 V, ss
   and 1.14 V, the ring ran 1.23 times as fast at 125 °C as at −40 °C as drawn, 1.17 with
   0.15 µm inverters (10.6 % slower), 1.26 with inverters three quarters as wide, 1.45 with the
   starving devices twice as wide and 1.38 with 20 fF more on each starved node.
3. A base of four units in place of two. Two units of base current renumber the bands by two, so
   at tt and ss_hot every lock point keeps its vctrl in a band two lower, the band step and the
   overlap stay, and the top band gains two steps. Band 7 reaches 1.040 GHz at the crossing, and
   band 0 at 0.30 V reads 0.740 GHz at ff_cold, where N = 16 now locks in band 0 at 0.42 V.

Fixed by the third: ``ip/vco.sp`` and ``layout/vco.tcl`` carry the four-unit base (the band
mirror rows hold eleven units of two fingers in place of nine, and the block is 131.0 µm wide in
place of 109.5 µm), the loop bench's preset bands are 1, 4 and 0, the benches that load iunit as
the oscillator does carry eleven units of gate, and the bias's iunit filter resistor is 16.4 kΩ
in place of 20 kΩ, so that its pole on the larger gate stays where it was (with 20 kΩ bias
start read 1.65, 1.91 and 1.46 µs). The unused units are dumped to vss as before, so the IP
draws two units more in lock.

The same crossing stopped the tuning deck in bands 0 and 2: the operating point failed gmin
stepping, source stepping and the transient start, with NaN at the bias's nodes, while bands 1
and 3 to 7 of the same deck found it. Fixed: ``benches/vco_tune.sp`` puts 1 TΩ from every node
to ground (``rshunt``), with which gmin stepping finds the operating point in every band there;
band 7 at tt and ss_hot and band 0 at ff_cold read the same to 0.01 % with and without the
shunts (band 7 at 0.80 V 1.2986 against 1.2987 GHz at tt; study runs of the tuning deck through
each corner's netlist, outside CI).

The model bench at that crossing stopped the same way in the PFD and pump transfer deck
(``pfd_gain.sp``). With 1 TΩ shunts there it ran at the crossing, but the fresh-clone run of
commit 0dd3dbb found no operating point in the same deck at ss_hot's lock vctrl, and the model
and loop benches at ss_hot gave no figures. Whether the solver lands on the bias's operating
point from its default start is a matter of chance there: over the fifteen transfer decks of
that run and of the crossing, 1 TΩ failed two, none and 10 TΩ failed the crossing's three, and
10, 100 and 300 GΩ and 3 TΩ found every one (first transient of each deck, outside CI). Fixed:
the transfer deck takes 100 GΩ, whose 6 pA at the lock vctrl is a constant 0.1 fC a comparison,
which the transfer's slope does not see.

Band search failed on band 0 at ff_cold on the drawn oscillator
----------------------------------------------------------------

With the base of four units, band 0 with vctrl at vmid runs 0.8748 GHz at ff_cold on the
schematic and 0.9206 GHz on the extraction read with ``pre_layout=1`` (``make vco-readings`` on
the sources of commit b210c6b, bench deck with its vmid case). In the band search's window of 64
reference cycles at N = 16 these are counts of 69.98 and 73.65, and the search fails on band 0
above 70, so a cold start of the drawn oscillator at ff_cold and N = 16 ends in cal_fail. No bench
read that count, since the model bench presets band 0 at ff_cold and judged its lock voltage only.
The model bench now prints it (row search_count_band0, met on the schematic at 69.89 in the
fresh-clone ``.ci/run`` of commit f39f719), and
the oscillator readings give it for each reading.

The tail current is I_t = I_u (B + b) + vctrl/R_d with I_u = vmid/(2.91 R_d), so band 0 at vmid
carries B + 2.91 units and band 7 at 0.80 V carries B + 11.24. A smaller base takes band 7 at ss,
1.14 V, −40 °C down with band 0. Larger band units keep band 7 but widen the band step, and row
drift at ss_hot cannot afford that: the two bands that band search can leave for each N lie one
step apart about vmid, 25 K moves a lock point there by 60 to 90 mV, and the four-unit base
leaves 15.7 mV.

Attempts, each with the tuning deck of every band through each corner's netlist (outside CI) and
where named with the model bench:

1. A base of 2.25 units and band units of 1.25 I_u (ten 5.05 µm fingers a unit, the same 88
   fingers and current): band 0 at vmid counts 54.9 at ff_cold on the schematic and band 7 reaches
   1.040 GHz at the crossing, but band 0 runs under 0.8 GHz over the whole window at tt and
   ss_hot (0.781 and 0.713 GHz at 0.80 V), so it is never used, and the band step is the quarter
   larger one with which the first attempt of the note above lost row drift. Not run further.
2. A base of three units with every unit 1.1 I_u (5.55 µm fingers, the same gate area and
   current), drawn (120.3 × 74.8 µm, DRC and LVS clean outside CI): band 0 at vmid counts 63.84
   on the schematic and 67.95 on the extraction at ff_cold, band 7 reaches 1.038 GHz at the
   crossing. In the fresh-clone ``.ci/run`` of commit b870df7 row drift read 46.4, −23.2 and
   38.4 mV (tt, ss_hot, ff_cold; N = 18 in band 4 at 0.344 V reaches 0.277 V at 150 °C), and
   row drift_supply −12.8 mV at tt as well as −100.5 mV at ss_hot. That run took 67.2 minutes
   and 483 CPU-minutes of ``make test``; its time was not split against the commit before it.
3. A base of three units with every unit 1.05 I_u (5.30 µm fingers): band 7 reaches 1.015 GHz at
   the crossing and band 0 at vmid counts 62.6 at ff_cold on the schematic, but the model bench
   at ss_hot (``signoff sim``, outside CI) read row drift at −11.0 mV (N = 19 in band 5 at
   0.363 V reaches 0.289 V at 150 °C) and drift_supply at −107.2 mV.

Not mended. The oscillator keeps its four-unit base, the schematic meets row search_count_band0
by 0.11 count and the drawn oscillator misses it (pending row ``search-band0-drawn``).
Within row drift the band step cannot grow, so meeting both ends of the range at once needs a
ring whose frequency moves less with temperature and process.
