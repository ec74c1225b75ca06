Charge pump layout
==================

The charge pump is the one drawn block. ``layout/cp.tcl`` places the kit's Magic device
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

The block is 76.37 µm by 56.71 µm (4330.9 µm²). Sizes and wiring capacitances on this page are
from the extracted layout: the area from ``signoff run signoff/cp.toml`` in the fresh-clone run
of commit 218665c, the capacitances of single nets from ``make extracted`` on the same layout.
Two subcells are placed in the top cell ``cp``.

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
     - an NMOS row and a PMOS row of twelve single-finger devices each with routing channels between them,
       tap columns at both ends and beside the switches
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
extracted netlist it couples 0.2 fF of its 21.4 fF of wiring to those nets and to the drive
nodes behind them. idle is 0.6 µm wide because it carries a whole pump current during a pulse.

Routing uses Metal1 drops from the device strips to Metal2 tracks in the channels, and Metal3
and Metal4 risers between channels. The switch drivers sit at the right end of the logic rows,
next to the switches, and each drive node rises between channels at the middle of its own
drops, which keeps its wiring at 8 to 16 fF. Every device has a substrate or well tie within the
latch-up distance.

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
up and down currents against their mean.

The loop configuration ``signoff/sibpll.toml`` gives the pump its ``layout`` key, so every
bench there simulates the extracted pump and the other blocks from their schematics. Magic
extracts every finger as its own device, 124 MOS against the schematic's 51, and the loop's CPU
grows with the device count. ``make extracted`` therefore runs ``signoff extract`` on the
pump and ``layout/merge_fingers.py``, which merges fingers that share model, gate, bulk, length,
width and both diffusion nets into one device with ``ng`` fingers and adds up their junction
areas and perimeters on the side each belongs to. Dummies with every terminal on one rail are
left out, since they carry no current and no charge. Every wiring capacitor is kept. The loop
configuration names the result as the pump's ``extracted`` netlist: 53 MOS (the schematic's 51
and the amplifier's two groups of dummy fingers), the rppd and the cap_cmim.

The planted fault ``tests/faults/cp_drain_drop.patch`` repeats one drain in the loop that wires
the NMOS array, which leaves the second drain finger of every unit unconnected. LVS of the
pump's configuration finds it.
