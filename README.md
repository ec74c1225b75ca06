# sibpll

sibpll is the core-clock PLL of a radiation-tolerant many-core processor. It multiplies a
50 MHz reference by N = 16 to 20 and delivers 0.80 to 1.00 GHz to the clock tree. It is an
integer-N charge-pump PLL in IHP SG13G2 at 1.2 V, with every analog block as transistors in
ngspice and its control logic in SystemVerilog. The pump's idle current flows into a node held
at vctrl, and the filter's shunt capacitor and the loop gain are chosen so that a 0.2 pC charge
strike at the pump output moves the output period by 4.4 to 9.5 % at its peak, depending on
the corner (row strike_period below), and is forgotten within a fraction of a microsecond.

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

Every figure below is from one run of `make test` in a fresh clone of commit 7b10481
(`signoff run signoff/cp.toml`, then `signoff run signoff/sibpll.toml`), which ended SIGNOFF PASS
for both. In every transistor bench the charge pump is its extracted layout (capacitance only,
parallel fingers merged) and the other blocks are their schematics. Rows whose source is the
model are the fitted loop model's, on block tables simulated at that corner, with the PFD and
pump delivering the charge that `benches/pfd_gain.sp` measures at that corner. Row jitter is an
estimate from simulated noise sensitivities and device noise (`doc/jitter.rst`). Limits are the
specification's, except drift_reading, pfd_gain_low, pfd_gain_high and clk_gate_pulse, which are
the project's own. The table is the datasheet's (`doc/datasheet.rst`), written by
`doc/rows.py --markdown` from that run; the margin is the worst distance inside the limit.

| Row | Limit | tt | ss_hot | ff_cold | Margin | Bench | Source |
|---|---|---|---|---|---|---|---|
| range_low | at most 0.8 GHz | 0.5066 | 0.4641 | 0.557 | 0.243 GHz | model | block benches in ngspice on the schematics |
| range_high | at least 1 GHz | 1.396 | 1.181 | 1.648 | 0.181 GHz | model | block benches in ngspice on the schematics |
| band_overlap | at least 10 % | 63.8 | 65.99 | 61.43 | 51.43 % | model | block benches in ngspice on the schematics |
| band_order | at least 2 % | 6.407 | 5.778 | 7.225 | 3.778 % | model | block benches in ngspice on the schematics |
| divider_margin | at least 10 % | 100.1 | 136.5 | 65.06 | 55.06 % | model | block benches in ngspice on the schematics |
| drift | at least 0 mV | 58.56 | 27.36 | 46.2 | 27.36 mV | model | model on the schematic band tables |
| bias_start | at most 2 us | 0.2218 | 0.2453 | 0.1847 | 1.755 us | model | block benches in ngspice on the schematics |
| cold_lock | at most 30 us | 13.77 | 13.77 | 13.77 | 16.23 us | model | model with the logic |
| bandwidth | 1.5 to 3 MHz | 2.029 to 2.282 | 1.778 to 2.016 | 2.406 to 2.758 | 0.242 MHz | model | model |
| phase_margin | at least 55 deg | 60.72 | 60.91 | 60.07 | 5.07 deg | model | model |
| jitter | at most 15 ps | 13.46 | 14.54 | 13.8 | 0.46 ps | model | model, estimate from simulated noise sensitivities |
| strike_recovery | at most 2 us | 0.09863 | 0.02974 | 0.09997 | 1.9 us | model | model |
| strike_recovery_05 | at most 2 us | 0.1767 | 0.1764 | 0.1601 | 1.823 us (stretch) | model | model |
| strike_lol | at most 0 | 0 | 0 | 0 | 0 | model | model with the logic |
| lol_detect | at most 6 us | 0.3367 | 0.5087 | 0.2038 | 5.491 us | model | model with the logic |
| lock_typical | at most 100 ppm | 21.91 | not judged | not judged | 78.09 ppm | loop | ngspice, pump extracted, other blocks schematic |
| lock_corners | at most 100 ppm | 21.91 | 16.96 | 4.637 | 78.09 ppm | loop | ngspice, pump extracted, other blocks schematic |
| spur | at most -35 dBc | -57.26 | -52.48 | -61.65 | 17.48 dBc | loop | ngspice, pump extracted, other blocks schematic |
| strike_period | at most 25 % | 7.687 | 4.393 | 9.505 | 15.49 % | loop | ngspice, pump extracted, other blocks schematic |
| power | at most 9 mW | 2.62 | not judged | not judged | 6.38 mW | loop | ngspice, pump extracted, other blocks schematic |
| agree_phase | at most 20 % | 1.482 | 1.542 | 1.766 | 18.23 % | loop | ngspice, pump extracted, other blocks schematic, against the model |
| agree_frequency | at most 20 % | 4.661 | 5.818 | 5.427 | 14.18 % | loop | ngspice, pump extracted, other blocks schematic, against the model |
| pump_match | at most 10 % | 5.115 to 7.055 | not run | not run | 2.945 % | pump | ngspice, pump extracted |
| pump_match_corners | at most 10 % | 5.132 | 6.012 | 7.015 | 2.985 % | pump | ngspice, pump extracted |
| logic_bench | at most 0 | 0 | not judged | not judged | 0 | logic | RTL in Icarus around the model |
| logic_reset | at most 0 | 0 | not judged | not judged | 0 | logic | RTL in Icarus |
| flow_violations | at most 0 | 0 | not judged | not judged | 0 | flow | routed logic (OpenROAD) |
| slack_slow | at least 0 ns | 0.3076 | not judged | not judged | 0.3076 ns | flow | routed logic (OpenROAD) |
| slack_fast | at least 0 ns | 0.099 | not judged | not judged | 0.099 ns | flow | routed logic (OpenROAD) |
| drift_reading | at most 0.1 % | 0.009203 | 0.02995 | 0.007997 | 0.07005 % | model | block benches in ngspice on the schematics |
| pfd_gain_low | at least 0.85 | 0.9549 | 0.9733 | 0.9481 | 0.0981 | model | PFD schematic, pump extracted |
| pfd_gain_high | at most 1.15 | 1.099 | 1.082 | 1.148 | 0.002 | model | PFD schematic, pump extracted |
| clk_gate_pulse | at least 0.45 period | 0.4959 | 0.4738 | 0.4992 | 0.0238 period | outbuf_gate | output buffer schematic |
| cp_match | at most 10 % | 5.103 | 6.802 | 4.774 | 3.198 % | cp | ngspice, pump extracted |

The drawn pump measures 5181.2 µm² with 458.7 fF of wiring capacitance, passes the kit's DRC deck
with no error and matches its schematic in LVS. The loop runs at N = 18 at tt, 20 at ss_hot and
16 at ff_cold. Its rows come from three transistor runs a corner, started in lock at the phase
error where a settling run with the oscillator and divider behavioural ended: a lock run with two
strikes, a phase step run and a frequency step run. The control logic is routed by the stock
OpenROAD flow with no violation (`doc/logic.rst`). The strike campaign outside CI covers eight
nodes, five charges and both signs at every corner (`doc/strikes.rst`). Design points that miss
the project's own targets are listed in `signoff/pending`.

### Charge transfer before and after

The drawn pump first had a differential gate with cross-coupled keepers on each switch pair,
and the PFD's pulses of 164 to 289 ps ended before those weak nodes had settled. The pump now
has a static input gate on each PFD output and a cross-coupled NAND or NOR pair on each switch
pair, and the PFD's reset is delayed by two long inverters, so its pulses at zero offset are
511, 726 and 376 ps (tt, ss_hot, ff_cold) and end on settled drivers (`doc/failures.rst`). The
before column has the differential drivers: its transfer, bandwidth and phase margin are from
`signoff sim signoff/sibpll.toml model` at each corner on commit d4fd871, the first with the
model on the measured transfer, and its loop rows from the fresh-clone run of commit 218665c.
The after column is the fresh-clone run of commit cacfa46, the last on the earlier oscillator,
whose loop rows come from transistor runs started in lock (`doc/datasheet.rst`, closed-loop
bench).

| Figure | Before, tt / ss_hot / ff_cold | After, tt / ss_hot / ff_cold |
|---|---|---|
| smallest slope over the intervals | 0.982 / 0.820 / 1.020 | 0.955 / 0.973 / 0.948 |
| largest slope over the intervals | 2.274 / 3.076 / 1.670 | 1.099 / 1.082 / 1.148 |
| offset of zero net charge (ps), slope there | −21.7, 1.67 / −44.3, 1.61 / −8.3, 1.53 | 10.5, 1.04 / −1.2, 1.06 / 19.5, 1.09 |
| bandwidth on the measured transfer (MHz) | 3.24 to 3.73 / 2.68 to 3.12 / 3.34 to 3.95 | 2.12 to 2.45 / 1.85 to 2.17 / 2.46 to 2.92 |
| phase margin on the measured transfer (°) | 55.5 / 55.6 / 56.8 | 60.3 / 60.1 / 59.8 |
| agree_phase (%) | 9.50 / 10.98 / 6.64 | 1.95 / 1.15 / 1.53 |
| agree_frequency (%) | 50.6 / 36.3 / 33.1 | 5.47 / 4.20 / 4.84 |
| lock_corners (ppm) | 17.5 / 12.1 / 1.3 | 11.9 / 1.5 / 10.0 |
| spur (dBc) | −57.1 / −58.9 / −64.7 | −53.2 / −53.9 / −61.9 |

Before, the model whose pump delivered its DC current once read 2.05 to 2.69 MHz and kept
bandwidth and phase margin met, while the transistor loop answered the frequency step as a loop
of 1.4 to 1.7 times that gain. The spur stays at least 18.2 dB inside its limit with the longer
pulses.

The benches print these figures too, which no row judges:

| Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|
| g·e at vctrl = 0.30 V, smallest and largest over the bands | 0.701, 0.786 | 0.653, 0.762 | 0.620, 0.661 | model |
| g·e at vctrl = 0.80 V, smallest and largest | 0.689, 0.797 | 0.666, 0.756 | 0.766, 0.870 | model |
| sign of K_v at both window ends over every band | +1, +1 | +1, +1 | +1, +1 | model |
| open-loop frequency at the starting vctrl against N·f_ref (`init_error_pct`) | −0.035 % | −0.051 % | −0.025 % | loop, start run |
| settling run (behavioural oscillator and divider): settle time, and phase error and drift over its last ten cycles (`settle_ppm`) | 1.3 µs, 8.7 ps, 23.9 ppm | 1.5 µs, −29.2 ps, 25.2 ppm | 1.2 µs, 10.0 ps, 14.1 ppm | loop, settling run |
| lock run: phase error at its start and at both ends of its ten judged cycles | 2.2, −2.4, −7.0 ps | −36.5, −38.5, −43.7 ps | 3.6, 2.1, 2.2 ps | loop, lock run |
| CPU on one core of the settling run (`settle_cpu_s`), the lock run (`lock_cpu_s`) and both step runs (`step_cpu_s`) | 160, 305, 870 s | 184, 291, 821 s | 146, 309, 872 s | loop |

The closed-loop bench is described in `doc/datasheet.rst`, the pump's layout
in `doc/layout.rst`, the loop model and its figures in `doc/model.rst`, the control logic in
`doc/logic.rst`, and the corner crossings in `doc/crossings.rst`.

![Oscillator bands at the three corners](doc/img/tuning.png)

![Closed loop at tt](doc/img/lock_tt.png)

![Charge pump layout](doc/img/cp_layout.png)

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the
locked limits in `signoff/sibpll.limits.toml` and `signoff/cp.limits.toml`. Only a run whose
last line is SIGNOFF PASS is signed off. Two configurations are run:

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/cp.toml` | analog | the drawn charge pump alone: DRC in the kit's deck, LVS against `ip/cp.sp`, and row cp_match on the extracted netlist |
| `signoff/sibpll.toml` | models | every other row, with the extracted pump and the other blocks from their schematics |

Both configurations end SIGNOFF PASS. Design points that miss the project's own targets, and the
CPU time of `make test` against its 120 minutes, stand on the pending list `signoff/pending`,
each with its reason, and `make test` prints that list.

## Prerequisites

`make` and `make test` need the following on the machine.

| Prerequisite | Used for |
|---|---|
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, where `PDK_ROOT` defaults to `/opt/pdk` (Makefile, `benches/deckrun.py`) | device models and their OSDI files, standard cells, Magic's and KLayout's technology files |
| ngspice with OSDI support, which loads the kit's compiled PSP models | every transistor bench |
| Magic | drawing and extracting the charge pump |
| KLayout, in batch mode | the rppd's EXTBlock layer on the drawn pump |
| Icarus Verilog (`iverilog`, `vvp`) | the loop model, which the loop bench also runs, and the logic bench |
| `signoff` | corner headers and netlists for the benches, extraction, and the judging of every row |
| Python 3 with the packages in `requirements.txt` (numpy, pytest) | bench scripts, measurement code and tests; `make` installs the packages with pip when they are missing |
| OpenROAD, Yosys and the OpenROAD flow scripts in `$FLOW_HOME` (`/opt/orfs/flow`) with the ihp-sg13g2 platform, and KLayout | bench `flow`: synthesis, place and route, timing and DRC of the control logic |
| GNU make | every target below |

`make plots` also needs matplotlib, which it installs when it is missing. `.ci/run` installs
make and the Python packages, installs Icarus, Magic and KLayout from Debian where they are
missing, checks that ngspice, `signoff`, `iverilog`, `vvp`, `magic`, `klayout`, `openroad` and
`yosys` are found and then calls `make test`. It installs neither the kit, ngspice, `signoff`
nor the OpenROAD flow.

## Use

| Command | What it does |
|---|---|
| `make` | installs the Python packages if they are missing, runs the closed transistor loop at tt, shows the progress of its transistor runs while they go and prints its lock figure; it names its logs before it starts |
| `make layout` | draws the charge pump with Magic from `layout/cp.tcl` into `build/layout/cp.gds` (`doc/layout.rst`) |
| `make extracted` | draws the pump, extracts it and merges its parallel fingers into `build/layout/cp_merged.spice`, the netlist that the loop configuration simulates |
| `make test` | runs the measurement tests, draws the pump, runs `signoff run` on `signoff/cp.toml` and then on `signoff/sibpll.toml`, prints the pending list, and ends with the whole run's wall time and CPU time (user and system of every child) |
| `make standin REAL=lpf,bias,cp` | runs the closed loop with behavioural stand-ins for the blocks not named (development only) |
| `make plots` | redraws the tuning curves and the lock transient in `doc/img` from the loop bench's runs of the last `make test` (or the folder of bench loop named by `RUN=`, holding its three corners), and the layout plot from a fresh `make layout` |
| `make crossings` | runs each analog block's shortest bench at the corner crossings, outside CI (`doc/crossings.rst`) |
| `make flow` | runs the control logic through the stock OpenROAD flow on the ihp-sg13g2 platform and prints the bench `flow` figures, as CI does (`doc/logic.rst`) |
| `make strikes` | runs the strike campaign outside CI: short transistor runs of the loop, started in lock at each corner, with one strike of 0.05 to 0.5 pC of either sign at each of eight nodes, beside the pulse-response model; results in `build/strikes`, table and plot in `doc/` (`doc/strikes.rst`) |
| `make supply` | runs the oscillator at band 4 with vctrl held at 0.55 V, at tt with vdd at 1.14, 1.20 and 1.26 V, and prints its frequency against supply (`pushing_ghz_per_v`), outside CI, in `build/supply` |
| `make clean` | removes `build`, the runs and the stored block decks among them |

The block decks that both the model bench and the loop bench run (oscillator bench, divider,
PFD, pump and filter decks) are stored in `build/deckcache` under a key of all their inputs:
the deck, the files written beside it, the corner header, the text of every subcircuit that the
deck instantiates, and the size and time of the kit's ngspice files and of ngspice. A later run
with the same inputs, in the same sign-off run or in a fault's copy of the project, takes the
stored log and output files and says so in its bench log.

## CPU time

At each corner the loop bench runs a settling run of 1.3 µs at tt, 1.5 µs at ss_hot and 1.2 µs
at ff_cold with the oscillator and divider behavioural, beside two open-loop start runs of 60 ns,
and then three transistor runs side by side: a lock run of 0.57 µs and a phase step run and a
frequency step run of 0.85 µs each. The three corners go side by side too. Block decks that the
model bench and the loop bench both need run once, and a fault's copy reruns only those that its
patch reaches. Fifteen runs of `.ci/run` in fresh clones on the same kind of 8-core machine are
recorded here.

| Commit | Wall time | CPU | Loop runs a corner, CPU of each | Verdicts |
|---|---|---|---|---|
| 7b2f873 | 39.1 min | 166.5 min | lock and step, 996 to 1055 s and 916 to 992 s | red on a planted fault whose patch stopped the model from locking |
| 2165f51 | 35.7 min | 155.7 min | lock and step, 918 to 968 s and 847 to 907 s | SIGNOFF OPEN, every block from its schematic |
| 218665c | 29.4 min | 161.0 min | lock and step, 889 to 932 s and 796 to 916 s | pump PASS, loop OPEN, drawn pump with differential drivers |
| b880c76 | 23.1 min | 125.8 min | lock and step, 696 to 758 s and 642 to 719 s | the same circuits |
| a7ba94b | 34.4 min | 200.6 min | lock and step, 933 to 1058 s and 947 to 1043 s | static drivers, delayed PFD reset, gated clock, model on the measured transfer |
| f138719 | 37.7 min | 222.5 min | lock and step, 1078 to 1191 s and 1100 to 1182 s | the same circuits and benches, identical figures |
| cacfa46 | 26.9 min | 157.0 min | settling 216 to 278 s, lock 355 to 393 s, both steps 1061 to 1176 s | the same circuits, the runs above |
| fed6ac0 | 25.6 min | 151.1 min | not kept | red: the loop bench at ff_cold counted nine reference edges in its judged window (`doc/failures.rst`); flow bench, jitter budget, larger ring and new counter added |
| dba6234 | 24.4 min | 152.1 min | settling 189 to 249 s, lock 329 to 367 s, both steps 914 to 994 s | pump PASS, loop PASS |
| 314c613 | 22.4 min | 135.8 min | settling 175 to 213 s, lock 289 to 320 s, both steps 869 to 929 s | the same circuits, identical figures; only documents changed |
| 81cc4d8 | 23.6 min | 107.7 min | settling 118 to 153 s, lock 259 to 279 s, both steps 751 to 786 s | the same circuits, identical figures; three model bench studies ran beside it on 3 cores |
| 7b10481 | 30.8 min | 122.9 min | settling 146 to 184 s, lock 291 to 309 s, both steps 821 to 872 s | pump PASS, loop PASS, 9.1 kΩ filter; the strike campaign ran beside it on 6 cores |
| 2898353 | 20.9 min | 127.1 min | settling 125 to 162 s, lock 314 to 351 s, both steps 921 to 1023 s | the same circuits, identical figures, nothing else running |
| 48ec94d | 23.2 min | 146.1 min | settling 154 to 201 s, lock 357 to 391 s, both steps 1048 to 1118 s | the same circuits, identical figures, nothing else running; only documents changed |
| 33fda66 | 22.6 min | 143.1 min | settling 150 to 203 s, lock 364 to 399 s, both steps 982 to 1059 s | the same circuits, identical figures, nothing else running; the pulse-response model's filter built once |

Times are the whole `make test`, wall time and the user and system CPU of every child. The
runs of the same circuits from dba6234 to 81cc4d8 took 107.7 to 152.1 minutes of CPU, a spread of
1.41, and the same step runs took 751 to 994 s a corner, so the machine's speed, not the work,
sets most of it. Runs 2898353, 48ec94d and 33fda66, of the same circuits on an otherwise idle
machine within two hours, took 127.1, 146.1 and 143.1 minutes. The recorded run, of commit 2898353, took 20.9
minutes, inside the 30 on 8 cores, and 127.1 minutes of CPU, inside the 180 that a 2-core
machine needs to finish within CI's 120 minutes but over the 120 minutes of CPU for the recorded
run, which is listed in `signoff/pending` (row ci-time). In that run the transistor step runs took
48.9 CPU minutes, the transistor lock runs 16.7, the settling runs 7.1, the model bench's decks,
model runs and jitter budget 16.2, the model bench's copy for the planted fault on row bandwidth
13.4, the flow bench 4.2, the open-loop start runs 3.1, and the rest 17.5: the loop bench's fit
decks, the pump bench, the logic bench, the other two faults, the tests and the pump's layout and
sign-off. The step windows end where the model's response has settled within 10 ps of its last
phase error, and the oscillator bench reads each point no sooner than its replica loop allows
(`doc/failures.rst`), so the rest of the budget would have to come from leaving out a judged run.

## Contents

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, the divider wrapper and the top `sibpll` |
| `layout/` | the Magic script that draws the charge pump, and the KLayout step that adds the rppd's EXTBlock layer |
| `rtl/` | the control logic in synthesisable SystemVerilog |
| `flow/` | the stock OpenROAD flow's configuration, constraints and scripts for the control logic |
| `model/` | the real-number loop model in SystemVerilog, one module a block, and a hand-set typical parameter set for the logic bench |
| `benches/` | ngspice decks of the block benches and the loop, the scripts that run them at a corner, the model and logic testbenches, and the behavioural stand-ins |
| `measure/` | the measurement code (edges, periods, spur, power, band tables, model fit, sampled loop gain, step agreement) |
| `tools/` | the timer that `make test` runs under |
| `tests/` | tests of the measurement code, its inputs, and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, pump layout, loop model, control logic and its flow, jitter budget, strike campaign, corner crossings, review findings, design failures, plots and the scripts that draw them |

See `doc/datasheet.rst` for the blocks, ports and figures per block.
