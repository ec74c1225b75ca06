Charge pump layout
==================

The charge pump was the first drawn block. ``layout/cp.tcl`` places the kit's Magic device
generators (``sg13g2::sg13_lv_nmos``, ``sg13_lv_pmos``, ``cap_cmim`` and ``rppd``) and draws the
wires, vias and labels between them. ``make layout`` runs it in batch Magic and writes
``build/layout/cp.gds``. Magic writes the rppd without its EXTBlock layer (111/0), which the
kit's DRC deck and the extraction need to see a resistor, so ``layout/extblock.py`` adds it over
the resistor's poly, grown by 0.18 µm, in KLayout. Nothing that the script builds is committed.

.. image:: img/cp_layout.png

The image is rendered from ``build/layout/cp.gds`` by ``doc/layout_plot.py`` (device labels,
implants and fill markers hidden).

Floorplan
---------

The block is 95.40 µm by 54.31 µm (5181.2 µm²). Sizes and wiring capacitances on this page are
from the extracted layout of the pump with static switch drivers: the area from
``signoff run signoff/cp.toml``, the capacitances of single nets from ``make extracted`` on the
same layout, each net's capacitance being the sum of every Magic capacitor on it, to a rail or
to another net. Two subcells are placed in the top cell ``cp``.

.. list-table::
   :header-rows: 1

   * - Region
     - Devices
     - Arrangement
   * - top row
     - xpu, xpr, xpc
     - units of two 5 µm by 1 µm fingers, dummy U R R U C U R R U dummy, every gate on one
       icp_ref bar, n-tap row above
   * - bottom row
     - xnd, xnr
     - units of two 3.9 µm (xnd) or 4 µm (xnr) by 4 µm fingers, dummy D D R D D dummy, every
       gate on one gn bar, substrate-tap row below
   * - left, between the rows (``cp_core``)
     - switches, switch drivers, enable and preset
     - an NMOS row and a PMOS row of 22 single-finger devices each with routing channels
       between them, the up drivers on the left and the down drivers next to the switches,
       tap columns at both ends, between the two groups and beside the switches
   * - right, between the rows (``cp_amp``)
     - replica amplifier, Miller capacitor, zero resistor
     - both input pairs as ten-finger devices d A A B B B B A A d, each mirror pair as one
       two-finger device on a shared source, the 12 µm by 12 µm cap_cmim above the output
       device

The up source and the diode it copies share one centroid, and so do the down source and its
diode. The dummies have gate, drain and source on their own rail, so LVS drops them. The
amplifier's dummy fingers are shorted to the pair's tail node and load it with their gate
capacitance in the extracted netlist.

Switches and vctrl
------------------

Each steering pair is one two-finger device with the shared source (su or sd) on the middle
strip, so the vctrl and idle fingers are mirror images. The preset transmission gate sits beside
the switches, NMOS under PMOS in the same column. vctrl and idle cross the channel as straight
metal columns, and their tracks run straight to the amplifier with idle below and vss above.
vctrl runs beside vss and idle, not beside the switch gate wires (guv, gui, gdv, gdi). In the
extracted netlist it couples 0.1 fF of its 20.8 fF of wiring to those nets and to the driver
nets behind them. idle is 0.6 µm wide because it carries a whole pump current during a pulse.

Routing uses Metal1 drops from the device strips to Metal2 tracks in the channels, and Metal3
and Metal4 risers between channels. Nets of the up and the down drivers share a track where
their stretches do not overlap, and the script stops without writing the layout if two nets on
one track come closer than 0.3 µm. Every device has a substrate or well tie within the
latch-up distance.

Switch drivers
--------------

Each PFD output enters the pump through one gate, so the PFD sees a light load. A NAND of up
and cp_en gives ubi, a NOR of upb and enb gives upi (up and cp_en), and the down side has the
same pair (dbi, dni). A cross-coupled pair of NAND gates (up side) or NOR gates (down side)
turns these into the drive nodes puv, pui, ndv and ndi, and an inverter on each drive node
drives one switch gate. Every node is driven both ways by a static gate, and the latch keeps
one switch of each pair on at every instant whatever the skew between up and upb. The down
latch's PMOS are 6 µm wide, because two in series must pull ndi and ndv up about as fast as one
3 µm NMOS pulls them down. The enable inverter is 4 µm over 2 µm, because enb reaches the input
gates of both sides and carries 21.6 fF of wiring.

Each group is laid out with its input gates at both ends, its latch in the middle and its two
inverters at the centre of the latch, so every drive node spans four or five columns and rises
between the channels at the middle of its own drops. Risers are kept 1.2 µm apart, and a
quiet track (a rail, enb, cp_en, preset or presetb) separates each two tracks that switch in
opposite directions over a long stretch. The down group sits next to the switches. The up
switch gates guv and gui run from the up group's centre across the down group to the PMOS
switch pair, which makes them the longest of the driver nets.

.. list-table:: Wiring capacitance of the driver nets, extracted
   :header-rows: 1

   * - Nets
     - Up side (fF)
     - Down side (fF)
   * - inputs from the PFD (up, upb / dn, dnb)
     - 5.0, 7.8
     - 9.7, 10.9
   * - gated inputs (upi, ubi / dni, dbi)
     - 9.4, 9.0
     - 9.3, 8.9
   * - drive nodes (puv, pui / ndv, ndi)
     - 11.8, 12.3
     - 11.5, 11.3
   * - switch gates (guv, gui / gdv, gdi)
     - 15.4, 14.7
     - 9.2, 9.9

The dn and dnb tracks run from the port at the left edge across the up group, so they carry
more wiring than up and upb.

Ports
-----

Every port is labelled on metal in the top cell: up, upb, dn, dnb, cp_en, preset, vmid, vctrl,
icp_ref, vdd and vss on Metal2 at the left edge, and iamp on the amplifier's Metal2 pin inside
the block, which a route at the level above must reach on an upper metal.

Sign-off
--------

``signoff/cp.toml`` holds the pump alone. Its checks are the kit's KLayout DRC deck (density
and antenna rules are not run), LVS by Magic extraction and netgen against ``ip/cp.sp``, and the
extracted netlist with wiring capacitance only. Its bench ``benches/cp.sp`` drives the pump
from the bench: 65 µA sunk from icp_ref by an NMOS copy, the amplifier's bias from a 2 µm by
1 µm NMOS diode at 10 µA, vmid through 2 kΩ, and kit cells on the switch inputs. vctrl is held
by the sweep source from 0.30 to 0.80 V, and ``mismatch_pct`` is the largest difference of the
up and down currents against their mean. On this layout ``signoff run signoff/cp.toml`` ends
SIGNOFF PASS with no DRC error, an LVS match and ``mismatch_pct`` at 5.10 % (tt), 6.80 %
(ss_hot) and 4.77 % (ff_cold) on the extracted netlist. These are DC sweeps, so the switch
drivers do not move them.

The loop configuration ``signoff/sibpll.toml`` names the pump's ``extracted`` netlist, so every
bench there simulates the extracted pump and the other blocks from their schematics. Magic
extracts every finger as its own device, 144 MOS against the schematic's 71. ``make
extracted`` runs ``signoff extract`` on the pump and ``layout/merge_fingers.py``, which reads
the extraction as the kit's models intend (next section): every MOS with ``pre_layout=1``, and
fingers that share model, gate, bulk, length, width and both diffusion nets merged into one
device with ``ng`` fingers only from 1 µm (nmos) and 0.5 µm (pmos) of length, with their
junction areas and perimeters added on the side each belongs to. Dummies with every terminal on
one rail are left out, since they carry no current and no charge. Every wiring capacitor is
kept. The result, ``build/layout/cp_merged.spice``, holds 89 MOS (15 of them merged), the rppd
and the cap_cmim; the whole layout carries 458.7 fF of wiring capacitance. Before the merge rule
it held 73 MOS, the short fingers merged too.

Reading an extraction
---------------------

The kit's MOS models carry an instance switch ``pre_layout``. At 1, its default, the model holds
the gate's fringe to its source and drain contacts; at 0 it takes 9 nm off the overlap length
and 20 to 30 nm off the charge length, for an extractor to supply. The sign-off command writes
``pre_layout=0`` on every MOS it extracts, and Magic supplies no such fringe: it finds 0.58 fF
between a ring node and the diffusions of the stage that node drives, where the switch removes
about 7 fF. ``layout/merge_fingers.py`` therefore writes ``pre_layout=1`` on every MOS of the
netlists that the project's benches simulate (``build/layout/cp_merged.spice`` and
``build/layout/vco_merged.spice``). The drawn blocks' own configurations, ``signoff/cp.toml`` and
``signoff/vco.toml``, are run as the command writes them, with ``pre_layout=0``.

The same model divides a device's outer gate fringe by its ``ng`` (``cfrw = 2e-16/ng`` for the
nmos and ``1e-16/ng`` for the pmos), so a device written with ``ng`` holds less gate capacitance
than the same fingers written as separate devices, which is how Magic extracts them. The gate
capacitance of four 4 µm fingers, written once as ``ng=4`` and once as four devices (tt, 27 °C,
0.6 V of gate drive, ``tools/gate_fringe.py`` on commit 465792c):

.. list-table::
   :header-rows: 1

   * - L (µm)
     - nmos ng=4 / apart (fF)
     - nmos whole fringe
     - pmos ng=4 / apart (fF)
     - pmos whole fringe
   * - 0.13
     - 24.21 / 29.00
     - 22.0 %
     - 22.80 / 25.21
     - 12.7 %
   * - 0.26
     - 48.31 / 53.10
     - 12.0 %
     - 48.54 / 50.94
     - 6.3 %
   * - 0.5
     - 92.94 / 97.73
     - 6.5 %
     - 93.54 / 95.95
     - 3.4 %
   * - 1
     - 186.16 / 190.95
     - 3.3 %
     - 185.80 / 188.21
     - 1.7 %
   * - 5
     - 936.35 / 941.13
     - 0.7 %
     - 919.84 / 922.25
     - 0.4 %

"Whole fringe" is the share of the gate that many fingers in ``ng`` form drop, four thirds of
what ``ng=4`` drops. The rule: fingers are merged from 1 µm (nmos) and 0.5 µm (pmos), where the
whole fringe is at most 3.4 % of the gate, and never below, so no ring device, no
minimum-length switch and no short mirror is written with ``ng``. ``ip/vco.sp`` follows the same
rule.

Reading the pump with ``pre_layout=1`` moved these rows of ``signoff/sibpll.toml`` (``make
test`` in a fresh clone of commit 465792c against that of commit b509a1f, tt / ss_hot /
ff_cold; every other row printed the same figures):

- bandwidth, lowest to highest: 2.036 to 2.256, 1.706 to 2.018 and 2.468 to 2.625 MHz became
  2.098 to 2.277, 1.711 to 2.031 and 2.549 to 2.731 MHz; phase margin 60.74, 60.90 and
  60.16° became 60.65, 60.80 and 60.02°;
- jitter 12.68, 12.95 and 11.99 ps became 12.56, 12.94 and 11.82 ps;
- pfd_gain_low 0.7873, 0.8325 and 0.7194 became 0.7617, 0.8233 and 0.6772, and pfd_gain_high
  1.121, 1.082 and 1.339 became 1.179, 1.082 and 1.422 (both pending before and after);
- lock_corners 4.066, 11.41 and 4.21 ppm became 1.216, 11.86 and 1.745 ppm; spur −69.91,
  −79.74 and −76.45 dBc became −67.12, −82.61 and −81.15 dBc; strike_period 6.688, 3.793 and
  9.254 % became 6.565, 3.757 and 9.208 %;
- agree_phase 3.268, 4.895 and 2.035 % became 3.498, 4.958 and 2.299 %, agree_frequency 9.376,
  10.89 and 3.377 % became 9.294, 10.82 and 4.021 %;
- power at tt 3.098 became 3.103 mW;
- pump_match over the ten mismatch samples at tt, 5.035 to 6.901 %, became 5.125 to 7.199 %: the
  short fingers now sampled apart are more devices, each with its own mismatch draw.

The pump's DC rows (pump_match_corners, pump_tail_share) and its own configuration's cp_match
printed the same figures.

The planted fault ``tests/faults/cp_drain_drop.patch`` repeats one drain in the loop that wires
the NMOS array, which leaves the second drain finger of every unit unconnected. LVS of the
pump's configuration finds it.

Oscillator layout
=================

``layout/vco.tcl`` draws the whole oscillator in the same way: the V-to-I amplifiers, the
regulated converter and R_d, the band mirrors with their band and dump switches and drivers, the
tail and starving mirrors, the pump reference copy, the ring and the level restorer. ``make
layout`` writes ``build/layout/vco.gds`` beside the pump's.

.. image:: img/vco_layout.png

The block is 131.0 µm by 72.8 µm (9542 µm², ``signoff run signoff/vco.toml --only lvs,drc``
outside CI). From the bottom, its rows are a substrate strip,
the starving and nsum nmos, the inverter and amplifier nmos, the pmos of the inverters and
switches, the starving and converter pmos, and four rows of band mirrors under a well strip.
Each ring stage is a column with its starving pmos above and its starving nmos below the
inverter, so sp and sn are short straps. The stages are placed in the order 1, 3, 2 with the
restorer beside stage 1, and r1, r2 and r3 each run 18.1 µm of channel. The mirror arrays are
common-gate rows with a dummy at both ends: xnd and xnp alternate about xcp, the converter pair
is interleaved, and the band mirrors' 5.05 µm fingers repeat b 2 1 b 2 0 2 b 1 2 b in each
row, where b is a quarter of the four-unit base current.
``ip/vco.sp`` writes every device in its drawn fingers with the junction areas the extraction
gives each finger, the short ones as separate devices (204 MOS; Reading an extraction).

The layout passes the kit's DRC deck with no error and matches ``ip/vco.sp`` without its wire
estimates in LVS (``signoff run signoff/vco.toml --only lvs,drc`` on a copy without the
estimates, on the working tree of commit bea682e). That check, and the extraction below, were
run outside CI, because LVS refuses the schematic's estimate capacitors,
which stay until the loop benches take the extracted oscillator. ``signoff/vco.toml`` holds the
oscillator's own row, its bench ``vco`` and the planted fault
``tests/faults/vco_ring_via.patch``, whose ring risers stop above the nmos row so that each
stage's nmos drains float; LVS found it in the same scratch run.

The extracted wiring capacitance on the ring and its bias nets, each net's capacitors summed
(``signoff extract`` of the layout of commit fd3be55, Magic, capacitance only), against the
schematic's estimates:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Estimate (fF)
   * - r1, r2, r3
     - 8.34, 8.27, 9.14
     - 4, 4, 5
   * - sp1, sp2, sp3
     - 13.4 each
     - 2 each
   * - sn1, sn2, sn3
     - 6.9 each
     - 1.5 each
   * - nsum
     - 102.8
     - 10
   * - pst
     - 69.0
     - 6
   * - o1
     - 4.84
     - 1
   * - vco_out
     - 5.02
     - 10
   * - gp
     - 30.5
     - 4
   * - nrd
     - 18.5
     - 2

About 3 fF of each ring node is routing to the rails, close to the estimate. The rest is
coupling from the inverters' own strips to sp and sn. On nsum, pst and gp most of the total is
the mirror arrays' own strips and gate bars. vco_out is lower than its estimate because the wire
to its loads belongs to the level above.

The ring's fingers are now 4.25 µm (``doc/failures.rst``, Oscillator written as drawn ran fast
and locked a band lower); the capacitances above were extracted with the 3.75 µm fingers.

Oscillator readings
-------------------

``make vco-readings`` (``tools/vco_readings.py``) runs bench ``vco_reading`` of
``benches/vco_readings.toml`` through ``signoff sim``: the oscillator alone, its unit current from
the bias block, vco_out loaded by the output buffer and the prescaler and icp_ref by the pump's
reference mirror, at band 7 with vctrl at 0.80 V, at band 0 with vctrl at 0.30 V and at band 0
with vctrl at the bias's vmid, every whole period from 14 to 30 ns. It reads three netlists of the same oscillator and checks that each
run's netlist is the one named: the schematic ``ip/vco.sp`` with its wire estimates, the
extraction as the project's benches read it (``build/layout/vco_merged.spice``, every MOS with
``pre_layout=1``, 204 MOS), and the sign-off command's own extraction of the drawing (every MOS
with ``pre_layout=0``, 328 MOS with the dummies). On the sources of commit b210c6b (GHz):

.. list-table::
   :header-rows: 1

   * - Reading
     - tt, band 7
     - ss_hot, band 7
     - ff_cold, band 7
     - tt, band 0
     - ss_hot, band 0
     - ff_cold, band 0
   * - schematic
     - 1.4265
     - 1.2279
     - 1.6551
     - 0.6828
     - 0.6259
     - 0.7401
   * - extraction, ``pre_layout=1`` (the project's)
     - 1.3939
     - 1.1871
     - 1.6458
     - 0.7028
     - 0.6275
     - 0.7956
   * - extraction, ``pre_layout=0`` (the command's)
     - 1.9427
     - 1.6197
     - 2.3764
     - 1.0850
     - 0.9100
     - none

Read as the kit's models intend, the extraction runs band 7 within 3.3 % of its schematic at
every corner (−2.3, −3.3 and −0.6 %) and band 0 0.3 to 7.5 % faster (+2.9, +0.3 and +7.5 %),
the wiring that the schematic's estimates leave out (sp and sn carry 13.4 and 6.9 fF extracted
against estimates of 2 and 1.5 fF), which weighs most where the ring is most starved. Read as
the command writes it, band 7 runs 1.39, 1.36 and 1.44 times the project's reading, and at band 0
the ring gives vco_out no steady edges at ff_cold, where it stands still at 0.686 V. The bands
stay centred on the schematic until the loop takes the extraction. Of the project's reading,
band 7 at 0.80 V at ss_hot, 1.187 GHz, leaves 19 % above 1.0 GHz at that corner, and band 0 at
0.30 V at ff_cold, 0.796 GHz, lies 0.5 % inside the 0.8 GHz of row range_low.

Band 0 at vmid is where the band search judges it (Band search in ``doc/logic.rst``). The same
runs give it with the search's count in its 64 reference cycles at N = 16, which must not exceed
70 for the search to keep band 0:

.. list-table::
   :header-rows: 1

   * - Reading
     - tt (GHz, count)
     - ss_hot (GHz, count)
     - ff_cold (GHz, count)
   * - schematic
     - 0.8034, 64.28
     - 0.7259, 58.08
     - 0.8748, 69.98
   * - extraction, ``pre_layout=1`` (the project's)
     - 0.8147, 65.18
     - 0.7201, 57.61
     - 0.9206, 73.65
   * - extraction, ``pre_layout=0`` (the command's)
     - 1.2127, 97.02
     - 1.0236, 81.89
     - 1.5744, 125.95

At ff_cold the extraction runs band 0 at vmid 5.2 % faster than the schematic, so a cold start of
the drawn oscillator at N = 16 ends in cal_fail (row ``search-band0-drawn`` of
``signoff/pending``, ``doc/failures.rst``).
