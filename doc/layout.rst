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

The loop configuration ``signoff/sibpll.toml`` gives the pump its ``layout`` key, so every
bench there simulates the extracted pump and the other blocks from their schematics. Magic
extracts every finger as its own device, 144 MOS against the schematic's 71, and the loop's CPU
grows with the device count. ``make extracted`` therefore runs ``signoff extract`` on the
pump and ``layout/merge_fingers.py``, which merges fingers that share model, gate, bulk, length,
width and both diffusion nets into one device with ``ng`` fingers and adds up their junction
areas and perimeters on the side each belongs to. Dummies with every terminal on one rail are
left out, since they carry no current and no charge. Every wiring capacitor is kept. The loop
configuration names the result as the pump's ``extracted`` netlist: 73 MOS (the schematic's 71
and the amplifier's two groups of dummy fingers), the rppd and the cap_cmim. The whole layout
carries 458.7 fF of wiring capacitance.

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

The block is 109.5 µm by 72.0 µm (7893 µm²). From the bottom, its rows are a substrate strip,
the starving and nsum nmos, the inverter and amplifier nmos, the pmos of the inverters and
switches, the starving and converter pmos, and four rows of band mirrors under a well strip.
Each ring stage is a column with its starving pmos above and its starving nmos below the
inverter, so sp and sn are short straps. The stages are placed in the order 1, 3, 2 with the
restorer beside stage 1, and r1, r2 and r3 each run 18.1 µm of channel. The mirror arrays are
common-gate rows with a dummy at both ends: xnd and xnp alternate about xcp, the converter pair
is interleaved, and the band mirrors' 5.05 µm fingers repeat 2 b 1 2 0 2 1 b 2 in each row.
Several devices are drawn with more fingers than the schematic writes, at the same total width:
the ring inverters in 3.75 µm fingers, xpd and xpc in twelve, xsw1 and xdp1 in four, xsw2 and
xdp2 in eight.

The layout passes the kit's DRC deck with no error and matches ``ip/vco.sp`` without its wire
estimates in LVS (54 devices, 10 ports). That check, and the extraction below, were run through
a scratch configuration outside CI, because LVS refuses the schematic's estimate capacitors,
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

With this extraction band 7 at vctrl 0.80 V runs at 1.994 GHz (tt), 1.651 GHz (ss_hot) and
2.491 GHz (ff_cold) in bench ``vco`` (``signoff sim`` of a scratch configuration on the
extracted netlist, outside CI), faster than the schematic, for the reason given in
``doc/failures.rst`` (Drawn ring faster than its schematic). The bands are not yet re-centred on
the extracted ring.
