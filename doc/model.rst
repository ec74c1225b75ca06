Loop model
==========

The loop model is real-number SystemVerilog under ``model/``, one module for each block, and runs
in Icarus around the control logic of ``rtl/``. It is fitted at each corner from block benches
that the same bench runs through that corner's netlist, so a figure of the model describes the
transistors of that corner and no other. The fit is written into the run folder
(``CORNER.fit``) and is never committed or shared between benches.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Behaviour
   * - ``pfd``
     - tri-state phase detector, both pulses end one reset width after the later edge; it hands
       the pump the offset of each comparison (fdiv edge minus reference edge)
   * - ``cp``
     - up and down currents from the fitted tables at the band and vctrl while one pulse is on, and
       over the reset width the rest of the comparison's measured net charge, all steered off with
       cp_en low and stopped at the rails
   * - ``lpf``
     - R in series with C1, C2 and the node capacitance in shunt, solved exactly between events
   * - ``vco``
     - frequency from the band table at the band and vctrl (linear interpolation, linear
       extrapolation outside 0.30 to 0.80 V), phase integrated so that every edge is placed where
       the phase crosses a half cycle
   * - ``divider``
     - N = 16 + S with S taken at the terminal count, divider reset, clock to fdiv delay
   * - ``preset_path``
     - vctrl pulled to vmid through the fitted source resistance while preset is high
   * - ``strike``
     - double-exponential current of 200 ps and 50 ps into vctrl
   * - ``fit_file``
     - reads the fit, and stops the run on a missing, repeated or unknown key or a short line
   * - ``pll_model``
     - connects the blocks; the testbench adds the reference and the control logic

Fit
---

.. list-table::
   :header-rows: 1

   * - Quantity
     - Source at the corner
   * - band table f(band, vctrl)
     - ``vco_tune``, 8 bands at 0.30 to 0.80 V in 50 mV steps
   * - up and down currents against band and vctrl
     - the oscillator's pump reference current from ``vco_tune`` times the pump's own up and down
       ratios from ``cp_ratio``, so the pump current follows α·I_t
   * - R, C1, C2 and the vctrl node capacitance
     - ``lpf_values``, AC analysis of the filter and of the pump output node
   * - preset source resistance and vmid
     - ``lpf_values``, with preset high
   * - PFD reset width
     - ``pfd_reset``, the wider pulse at zero offset
   * - net charge per comparison against offset, and the pump's DC currents under the same
       conditions
     - ``pfd_gain``, the PFD driving the pump with vctrl held at 0.30 V, at 0.80 V and at the
       corner's lock vctrl
   * - divider delay
     - ``div_ratio``, oscillator edge to fdiv edge

PFD and pump
------------

The PFD and the pump are fitted together, because the charge that a comparison delivers is not the
pump current times the offset once the pulses are as short as the switch drivers' settling. The
bench ``pfd_gain`` runs the PFD into the pump with the pump's own bias and vctrl held, three times
a corner: at both window ends (0.30 and 0.80 V) and at the corner's lock vctrl, where the band
that the search keeps for N = 16 + S at that corner reaches N·f_ref in the band table. The pump's
reference current in each run is the band table's at that band and vctrl, so the run at the lock
vctrl sees the pump current of the loop there. The three runs follow the oscillator bench, whose
table sets them, and run side by side. The reference edges come every 20 ns and fdiv follows each
with an offset of 0, ±10, ±25, ±50, ±100 and ±300 ps (fdiv late positive), each offset twice in a
row, and the net charge into vctrl is integrated over each whole period. The two charges of an
offset are averaged. A first comparison at zero offset, which follows the operating point, is
left out. The bench then holds fdiv back for 10 ns after a reference edge, and the reference for
10 ns after an fdiv edge, and averages the current into vctrl from 3 to 9 ns into each pulse,
which gives the pump's DC up and down currents (``pfd_dc``), and prints the mean vctrl it held
(``pfd_vctrl``), which must lie within 5 mV of the one asked for.

The PFD's inputs are driven as in the loop: ref through sg13g2_buf_2, and fdiv through an
inverter of the counter's output size into 17 fF, which gives fdiv the loop's rise of 65, 90 and
45 ps at tt, ss_hot and ff_cold. The PFD sees that slow edge about 30 ps after its mid-supply
crossing at tt, so equal edges would move the zero of net charge by that much. A first run of
20 ns measures the skew of the two drivers at zero offset, the main run delays the faster source
by it, and the bench fails if any comparison's offset at the PFD's inputs, taken at mid-supply as
the loop bench takes its phase error, lies more than 0.5 ps from its nominal value
(``pfd_edges``: skew, largest error left, 20 to 80 % rise of ref and fdiv). The bias's iunit and
iamp carry copies of the oscillator's mirror gates, as in the loop, because an unloaded iunit
leaves the bias's vmid loop ringing at ff_cold, which reached vctrl through the open preset switch
and made two identical comparisons differ by up to 0.47 fC.

The slope of the net charge against the offset in each interval between adjacent offsets, as a
fraction of the pump's DC current, is the transfer's gain in that interval. Intervals at positive
offsets, where the up pulse grows, are taken against the up current, and those at negative
offsets against the down current. ``pfd_gain_min`` and ``pfd_gain_max`` are the smallest and the
largest over the ten intervals of all three transfers. Between two of them the transfer at a
vctrl is their net charges at each offset and their DC currents, interpolated linearly in vctrl,
and past the outer two the nearer is held. The lock offset is where the net charge crosses zero,
interpolated between offsets (the middle of a span of zero charge), and the gain of the interval
that holds it is the transfer's gain at lock. That interval lies on the up side (an offset at or
above zero) or on the down side.

The fit carries the three transfers: their vctrl, DC currents and net charges at each offset. A
comparison in the model delivers the net charge of the transfer at the present vctrl at its
offset, interpolated linearly, times the pump's up current at the band and vctrl over the
transfer's up current for a positive offset, or the same ratio of down currents for a negative
one. Its static phase offset thus follows vctrl, as the transistors' does. Beyond ±300 ps the
charge goes on at the transfer's DC current. While only one pulse is on the pump delivers its DC
current. When both flip-flops are set, the rest of the comparison's charge, the scaled net charge
less what the comparison has already delivered, flows as a constant current over the reset width.
A linear transfer through zero at the pump current thus gives a pump that delivers its DC current
once, and a dead zone or an excess gain near lock reaches every model row. The logic bench's
hand-set parameters (``model/typical.fit``) hold the same linear transfer at 65 µA, with no charge
at zero offset, at both window ends.

Bandwidth and phase margin
--------------------------

Each reference edge delivers a short pulse of charge, which the filter spreads over the next
period, so the loop is a sampled one. The bench computes its open-loop gain exactly with the
impulse-invariant transform of the filter and oscillator at the reference rate, including the
divider delay, and checks it against the alias sum. A half-period delay is not used, because it
models a hold and is 6 to 10° pessimistic here. Each lock point takes the transfer at its own
vctrl, and the pump current of the sampled loop is the gain of the interval that holds that
transfer's lock offset times the fitted up current at the lock point, or the down current where
the lock offset lies on the down side, as the model's pump scales its charge. An excess charge
gain near lock thus raises the bandwidth as it does in the transistors. The cases are every N =
16 to 20 and every lock point that band search can leave: the code it picks at vmid and the
neighbour that its last comparison may keep, each at the vctrl where that band runs at N·f_ref. K_v
is the slope of a quadratic fitted to the five nearest points of the band table. ``bw_mhz`` is
printed twice, the lowest and the highest unity-gain frequency, and ``pm_deg`` is the lowest
margin. The bench also runs the model's own phase step at the corner's N and prints its overshoot
beside the overshoot the sampled linear loop predicts.

``model_offset_ps`` is the model's static phase offset at the corner's own lock point (the band
that the search keeps for N = 16 + S, at its lock vctrl). The model is started there in lock,
with the pump on and no logic, for 3 µs, and the figure is the mean phase error (fdiv late
positive) over its last ten reference edges, which must lie within 0.5 ps of each other. No row
judges it. The loop bench prints it beside the static offset of the transistor lock run.

Transfers and loop at each corner
---------------------------------

The table gives the transfers of the bench deck of commit 23343d0, run alone through the
corner headers of ``signoff sim signoff/sibpll.toml model`` on commit f98e63f (ss_hot on
6b0c3db) with the same lock points and reference currents (PFD schematic, pump extracted). The
model's static offset and the loop figures are taken on those runs' fits and band tables with the
new transfers in place, and the transistor lock run's static offset is that of ``signoff sim
signoff/sibpll.toml loop`` on commit 6cd1b16. The model bench itself was not run on these
transfers.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - lock point of the corner's own N (band, vctrl)
     - N = 18, band 2, 0.623 V
     - N = 20, band 6, 0.472 V
     - N = 16, band 1, 0.495 V
   * - slopes at 0.30 V, at the lock vctrl and at 0.80 V
     - 0.768 to 1.172, 0.956 to 1.094, 0.929 to 1.094
     - 0.831 to 1.085, 0.935 to 1.088, 0.930 to 1.063
     - 0.721 to 1.334, 0.852 to 1.155, 0.939 to 1.120
   * - zero-charge offset at 0.30 V, at the lock vctrl and at 0.80 V (ps)
     - −29.3, −0.2, 7.0
     - −63.1, −40.0, −16.0
     - −10.8, 5.6, 24.3
   * - gain at lock over the ten lock points
     - 1.062 to 1.123
     - 1.038 to 1.087
     - 1.074 to 1.177
   * - bandwidth, phase margin
     - 2.163 to 2.337 MHz, 60.7°
     - 1.742 to 2.010 MHz, 60.9°
     - 2.516 to 2.642 MHz, 60.1°
   * - ``model_offset_ps``
     - −0.2
     - −40.2
     - 5.6
   * - transistor lock run, static offset (ps)
     - −2.3
     - −39.9
     - 4.3

The model settles where its interpolated transfer delivers no net charge, within 2.1 ps of the
transistor lock run at every corner. With the bench's earlier kit buffers on both inputs it
settled 19 to 38 ps later (24.5, −5.6 and 21.7 ps). Rows pfd_gain_low and pfd_gain_high miss at
0.30 V at every corner, and at ff_cold at the lock vctrl too (Design failures, "Static phase
offset of the PFD and pump bench" and the three entries after it).

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``pfd_gain_min``, ``pfd_gain_max``
     - smallest and largest gain of the PFD and pump's charge transfer over the intervals from
       −300 to +300 ps of the transfers at 0.30 V, 0.80 V and the lock vctrl, as fractions of the
       pump's DC current (``pfd_gain``, extracted pump)
   * - ``model_offset_ps``
     - the model's static phase offset at the corner's own lock point, not judged
   * - ``cold_lock_us``
     - reset to lock with band search and vctrl starting at 0 V, worst over N = 16 to 20
   * - ``recovery_us``
     - after a 0.2 pC strike in lock at N = 18, the time to the end of the last oscillator period
       whose frequency (one over the period) lies more than 1 % from N·f_ref, worst of both signs,
       watched for 3 µs; a strike still outside 1 % after the watch counts as 3 µs
   * - ``recovery_05_us``
     - the same at 0.5 pC
   * - ``strike_lol``
     - loss-of-lock assertions after strikes of +0.2, −0.2, +0.5 and −0.5 pC in lock
   * - ``lol_detect_us``
     - time from a reference step to lol, where the new N·f_ref lies 1 % beyond what the locked
       band reaches with vctrl at the rail, worst of both rails
   * - ``drift_margin_mv``
     - smallest distance of a lock point inside 0.30 to 0.80 V after 25 K of drift either way,
       from band tables simulated at the shifted temperatures (``vco_drift``, the bands that the
       lock points use); at ss_hot and ff_cold this includes 150 °C and −65 °C, outside the
       operating range. The band table is moved by the shift of each band at 0.30 and 0.80 V
       against the same deck's run at the calibration temperature, so a reading error common to
       both runs cancels
   * - ``drift_zero_pct``
     - largest difference, as a magnitude, between the drift bench's run at the calibration
       temperature and the oscillator bench's table at the same band and vctrl. The drift bench
       reads the ring as the oscillator bench does, with the same step limit for each band and
       the same period count over a 6 ns window, and reads 0.80 V 9 ns after the step from
       0.30 V

Agreement with the transistors
------------------------------

The loop bench runs the model at its corner from the transistor runs' own starts (band, vctrl
and N). For row agree_phase the model starts, as the lock run does, with the first reference edge
2 ns ahead of the first divided edge, and both trajectories are taken from their own first
reference edge until the end of the lock run's judged cycles. ``phase_step_pct`` is their largest
difference as a share of the transistor run's largest phase error (the 2 ns start). The mean phase
error of the model's ten cycles at the lock run's judged window is the model's static phase
offset ``model_offset_ps``, printed beside the transistors' ``lock_offset_ps``. For row
agree_frequency the model and the transistor run both start at that offset with a frequency step
of 0.5 % at 0.1 µs, until 0.85 µs; each response is taken over 0.1 to 0.85 µs, less its last value
before the step, and timed from its own first edge after the step. ``freq_step_pct`` is the largest
difference between the model's response and the transistors' over the window, as a share of the
peak of the transistor response.

Logic bench
-----------

The logic bench closes the loop of the control logic around the model with a hand-set typical
parameter set (``model/typical.fit``), not a fit. Its self-checking testbench counts failed
checks in ``failures`` and checks on every cycle that preset and cp_en are never both asserted
and that lock is never asserted with lol or with the pump off. Its cases are:

* a cold start at every N, locked within 30 µs;
* calibration that cannot succeed, with the target above band 7 and below band 0, which sets
  cal_fail with preset held and the pump off, and a register write that restarts it;
* writes of the swallow value while locked, including 7 stored as 4, each relocked within 30 µs;
* a forced band, and back to automatic search;
* a held 1 % error and a held 0.5 % error with vctrl at a rail, both asserting lol;
* strikes of ±0.2 and ±0.5 pC in lock, none asserting lol;
* a new search started with vctrl at either rail, where vctrl and C1 must be within 1 mV of
  vmid when the first window opens;
* the sticky flag kept by writing 0 and cleared by writing 1;
* reset during a search, and enable off and on.

The same bench runs the reset test, which starts the control logic in Icarus from the
all-unknown state and prints ``reset_unknown``, the output bits still unknown after reset.
