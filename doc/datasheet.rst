sibpll datasheet
================

sibpll multiplies a 50 MHz reference by N = 16 + S (S = 0 to 4) to give 0.80 to 1.00 GHz. It is
a type-II charge-pump PLL with a third-order loop in IHP SG13G2, sg13_lv devices at 1.2 V ± 5 %
from −40 to 125 °C. All figures here are from schematic simulations in ngspice. No block is
drawn yet, so no figure comes from an extracted layout.

Top level
---------

The top level ``sibpll`` in ``ip/sibpll.sp`` connects the leaf blocks and has no devices of its
own. Until the control logic exists, the control inputs are driven by the benches.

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
   * - clk_out
     - out
     - output clock into the clock tree root (200 fF)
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
     - constant-gm reference with start-up, iamp gate (about 10 µA in a 2/1 µm NMOS), vmid at
       11/24 of vdd buffered by a complementary-input amplifier that drives the unit-current
       PMOS into R_u, so I_u = vmid/R_u and iunit is that PMOS's gate
     - 18
   * - pfd
     - two kit flip-flops (sg13g2_dfrbpq_1) reset through a NAND and a two-inverter delay,
       complementary outputs matched by a pass gate against an inverter
     - 80
   * - cp
     - current-steering pump with up and down sources copied from icp_ref, switch pairs driven
       by differential gates that also take cp_en, replica amplifier with a complementary input
       pair, preset transmission gate
     - 39
   * - lpf
     - R = 10 kΩ rppd, C1 = 32 pF and C2 = 2 pF cap_cmim
     - 0
   * - vco
     - V-to-I converter (amplifier with a complementary input pair driving a PMOS whose drain is
       regulated to vctrl across R_d), base current of two units and band currents of 1, 2 and 4
       units of I_u, three-stage ring starved on both sides at I_t/4, level restorer, NMOS copy
       of I_t/8 into icp_ref
     - 41
   * - prescaler
     - TSPC divider by 4 or 5 (mc high) of three flip-flops
     - 30
   * - counter
     - 2-bit Johnson program counter (P = 4), mc = (count < S), S retimed at the terminal count
     - 53
   * - outbuf
     - tapered inverter chain into 200 fF
     - 8

The IP holds 269 MOS in all, which sets the CPU time of the transistor loop.

BLOCK_FIGURES
