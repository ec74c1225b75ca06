Design review findings
======================

The architecture was reviewed twice before design work, against the specification alone, once
after the first closed loop on transistors, by recomputing the loop from the block benches'
tables, and once after the drawn pump, the logic and the model had joined the loop, by holding
the transistor step runs against an independent sampled linear loop, and once after the bandgap
core and the drawn oscillator, with short runs of the bias alone and of the extracted ring. Each finding is a failing case worked through the design at its worst corner.
The last column names the bench or run that covers it. Benches are run by
``signoff run signoff/sibpll.toml``, and the drawn pump alone by ``signoff run signoff/cp.toml``.

Before design work
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bandwidth fell below 1.5 MHz at ss_hot and N = 20. The first estimate of the unity-gain
       frequency left out C1/(C1 + C2), the V-to-I slope g and the ring's elasticity e, and a
       PMOS V-to-I input was cut off at the top of the window, which reversed the sign of K_v.
     - high
     - V-to-I regulated by an amplifier with a complementary input pair, full equation
       f_c = α·(R/R_d)·g·e·C1/(C1 + C2)·f_ref/2π, α·R/R_d centred on measured g·e, unstarved ring
       of at least 3.3 GHz at ss_hot.
     - Bench ``model`` prints g·e (``ge_min_low``, ``ge_min_high``) and the sign of K_v
       (``kv_sign_low``, ``kv_sign_high``) at both window ends, and rows bandwidth and
       phase_margin on the sampled loop, at every corner.
   * - R2
     - Lock was lost after 10 to 20 K of drift after calibration, because half a band step was
       128 mV at tt and band currents from the constant-gm reference drifted by 0.48 %/K.
     - high
     - Base and band currents set by the buffered vmid across rppd matched to R_d, loss of lock
       reruns band search in automatic mode.
     - Band currents from vmid across rppd (``ip/bias.sp``, ``ip/vco.sp``), rows band_overlap
       and drift (bench ``model``) at every corner.
   * - R3
     - Band search decided on a stale count: the wait was shorter than the bias start-up, the
       filter was not preset, and the last comparison reused an early window.
     - medium
     - Preset and pump off from reset, buffered vmid that settles C1 and C2 to 1 mV before the
       first window, a wait of 192 reference cycles (128 were too short for C1 behind R), final
       code and neighbour counted in fresh windows.
     - ``benches/bias_vmid.sp`` and ``benches/cp_preset.sp`` print the settling of vctrl and C1,
       row bias_start, row cold_lock (bench ``model``), and the logic bench's cold starts and
       its new searches from either rail, which check vctrl and C1 within 1 mV of vmid when the
       first window opens.
   * - R4
     - A change of N while running stranded the loop, the swallow bits could load half old and
       half new, and lock and loss of lock chattered.
     - medium
     - Swallow or band-mode writes rerun band search, S is retimed at the counter's terminal
       count, lock and loss of lock use running sums of count errors.
     - S retimed at terminal count in ``ip/counter.sp``, divide ratio at every S from
       ``benches/div_ratio.sp``, the logic bench's swallow writes while locked, rows strike_lol
       and lol_detect.
   * - R5
     - The divider was only specified inside the window, but acquisition can drive vctrl to the
       rail, where band 7 runs 12 to 19 % faster.
     - medium
     - Divider margin taken against band 7 with vctrl at vdd, failed calibration keeps the pump
       off.
     - Row divider_margin, from ``benches/div_fmax.sp`` against ``vco_rail`` of
       ``benches/vco_tune.sp``, and the logic bench's cases where calibration can't succeed.
   * - R6
     - The loop bench would take up to 98 minutes a corner, and a settle from vmid left 181 to
       545 ppm at ss_hot after 1.5 µs.
     - medium
     - A settling run with the oscillator and divider behavioural from the lock voltage
       interpolated from the oscillator bench, then a transistor lock run and a run for each
       step side by side, all started in lock from two open-loop start runs, with the corners
       side by side too. Each prints its CPU time.
     - Bench ``loop`` prints ``init_error_pct``, ``closed_loop_us``, ``lock_cpu_s`` and
       ``step_cpu_s`` at every corner; the README gives the CPU of the whole CI (findings F4, G5
       and K2, which replaced the settling run by the lock run's own settle).
   * - R7
     - The model fitted the pump current against vctrl only, so its f_c would follow 1/N and the
       agreement rows would not see it.
     - medium
     - The model fits I_cp = α·I_t(band, vctrl) from the oscillator's tail copy, with the up and
       down mismatch.
     - The model fit takes the pump currents from the oscillator's pump reference current at
       every band and vctrl (``doc/model.rst``), f_c at every lock point is printed by bench
       ``model``, and rows agree_phase and agree_frequency compare the model with the
       transistors at the corner's N.

Before design work, second pass
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - An NMOS V-to-I device whose source sits at vctrl has no headroom at vdd = 1.14 V and
       vctrl = 0.80 V (VGS at most 0.34 V, with a PMOS mirror above it), so g collapses at the
       top of the window.
     - high
     - The amplifier drives a PMOS whose drain feeds R_d and is regulated to vctrl, and the
       current is mirrored from that PMOS's gate, which leaves 0.34 V of VSD at the worst point.
     - Done: ``ip/vco.sp``. Bench ``model`` at ss_hot (1.14 V) prints ``ge_min_high``, g·e at
       0.80 V.
   * - S2
     - With a band whose top is 0.7 % below the target, vctrl sits at the rail and cycles slip
       for ever, yet two windows sum to 0 or −1 (lock asserts) and four windows never reach ±3,
       so loss of lock never asserts.
     - high
     - From lock onward, compare divided and reference edges on every reference cycle without
       discarding old counts, and assert loss of lock at ±2 (``doc/logic.rst``, finding F2).
     - The logic bench's held 0.5 % error with vctrl at a rail, and ``tests/test_rtl.py``.

After the first closed loop on transistors
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Bandwidth above 3 MHz at ff_cold: band 1 at N = 16 to 18 gave 3.0 to 3.1 MHz on the
       sampled loop and band 0 3.2 to 3.3 MHz, because the pump reference copy ran at about
       1.25·I_t/8 with its 0.26 µm drain 0.35 V above the diode's, by an amount that moved with
       the corner.
     - high
     - The copy's drain is held at the diode's voltage by a regulated cascode in ``ip/vco.sp``
       (a device at the diode's current density drives the cascode's gate), so the copy holds
       I_t/8 within 2 % at every corner, band and vctrl. With α = 1/8 exact, α·R/R_d = 0.358
       centres f_c in the window, so R, C1 and C2 are unchanged.
     - Bench ``model``: ``bw_mhz`` and ``pm_deg`` on the sampled loop at every N and lock point,
       with f_c of each lock point printed, at every corner. The crossings of
       ``make crossings`` (``doc/crossings.rst``).
   * - F2
     - Loss of lock could not meet 6 µs at a held 1 % error, because a running total of window
       errors was read only at window ends.
     - medium
     - From lock on, divided and reference edges are compared on every reference cycle and
       loss of lock asserts at ±2 (``doc/logic.rst``).
     - Rows lol_detect and strike_lol (bench ``model``), the logic bench's held 1 % and 0.5 %
       cases and its strikes (row logic_bench), ``tests/test_rtl.py``.
   * - F3
     - The pump bench held the oscillator at band 3 and 0.55 V, so the pump current never
       followed vctrl or the band, and the replica amplifier left the idle node 38 to 69 mV off
       vctrl at the window ends.
     - medium
     - The pump bench ties the oscillator's vctrl to the pump output at bands 0 and 7, where the
       worst case lies at every corner. The replica amplifier sums both input pairs in two
       mirrors that drive its output from opposite rails, with a wider output device.
     - Rows pump_match and pump_match_corners (bench ``pump``, on the extracted pump), row
       cp_match (``signoff run signoff/cp.toml``, the pump alone), and ``idle_error_mv`` of
       ``benches/cp_step.sp`` at every corner.
   * - F4
     - The single transistor loop deck took 35 to 43 minutes of CPU a corner, and CI about
       50 minutes on 8 cores.
     - medium
     - A lock run and a step run a corner, side by side, the strikes watched for 0.15 µs each,
       and a compact PFD of 28 MOS and 2 rppd in place of two kit flip-flops of 32 MOS each.
       The loop bench reruns only the oscillator bench and the short decks of the model fit.
     - ``lock_cpu_s`` and ``step_cpu_s`` of bench ``loop`` at every corner, and the wall and CPU
       time of ``make test`` in the README.
   * - F5
     - Bias start was measured from the start of a 1 µs supply ramp, which mostly measured the
       ramp, and no slow ramp was tried. During a new search the preset drew C1's current
       through the unit-current reference.
     - medium
     - Bias start is counted from the supply within 5 % of its final value, for a 10 ns step and
       a 100 µs ramp, the worse of the two. A new search waits 192 reference cycles with preset
       before its first window.
     - Row bias_start (bench ``model``), the logic bench's new-search case from either rail.
   * - F6
     - The divider's top-frequency bench ran only S = 0 and S = 4, where mc never toggles.
     - low
     - ``benches/div_fmax.sp`` runs a divider at every S = 0 to 4.
     - Row divider_margin (bench ``model``).

After the drawn pump, the logic and the model
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Rows bandwidth and phase_margin held only on a model whose pump delivered its DC current
       once. The PFD and drawn pump delivered 2.0, 2.6 and 1.5 times the pump current within
       25 ps of zero offset (tt, ss_hot, ff_cold) and 1.2 to 1.35 times it out to ±300 ps, so
       the transistor loop answered the 0.5 % frequency step as a loop of 1.4 to 1.7 times the
       designed gain, with a small-signal f_c of 2.9 to 3.5 MHz.
     - high
     - Static switch drivers (an input gate on each PFD output and a cross-coupled NAND or NOR
       pair on each switch pair) and a PFD reset delayed by two long inverters, so each pulse
       outlasts the drivers' settling at ss_hot (``doc/failures.rst``). The model's PFD and pump
       deliver the measured charge against offset, scaled by the pump current of the band and
       vctrl, and bandwidth and phase margin take the transfer's slope at the lock offset.
     - Rows pfd_gain_low and pfd_gain_high of ``signoff/sibpll.toml`` (bench ``model`` runs
       ``benches/pfd_gain.sp`` on the extracted pump at every corner), rows bandwidth,
       phase_margin, agree_phase and agree_frequency, and ``tests/test_transfer.py``.
   * - G2
     - The drift bench read the ring 0.2 to 0.8 % low at zero drift and took the drift against
       the oscillator bench's table, so the bias counted as drift. At ss_hot the row printed
       14.5 mV where the lock point sat 2.9 mV inside the window.
     - medium
     - ``benches/vco_drift.sp`` reads the ring with the oscillator bench's step and period count
       and runs at the calibration temperature too, and each shift is taken against that run.
     - Row drift, and row drift_reading (``drift_zero_pct``, the drift bench against the
       oscillator bench at the calibration temperature, at most 0.1 %).
   * - G3
     - clk_out was never gated. A search starts at band 4, which runs at 1.20 GHz at ff_cold with
       vctrl at vmid, and a swallow write from 4 to 0 gave the cores a clock 50 % above a
       0.8 GHz target for a whole window.
     - high
     - The kit's latch clock gate (sg13g2_lgcp_1) clocked by the oscillator ahead of the output
       chain, enabled only in lock through a flip-flop clocked by fdiv behind a two-flip-flop
       synchroniser, all cleared at once when lock falls.
     - The logic bench's gate checks after reset, loss of lock, swallow and band writes, and row
       clk_gate_pulse (bench ``outbuf_gate``, the shortest clk_out pulse over 16 enable phases,
       at least 0.45 of a period, at every corner).
   * - G4
     - No check ran the PFD and pump together, so the first drawn pump, which delivered no net
       charge from −100 to +25 ps, would have ended with the same verdict.
     - medium
     - The charge-transfer slope of G1 as rows at every corner, on the extracted pump.
     - Rows pfd_gain_low and pfd_gain_high; ``tests/test_transfer.py`` holds the recorded dead
       zone, which must fall outside 0.85 to 1.15.
   * - G5
     - The same circuits took 125.8 and 180.4 CPU-minutes in two fresh-clone runs, and the loop
       runs' settling and watch lengths were round numbers.
     - medium
     - Settling and watch lengths of the loop runs taken from the settling measured on the
       transistors, with margin: settle times of 1.3, 1.5 and 1.2 µs (tt, ss_hot, ff_cold), the
       strike watch and the step windows kept, since the measured recovery (26 to 115 ns) and
       step settling (0.61 to 0.70 µs) fill them. Then the specification's settling run with
       the oscillator and divider behavioural, transistor runs started in lock (a lock run and a
       run for each step), and block decks run once for both benches and the faults' copies.
       The recorded run of commit cacfa46 took 26.9 minutes, inside its 30, and 157.0 CPU
       minutes, still over its 120; the transistor step runs alone took 56.4. With the flow
       bench and the jitter budget added, the run of commit dba6234 took 24.4 minutes and
       152.1 CPU minutes, and the recorded run of commit 2898353 20.9 minutes and 127.1 CPU
       minutes.
     - The wall and CPU time of ``make test``, recorded in the README, and row ci-time of
       ``signoff/pending``.


After the flow, the jitter budget and the strike campaign
---------------------------------------------------------

The control logic's flow, the jitter budget with the oscillator change it led to, the counter's
retiming and the strike campaign were reviewed by working cases through their decks, constraints
and measurement code at each corner, with short oscillator runs of the reviewer's own (5 mV on
one starving gate, 60 kicks, the oscillator on its own supply).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The jitter budget referred the chain's noise to vctrl with both starving gates weighted
       alike, but the ring follows nsum for 73 to 78 % of K_v at tt and ss_hot and 57 % at
       ff_cold, so noise that reaches only pst (xnp, xpp) counted 3.6, 5.2 and 1.35 times too
       strongly. The starving bias branch had been raised to I_t against that share.
     - medium
     - The budget measures each gate's slope with the other held and mixes the gate noise by the
       measured shares (``benches/jitter_split.sp``). The branch stays at I_t in this release.
     - Row jitter; the split notes of bench ``model``; ``tests/test_jitter.py``.
   * - H2
     - The oscillator draws 1.622 mW at tt against its 1.2 mW block budget (1.132 mW before
       the jitter change), 0.42 mW of it in the starving bias branch at I_t.
     - low
     - None in this release: the branch at I_t/4 gave 1.202 mW and 14.34 ps at ss_hot with the
       10 kΩ filter, and smaller rings missed the jitter row (``doc/failures.rst``). The IP
       draws 2.62 mW in lock against its 3.0 mW budget.
     - Row power (bench ``loop``), row block-power of ``signoff/pending``.
   * - H3
     - Twenty kicks under-resolved the impulse sensitivity: 60 kicks raised the ring's white
       noise by 14 % at ss_hot, and the halves of the 20 differed by a factor of 2.3.
     - low
     - 40 kicks planned on the ring's measured period, each half spread evenly over the cycle,
       and the bench fails when the halves differ by more than 25 %.
     - Bench ``model`` (halves printed at every corner); ``tests/test_jitter.py``.
   * - H4
     - The SDC bounded fdiv at 8.90 ns from the earlier ring's 1.797 GHz, but the larger ring
       reaches 1.818 GHz at ff_cold with vctrl at vdd, an fdiv period of 8.80 ns.
     - low
     - fdiv and the crossing and reset bounds at 8.60 ns, 2 % inside 16/1.818 GHz.
     - Rows slack_slow and slack_fast (bench ``flow``).
   * - H5
     - The search can leave band 0 at N = 17 at ff_cold, where f_c is 2.971 MHz, 1 % from the
       specification's 3 MHz and above the design's own 2.8 MHz.
     - low
     - R lowered to 9.1 kΩ after three lengths were run on the model bench (0.97 and 0.94 of
       10 kΩ still missed 2.8 MHz), which keeps every lock point inside 1.6 to 2.8 MHz and
       leaves 0.46 ps of jitter at ss_hot (``doc/failures.rst``).
     - Row bandwidth at every corner, and its f_c range printed by bench ``model``.
   * - H6
     - The strike campaign's pulse-response model takes ζ·ω_n from the pump's DC current, while
       the loop model takes it times the charge transfer's slope at lock (1.04 to 1.09), so
       its ζ·ω_n is 4 to 9 % low.
     - low
     - None: below 1 % the model's recovery is set by the sharing time constant of 18 ns at
       tt, and ``doc/strikes.rst`` states which current the model takes.
     - ``doc/strikes.rst``.

Checked and sound: the budget's one-sided spectra, the sensitivity in rad/C, the weighting of
white noise by the squared sensitivity and of each device's flicker by the squared cycle average,
the pump's on-time weighting, the shaping of each source and the integration band; r2 and r3 taken
from r1 (conservative for r3, whose level restorer adds 13 % of load); the oscillator's mirror
ratios, α, g·e and its unstarved speed at ss_hot (3.43 GHz); the Liberty corners and derate of the
flow and what its violations figure counts; the counter's new retiming, a master-slave pair on u
and its complement; and the campaign's peak, period and recovery measurements and its model's
equations.

The released loop
-----------------

The loop with every specification row met at three corners was reviewed by reading its
netlists, benches, logic, run logs and documents, with two short oscillator runs at ss_hot and
at ss, 1.14 V, −40 °C, and by holding the transistor step runs against an independent sampled
linear loop built from each corner's fitted values.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The ring and starving nodes of ``ip/vco.sp`` carry no wire load. Band 7 at 0.80 V runs
       at 1.061 GHz at ss, 1.14 V, −40 °C on the bare schematic, and at 1.011 and 0.966 GHz with
       3 fF and 6 fF on each ring node, so range_high would be lost at that crossing and, once
       the ring is drawn, at ss_hot. The corner crossings predate two ring changes.
     - high
     - Wire loads on the ring, then the oscillator drawn, extracted and simulated in every
       bench with its bands re-centred, and the crossings run again.
     - The wire estimates are in ``ip/vco.sp`` with their rule, and the bands are re-centred
       for them (R_u 3 % short): rows range_high, band_overlap, drift and jitter of bench
       ``model`` at every corner, and band 7 at 0.80 V at ss, 1.14 V, −40 °C in
       ``doc/crossings.rst`` (``make crossings``). Not yet built: the drawn oscillator, row
       vco-drawn of ``signoff/pending`` (its own configuration with the locked row
       vco_range_high).
   * - K2
     - The lock rows were judged on a transistor run started in lock at the phase error where a
       settling run with a behavioural oscillator and divider ended, although the transistor
       settle from a phase error took 15 to 20 minutes of CPU a corner, inside the 30 that allow
       two runs. At ss_hot the run slewed from −36.5 to −43.7 ps over its judged cycles.
     - high
     - The lock run starts from the preset band and swallow value, vctrl from the open-loop
       start runs and a 2 ns phase error, settles on transistors and is judged over its last ten
       cycles before the strikes. Its trajectory is the phase step for agree_phase. The
       behavioural settling run is removed.
     - Rows lock_typical, lock_corners, spur, power, strike_period and agree_phase (bench
       ``loop``), with ``settle_us`` and the judged window's phase errors printed;
       ``tests/test_benches.py``, ``tests/test_agree.py``.
   * - K3
     - vmid is 11/24 of vdd and the band current vmid/R_u, so the oscillator moves by
       0.665 GHz/V of supply, and a 5 % supply move after calibration takes the lock point past
       the window's edge. No row covers it.
     - medium
     - vmid from a reference that does not follow vdd, supply pushing held at 0.3 GHz/V and a
       ±5 % supply move after calibration held inside the window.
     - vmid from a bandgap core (``ip/bias.sp``); rows supply_pushing and drift_supply of bench
       ``model`` (drift bench ``vco_drift.sp`` with the supply moved), met at tt and ff_cold and
       missed at ss_hot, where the ring at a fixed current follows the supply by itself; both
       stand on ``signoff/pending`` with their attempts. ``tests/test_vco_drift.py``,
       ``tests/test_loopgain.py``.
   * - K4
     - The charge transfer was measured at vctrl 0.55 V and the model took its slope at zero
       offset, while the loops lock at −2.4 to −43.7 ps and at ss_hot near 0.47 V. The model's
       gain was 4 to 15 % above the transistors' in a held-out fit of the step runs, and
       pfd_gain_high was judged at one vctrl.
     - medium
     - The transfer is measured at the corner's lock vctrl and at 0.30 and 0.80 V, and the
       model takes each lock point's gain from the transfer interpolated at its vctrl, in the
       interval and on the side of the model's own lock offset. The bench drives its inputs as the
       loop does (fdiv through a counter-sized inverter, the drivers' skew taken out), which puts
       the model's static offset within a few ps of the transistors'.
     - Rows pfd_gain_low and pfd_gain_high over the three vctrl (bench ``model``, not met at
       0.30 V and listed in ``signoff/pending``), the static phase offsets ``lock_offset_ps`` and
       ``model_offset_ps`` of bench ``loop``, row agree_frequency; ``tests/test_transfer.py``.
   * - K5
     - Row jitter was judged at one lock point a corner on the model's gain, with 0.46 ps of
       room at ss_hot; on the transistors' gain it read 15.3 ps at ss_hot and up to 15.3 ps at
       ff_cold.
     - high
     - The budget runs at the lowest f_c, which is also the largest share of the unit-current
       mirrors at every corner, and at the lower-f_c point of N = 16, which a budget of all ten
       lock points at ss_hot showed to be the worst (``doc/jitter.rst``), each with its own pump
       gain, and judges the worst. The unit-current chain is quieter: its mirrors at W/L 8, a
       20 kΩ rppd into their gates and switches that dump an unused band's current, so a band
       change leaves iunit still, and the bandgap core's vref reaches the vmid buffer through a
       filter near 80 kHz. The 1.5 ps margin holds on each point's own pump gain; with 0.90 of
       that gain it has not been run on this design (row jitter-margin of
       ``signoff/pending``).
     - Row jitter at the lock points that bound it (bench ``model``), its sources printed;
       ``tests/test_jitter.py``.

Smaller findings of the same review: the loop bench took the model bench's stored block decks,
which now run in each bench through its own netlist (``benches/deckcache.py`` is removed); the
oscillator bench loaded vco_out with kit inverters and held icp_ref with an ideal source, and now
carries the output buffer, the prescaler and the pump's reference diode (``doc/failures.rst``);
the strike at the oscillator's tail node moves the period by 41 to 43 % at 0.2 pC, and the
pulse-response model holds only up to 0.09 to 0.31 pC, both left for the hardened mode; the
clock-gate bench's 16 phases are too coarse to find the latch's narrowest window, also left for
a later change of that bench.

The drawn oscillator and the bandgap bias
-----------------------------------------

The loop after the bandgap core for vmid, the ring's wire estimates, the transistor lock run from
2 ns and the drawn oscillator (commit 359560a) was reviewed by reading its netlists, benches, run
logs and documents, with short runs of the bias alone and of the extracted ring. L1, L2, L3, L5
and L6 were checked by runs; L4 and L7 are estimates from the figures of those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The drawn ring's extraction runs band 7 at vctrl 0.80 V at 1.994 GHz at tt against
       1.316 GHz on the schematic. The cause is the kit's ``pre_layout`` switch, which the
       sign-off command sets to 0 on every extracted MOS: it takes the gate-to-contact fringe out
       of the model for the extractor to supply, and Magic does not supply it. Read with
       ``pre_layout=1`` the same netlist runs at 1.428 GHz. The kit's model also divides a
       device's outer gate fringe by its ``ng``, so a ring written with ``ng`` reads 19 % fast,
       and ``layout/merge_fingers.py`` would do the same to an extracted ring. The finger split
       first recorded as the cause (``doc/failures.rst``) does not explain it.
     - high
     - Every extracted MOS that a bench of the loop reads carries ``pre_layout=1``, fingers are
       merged only on long devices, the oscillator's schematic is written in its drawn fingers,
       and the command's own figures on a drawn block are quoted as read with ``pre_layout=0``.
     - ``layout/merge_fingers.py`` writes ``pre_layout=1`` on every MOS of the netlists the
       project's benches read and merges fingers only from 1 µm (nmos) and 0.5 µm (pmos), with
       ``tests/test_merge_fingers.py``; the loop configuration's benches read the pump that way
       in CI. ``ip/vco.sp`` is written in its drawn fingers (``tests/test_jitter.py`` checks the
       ring's). ``make vco-readings`` prints band 7 at 0.80 V and band 0 at 0.30 V at three
       corners for the schematic and both readings of the extraction (``doc/layout.rst``,
       Oscillator readings), outside CI. The drawn oscillator is not yet in the loop or in CI
       (row ``vco-drawn`` of ``signoff/pending``).
   * - L2
     - Bias start misses its 2 µs row for supply ramps of 5 and 10 µs: 3.05 and 4.61 µs at tt,
       1.52 and 5.32 µs at ss_hot, 3.59 and 2.89 µs at ff_cold. The pulse that shorts the vref
       filter is lifted by the supply's slope through 1.5 pF into 1.5 MΩ, so on a ramp of a few
       microseconds it ends before the core has settled, and vrf then follows through 4 MΩ onto
       0.5 pF. The bench tried only a 10 ns step and a 100 µs ramp.
     - high
     - The bypass is held closed by a ready detector in the bias (core up and bg above an nmos
       threshold, held for 4 to 6 µs by a copy of the branch current), and the bench runs six
       supply shapes.
     - Row bias_start (bench ``model``, ``benches/bias_start.sp`` with supply shapes of 10 ns,
       1, 5, 10, 20 and 100 µs side by side, the slowest judged); ``tests/test_blocks.py``.
   * - L3
     - A 0.2 pC strike on vrf, the vref filter's 0.5 pF node behind 4 MΩ, moves the band unit
       current by +21 to +34 % or −43 to −47 % and keeps it more than 1 % off for about 12 µs. A
       −0.2 pC strike on vref moves it by 16 to 29 % for about 9 µs, because the pass gate's nmos
       conducts once vref falls below vss and drains vrf into it. The strike campaign struck no
       node of the bias.
     - high
     - The filter keeps its pole near 80 kHz on 12 pF of cap_cmim behind 163 kΩ, fed by an output
       branch of eight units, and the bypass is a T-switch of two nmos whose middle node is held
       at vdd while it is open.
     - Row bias_strike (bench ``bias_strike``, ±0.2 pC at every net of the bias that touches a
       junction, at every corner); ``tests/test_biasstrike.py``, ``tests/test_bias_strike_deck.py``;
       the strike campaign at vrf and vref at tt (``doc/strikes.rst``).
   * - L4
     - A regulated ring supply leaves the ring about 0.15 V less headroom at 1.14 V, so band 7 at
       0.80 V would fall from 1.027 to about 0.975 GHz at ss, 1.14 V and −40 °C (an estimate),
       and the regulator's output becomes a strike node.
     - medium
     - The regulator is sized together with bands re-centred for its rail, with its output within
       the strike rows.
     - In part. The regulator ``ip/ringreg.sp`` is built and judged alone by rows ringreg_pm,
       ringreg_hold (its output at 1.14 V and 2 mA at −40 °C, the corner's temperature and
       125 °C, so the slow and cold crossing at ss_hot) and ringreg_start (benches ``ringreg`` and
       ``ringreg_start``, ``tests/test_regulator.py``, fault ``ringreg_no_zero``). The ring is not on its rail yet,
       the bands are not re-centred for it and its output is not in the strike rows (row
       ``ringreg-ring`` of ``signoff/pending``); rows supply_pushing and drift_supply stay
       pending.
   * - L5
     - The drawn oscillator's own bench holds vmid at an ideal 0.55 V where the bias gives 0.5436,
       0.5389 and 0.5490 V, so its range reads about 1 % high, and its configuration fails as
       written: LVS refuses the schematic's ideal wire capacitors, and row vco_range_high is not
       judged because the prescaler and output buffer in its bench are not drawn.
     - medium
     - The unit current from the bias block, the wire estimates removed once the loop takes the
       extraction, and vco_out loaded by the next stages' input devices inline in the deck.
     - Not built yet; ``signoff/vco.toml`` stays out of CI (row ``vco-drawn`` of
       ``signoff/pending``).
   * - L6
     - CI took 31.3 minutes and 217.7 CPU-minutes on 8 cores. The loop bench repeats the
       eight-band table and the charge transfers at 0.30 and 0.80 V (about 490 of its 620
       CPU-seconds of block runs a corner), the planted bandwidth fault reruns the whole model
       bench at three corners (65 CPU-minutes), and up to 59 ngspice runs share 8 cores. On two
       cores the same run took 101.4 minutes against CI's cut-off of 120.
     - medium
     - The loop bench tunes its preset band alone and takes the charge transfer at its lock vctrl
       only, the benches' ngspice runs share one slot a core with the loop bench's first, and the
       copy fault is aimed at row pump_tail_share of a DC bench.
     - ``make test`` of this design and of commit 359560a back to back on one machine (README);
       ``tests/test_slots.py``, ``tests/test_benches.py``; the fault ``copy_one_finger`` on row
       pump_tail_share (bench ``pump_ratio``).
   * - L7
     - No figure covers supply ripple. Through each corner's fitted loop, 10 mV of ripple moves
       clk_out's edges by about 275 ps peak at tt and 480 ps at ss_hot near 1 MHz, with the
       oscillator's printed pushing taken as flat in frequency (an estimate), against a random
       jitter budget of 15 ps.
     - high
     - A regulated supply for the ring and its starving devices, and a row on the edge movement
       from 10 mV of ripple from 0.3 to 30 MHz.
     - Not built yet (row ``supply-ripple`` of ``signoff/pending``). The regulator's supply
       rejection from 0.3 to 30 MHz is printed by bench ``ringreg`` (datasheet, Ring supply
       regulator); the ring's sensitivity to its rail and the row on clk_out's edges are not.
   * - L8
     - Band 7 reached 0.943 GHz at ss, 1.14 V, −40 °C with slow passives, so N = 20 got no clock.
     - high
     - Base of four units.
     - Row range_high_ss_cold (bench ``model`` at ss_hot); crossing ss_cold_wcs
       (``doc/crossings.rst``).
   * - L9
     - At ff_cold and N = 16, band 0 at vmid counts 73.65 on the drawn oscillator, above the
       search's limit of 70, so a cold start ends in cal_fail.
     - high
     - Not mended: three band-current splits lost row drift (``doc/failures.rst``).
     - Row search_count_band0 (bench ``model``, schematic); oscillator readings
       (``doc/layout.rst``); pending row ``search-band0-drawn``.

Checked and sound in the same review: the lock run acquires from a 2 ns phase error on
transistors at every corner and no bench reads another's results; a positive strike on the old
vref moved the unit current by 0.5 %; the step and the 100 µs ramp started within the row at every
corner.
