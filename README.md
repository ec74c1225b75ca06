# sibpll

sibpll is the core-clock PLL of a radiation-tolerant many-core processor. It multiplies a
50 MHz reference by N = 16 to 20 and delivers 0.80 to 1.00 GHz to the clock tree. It is an
integer-N charge-pump PLL in IHP SG13G2 at 1.2 V, with every analog block as transistors in
ngspice and its control logic in SystemVerilog. The pump's idle current flows into a node held
at vctrl, and the filter's shunt capacitor and the loop gain are chosen so that a charge strike
at the pump output moves the output period by a few percent and is forgotten within a fraction
of a microsecond.

```
            +-----+  up/upb   +---------------+  vctrl  +--------------------+ vco_out +--------+
  ref ----->| pfd |---------->| cp            |----+--->| vco                |--+----->| outbuf |--> clk_out
   +------->|     |  dn/dnb   | replica amp   |    |    | V-to-I, band DAC,  |  |      +--------+
   |        +-----+           | preset switch |  +-+-+  | 3-stage ring,      |  |
   |                          +---------------+  |lpf|  | level restorer     |  |
   |                              ^ icp_ref      +---+  +--------------------+  |
   |                              +---------------------- tail current copy    |
   |  fdiv  +-----------------------------+          +------------------+      |
   +--------| counter (P = 4, S = 0 to 4) |<-- mc ---| prescaler 4/5    |<-----+
            +-----------------------------+ pre_out  +------------------+
  bias: constant-gm reference with start-up, buffered vmid, band unit current vmid/R_u
  ctrl (SystemVerilog, not built yet): sequencer, band search, lock and loss of lock, registers
```

## Results

Every figure below is from the schematic (no layout exists yet) at the typical corner (tt,
1.2 V, 27 °C, N = 18). Each was printed by the named bench of
`signoff run signoff/sibpll.toml` or `signoff sim signoff/sibpll.toml BENCH --corner tt`.
Limits are the specification's. Rows that have no figure yet are listed in `signoff/pending`.

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the
locked limits in `signoff/sibpll.limits.toml`. Only a run whose last line is SIGNOFF PASS is
signed off. The project stands at SIGNOFF OPEN: every item that fails is on the pending list
`signoff/pending`, each with its reason, and `make test` prints that list.

## Use

| Command | What it does |
|---|---|
| `make` | installs the Python packages if they are missing, runs the closed transistor loop at tt and prints its lock figure |
| `make test` | runs the measurement tests, then `signoff run` on `signoff/sibpll.toml`, and prints the pending list |
| `make standin REAL=lpf,bias,cp` | runs the closed loop with behavioural stand-ins for the blocks not named (development only) |
| `make plots` | redraws the plots in `doc/img` from the last loop run at tt |

The loop deck at tt takes LOOP_CPU of CPU on one core. The kit, ngspice and `signoff` must be
installed; `.ci/run` installs the rest and calls `make test`.

## Contents

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, the divider wrapper and the top `sibpll` |
| `benches/` | ngspice decks of the block benches and the loop, the scripts that run them at a corner, and the behavioural stand-ins |
| `measure/` | the measurement code (edges, periods, spur, power, band tables) |
| `tests/` | tests of the measurement code, its inputs, and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, review findings, design failures, control logic rules and plots |

See `doc/datasheet.rst` for the blocks, ports and figures per block.
