# sibpll

sibpll is the core-clock PLL of a radiation-tolerant many-core processor. It multiplies a
50 MHz reference by N = 16 to 20 and delivers 0.80 to 1.00 GHz to the clock tree. It is an
integer-N charge-pump PLL in IHP SG13G2 at 1.2 V, with every analog block as transistors in
ngspice and its control logic in SystemVerilog. The pump's idle current flows into a node held
at vctrl, and the filter's shunt capacitor and the loop gain are chosen so that a 0.2 pC charge
strike at the pump output moves the output period by 3.8 to 9.2 % at its peak, depending on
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
  bias: constant-gm reference with start-up, bandgap core for vmid (filtered, filter bypassed until a ready detector sees the bias up, buffered), band unit current vmid/R_u
  ctrl (SystemVerilog, rtl/): sequencer, band search, lock and loss of lock, registers
```

## Results

Every figure below is from one run of `.ci/run` (which calls `make test`) in a fresh clone of
commit 3b292e5 (`signoff run signoff/cp.toml`, then `signoff run signoff/sibpll.toml`). The pump's
configuration ended SIGNOFF PASS and the loop's SIGNOFF OPEN: every specification row was met,
the four planted faults were caught, and the project's own rows that miss stand with their
attempts on the pending list: pfd_gain_low and pfd_gain_high at vctrl 0.30 V, supply_pushing at
tt and ss_hot and drift_supply at ss_hot, where the ring follows the supply by itself. The ring supply
regulator (`ip/ringreg.sp`) is judged alone by its rows ringreg_pm, ringreg_hold and
ringreg_start; the ring is not yet on its rail (pending row ringreg-ring). The tuning and lock
plots were drawn from the same run (`make plots RUN=...`), and the layout plots by `make layout`.

In every transistor bench the charge pump is its extracted layout (capacitance only, every MOS
read with `pre_layout=1`, the fingers of long devices merged) and the other blocks are their
schematics, the oscillator's written in its drawn fingers. Rows whose source is the model are
the fitted loop model's, on block tables simulated at that corner, with the PFD and pump
delivering the charge that `benches/pfd_gain.sp` measures at that corner. The lock rows come from
a transistor lock run that starts from the preset band and swallow value, vctrl from two short
open-loop runs and a 2 ns reference phase error, settles by itself and is judged over its last
ten reference cycles, and agree_phase compares that run's trajectory with the model's from the
same start. The loop bench tunes only the preset band, which `benches/loop.py` states for each
corner, and takes the charge transfer at its lock vctrl only, for a model fit of that band; the
model bench keeps the whole band table and the three transfers. Row jitter is an estimate from
simulated noise sensitivities and device noise (`doc/jitter.rst`). Limits are the
specification's, except search_count_band0, drift_reading, supply_pushing, drift_supply, pfd_gain_low, pfd_gain_high,
pump_tail_share, clk_gate_pulse, bias_strike, ringreg_pm, ringreg_hold and ringreg_start, which
are the project's own. Row bias_strike
strikes the bias alone with 0.2 pC of either sign at each of its nets that touches a junction and
judges the largest move of the band unit current. The table is written by `doc/rows.py
--markdown` from that run; the margin is the worst distance inside the limit.

| Row | Limit | tt | ss_hot | ff_cold | Margin | Bench | Source |
|---|---|---|---|---|---|---|---|
| range_low | at most 0.8 GHz | 0.6824 | 0.6257 | 0.7395 | 0.0605 GHz | model | block benches in ngspice on the schematics |
| range_high | at least 1 GHz | 1.425 | 1.227 | 1.653 | 0.227 GHz | model | block benches in ngspice on the schematics |
| range_high_ss_cold | at least 1 GHz | not judged | 1.04 | not judged | 0.04 GHz | model | oscillator schematic in ngspice at ss, 1.14 V, -40 C |
| band_overlap | at least 10 % | 62.85 | 63.38 | 61.84 | 51.84 % | model | block benches in ngspice on the schematics |
| band_order | at least 2 % | 5.187 | 4.705 | 5.811 | 2.705 % | model | block benches in ngspice on the schematics |
| divider_margin | at least 10 % | 98.43 | 131.7 | 66.62 | 56.62 % | model | block benches in ngspice on the schematics |
| drift | at least 0 mV | 54.3 | 15.73 | 95.35 | 15.73 mV | model | model on the schematic band tables |
| bias_start | at most 2 us | 1.347 | 1.65 | 1.201 | 0.35 us | model | block benches in ngspice on the schematics |
| cold_lock | at most 30 us | 13.77 | 13.77 | 13.77 | 16.23 us | model | model with the logic |
| bandwidth | 1.5 to 3 MHz | 2.052 to 2.23 | 1.651 to 1.941 | 2.466 to 2.579 | 0.151 MHz | model | model |
| phase_margin | at least 55 deg | 60.69 | 60.96 | 60.1 | 5.1 deg | model | model |
| jitter | at most 15 ps | 13.5 | 14.02 | 13.35 | 0.98 ps | model | model, estimate from simulated noise sensitivities |
| strike_recovery | at most 2 us | 0.07636 | 0.02633 | 0.0986 | 1.901 us | model | model |
| strike_recovery_05 | at most 2 us | 0.1598 | 0.1586 | 0.16 | 1.84 us (stretch) | model | model |
| strike_lol | at most 0 | 0 | 0 | 0 | 0 | model | model with the logic |
| lol_detect | at most 6 us | 0.3657 | 2.207 | 0.2079 | 3.793 us | model | model with the logic |
| lock_typical | at most 100 ppm | 8.994 | not judged | not judged | 91.01 ppm | loop | ngspice lock run from preset codes and a 2 ns phase error, pump extracted, other blocks schematic |
| lock_corners | at most 100 ppm | 8.994 | 12.13 | 5.66 | 87.87 ppm | loop | ngspice lock run from preset codes and a 2 ns phase error, pump extracted, other blocks schematic |
| spur | at most -35 dBc | -71.47 | -83 | -70.58 | 35.58 dBc | loop | ngspice lock run from preset codes and a 2 ns phase error, pump extracted, other blocks schematic |
| strike_period | at most 25 % | 6.507 | 3.698 | 7.52 | 17.48 % | loop | ngspice lock run from preset codes and a 2 ns phase error, pump extracted, other blocks schematic |
| power | at most 9 mW | 3.236 | not judged | not judged | 5.764 mW | loop | ngspice lock run from preset codes and a 2 ns phase error, pump extracted, other blocks schematic |
| agree_phase | at most 20 % | 1.956 | 3.929 | 1.293 | 16.07 % | loop | ngspice lock run from preset codes and a 2 ns phase error, pump extracted, other blocks schematic, its trajectory against the model from the same start |
| agree_frequency | at most 20 % | 4.291 | 7.661 | 4.049 | 12.34 % | loop | ngspice, pump extracted, other blocks schematic, frequency step run from lock, against the model |
| pump_match | at most 10 % | 4.586 to 6.722 | not run | not run | 3.278 % | pump | ngspice, pump extracted |
| pump_match_corners | at most 10 % | 5.589 | 7.806 | 5.418 | 2.194 % | pump | ngspice, pump extracted |
| logic_bench | at most 0 | 0 | not judged | not judged | 0 | logic | RTL in Icarus around the model |
| logic_reset | at most 0 | 0 | not judged | not judged | 0 | logic | RTL in Icarus |
| flow_violations | at most 0 | 0 | not judged | not judged | 0 | flow | routed logic (OpenROAD) |
| slack_slow | at least 0 ns | 0.3076 | not judged | not judged | 0.3076 ns | flow | routed logic (OpenROAD) |
| slack_fast | at least 0 ns | 0.099 | not judged | not judged | 0.099 ns | flow | routed logic (OpenROAD) |
| drift_reading | at most 0.1 % | 0.02174 | 0.03688 | 0.01172 | 0.06312 % | model | block benches in ngspice on the schematics |
| search_count_band0 | at most 70 | 64.22 | 58.03 | 69.89 | 0.11 | model | block benches in ngspice on the schematics |
| supply_pushing | at most 0.3 GHz/V | 0.4789 | 0.5417 | 0.2653 | -0.2417 GHz/V | model | oscillator schematic in ngspice at three supplies |
| drift_supply | at least 0 mV | 26.36 | -88.44 | 78.97 | -88.44 mV | model | model on the schematic band tables at three supplies |
| pfd_gain_low | at least 0.85 | 0.7622 | 0.8235 | 0.7019 | -0.1481 | model | PFD schematic, pump extracted |
| pfd_gain_high | at most 1.15 | 1.177 | 1.083 | 1.336 | -0.186 | model | PFD schematic, pump extracted |
| pump_tail_share | 0.85 to 1.15 | 0.9318 to 1.015 | 0.9002 to 1 | 0.9489 to 1.048 | 0.05023 | pump_ratio | ngspice DC, pump extracted, oscillator and bias schematic |
| clk_gate_pulse | at least 0.45 period | 0.4959 | 0.4738 | 0.4992 | 0.0238 period | outbuf_gate | output buffer schematic |
| bias_strike | at most 5 % | 2.104 | 1.934 | 2.238 | 2.762 % | bias_strike | bias schematic alone, loaded as in the loop |
| ringreg_pm | at least 45 deg | 55.15 | 77.47 | 50.02 | 5.02 deg | ringreg | regulator and bias schematic, load standing for the ring |
| ringreg_hold | at most 3 % | 1.617 | 2.387 | 1.538 | 0.613 % | ringreg | regulator and bias schematic, load standing for the ring |
| ringreg_start | at most 2 us | 0.2801 | 0.642 | 0.1514 | 1.358 us | ringreg_start | regulator and bias schematic, load standing for the ring |
| cp_match | at most 10 % | 5.103 | 6.802 | 4.774 | 3.198 % | cp | ngspice, pump extracted |

Row search_count_band0 is from the fresh-clone `.ci/run` of commit f39f719, which printed every
other figure of this table the same, except ringreg_pm and ringreg_hold: at tt bench `ringreg`
waited for an ngspice slot behind the model bench until its 20-minute limit, so both rows went
unmeasured and the run ended SIGNOFF FAIL, and its fault ringreg_no_zero could not be judged.
Both regulator benches now have 90 minutes; alone, `ringreg` at tt printed 55.15° and 1.617 % as
in the table (`signoff sim`), but no whole run has been made since. That run took 65.6 minutes of
`make test` on 8 cores (3934 s, 466.6 CPU-minutes) right after the fresh clone of commit b870df7
(the oscillator with a base of three units, 67.2 minutes and 483.4 CPU-minutes with study runs
beside it), so on this machine CI now takes twice the 30 minutes and 2.05 times the CPU that
commit 3b292e5 took in an earlier session; where the rise comes from has not been traced.

In the `.ci/run` of commit 3b292e5, `make test` took 31.8 minutes on 8 cores (1907 s of wall time and 227.3
minutes of CPU), with 2.47 to 2.97 µs of closed-loop transistor time a corner against the count of
3.0 µs: over the 30 minutes that CI must keep (row ci-eight-core of `signoff/pending`). The fresh
clone of commit e3e839e, before the four-unit base and the model bench's band 7 at −40 °C, ran on
the same machine 50 minutes earlier, with only the fresh clone of commit 0dd3dbb between them, in
33.9 minutes and 247.2 CPU-minutes (its new row unmeasured, so its verdict was FAIL), so this
commit took 0.92 of its CPU and 0.94 of its wall time; the same commit has run a quarter slower
within an hour on this machine, so the change is read as no more CPU within that spread. On two
cores the whole run has not been timed since commit b509a1f, which took 78.5 minutes of `make
test` (151.6 minutes of CPU) and failed when the model bench at ff_cold reached its then 30-minute
limit; that limit is now 90 minutes (row ci-two-core of `signoff/pending`). The datasheet
(`doc/datasheet.rst`) gives the blocks, the closed-loop bench and the other figures by corner,
`doc/layout.rst` the pump's layout, `doc/model.rst` the loop model, `doc/logic.rst` the control
logic, `doc/jitter.rst` the jitter budget, `doc/strikes.rst` the strike campaign and
`doc/crossings.rst` the corner crossings.

![Oscillator bands at the three corners](doc/img/tuning.png)

![Closed loop at tt](doc/img/lock_tt.png)

![Charge pump layout](doc/img/cp_layout.png)

![Oscillator layout, drawn but not yet simulated in the loop](doc/img/vco_layout.png)

## Use

| Command | What it does |
|---|---|
| `make` | installs the Python packages if they are missing, runs the loop bench at tt (the preset band's tuning run, the fit decks with the charge transfer at the lock vctrl, the open-loop start runs and the closed transistor runs), shows the progress of its transistor runs while they go and prints its lock figure; it names its logs before it starts |
| `make layout` | draws the charge pump and the oscillator with Magic from `layout/cp.tcl` and `layout/vco.tcl` into `build/layout/cp.gds` and `build/layout/vco.gds` (`doc/layout.rst`) |
| `make extracted` | draws the pump and the oscillator, extracts them with `signoff extract` and writes each as the project's benches read it, every MOS with `pre_layout=1` and the fingers of long devices merged (`layout/merge_fingers.py`): `build/layout/cp_merged.spice`, the pump that the loop configuration simulates, and `build/layout/vco_merged.spice` |
| `make vco-readings` | runs the oscillator alone at band 7, 0.80 V and band 0, 0.30 V at tt, ss_hot and ff_cold from its schematic, from its extraction read with `pre_layout=1` and from the sign-off command's extraction read with `pre_layout=0`, outside CI; table in `build/readings/table.rst` (`doc/layout.rst`) |
| `make test` | runs the measurement tests, draws the pump, runs `signoff run` on `signoff/cp.toml` and then on `signoff/sibpll.toml`, prints the pending list, and ends with the whole run's wall time and CPU time (user and system of every child); the benches' ngspice runs share one slot a core (datasheet, "Runs and cores") |
| `make standin REAL=lpf,bias,cp` | runs the closed loop with behavioural stand-ins for the blocks not named (development only) |
| `make plots` | redraws the tuning curves and the lock transient in `doc/img` from the loop bench's runs of the last `make test` (or the folder of bench loop named by `RUN=`, holding its three corners), and the layout plot from a fresh `make layout` |
| `make crossings` | runs each analog block's shortest bench at the corner crossings, outside CI (`doc/crossings.rst`) |
| `make flow` | runs the control logic through the stock OpenROAD flow on the ihp-sg13g2 platform and prints the bench `flow` figures, as CI does (`doc/logic.rst`) |
| `make strikes` | runs the strike campaign outside CI: short transistor runs of the loop, started in lock at each corner, with one strike of 0.05 to 0.5 pC of either sign at each of eight nodes, beside the pulse-response model; results in `build/strikes`, table and plot in `doc/` (`doc/strikes.rst`) |
| `make supply` | runs the oscillator at band 4 with vctrl held at 0.55 V, at tt with vdd at 1.14, 1.20 and 1.26 V, and prints its frequency against supply (`pushing_ghz_per_v`), outside CI, in `build/supply` |
| `make clean` | removes `build` with every run in it |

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

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the
locked limits in `signoff/sibpll.limits.toml` and `signoff/cp.limits.toml`. Only a run whose
last line is SIGNOFF PASS is signed off. Two configurations are run:

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/cp.toml` | analog | the drawn charge pump alone: DRC in the kit's deck, LVS against `ip/cp.sp`, and row cp_match on the extracted netlist |
| `signoff/sibpll.toml` | models | every other row, with the extracted pump and the other blocks from their schematics |

The loop configuration's benches read the drawn pump's extraction with the kit's
`pre_layout=1` on every MOS (`make extracted`, `layout/merge_fingers.py`), since the command's
`pre_layout=0` leaves the gate's fringe to its contacts to an extractor, and Magic does not
supply it. The command's own figures on a drawn block, the rows of `signoff/cp.toml` and of
`signoff/vco.toml`, are read with `pre_layout=0`. That moves the drawn ring far: band 7 at vctrl
0.80 V runs 1.40, 1.37 and 1.46 times as fast as with `pre_layout=1` (1.790 against 1.276 GHz at
tt), and band 0 at 0.30 V gives no steady output at tt and ff_cold (`make vco-readings` on commit
bea682e, `doc/layout.rst`, Oscillator readings). The drawn oscillator is not yet in CI.

Design points that miss the project's own targets stand on the pending list `signoff/pending`,
each with its reason, and `make test` prints that list.

## Contents

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, the divider wrapper and the top `sibpll` |
| `layout/` | the Magic script that draws the charge pump, and the KLayout step that adds the rppd's EXTBlock layer |
| `rtl/` | the control logic in synthesisable SystemVerilog |
| `flow/` | the stock OpenROAD flow's configuration, constraints and scripts for the control logic |
| `model/` | the real-number loop model in SystemVerilog, one module a block, and a hand-set typical parameter set for the logic bench |
| `benches/` | ngspice decks of the block benches and the loop, the scripts that run them at a corner, the model and logic testbenches, and the behavioural stand-ins |
| `measure/` | the measurement code (edges, periods, spur, power, band tables, model fit, sampled loop gain, step agreement, the regulator's loop cut and margins) |
| `tools/` | the timer that `make test` runs under, and the generator of the bias strike deck |
| `tests/` | tests of the measurement code, its inputs, and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, pump layout, loop model, control logic and its flow, jitter budget, strike campaign, corner crossings, review findings, design failures, plots and the scripts that draw them |

See `doc/datasheet.rst` for the blocks, ports and figures per block.
