# sibpll

sibpll is the core-clock PLL of a radiation-tolerant many-core processor. It multiplies a
50 MHz reference by N = 16 to 20 and delivers 0.80 to 1.00 GHz to the clock tree. It is an
integer-N charge-pump PLL in IHP SG13G2 at 1.2 V, with every analog block as transistors in
ngspice and its control logic in SystemVerilog. The pump's idle current flows into a node held
at vctrl, and the filter's shunt capacitor and the loop gain are chosen so that a 0.2 pC charge
strike at the pump output moves the output period by 4.3 to 10.7 % at its peak, depending on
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

Every figure below is from one run of `make test` in a fresh clone of commit a7ba94b
(`signoff run signoff/cp.toml`, then `signoff run signoff/sibpll.toml`). In every bench the
charge pump is its extracted layout (capacitance only, parallel fingers merged) and the other
blocks are their schematics. Rows marked model are the fitted loop model's, on block tables
simulated at that corner, with the PFD and pump delivering the charge that `benches/pfd_gain.sp`
measures at that corner. Limits are the specification's, except the four rows marked as the
project's own. Rows that are not met, or have no figure yet, are listed in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Bench, source |
|---|---|---|---|---|---|
| range_low: lowest frequency of band 0 in the window | at most 0.8 GHz | 0.504 | 0.462 | 0.552 | model, oscillator schematic |
| range_high: highest frequency of band 7 in the window | at least 1.0 GHz | 1.380 | 1.167 | 1.630 | model, oscillator schematic |
| band_overlap: smallest overlap of adjacent bands | at least 10 % | 63.8 | 66.0 | 61.4 | model, oscillator schematic |
| band_order: smallest rise of band centre | at least 2 % | 6.37 | 5.74 | 7.20 | model, oscillator schematic |
| divider_margin: divider against band 7 at vctrl = vdd, every S | at least 10 % | 102.6 | 139.4 | 67.0 | model, divider schematic |
| bias_start: bias within 5 % from the supply at 95 %, 10 ns step and 100 µs ramp | at most 2 µs | 0.222 | 0.245 | 0.185 | model, bias schematic |
| drift: lock point inside the window after 25 K either way | at least 0 mV | 55.2 | 2.9 | 61.5 | model on band tables |
| drift_reading (project's own): drift bench against the oscillator bench at the calibration temperature | at most 0.1 % | 0.012 | 0.030 | 0.007 | model, oscillator schematic |
| pfd_gain_low, pfd_gain_high (project's own): slope of net charge against offset over the DC current, every interval from −300 to +300 ps | 0.85 to 1.15 | 0.955 to 1.099 | 0.973 to 1.082 | 0.948 to 1.148 | model, PFD schematic and extracted pump |
| cold_lock: reset to lock, band search included, worst of N = 16 to 20 | at most 30 µs | 13.77 | 13.77 | 13.77 | model with the logic |
| bandwidth: unity-gain frequency, every N and lock point | 1.5 to 3 MHz | 2.12 to 2.45 | 1.85 to 2.17 | 2.46 to 2.92 | model, sampled loop, measured transfer |
| phase_margin: same cases | at least 55° | 60.3 | 60.1 | 59.8 | model, sampled loop, measured transfer |
| strike_recovery: back within 1 % after ±0.2 pC | at most 2 µs | 0.099 | 0.033 | 0.102 | model |
| strike_recovery_05 (stretch): the same after ±0.5 pC | at most 2 µs | 0.177 | 0.176 | 0.158 | model |
| strike_lol: loss-of-lock assertions after ±0.2 and ±0.5 pC | 0 | 0 | 0 | 0 | model with the logic |
| lol_detect: loss of lock after a step the band cannot follow | at most 6 µs | 0.298 | 0.513 | 0.219 | model with the logic |
| lock_typical, lock_corners: last ten reference cycles before the settle time | at most 100 ppm | 19.2 | 23.7 | 7.2 | loop, lock run |
| spur: reference spur of the settled loop | at most −35 dBc | −56.8 | −53.5 | −59.4 | loop, lock run |
| strike_period: largest period deviation after ±0.2 pC | at most 25 % | 7.20 | 4.32 | 10.63 | loop, lock run |
| power: settled loop, output into 200 fF | at most 9 mW | 2.08 | (2.16) | (2.12) | loop, lock run |
| agree_phase: model against transistors, 1 ns phase step | at most 20 % | 1.49 | 1.53 | 0.94 | loop, step run and model |
| agree_frequency: model against transistors, 0.5 % frequency step | at most 20 % | 6.87 | 2.45 | 5.38 | loop, step run and model |
| pump_match: up against down over 0.30 to 0.80 V, 10 mismatch samples | at most 10 % | 5.12 to 7.05 | | | pump, extracted pump |
| pump_match_corners: the same without mismatch | at most 10 % | 5.13 | 6.01 | 7.01 | pump, extracted pump |
| cp_match: the pump alone at 65 µA over 0.30 to 0.80 V | at most 10 % | 5.10 | 6.80 | 4.77 | cp (`signoff/cp.toml`) |
| clk_gate_pulse (project's own): shortest clk_out pulse over 16 enable phases, share of the period | at least 0.45 | 0.496 | 0.474 | 0.499 | outbuf_gate, outbuf schematic |
| logic_bench: failed checks of the self-checking bench on the model | 0 | 0 | | | logic, typical model |
| logic_reset: output bits unknown after reset in Icarus | 0 | 0 | | | logic, RTL |

Power is judged at tt only; the other two corners are printed in parentheses. The rows jitter,
flow_violations, slack_slow and slack_fast have no figure yet (`signoff/pending`). The drawn pump
measures 5181.2 µm² with 458.7 fF of wiring capacitance, passes the kit's DRC deck with no error
and matches its schematic in LVS. The loop runs at N = 18 at tt, 20 at ss_hot and 16 at
ff_cold.

### Charge transfer before and after

The drawn pump first had a differential gate with cross-coupled keepers on each switch pair,
and the PFD's pulses of 164 to 289 ps ended before those weak nodes had settled. The pump now
has a static input gate on each PFD output and a cross-coupled NAND or NOR pair on each switch
pair, and the PFD's reset is delayed by two long inverters, so its pulses at zero offset are
511, 726 and 376 ps (tt, ss_hot, ff_cold) and end on settled drivers (`doc/failures.rst`). The
before column has the differential drivers: its transfer, bandwidth and phase margin are from
`signoff sim signoff/sibpll.toml model` at each corner on commit d4fd871, the first with the
model on the measured transfer, and its loop rows from the fresh-clone run of commit 218665c.
The after column is the run above.

| Figure | Before, tt / ss_hot / ff_cold | After, tt / ss_hot / ff_cold |
|---|---|---|
| smallest slope over the intervals | 0.982 / 0.820 / 1.020 | 0.955 / 0.973 / 0.948 |
| largest slope over the intervals | 2.274 / 3.076 / 1.670 | 1.099 / 1.082 / 1.148 |
| offset of zero net charge (ps), slope there | −21.7, 1.67 / −44.3, 1.61 / −8.3, 1.53 | 10.5, 1.04 / −1.2, 1.06 / 19.5, 1.09 |
| bandwidth on the measured transfer (MHz) | 3.24 to 3.73 / 2.68 to 3.12 / 3.34 to 3.95 | 2.12 to 2.45 / 1.85 to 2.17 / 2.46 to 2.92 |
| phase margin on the measured transfer (°) | 55.5 / 55.6 / 56.8 | 60.3 / 60.1 / 59.8 |
| agree_phase (%) | 9.50 / 10.98 / 6.64 | 1.49 / 1.53 / 0.94 |
| agree_frequency (%) | 50.6 / 36.3 / 33.1 | 6.87 / 2.45 / 5.38 |
| lock_corners (ppm) | 17.5 / 12.1 / 1.3 | 19.2 / 23.7 / 7.2 |
| spur (dBc) | −57.1 / −58.9 / −64.7 | −56.8 / −53.5 / −59.4 |

Before, the model whose pump delivered its DC current once read 2.05 to 2.69 MHz and kept
bandwidth and phase margin met, while the transistor loop answered the frequency step as a loop
of 1.4 to 1.7 times that gain. The spur stays at least 18.5 dB inside its limit with the longer
pulses.

The benches print these figures too, which no row judges:

| Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|
| g·e at vctrl = 0.30 V, smallest and largest over the bands | 0.693, 0.778 | 0.648, 0.757 | 0.602, 0.658 | model |
| g·e at vctrl = 0.80 V, smallest and largest | 0.681, 0.786 | 0.666, 0.752 | 0.762, 0.860 | model |
| sign of K_v at both window ends over every band | +1, +1 | +1, +1 | +1, +1 | model |
| open-loop frequency at the starting vctrl against N·f_ref (`init_error_pct`) | −0.039 % | −0.032 % | −0.022 % | loop, start run |
| settle time of the lock run, and phase error at the start of its judged window | 1.3 µs, −27.2 ps | 1.5 µs, −48.5 ps | 1.2 µs, 1.1 ps | loop, lock run |
| CPU of the lock run on one core (`lock_cpu_s`) | 1000 s | 1058 s | 933 s | loop |
| CPU of the step run on one core (`step_cpu_s`) | 1041 s | 947 s | 1043 s | loop |

The lock run starts at the lock voltage interpolated from the oscillator bench with the
reference 2 ns ahead of the divided edge at the PFD, and the step run starts in lock and takes
a reference phase step of 1 ns and a frequency step of 0.5 %, which the loop model runs from
the same start. The closed-loop bench is described in `doc/datasheet.rst`, the pump's layout
in `doc/layout.rst`, the loop model and its figures in `doc/model.rst`, the control logic in
`doc/logic.rst`, and the corner crossings in `doc/crossings.rst`.

![Oscillator bands at tt](doc/img/tuning_tt.png)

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

The pump's configuration ends SIGNOFF PASS. The loop's stands at SIGNOFF OPEN: every item that
fails is on the pending list `signoff/pending`, each with its reason, and `make test` prints
that list.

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
| GNU make | every target below |

`make plots` also needs matplotlib, which it installs when it is missing. `.ci/run` installs
make and the Python packages, installs Icarus, Magic and KLayout from Debian where they are
missing, checks that ngspice, `signoff`, `iverilog`, `vvp`, `magic` and `klayout` are found and
then calls `make test`. It installs neither the kit, ngspice nor `signoff`.

## Use

| Command | What it does |
|---|---|
| `make` | installs the Python packages if they are missing, runs the closed transistor loop at tt, shows the progress of its transistor runs while they go and prints its lock figure; it names its logs before it starts |
| `make layout` | draws the charge pump with Magic from `layout/cp.tcl` into `build/layout/cp.gds` (`doc/layout.rst`) |
| `make extracted` | draws the pump, extracts it and merges its parallel fingers into `build/layout/cp_merged.spice`, the netlist that the loop configuration simulates |
| `make test` | runs the measurement tests, draws the pump, runs `signoff run` on `signoff/cp.toml` and then on `signoff/sibpll.toml`, prints the pending list, and ends with the whole run's wall time and CPU time (user and system of every child) |
| `make standin REAL=lpf,bias,cp` | runs the closed loop with behavioural stand-ins for the blocks not named (development only) |
| `make plots` | redraws the plots in `doc/img` from the last `signoff sim ... loop --corner tt` run, or from the tt folder of bench loop named by `RUN=`, and the layout plot from a fresh `make layout` |
| `make crossings` | runs each analog block's shortest bench at the corner crossings, outside CI (`doc/crossings.rst`) |
| `make supply` | runs the oscillator at band 4 with vctrl held at 0.55 V, at tt with vdd at 1.14, 1.20 and 1.26 V, and prints its frequency against supply (`pushing_ghz_per_v`), outside CI, in `build/supply` |
| `make clean` | removes `build`, the runs and the stored block decks among them |

The block decks that both the model bench and the loop bench run (oscillator bench, divider,
PFD, pump and filter decks) are stored in `build/deckcache` under a key of all their inputs:
the deck, the files written beside it, the corner header, the text of every subcircuit that the
deck instantiates, and the size and time of the kit's ngspice files and of ngspice. A later run
with the same inputs, in the same sign-off run or in a fault's copy of the project, takes the
stored log and output files and says so in its bench log.

## CPU time

The transistor loop is two runs a corner, a lock run and a step run of 1.70 µs, which go side by
side, with the three corners side by side too. The lock run settles for 1.3 µs at tt, 1.5 µs at
ss_hot and 1.2 µs at ff_cold and then takes two strikes, 1.61, 1.81 and 1.51 µs in all. Five runs
of `.ci/run` in fresh clones on the same kind of 8-core machine are recorded here, with the CPU
of each loop run on one core. The first (commit 7b2f873) ended red on a planted fault whose
patch stopped the model from locking. The second (commit 2165f51) ended SIGNOFF OPEN with every
block from its schematic. The third (commit 218665c) and the fourth (commit b880c76, the same
circuits) ended SIGNOFF PASS for the pump and SIGNOFF OPEN for the loop, with the drawn pump and
its differential drivers. The fifth (commit a7ba94b) ended the same way with the static drivers,
the delayed PFD reset, the gated output clock and the model on the measured charge transfer,
and the sixth (commit f138719, the same circuits and benches, later documents) with the same
verdicts and identical figures.

| Corner | Lock run (7b2f873, 2165f51, 218665c, b880c76, a7ba94b, f138719) | Step run (same runs) |
|---|---|---|
| tt | 1012 s, 936 s, 890 s, 758 s, 1000 s, 1132 s | 964 s, 881 s, 867 s, 719 s, 1041 s, 1179 s |
| ss_hot | 996 s, 918 s, 889 s, 696 s, 1058 s, 1191 s | 916 s, 847 s, 796 s, 642 s, 947 s, 1100 s |
| ff_cold | 1055 s, 968 s, 932 s, 746 s, 933 s, 1078 s | 992 s, 907 s, 916 s, 688 s, 1043 s, 1182 s |

The whole `make test` took 39.1, 35.7, 29.4, 23.1, 34.4 and 37.7 minutes of wall time and 166.5,
155.7, 161.0, 125.8, 200.6 and 222.5 minutes of CPU (user and system of every child). The fifth
and sixth runs miss both targets, 30 minutes on 8 cores and 120 minutes of CPU for the recorded run, and it
is listed in `signoff/pending` (row ci-time). In that run the six loop runs took 100.4 CPU
minutes, the loop bench's own block decks and start runs 24.6 (the band table, the
PFD-and-pump transfer, the divider ratio and the PFD reset at each corner), and the model bench
30.7 (604 to 634 s a corner). The three planted faults took 473 s of wall time after the
benches, most of it the fault on row bandwidth, which reruns the model bench at every corner. The pump has 71 MOS instead of 51 and the output buffer a latch clock gate,
and the PFD-and-pump bench compares each offset twice, so each simulation does more work than
in the fourth run, while the per-corner settle times took 0.5 µs off the three lock runs. The
lengths of the loop runs are set by the settling measured on the transistors and cannot be cut
much further. What remains is the specification's fallback for a long loop run, a settling run
with behavioural oscillator and dividers fitted at the corner and ten reference cycles on
transistors alone, which is not built.

## Contents

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, the divider wrapper and the top `sibpll` |
| `layout/` | the Magic script that draws the charge pump, and the KLayout step that adds the rppd's EXTBlock layer |
| `rtl/` | the control logic in synthesisable SystemVerilog |
| `model/` | the real-number loop model in SystemVerilog, one module a block, and a hand-set typical parameter set for the logic bench |
| `benches/` | ngspice decks of the block benches and the loop, the scripts that run them at a corner, the model and logic testbenches, and the behavioural stand-ins |
| `measure/` | the measurement code (edges, periods, spur, power, band tables, model fit, sampled loop gain, step agreement) |
| `tools/` | the timer that `make test` runs under |
| `tests/` | tests of the measurement code, its inputs, and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, pump layout, loop model, control logic, corner crossings, review findings, design failures and plots |

See `doc/datasheet.rst` for the blocks, ports and figures per block.
