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
  ctrl (SystemVerilog, rtl/): sequencer, band search, lock and loss of lock, registers
```

## Results

Every figure below is from the schematic (no layout exists yet) at the typical corner (tt,
1.2 V, 27 °C, N = 18), printed by the named bench in one run of `make test` in a fresh clone of
this revision's sources (`signoff run signoff/sibpll.toml`, the first run recorded under CPU time
below). Limits
are the specification's. Rows that have no figure yet are listed in `signoff/pending`.

| Row (specification) | Limit | tt | Bench |
|---|---|---|---|
| range_low: lowest frequency of band 0 in the window | at most 0.8 GHz | 0.503 GHz | model |
| range_high: highest frequency of band 7 in the window | at least 1.0 GHz | 1.368 GHz | model |
| band_overlap: smallest overlap of adjacent bands | at least 10 % | 63.5 % | model |
| band_order: smallest rise of band centre | at least 2 % | 6.19 % | model |
| divider_margin: divider against band 7 at vctrl = vdd (1.467 GHz) | at least 10 % | 104.5 % (the sweep's top, 3.0 GHz, still counts right) | model |
| bias_start: bias currents within 5 % from the start of a 1 µs supply ramp | at most 2 µs | 0.953 µs | model |
| lock_typical: output frequency over the last ten reference cycles | at most 100 ppm | 24.9 ppm | loop, lock run |
| spur: reference spur of the settled loop | at most −35 dBc | −62.5 dBc | loop, lock run |
| strike_period: largest period deviation after ±0.2 pC | at most 25 % | 6.40 % | loop, lock run |
| power: supply power of the settled loop, output into 200 fF | at most 9 mW | 2.00 mW | loop, lock run |
| pump_match: up against down over 0.30 to 0.80 V, 10 mismatch samples | at most 10 % | 4.05 to 7.18 % | pump |
| pump_match_corners: the same without mismatch | at most 10 % | 4.91 % | pump |

The benches print these figures too, which no row judges:

| Figure | tt | Bench |
|---|---|---|
| g·e at vctrl = 0.30 V, smallest and largest over the bands (`ge_min_low`, `ge_max_low`) | 0.756, 0.887 | model |
| g·e at vctrl = 0.80 V (`ge_min_high`, `ge_max_high`) | 0.597 (band 7), 0.884 | model |
| sign of K_v at both window ends over every band (`kv_sign_low`, `kv_sign_high`) | +1, +1 | model |
| open-loop frequency at the starting vctrl against N·f_ref (`init_error_pct`) | 0.39 % | loop, start run |
| CPU time of the lock run on one core (`lock_cpu_s`) | 1351 s | loop |
| CPU time of the step run on one core (`step_cpu_s`) | 1124 s | loop |

At tt the loop runs at N = 18 in band 3. The lock run starts at vctrl = 0.468 V with the
reference 2.00 ns ahead of the divided edge at the PFD. The step run starts at 0.461 V, the
voltage at which the open-loop oscillator runs at 0.9 GHz, with the reference on the divided
edge, and takes a
reference phase step of 1 ns and a frequency step of 0.5 %, whose trajectories it prints for the
comparison with the loop model. The closed-loop bench is described in `doc/datasheet.rst`,
with the same benches at ss_hot and ff_cold. Rows drift, cold_lock, bandwidth, phase_margin,
jitter, strike_recovery, strike_lol, lol_detect, agree_phase, agree_frequency, logic_bench,
logic_reset, flow_violations, slack_slow and slack_fast have no figure yet, because the loop
model, the control logic and its flow are not built.

![Oscillator bands at tt](doc/img/tuning_tt.png)

![Closed loop at tt](doc/img/lock_tt.png)

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the
locked limits in `signoff/sibpll.limits.toml`. Only a run whose last line is SIGNOFF PASS is
signed off. The project stands at SIGNOFF OPEN: every item that fails is on the pending list
`signoff/pending`, each with its reason, and `make test` prints that list.

## Use

| Command | What it does |
|---|---|
| `make` | installs the Python packages if they are missing, runs the closed transistor loop at tt and prints its lock figure |
| `make test` | runs the measurement tests, then `signoff run` on `signoff/sibpll.toml`, prints the pending list, and ends with the whole run's wall time and CPU time (user and system of every child) |
| `make standin REAL=lpf,bias,cp` | runs the closed loop with behavioural stand-ins for the blocks not named (development only) |
| `make plots` | redraws the plots in `doc/img` from the last `signoff sim ... loop --corner tt` run, or from the tt folder of bench loop named by `RUN=` |
| `make crossings` | runs each analog block's shortest bench at the corner crossings, outside CI (`doc/crossings.rst`) |

## CPU time

The transistor loop is two runs a corner, a lock run of 2.01 µs and a step run of 1.70 µs, which
go side by side, with the three corners side by side too. Two runs of `.ci/run` in fresh clones
of this revision's sources on the same 8-core machine gave the same figures and these CPU times,
on one core each:

| Corner | Lock run | Step run |
|---|---|---|
| tt | 1351 s, 1466 s | 1124 s, 1219 s |
| ss_hot | 1288 s, 1398 s | 1077 s, 1171 s |
| ff_cold | 1356 s, 1491 s | 1157 s, 1273 s |

The whole `make test` took 28.2 and 32.7 minutes of wall time and 163.9 and 180.3 minutes of
CPU (user and system of every child), against 30 minutes on 8 cores and 180 minutes of CPU, so
the second run was over both. Each run of the loop is under 30 minutes of CPU, and the loop
benches took 83 % of the whole CPU in the second run. The lock runs are over the 20 minutes a run
that would leave room in CI for the loop model and the logic. `signoff/pending` lists both. The
kit, ngspice and `signoff` must be installed, and `.ci/run` installs the rest and calls
`make test`.

## Contents

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, the divider wrapper and the top `sibpll` |
| `rtl/` | the control logic in synthesisable SystemVerilog |
| `model/` | the real-number loop model in SystemVerilog, one module a block, and a hand-set typical parameter set for the logic bench |
| `benches/` | ngspice decks of the block benches and the loop, the scripts that run them at a corner, the model and logic testbenches, and the behavioural stand-ins |
| `measure/` | the measurement code (edges, periods, spur, power, band tables, model fit, sampled loop gain, step agreement) |
| `tools/` | the timer that `make test` runs under |
| `tests/` | tests of the measurement code, its inputs, and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, loop model, control logic, corner crossings, review findings, design failures and plots |

See `doc/datasheet.rst` for the blocks, ports and figures per block.
