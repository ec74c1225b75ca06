sibpll datasheet
================

sibpll multiplies a 50 MHz reference by N = 16 + S (S = 0 to 4) to give 0.80 to 1.00 GHz. It is
a type-II charge-pump PLL with a third-order loop in IHP SG13G2, sg13_lv devices at 1.2 V ± 5 %
from −40 to 125 °C. The charge pump is drawn (``doc/layout.rst``). Every transistor figure here
is simulated in ngspice, and every closed-loop transistor run has the pump extracted from its
layout (capacitance only) and the other blocks from their schematics. The loop model's figures
come from the real-number model in Icarus Verilog, fitted to block tables that ngspice
simulates at the corner (``doc/model.rst``), and the logic's from Icarus on the RTL. The source
of each figure is given with it.

Specification rows
------------------

Every row of the specification and the project's own rows are listed below with their figure at
each corner, the worst margin to the limit (negative where the row is missed), the bench that
prints the figure and what it was simulated on. Rows judged at one corner only (power, the
logic's rows and the flow's) show "not judged" at the others. Row jitter is an estimate from
simulated noise sensitivities and device noise (``doc/jitter.rst``). Rows not met are listed,
with their reasons, in ``signoff/pending``.

.. include:: rows.rst

Top level
---------

The top level ``sibpll`` in ``ip/sibpll.sp`` connects the leaf blocks and has no devices of its
own. Its control inputs come from the control logic (``rtl/``, ``doc/logic.rst``), which is
synthesised on its own, and the transistor benches drive them.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ref
     - in
     - 50 MHz reference, CMOS levels
   * - band0, band1, band2
     - in
     - oscillator band, band2 the most significant bit
   * - swallow0, swallow1, swallow2
     - in
     - swallow value S, N = 16 + S, loaded at the counter's terminal count
   * - cp_en
     - in
     - pump enable; low steers both pump currents to the idle branch
   * - preset
     - in
     - ties vctrl to vmid through the pump's preset switch
   * - div_rst
     - in
     - holds the counter while high
   * - vctrl
     - inout
     - control voltage, brought out for test and for the strike benches
   * - fdiv
     - out
     - divided clock, to the control logic
   * - clk_en
     - in
     - output clock gate enable from the control logic, high in lock; the loop bench ties it
       high through the kit's tie cell
   * - clk_out
     - out
     - output clock into the clock tree root (200 fF), held low while clk_en is low
   * - vdd, vss
     - supply
     - 1.2 V ± 5 %

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - MOS
   * - bias
     - constant-gm reference with start-up, iamp gate (about 10 µA in a 2/1 µm NMOS); a
       current-mode bandgap core (npn13G2, one and eight units, rppd r0, r1 and r2, an NMOS-pair
       amplifier and a start-up) whose vref, 0.55 V, reaches the vmid buffer through a noise
       filter of 163 kΩ onto 12 pF, bypassed until a ready detector has seen the bias up
       (`Bias`_); the complementary-input buffer drives the unit-current PMOS (40/5 µm)
       into R_u, so I_u = vmid/R_u, and iunit is that PMOS's gate through a 16.4 kΩ rppd, which
       filters the unit current's noise into the oscillator's mirror gates; the filtered
       reference vrf is a port, for the ring supply regulator
     - 48
   * - pfd
     - two dynamic flip-flops with D tied high (an arm node charged while the clock is low, a set
       stack, a state node pulled up through 3.6 kΩ rppd), reset by a NOR of both state nodes
       delayed by two inverters of 0.5 µm length, each state node squared up by an inverter,
       complementary outputs matched by a pass gate against an inverter
     - 32
   * - cp
     - current-steering pump with up and down sources copied from icp_ref, static switch
       drivers (each PFD output gated with cp_en by a NAND or NOR, a cross-coupled NAND pair on
       the up switches and a NOR pair on the down switches, each switch gate driven by an
       inverter), replica amplifier with a complementary input pair summed in two mirrors and a
       32 µm output device, preset transmission gate (drawn, ``doc/layout.rst``)
     - 71
   * - lpf
     - R = 9.1 kΩ rppd, C1 = 32 pF and C2 = 2 pF cap_cmim
     - 0
   * - vco
     - V-to-I converter (amplifier with a complementary input pair driving a PMOS whose drain is
       regulated to vctrl across R_d), base current of four units and band currents of 1, 2 and 4
       units of I_u (40.4/5 µm a unit) through PMOS switches, each band's current taken to vss
       by a dump switch while the band is off, three-stage ring starved on both sides at 3/8 of
       I_t, level restorer, NMOS copy of I_t/8 into icp_ref with a regulated cascode that holds
       its drain at the diode's voltage; written in its drawn fingers, the short ones as separate
       devices
     - 204
   * - prescaler
     - TSPC divider by 4 or 5 (mc high) of three flip-flops
     - 30
   * - counter
     - 2-bit Johnson program counter (P = 4) with a weak keeper on each first stage,
       mc = (count < S), S retimed at the terminal count
     - 67
   * - outbuf
     - the kit's latch clock gate (sg13g2_lgcp_1) clocked by vco_out, then a tapered inverter
       chain into 200 fF
     - 28

   * - ringreg
     - series regulator for the ring's rail, not yet in the loop (`Ring supply regulator`_)
     - 22

The loop's blocks hold 480 MOS in all, which sets the CPU time of the transistor loop.

Bias
----

The bandgap core's output branch is eight branch units (32/8 µm each) into eight parallel copies
of r2 (two 45 kΩ rppd segments each), so that vref can charge the noise filter behind it within
the start-up. The filter is 163 kΩ of rppd onto 12 pF of cap_cmim to vss (four plates of
45 × 45 µm), a pole near 80 kHz, and a 0.2 pC strike moves vrf by 15 to 18 mV. The capacitor
goes to vss because one to vdd would pass supply ripple to vrf above the pole. NMOS gate would
take about an eighth of the area but breaks the DC sweeps of the loop's benches (Design failures,
"Attempts on the way to the ready detector and the larger filter").

A T-switch of two 4/0.5 µm NMOS bypasses the filter resistor at power-up. While it is open, a
2/0.5 µm PMOS holds its middle node vt at vdd, so the inner switch has its gate 0.55 V below both
ends. It neither leaks into vrf nor turns on when a strike drives vref past a rail. A ready
detector keeps the bypass closed until the core is up (sy low) and bg stands above an NMOS
threshold, which puts the branch mirrors in saturation from about 0.8 V of supply. A 1/128 copy
of a branch current then charges 80 µm² of NMOS gate and opens the bypass 4 to 6 µs later.
Either condition failing discharges it and closes the bypass, and a weak PMOS latches the timer
node once the first inverter has switched, so the switch opens at once. A closed bypass leaves
the operating point as it is, so a fault of the detector cannot move vmid. The core's start-up
device is 1/1 µm and its amplifier's tail and load are twice as wide as before, because ten
branch gates now sit on bg.

.. list-table:: vmid by DC operating point of the bias with its iamp and iunit consumers (schematic, study runs outside sign-off)
   :header-rows: 1

   * - Corner
     - Commit 359560a (V)
     - Commit f1fe8d7 (V)
     - Change (mV)
   * - tt
     - 0.54356
     - 0.54350
     - −0.06
   * - ss_hot
     - 0.53895
     - 0.53818
     - −0.77
   * - ff_cold
     - 0.54900
     - 0.54881
     - −0.20

Start-up
~~~~~~~~

Bias start is counted from the supply within 5 % of its final value until iamp's consumer current,
the band unit current and vmid stay within 5 %. The figures are from the model bench
(``signoff sim signoff/sibpll.toml model --corner C``) on commit f1fe8d7, schematic, and row
bias_start takes the slowest shape.

.. list-table:: Bias start by supply shape (µs)
   :header-rows: 1

   * - Supply
     - tt
     - ss_hot
     - ff_cold
   * - 10 ns
     - 1.289
     - 1.589
     - 1.320
   * - 1 µs
     - 1.205
     - 1.506
     - 1.028
   * - 5 µs
     - 0.128
     - 0.503
     - 0.011
   * - 10 µs
     - 0.011
     - 0.022
     - 0.046
   * - 20 µs
     - 0.015
     - 0.021
     - 0.005
   * - 100 µs
     - 0.014
     - 0.025
     - 0.005
   * - row bias_start
     - 1.289
     - 1.589
     - 1.320

With the pulse-lifted bypass of commit 359560a the ramps of 5 and 10 µs took 3.05 and 4.61 µs at
tt, 1.52 and 5.32 µs at ss_hot and 3.59 and 2.89 µs at ff_cold.

The same runs read row jitter at 12.68, 12.95 and 11.99 ps and row drift at 41.54, 45.45 and
79.31 mV (tt, ss_hot, ff_cold). Only the rows on the pending list missed.

Strikes
~~~~~~~

Bench ``bias_strike`` strikes eight copies of the bias, loaded as in the loop, with 0.2 pC of
either sign at each of its 23 nets that touch a junction (MOS drains and sources, the bipolar
devices), 10 µs apart, with the loop's double-exponential strike (50 ps rise, 200 ps fall). It
prints the largest move of the band unit current in % of its level before the strike, and the
time until it stays within 1 %. Row bias_strike holds the move at 5 %. The figures below are
from ``signoff sim signoff/sibpll.toml bias_strike --corner C`` on commit f1fe8d7 (schematic),
about 35 s of CPU a corner.

.. list-table:: Band unit current after 0.2 pC at the bias's nets
   :header-rows: 1

   * - Corner
     - Largest move
     - At
     - Slowest recovery within 1 %
     - At
   * - tt
     - 2.12 %
     - vrf, −0.2 pC
     - 3.21 µs
     - vrf, −0.2 pC
   * - ss_hot
     - 1.95 %
     - vrf, −0.2 pC
     - 3.71 µs
     - vrf, −0.2 pC
   * - ff_cold
     - 2.25 %
     - vrf, +0.2 pC
     - 2.76 µs
     - vrf, −0.2 pC

After vrf, the output of the vmid buffer (ug) moves the current most, by up to 1.29 %, and vref
by 0.14 % or less. Before this filter, 0.2 pC at vrf moved it by up to 47 % for about 12 µs
(Design failures, "vref filter node and pass gate under strikes").

Area and power
~~~~~~~~~~~~~~

Gate and capacitor areas are summed over the netlist of each commit (W·L of every MOS, W·L of
every cap_cmim), and the resistor bodies are given beside them. The supply current is the bias
block's own by DC operating point at tt (schematic, a study run outside sign-off), with its
iamp and iunit consumers on a separate supply.

.. list-table:: Cost of the filter, the output branch and the ready detector
   :header-rows: 1

   * - Item
     - Commit 359560a
     - Commit f1fe8d7
     - Change
   * - sg13_lv_nmos gate
     - 57 µm²
     - 144 µm²
     - +87 µm² (timer capacitor 80)
   * - sg13_lv_pmos gate
     - 1131 µm²
     - 3062 µm²
     - +1932 µm² (output branch 1792, amplifier load 128)
   * - cap_cmim
     - 1448 µm²
     - 8200 µm²
     - +6752 µm² (filter 8100, against the 0.5 pF filter and the 1.5 pF power-up capacitor)
   * - gates and capacitors
     - 2636 µm²
     - 11406 µm²
     - +8771 µm²
   * - rppd and rhigh bodies
     - 1453 µm²
     - 1294 µm²
     - −159 µm²
   * - supply current at tt
     - 116.0 µA
     - 167.4 µA
     - +51.4 µA (+62 µW at 1.2 V), 43 µA of it in the output branch

Output clock
------------

clk_out stays low while clk_en is low, so the clock tree sees no band search and no acquisition
(``doc/logic.rst``). The latch in the gate holds the enable while vco_out is high, so the gate
opens and closes on whole periods at any phase of the enable. The first inverter after the gate
has a wider NMOS than PMOS, which makes up for the gate's slower rising output and keeps the duty
cycle near 50 %.

The figures below are from ``signoff sim signoff/sibpll.toml outbuf_gate --corner
tt,ss_hot,ff_cold`` on the schematic of ``outbuf``. The bench (``benches/outbuf_gate.sp``)
drives vco_out at 1.0 GHz with 50 % duty cycle through sg13g2_buf_4, loads it with an inverter
for the divider, loads clk_out with 200 fF, and toggles clk_en through sg13g2_buf_1 with its 16
rising and 16 falling edges spread evenly over the oscillator's period. A pulse that does not
reach 90 % of the swing counts as zero width.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - shortest pulse at clk_out, share of the period (row clk_gate_pulse, at least 0.45)
     - 0.496
     - 0.474
     - 0.499
   * - shortest high pulse, shortest low pulse
     - 0.497, 0.496
     - 0.474, 0.497
     - 0.501, 0.499
   * - duty cycle at clk_out (at vco_out)
     - 50.3 % (49.1 %)
     - 50.1 % (48.5 %)
     - 50.1 % (49.2 %)
   * - rise time 10 to 90 %, 200 fF
     - 77.5 ps
     - 108.6 ps
     - 55.7 ps
   * - fall time 90 to 10 %, 200 fF
     - 68.4 ps
     - 97.6 ps
     - 51.2 ps
   * - the gate alone with the first inverter's input as load, open and shut
     - 40.0 µW, 20.4 µW
     - 35.2 µW, 17.9 µW
     - 45.9 µW, 23.3 µW

The shortest high pulse at ss_hot falls 27 ps short of the others when the enable rises just
before a rising edge of vco_out, while the latch resolves. The logic changes clk_en at a fixed
phase of the oscillator when it opens the gate, and the bench covers every phase for the
asynchronous close. The gate adds 34 ps of delay and 35 µW to the whole buffer at tt,
from ``benches/outbuf_load.sp`` run in ngspice by hand at tt on the schematic (0.9 GHz into
200 fF with the gate open): 276 ps and 469 µW, against 242 ps and 435 µW for the buffer without
the gate.

Pump current against the tail current
-------------------------------------

The pump's reference is a copy of the oscillator's tail current I_t: two of the tail diode's
sixteen fingers give I_t/8 into icp_ref, and the pump's up and down sources copy icp_ref at
one to one. Row pump_tail_share (the project's own) holds 8·I_cp/I_t within 0.85 to 1.15 for
the up and the down current, over bands 0 to 7 with vctrl held at 0.30 to 0.80 V in 50 mV steps.
The loop model takes the measured pump currents, so the row does not set the loop gain. It
catches a slip in the copy or in the pump's mirrors at the shortest bench that sees one, where
otherwise only the model bench's bandwidth would.

The bench (``benches/pump_ratio.sp``) is a DC deck of the bias, the oscillator and the extracted
pump. It reads I_t on a copy of the tail diode outside the oscillator, whose gate is on nsum and
whose drain a controlled source holds at nsum, so that it carries the diode's own current.
The figures below are from ``signoff sim signoff/sibpll.toml pump_ratio --corner X`` at each
corner on the tree of commit 359560a with the bench added (extracted pump, bias and oscillator
schematic). The planted fault ``tests/faults/copy_one_finger.patch``, the copy drawn with one
finger, reads 0.483 to 0.546, 0.479 to 0.535 and 0.491 to 0.568 at tt, ss_hot and ff_cold in
the same bench on a patched copy, so it fails the row at every corner. The fault check of
``signoff run`` caught it as well, in a scratch copy of commit 2873c9b whose command benches were
replaced by fakes that print passing figures (the deck benches ran in ngspice).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - 8·I_cp/I_t, lowest and highest (row pump_tail_share, 0.85 to 1.15)
     - 0.940, 1.038
     - 0.920, 1.018
     - 0.956, 1.074

The lowest share is the down current at 0.30 V in band 7 and the highest the up current at
0.30 V in band 0 (tt), where the pump's sources see the largest drain voltage against their
diodes.

Ring supply regulator
---------------------

``ip/ringreg.sp`` is a series regulator for the ring and its starving devices, a block of its
own. The oscillator is not yet on its rail: every figure of the loop and every row above is
still taken with the ring on vdd. The regulator is judged alone by benches ``ringreg``
(small-signal) and ``ringreg_start`` (transient), both ``benches/ringreg.py``, whose load stands
for the ring: its mean supply current (0.3, 1.0 and
2.0 mA), its slope against the rail (1.4 kΩ) and 3 pF of switched capacitance.

vring is the bias's filtered bandgap reference vrf times 11/6 (a divider of eleven equal rppd
units), 1.01 to 1.03 V. Two complementary input pairs (120 µA tails) steer their error current
into a 5/0.5 µm PMOS diode, and the pass device (1000/0.5 µm) is that diode's mirror at 200 to
one, so its gate holds a fixed source-gate voltage from vdd and supply ripple reaches vring
through the pass device's drain conductance and the loop's finite gain. 4 pF of NMOS gate
decouples vring directly and 40 pF more sits behind about 0.2 kΩ, whose zero near 20 MHz holds
the phase margin against the gate diode's pole. The bias now brings vrf out as a port for the
regulator's reference; taken from vmid instead, the reference carried the vmid buffer's supply
ripple and noise into vring (``doc/failures.rst``).

The figures below are from ``signoff sim signoff/sibpll.toml ringreg --corner X`` at each
corner on commit f22cb52, when one bench held both parts (schematics of the bias and the regulator).

.. list-table:: Ring supply regulator alone (schematic, load standing for the ring)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - vring at the corner's supply and 1 mA
     - 1.014 V
     - 1.018 V
     - 1.019 V
   * - phase margin, worst of 0.3, 1.0 and 2.0 mA (row ringreg_pm, at least 45°)
     - 55.2°
     - 77.5°
     - 50.0°
   * - loop gain at 1 mA, and its crossover
     - 33.3 dB, 60 MHz
     - 17.0 dB, 20 MHz
     - 38.0 dB, 83 MHz
   * - supply rejection at 0.3, 1, 3, 10 and 30 MHz (1 mA)
     - −23.5, −23.7, −24.1, −24.8, −16.9 dB
     - −20.0, −20.1, −19.2, −12.8, −3.3 dB
     - −23.4, −23.3, −23.6, −23.5, −18.1 dB
   * - vring noise at 1 and 10 MHz
     - 37.8, 25.7 nV/√Hz
     - 42.4, 32.1 nV/√Hz
     - 36.8, 21.1 nV/√Hz
   * - largest fall at 1.14 V and 2 mA over −40 °C, the corner's temperature and 125 °C
       (row ringreg_hold, at most 3 %)
     - 1.62 %
     - 2.39 % (at −40 °C, the slow and cold crossing)
     - 1.54 %
   * - within 5 % after a 1 µs supply ramp, from 95 % of the supply (row ringreg_start, at
       most 2 µs)
     - 0.28 µs
     - 0.64 µs
     - 0.15 µs
   * - load step 0.3 to 2.0 mA and back in 1 ns: largest move, settled within 1 %
     - −206 mV, 53 ns
     - −197 mV, 26 ns
     - −180 mV, 74 ns
   * - the regulator's own supply current at 1 mA of load
     - 237 µA
     - 236 µA
     - 250 µA

The planted fault ``tests/faults/ringreg_no_zero.patch`` wires the 40 pF straight to vring.
The same bench on a patched copy reads phase margins of 15.8 to 25.7° at tt and 12.4 to 14.8° at
ff_cold, and its transient no longer settles (``signoff sim`` on a scratch copy); at ss_hot,
where the loop gain is 14 to 20 dB, the margin stays 54°. The transient is a bench of its own,
``ringreg_start``, so that a regulator whose transient cannot be judged still prints its margin.

Cost against the budgets: 22 MOS, 634 µm² of PMOS gate (the pass device 500), 74 µm² of NMOS
gate in the amplifier, 3520 µm² of NMOS gate as decoupling (43.8 pF at 1.0 V, tt, by .ac on the
devices) and 144 µm² of rppd bodies, about 4370 µm² in all, a ninth of the IP's 0.04 mm²; the
regulator's own 237 µA at tt is 0.28 mW, on top of an IP already over its 3.0 mW (pending row
block-power). The ring's own supply current does not change by passing through it.

What the ring needs from it
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A study outside sign-off (the oscillator's schematic with its ring, starving devices, starving
diode and first output inverter moved to a rail of their own, band 4 at vctrl 0.55 V, tt, the
rail held by an ideal source) reads the ring at 0.974 GHz on a 1.2 V rail and 0.853 GHz on 1.0 V,
with a slope against its rail of 0.26 GHz/V at 1.2 V and 0.85 GHz/V at 1.0 V; with the rail held
at 1.0 V, vdd from 1.14 to 1.26 V still moves it by 0.031 GHz/V through the band mirrors and the
V-to-I converter. Starving devices twice as wide (either side) or twice as long read 1.13 to
1.79 GHz/V on the same rail, and 0.89 to 1.16 GHz at 1.0 V. At 0.85 GHz/V the regulator's −20 to −24 dB at 1 MHz leaves
about 0.05 to 0.09 GHz/V, against the 0.015 GHz/V that 10 mV of ripple near the loop's bandwidth
allows, and its 37 to 42 nV/√Hz give about 1000 to 1300 Hz²/Hz of white frequency noise, against
the ring's own 2500 to 2900 Hz²/Hz at tt, which would take row jitter past 15 ps (estimates from these
figures, not runs). So the ring goes onto the regulator only with a ring less sensitive to its
rail and a quieter reference, and the bands re-centred once for both (pending rows ringreg-ring
and supply-ripple).

Integration
-----------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - reference
     - CMOS levels from vss to vdd, 50 MHz, duty cycle 40 to 60 % (the PFD acts on rising
       edges only), edges of 50 to 100 ps as the benches drive it through a kit buffer
   * - reference phase noise, assumed
     - a 50 MHz crystal oscillator with L(f) of −120, −140, −150 and −155 dBc/Hz at 1 kHz,
       10 kHz, 100 kHz and 1 MHz and above, 0.41 ps rms from 10 kHz to 25 MHz
       (``doc/jitter.rst``). Inside the loop bandwidth the reference's jitter reaches clk_out
       unchanged in time, so a noisier reference adds to the loop's own jitter directly.
   * - output clock
     - clk_out held low outside lock by the latch clock gate (`Output clock`_), duty cycle 50.1
       to 50.3 %, rise 56 to 109 ps and fall 51 to 98 ps into 200 fF
   * - supply pushing of the oscillator
     - largest over the lock points and band 4 at 0.55 V, 1.14 to 1.26 V: 0.479 GHz/V at tt,
       0.542 GHz/V at ss_hot and 0.265 GHz/V at ff_cold (drift bench in the model bench of the
       fresh-clone ``.ci/run`` of commit 3b292e5, oscillator schematic in its drawn fingers with
       the four-unit base, whose band 4 runs two units higher than before and sets the figure at
       tt and ff_cold). vmid comes from a bandgap core; the ring at a fixed current follows the
       supply by itself (``doc/failures.rst``), so row supply_pushing misses at tt and ss_hot and
       row drift_supply at ss_hot, and both stand on the pending list
   * - power-down
     - none in the analog blocks. With cp_en low the pump steers both currents into the idle
       branch, and with clk_en low the output chain stops, but the bias, the oscillator, the
       divider and the amplifiers keep running.

Jitter
------

The integrated jitter at clk_out is an estimate from simulated noise sensitivities and device
noise, shaped by the fitted sampled loop at the worst of the lock points that bound it: the
lowest divide ratio's point of lower f_c, the lowest f_c, and the largest share of the unit
current in I_t (``doc/jitter.rst``). No transient noise run is made. The figures below are from
``signoff sim signoff/sibpll.toml model --corner C`` at each corner on commit 53ef47d, in ps rms
from 10 kHz to 25 MHz, with the pump extracted and the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Source
     - tt, N = 16, band 3
     - ss_hot, N = 16, band 4
     - ff_cold, N = 16, band 1
   * - ring devices
     - 9.99
     - 10.16
     - 9.42
   * - unit-current chain (bias, band currents, V-to-I converter, starving mirrors)
     - 7.86
     - 8.17
     - 7.37
   * - pump, weighted by its on-time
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
   * - total (row jitter, at most 15)
     - 12.78
     - 13.11
     - 12.03
   * - total with the pump gain at 0.90 of the model's
     - not run on this design
     - not run on this design
     - not run on this design

The phase-noise plot below is drawn from the model bench at tt in the fresh-clone ``make test``
of commit 54a8f7b, whose jitter budget reads 12.78 ps there, as in the table.

.. image:: img/phase_noise_tt.png

The oscillator also moves with the supply, by up to 0.288, 0.470 and 0.144 GHz/V at tt, ss_hot
and ff_cold over the lock points (model bench of commit 53ef47d, oscillator schematic). Supply
noise is not in the budget, so 1 mV of supply noise inside the loop's bandwidth moves the output
by up to about 0.47 MHz before the loop corrects it.

Control logic
-------------

The control logic (``doc/logic.rst``) is synthesised, placed and routed by the stock OpenROAD
flow on the ihp-sg13g2 platform (``flow/``), with the reference at 20 ns and fdiv at 8.60 ns,
timed at the kit's slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners with a 5 %
derate. From bench ``flow`` in the fresh-clone run of ``make test`` of commit dba6234: 999 cells (121 flip-flops) on a
224.2 µm square block at 42.8 % utilisation, no routing, antenna or DRC violation apart from the
15 density rules that the chip's fill meets, and worst slacks of 0.308 ns (hold) at slow and
0.099 ns (hold) at fast.

.. image:: img/ctrl_layout.png
   :width: 50 %

Strike campaign
---------------

The strike campaign (``make strikes``, ``doc/strikes.rst``) ran all 80 cases (eight nodes, five
charges from 0.05 to 0.5 pC, both signs) at each of tt, ss_hot and ff_cold from commit 7b10481, as
transistor runs of the closed loop with the extracted pump, each started in lock. At the pump output
the peak of vctrl is 0.928 to 0.949 of Q/(C2 + C_node). After 0.2 pC the period moved by at most
6.5 % at tt, 3.9 % at ss_hot and 10.0 % at ff_cold, and after 0.5 pC by at most 18.4, 9.6 and
20.3 %. Every strike at the pump output was back within 1 % of frequency within 177 ns. The
pulse-response model's recovery agrees within 3.6 ns up to 0.1, 0.2 and 0.05 pC, and above that the
loop's correction pulses make recovery 2.5 to 3.4 times longer than the model's. Strikes at the C1
node and at the pump's source, idle and reference nodes move vctrl by at most 17 mV and the period
by at most 1.59 %. The oscillator's tail node is the most sensitive: −0.2 pC there moves the period
by 37 to 43 % and −0.5 pC by 100 to 111 %, back within 1 % within 96 ns. No row of the
specification judges these nodes, whose strike rows apply at the pump output.

.. image:: img/strikes.png

Charge pump layout
------------------

.. image:: img/cp_layout.png

The charge pump is drawn by ``layout/cp.tcl`` (``doc/layout.rst``). The figures below are from
``signoff run signoff/cp.toml`` in the fresh-clone run of ``make test`` of commit dba6234 named
in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 95.40 µm by 54.31 µm, 5181.2 µm² (``cp.area_um2``)
   * - wiring capacitance, every net (Magic, capacitance only)
     - 458.7 fF (``cp.wiring_fF``), of which vctrl 20.8 fF and idle 42.3 fF
   * - DRC, kit KLayout deck (density and antenna rules not run)
     - 0 errors
   * - LVS, Magic and netgen against ``ip/cp.sp``
     - match
   * - ``cp_match``, up against down over 0.30 to 0.80 V at 65 µA, schematic
     - 5.10 % (tt), 6.80 % (ss_hot), 4.77 % (ff_cold)
   * - ``cp_match``, the same, extracted
     - 5.10 % (tt), 6.80 % (ss_hot), 4.77 % (ff_cold)

The schematic figures of ``cp_match`` are from ``signoff sim signoff/cp.toml cp --schematic
--corner tt,ss_hot,ff_cold`` on the sources of the same commit. The bench sweeps vctrl in DC, so
the wiring capacitance does not enter it and both rows agree.

Design targets
--------------

The design holds itself to the targets below besides the specification's rows. They set the
sizes in ``ip/`` and the lengths of the benches, and each names the bench that prints it.

.. list-table::
   :header-rows: 1

   * - Target
     - Value
     - Reason
     - Printed by
   * - control window
     - 0.30 to 0.80 V, vmid from the bandgap core, 0.54 to 0.55 V over the corners and
       supplies
     - pump matching within 10 % at 1.14 V
     - ``model`` (band table), ``pump``
   * - loop unity-gain frequency
     - 1.6 to 2.8 MHz at every corner, N and lock point
     - margin inside the specification's 1.5 to 3 MHz
     - ``model`` (``bw_mhz``, f_c at each lock point)
   * - pump reference copy
     - I_cp/I_t within a few percent of its design ratio at every corner, band and vctrl
     - f_c = α·(R/R_d)·g·e·C1/(C1 + C2)·f_ref/2π holds only with α exact
     - ``model`` (tail copy against I_t), ``pump_ratio`` (``tail_share``, row pump_tail_share
       within 15 %)
   * - replica amplifier
     - idle node within 10 mV of vctrl over the window at every corner
     - no charge shared when a switch changes sides
     - ``cp_step`` (``idle_error_mv``)
   * - preset settle
     - vctrl, C1 and C2 within 1 mV of vmid before the first count window
     - band search decides on a settled frequency
     - ``cp_preset``, ``bias_vmid``
   * - wait before band search
     - 192 reference cycles (3.84 µs)
     - C1 behind the first 10 kΩ resistor needed 2.4 µs at tt and 2.9 µs at ss_hot from 0 V, and
       9.1 kΩ shortens its time constant by 9 %
     - ``logic``
   * - PFD and pump charge transfer
     - slope of net charge per comparison against offset within 0.85 to 1.15 of the pump's DC
       current in every interval from −300 to +300 ps, on the extracted pump
     - the loop gain near lock is the designed one, and a dead zone cannot pass
     - ``model`` (``pfd_gain_min``, ``pfd_gain_max``, rows pfd_gain_low and pfd_gain_high)
   * - PFD reset pulse
     - longer than the pump's input gates, latches and switch inverters take to settle at
       ss_hot, and short enough to keep the reference spur 15 dB inside its limit
     - each pulse ends on fully settled drivers, so the switch's turn-off delay does not depend
       on the pulse's length
     - ``model`` (``pfd_reset``)
   * - output clock gate
     - no clk_out pulse shorter than 0.45 of a period for an enable edge at any phase
     - the clock tree never sees a runt pulse
     - ``outbuf_gate`` (``pulse_min_frac``, row clk_gate_pulse)
   * - drift bench reading
     - within 0.1 % of the oscillator bench at the calibration temperature
     - a reading error would count as drift
     - ``model`` (``drift_zero_pct``, row drift_reading)
   * - divider
     - counts right at every S up to 10 % above band 7 with vctrl at vdd
     - acquisition may drive vctrl to the rail
     - ``model`` (``div_margin_pct``)
   * - bias start
     - 2 µs from the supply within 5 % of final, supply ramps of 10 ns, 1, 5, 10, 20 and 100 µs
     - the sequencer's wait assumes it
     - ``model`` (``bias_start_us``)
   * - drift after calibration
     - lock point inside the window after 25 K either way
     - band search runs once at start
     - ``model`` (``drift_margin_mv``)
   * - loss of lock
     - asserted at ±2 divided cycles of accumulated phase from lock on
     - a 1 % error trips within 4 µs, a 0.5 pC strike moves the phase by at most 0.2 cycle
     - ``logic``, ``model``
   * - power at tt, 0.9 GHz
     - 3.0 mW for the IP
     - a third of the specification's 9 mW
     - ``loop`` (``power_mw``)
   * - closed-loop transistor time
     - 3.0 µs a corner, both closed runs together
     - a count, since the same commit's CPU has varied by 1.8 times between days
     - ``loop`` (``closed_loop_us``, with ``lock_cpu_s`` and ``step_cpu_s`` printed beside it)
   * - CPU of the model bench
     - 8 minutes a corner
     - a fault on a model row reruns the whole bench at every corner
     - ``model``
   * - CPU of the logic bench and a pump run
     - 2 minutes and 1 minute
     - short benches for the faults
     - ``logic``, ``pump``
   * - CI
     - 30 minutes on 8 cores, and a recorded run under 120 minutes of CPU in all
     - a 2-core machine must finish within CI's 120 minutes, and the same commit has run 1.45
       times slower on another day
     - ``make test``

Closed-loop bench
-----------------

The bench ``loop`` runs the block decks that its own runs need through its own corner's netlist,
and no others. It tunes the preset band alone (``vco_tune`` from 0.30 to 0.80 V in that band),
takes the charge transfer of the PFD and pump at that band's lock vctrl alone (``pfd_gain``),
and runs the other decks of the model's fit (``cp_ratio``, ``lpf_values``, ``pfd_reset`` and
``div_ratio``). The preset band is the one that band search keeps for N·f_ref at the corner on
the model bench's eight-band table, stated in ``benches/loop.py`` for each corner (band 1 at tt,
4 at ss_hot and 0 at ff_cold since the base current grew to four units). The bench takes the lock voltage from that
band's tuning run and fails when it does not lie at least 50 mV inside the window, so a design
change that moves the search to another band stops the bench rather than running it in the
wrong band. The fit of the loop bench holds the preset band and the one transfer, which the
model holds at every vctrl, and the model run fails if it asks for another band. Two open-loop
runs of 60 ns, with the pump disabled and vctrl held by the filter at the lock voltage and 10 mV
below it, give the oscillator's own frequency between 25 and 60 ns, the times of the divided
edges and the delay of the bench's reference buffer. The initial error ``init_error_pct`` is
the open-loop frequency at the lock voltage against N·f_ref. Both closed runs start at the
vctrl interpolated between the open-loop runs to N·f_ref, with the preset band and swallow
value.

.. list-table::
   :header-rows: 1

   * - Run
     - Start and events
     - Length
     - Judged or printed
   * - lock (transistors)
     - first reference edge 2 ns ahead of the divided edge; settles for t_s (1.4 µs at tt, 1.6 µs at ss_hot, 1.1 µs at ff_cold), ten
       judged cycles, a strike of +0.2 pC 10 ns later and one of −0.2 pC 0.15 µs after it
     - t_s plus 0.52 µs
     - the settle time ``settle_us`` (the first reference edge from which the phase error stays
       within 10 ps of the judged window's end), the phase error at both ends of the judged
       window, the count of divided against reference edges, ``lock_ppm``, ``spur_dbc`` and
       ``power_mw`` over the ten judged cycles and the static phase offset ``lock_offset_ps``
       (their mean); ``strike_period_pct`` from the period in progress at each strike to 0.15 µs
       after it, whose phase error must turn back from its largest move by at least a tenth of
       the way to where the judged cycles ended; ``phase_step_pct`` from the phase error at every
       reference edge up to the end of the judged cycles against the loop model run from the same
       band, vctrl and phase error
   * - frequency step (transistors)
     - first reference edge at the model's static phase offset ``model_offset_ps``, from lock;
       reference frequency step of 0.5 % at 0.1 µs
     - 0.85 µs
     - phase error and vctrl at every reference edge, and ``freq_step_pct`` against the model run
       from the same start

The model's static phase offset is the mean phase error of its run from the lock run's start
over the same ten cycles, and it is printed beside the transistors'. In the recorded run of
commit af7b8c5 the two agree within 2.2 ps at every corner (`Figures by corner`_). The fit decks and the model run go beside the lock run, and the frequency step run
starts as soon as the offset is known. Both closed runs use trap with at most 20 ps steps, KLU
and one thread, and print their CPU time (``lock_cpu_s``, ``step_cpu_s``). Their length together,
``closed_loop_us``, is held at 3.0 µs a corner at most. The settle time t_s of each corner is
the time at which the lock run from 2 ns came within 5 ps of its final phase error (1.12, 1.38
and 0.88 µs) plus 0.2 µs, rounded up to 0.1 µs (``doc/failures.rst``). After a 0.2 pC strike the period is back within 1 % 26 to 115 ns later, so each
strike is watched for 0.15 µs. The model's response to the frequency step settles within 10 ps
of its last phase error 0.61 to 0.70 µs after the step, inside the window of 0.75 µs. The strike
currents are double exponentials of 200 ps and 50 ps, written with 1 fs time resolution. The PFD
holds its state on dynamic nodes, so every deck starts them as a reset leaves them while fdiv is
high.

Runs and cores
--------------

The sign-off command runs a bench process for each corner (and each mismatch sample) of its
benches, as many at once as it may use cores, and each bench process may use them all. It takes
the benches in the order in which rows first name them, the locked rows before the project's
own, so the model bench's three corners come first, then the loop bench's, the pump's samples
and corners, the logic, the flow, ``pump_ratio`` and ``outbuf_gate``. On 8 cores the model and
loop benches start together with two pump samples. The planted faults run when every bench has
ended, side by side, each in a sign-off run of its own rows with two bench processes at a time.

Every ngspice run that a command bench starts (``deckrun.run``) first takes a slot: one of as
many as the cores that the run may use (``os.sched_getaffinity``), shared by every bench
process of the sign-off run and of its faults. A slot is an exclusive ``flock`` on a file in
``ngspice_slots`` in the run's folder (``build/signoff/sibpll``), which holds no results. A run
waits behind every waiting run of a higher priority and every earlier one of its own. The loop
bench's runs, which all lie on the path of its closed runs, come first, and the other benches'
runs after them. The ngspice process holds the slot's descriptor too, so a bench that dies
keeps the slot until its ngspice ends, and a slot is free again when both have ended.

In the same scratch run (``signoff run`` under ``taskset`` on four cores, fake command benches
whose 51 runs each held a slot for 2 s through ``deckrun.run``, the model bench's corners again
in a fault), no more than four runs went at once, and the fault's runs took slots in the folder
of the whole run.

The whole ``make test`` of commit b509a1f took 1164 s of wall time and 134.5 minutes of CPU in
a fresh clone's ``.ci/run`` on 8 cores, and that of commit 359560a, run right after it on the
same machine with nothing else running, 1917 s and 220.8 minutes: 0.609 of the CPU and 0.607 of
the wall time. The spec stage of ``signoff run signoff/sibpll.toml`` took 1019 s against 1191 s,
and its faults 52 s against 658 s.

Decks that the sign-off command runs itself (the benches ``pump``, ``pump_ratio``,
``outbuf_gate`` and, in ``signoff/cp.toml``, ``cp``) are outside the slots, as are the Icarus
runs of the model and the logic and the OpenROAD flow. While they run, the machine carries that
many more processes than it has cores.

The CPU time of the benches at tt is below, each run alone with ``signoff sim signoff/sibpll.toml
BENCH --corner tt`` under ``taskset`` on four cores (user and system time of every child), on
commit 359560a before the loop bench took its own block runs and on the sources of commit
1d2b70a after (the loop bench's runs at ss_hot and ff_cold below on those of 8146eb5, which
differ in a comment only). The other work on the machine changed between the runs, and the same
closed runs took 23 % more CPU in one run than in another, so the loop bench was run in two
pairs, one after the other, and the CPU of its closed runs (``lock_cpu_s`` and ``step_cpu_s``)
is given beside the rest. The model bench runs the same decks before and after, and its figures
are the same to the last printed digit. The planted fault ``copy_one_finger`` ran the model
bench at three corners before and runs ``pump_ratio`` at three corners now (14, 16 and 29 s of
CPU at tt, ss_hot and ff_cold, run the same way).

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - CPU before (s)
     - CPU after (s)
     - of which the closed runs, before and after (s)
   * - ``loop``, first pair
     - 1275
     - 953
     - 763, 773
   * - ``loop``, second pair
     - 1437
     - 1221
     - 857, 956
   * - ``model``
     - 1094
     - 1152
     - none

The loop bench's own figures on the same sources after the change, at every corner, extracted
pump and the other blocks schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - preset band, lock voltage from its tuning run (V)
     - 3, 0.5689
     - 6, 0.5907
     - 1, 0.6005
   * - ``lock_ppm`` (rows lock_typical and lock_corners, at most 100)
     - 4.183
     - 11.42
     - 3.561
   * - ``spur_dbc`` (row spur, at most −35)
     - −69.93
     - −79.88
     - −83.16
   * - ``strike_period_pct`` (row strike_period, at most 25)
     - 6.689
     - 3.791
     - 9.27
   * - ``phase_step_pct`` (row agree_phase, at most 20)
     - 3.405
     - 4.68
     - 2.015
   * - ``freq_step_pct`` (row agree_frequency, at most 20)
     - 9.564
     - 10.3
     - 3.505
   * - ``lock_cpu_s``, ``step_cpu_s``, CPU of the whole bench (s)
     - 662.7, 293.2, 1221
     - 578.8, 221.3, 984
     - 533.8, 292.7, 1043

Figures by corner
-----------------

The rows of the specification are in `Specification rows`_. The figures below are the others that
the benches print, from the same run of ``make test`` in a fresh clone of commit af7b8c5: bench
``model`` for the block figures, the charge transfer of the PFD and pump and the jitter budget,
and bench ``loop`` for the closed loop on transistors. The source column gives what each figure
was simulated on: schematic for a block bench in ngspice on that block's schematic, extracted for
a transistor run with the extracted pump and the other blocks from their schematics, and model
for the loop model in Icarus on block tables simulated at the corner. The drift margin at ss_hot
and ff_cold includes 150 °C and −65 °C. Power is judged at tt only. The jitter figures are
estimates from simulated noise sensitivities. That run predates the bandgap core, the ring's wire
estimates and the re-centred bands, so the oscillator, bias and jitter figures here are the old
design's; the rows of the present design are in the README's table, from the fresh-clone run
named there, and the jitter budget in `Jitter`_.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Source
   * - supply, temperature, N
     - 1.20 V, 27 °C, 18
     - 1.14 V, 125 °C, 20
     - 1.26 V, −40 °C, 16
     - corner
   * - band 7 with vctrl at vdd (GHz)
     - 1.501
     - 1.268
     - 1.820
     - schematic
   * - g·e at 0.30 V, smallest and largest
     - 0.70, 0.79
     - 0.66, 0.77
     - 0.61, 0.66
     - schematic
   * - g·e at 0.80 V, smallest and largest
     - 0.69, 0.80
     - 0.66, 0.75
     - 0.77, 0.87
     - schematic
   * - PFD pulse width at zero offset (ps)
     - 511
     - 726
     - 376
     - schematic
   * - PFD and pump at the lock vctrl, offset of zero net charge (ps) and slope there
     - −0.1, 1.061
     - −39.7, 1.048
     - 5.9, 1.156
     - extracted
   * - worst lock point of the jitter budget: N, band, vctrl, f_c
     - N 16, band 2, 0.445 V, 2.28 MHz
     - N 16, band 3, 0.481 V, 1.89 MHz
     - N 16, band 0, 0.677 V, 2.60 MHz
     - model
   * - jitter there (ps): total (ring, chain, pump, resistor, reference)
     - 13.21 (10.63, 7.70, 0.90, 1.12, 0.20)
     - 13.81 (11.04, 8.15, 1.03, 1.18, 0.18)
     - 12.88 (10.23, 7.68, 0.85, 1.11, 0.21)
     - model, estimate
   * - preset band and lock voltage from the band table (V)
     - 2, 0.6238
     - 6, 0.4755
     - 1, 0.4971
     - schematic
   * - open-loop frequency at the oscillator bench's lock voltage against N·f_ref (%)
     - −0.056
     - −0.107
     - −0.025
     - extracted
   * - lock run: settle time to within 10 ps (µs)
     - 1.00
     - 1.22
     - 0.78
     - extracted
   * - lock run: phase error at both ends of the judged cycles (ps)
     - −3.6, −2.8
     - −40.9, −39.9
     - 3.3, 4.7
     - extracted
   * - static phase offset, transistors and model (ps)
     - −3.2, −1.0
     - −40.3, −41.5
     - 3.7, 5.2
     - extracted, model
   * - largest period deviation after +0.2 pC and −0.2 pC (%)
     - 6.43, 7.64
     - 3.95, 4.33
     - 8.82, 9.48
     - extracted
   * - phase error after the +0.2 pC strike, largest and at the end of its watch (ps)
     - −858.5, −331.1
     - −633.2, −380.5
     - −1046.6, −302.0
     - extracted
   * - power of the loop in lock (mW)
     - 2.93
     - 2.72
     - 3.09
     - extracted
   * - frequency step run, phase error at its start and at the step (ps)
     - −1.7, −6.9
     - −41.7, −41.5
     - 4.2, 1.8
     - extracted
   * - closed-loop transistor time (µs)
     - 2.775
     - 2.974
     - 2.472
     - count
   * - CPU time of the lock run and the frequency step run (s)
     - 645, 276
     - 664, 264
     - 547, 290
     - ngspice, one core
   * - CPU time of the model bench's decks and model runs (s)
     - 1134
     - 1269
     - 1290
     - ngspice and Icarus

The divider sweep stops at 3.0 GHz, so its margin is a lower bound at every corner. The
oscillator bench takes the band table in one run a band, side by side. It steps vctrl every
11 ns, runs each band at a step fine enough for 50 time steps of its expected top period at every
corner (20 ps for band 0 down to 10 ps for band 7), and averages every whole period of a
6 ns window, never counting from the first rise after a step. It reads within 0.14 % of a run at
5 ps steps, and it cannot count a whole period below about 0.42 GHz. Its ring drives the loads
it has in lock: the output buffer with its gate open into the 200 fF clock tree root, and the
prescaler. The copy current flows into the reference diode of the pump, which is held idle with
cp_en low, and a 0 V source in series reads it. The drift bench, the supply bench and the jitter
decks load the ring in the same way.

Open design points are listed in ``doc/failures.rst`` and ``signoff/pending``: the idle node
during pump pulses, the charge transfer's slope at the low end of the window (rows pfd_gain_low
and pfd_gain_high), the jitter margin held against a lower pump gain, the pump's and the
oscillator's power against their block budgets, and the IP's own 3.0 mW now exceeded at
3.036 mW (fresh-clone ``make test`` of commit 622a2d0), the oscillator not yet drawn, and the
supply pushing at ss_hot (rows supply_pushing and drift_supply), where the ring at a fixed
current follows the supply by itself. Strikes at the oscillator's tail and starving nodes move the period far
more than strikes at the pump output (`Strike campaign`_), and no row judges them.
