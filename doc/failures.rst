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
the devices are only 0.26 µm long. The pump current and the loop gain are 25 % above their design values.
Open: a longer or cascoded copy. The loop is designed from the measured pump current, so the
bandwidth figures of the model will include it.

Replica amplifier does not hold the idle node within 10 mV
----------------------------------------------------------

The pump's replica amplifier sums both input halves into one node, whose swing is too narrow
for its output device over the whole window. While sourcing, the idle node is 38 mV low at
0.80 V (66 mV at ff_cold), and while sinking 59 mV high at 0.30 V and 69 mV at 0.80 V (ss_hot).
During 2 ns up pulses it moves by −125 to +157 mV (``benches/cp_step.sp``). The DC currents are
not affected and the mismatch rows are met, but charge is shared when a switch changes sides.
Open: an output stage with a wider swing.

Pump power over its budget
--------------------------

The pump draws 0.374 mW at tt against a budget of 0.25 mW, because the replica amplifier's
output source runs at twice the pump current so that it can sink or source a whole pump current.
The specification's 9 mW limit is far away. Open, together with the amplifier above.

Filter capacitor C1 cannot reach 1 mV before the first count window
-------------------------------------------------------------------

The vmid buffer was meant to bring C1 and C2 within 1 mV of vmid before the first window.
C1 sits behind the 10 kΩ filter resistor, and from 0 V it reaches 1 mV after 2.38 µs at tt and
2.92 µs at ss_hot, while the first window opens 2.72 µs after reset. vctrl itself, which sets the
counted frequency, is within 1 mV after 1.71 µs at tt and 2.20 µs at ss_hot
(``benches/bias_vmid.sp`` with the filter). Open: the count is not affected, but the charge left
on C1 moves vctrl when preset is released. The logic's wait before band search is the place to
absorb it.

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
strike, which leaves 2.01 µs for the lock run and 1.70 µs for the step run, and every run now
takes under 30 minutes (README). Open: the lock run stays above the 20 minutes a run that leaves
CI room for the loop model and the logic.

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
