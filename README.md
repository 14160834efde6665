# kawbypass-txpll

kawbypass-txpll is the transmit clock PLL for serializers on SKY130 1.8 V link chips. It is an integer-N charge-pump loop that multiplies a 50 MHz reference by N = 16 to 24 in steps of 2, for a 0.8 to 1.2 GHz differential clock and a loop bandwidth near 2 MHz. Its charge pump uses the current-bypass technique (Moon, "A Low-Jitter Phase-Locked Loop Based on a Charge Pump Using a Current-Bypass Technique", Section III): bypass switches, sized equal to the main switches, keep the idle switch nodes at the control voltage, so the off switches leak almost nothing and the pump needs no feedback amplifier.

Every analog block is a transistor-level SPICE subcircuit on the kit's devices. The controller (txpll_ctrl, SystemVerilog) starts the loop, calibrates its band, watches lock and holds the loop when the reference disappears. An event-driven C++ model of the loop wraps the Verilated controller and takes its parameters from the block benches at each corner.

```
            +-----+ up,upb +-------+ vctrl  +-----+ ck  +--------+ outp,outn
 refclk --->| pfd |------->| cpump |---+--->| vco |--+->| outbuf |---------->
        +-->|     |------->|       |   |    +--^--+  |  +---^----+ 100 fF each
        |   +-----+ dn,dnb +---^---+ +-+-+     |band |      | oe (serializer)
        |                      |bias |lpf|     |     v
        |   +---------+iref+---+--+  +---+     |  +------+ ck2 +------+
        |   | cgmbias |--->|cpbias|            |  | div2 |---->| divn |--+
        |   +---------+    +------+            |  +------+     +--^---+  |
        |                  +------------+      |          ratio   |      |
        | upreq,dnreq ---->| txpll_ctrl |------+------------------+      |
        |   refclk, host ->|            | preset, pump_en, limit         |
        |                  +-----^------+                                |
        +----------------- fb ---+---------------------------------------+
```

## Blocks

| Block | File | Function |
|---|---|---|
| pfd | ip/pfd.spice | tri-state NAND detector with a reset delay, raw requests, and pump pulses cut to at most 1 ns while limit is high |
| cpump | ip/cpump.spice, layout/cpump.py | current-bypass pump, matched level-shift dump follower on vctrl, preset switch to vmid; drawn, and simulated from its extraction in every bench |
| cpbias | ip/cpbias.spice | replica current bias with no op-amp |
| lpf | ip/lpf.spice | second-order passive filter of res_high_po and cap_mim_m3_1, with a preset gate on C1's node |
| vco | ip/vco.spice | three-stage current-starved ring whose stage current comes from a degenerated voltage-to-current converter, with a 4-bit MIM band bank and a level restorer |
| div2 | ip/div2.spice | TSPC divide-by-2 |
| divn | ip/divn.spice | programmable counter of 8 to 12 with early and late strobes |
| cgmbias | ip/cgmbias.spice | constant-gm bias with start-up, floor current and vmid, and the pump's reference current from a bandgap-style sum across res_high_po |
| outbuf | ip/outbuf.spice | retimed, latch-based glitch-free enable and differential driver, cleared while en is low |
| txpll | ip/txpll.spice | the top, joining the blocks |
| txpll_ctrl | rtl/ | power-up sequencer, band search, lock detector, loss-of-reference gate, holdover, registers (doc/controller.md) |
| model | model/ | event-driven loop model around the Verilated controller (model/README.md) |

## Results

Every figure below comes from `signoff sim` runs of the design of commit 216488e, whose circuits this release carries unchanged: the model bench at six points, the loop and jitter benches at three corners, the osc, pump and spur benches at six points and the power bench (build runs named in doc/notes), and the controller's rows from runs on commit e320cf4, which changed the reacquire state. The pump is simulated from its extracted layout in every bench, and every other block from its schematic with junction areas and estimated wire loads. Figures marked model come from the loop model on parameters that the model bench measured in the same run, random jitter is an estimate, and the flow rows come from the controller's routed and extracted layout. The worst over tt, ss_hot and ff_cold at -40 and 125 C is given, unless a row names fewer points. Rows marked not met are on the pending list, signoff/pending. doc/datasheet.md holds the same table.

| Row | Limit | Worst figure | Source |
|---|---|---|---|
| band_low | at most 0.8 GHz | 0.607 GHz (ff_cold, 125 C) | osc bench, real cgmbias floor |
| band_high | at least 1.2 GHz | 1.490 GHz (ss_hot, -40 C) | osc bench; band 0 at ss_hot, 125 C and 1.4 V with doubled ring wire loads 1.497 GHz (`make osc-crossing`) |
| band_overlap | at least 5% | 20.7% (ss_hot, 125 C) | osc bench |
| pump_leakage | at most 2 nA | 0.0914 nA (ss_hot, 125 C, 1.71 V) | pump bench, 12 points, extracted pump, with the filter's C1 preset gate on the held vctrl |
| reference_spur | at most -32 dBc | -85.65 dBc (ss_hot, -40 C) | spur bench, first harmonic |
| power | at most 20 mW | 7.138 mW (tt) | power bench, whole IP in lock at 1.2 GHz over 25 reference cycles, analog blocks only (the routed controller adds about 1 mW, flow bench) |
| enable_glitch | at least 40% | 48.99% (ss_hot, 125 C) | glitch bench (ss_hot on commit e320cf4; the block is unchanged since commit 4088ab8) |
| cold_start | at most 25 us | 17.28 us (ss_hot, -40 C) | model bench, model |
| holdover | at most 2% | 1.007% (ss_hot, -40 C) | model bench, model, worst over every ratio, stopping phase, outage and return phase |
| random_jitter | at most 10 ps | 7.02 ps (ss_hot), estimate | jitter bench, sampled loop, see Random jitter |
| phase_margin (stretch) | at least 55 degrees | 53.52 degrees (ss_hot, -40 C), not met | model bench, model, sampled loop, every band that can lock at every ratio |
| lock_typical | at most 150 ps | 70.87 ps (tt) | loop bench, whole transistor top, last 20 of 46 cycles |
| lock_corners | at most 150 ps | 70.87 ps (tt) | loop bench, whole transistor top at tt, settling runs at ss_hot and ff_cold (cycles 60 to 79) |
| model_agreement | at most 20% | 3.81% (ss_hot) | loop bench, model against the whole run and the settling run at tt, and against the settling run and the ten transistor cycles elsewhere |
| static_phase_error (stretch) | at most 60 ps | 33.66 ps (tt) | loop bench, whole transistor top at tt, settling runs elsewhere |
| detector_gain | 0.8 to 1.25 | 1.0229 (ss_hot, 125 C) | model bench, extracted pump, slope over -50 to +50 ps about the locked static phase at the searched bands |
| margin_searched | at least 55 degrees | 59.69 degrees (ss_hot, -40 C) | model bench, model, sampled loop at the band the search picks, every ratio |
| crossover_low | at least 1.4 MHz | 1.646 MHz (ss_hot, 125 C) | model bench, model, sampled loop at the searched bands |
| crossover_high | at most 2.8 MHz | 2.571 MHz (ss_hot, -40 C) | model bench, model, sampled loop at the searched bands |
| model_small_step | at most 20% | 2.69% (ss_hot) | loop bench, model against the settling run after a 50 ps reference step at cycle 80 |
| startup_bias, startup_vmid, startup_quiet |  | not built | start-up bench from a ramping supply, planned |
| quad_phase, quad_phase_mismatch, quad_duty, quad_glitch, quad_order, quad_powerup |  | not built | quarter-rate quadrature outputs, planned |
| logic_bench | 0 failures | 0 of 40 cases, and 1 listed miss (override_band15_n16) | logic bench, controller in the model at tt (commit e320cf4) |
| logic_reset | 0 unknown bits | 0 | logic bench, Icarus reset test |
| flow_violations | 0 | 0 (0 DRC, 0 antenna) | flow bench, routed controller (commit e320cf4) |
| flow_setup_slack | at least 0 ns | 0.1267 ns (slow view) | flow bench, slow and fast views, 5% derate |
| flow_hold_slack | at least 0 ns | 0.1028 ns (fast view) | flow bench, slow and fast views, 5% derate |
| divider_ratios (project row) | 0 errors | 0 over 10 fb periods a point | div bench, at the top ring frequency (ss_hot on commit e320cf4) |
| pulse_limit (project row) | at most 1.0 ns | 0.835 ns (ss_hot, 125 C) | pfd bench |
| enable_powerup (project row) | 0 edges | 0 | glitch bench, en rising with oe low |
| limit_margin (project row) | at least 100 ps | 171.55 ps (worst of 10 mismatch samples, tt) | limit bench |
| loop_counts (project row) | 0 | 0 | loop bench, whole transistor top at tt, ten cycles of it at ss_hot and ff_cold |
| loop_signs (project row) | 0 | 0 | loop bench, whole transistor top at tt, ten cycles of it at ss_hot and ff_cold |
| flow_search_setup (project row) | at least 0 ns | 0.5792 ns (typical view) | flow bench, typical and fast views at the search's fastest fb plus 10% |
| flow_search_hold (project row) | at least 0 ns | 0.1114 ns | flow bench, typical and fast views at the search rate |
| flow_search_setup_slow (project row) | at least 0 ns | 0.1267 ns (slow view) | flow bench, slow view at the search rate |

The drawn pump (signoff/cpump.toml) is DRC clean in KLayout and Magic, matches its schematic in LVS (78 devices, 13 ports), covers 10035 um2 with 611 fF of extracted wiring, and holds pump_leakage at 0.0657 nA on its extraction (pump helper's runs on the tree committed as 4647ddb, and the CI run on commit 3852dd0 for the verdict). Its layout fault (a bypass switch drawn at half width) fails LVS, and its circuit fault (the gn2 inverter fed from dnb, so that the DN main switch follows the raw request) fails pump_leakage at every point. In signoff/txpll.toml both faults were caught in the CI run on commit 3852dd0. The logic fault fails 6 of the 40 logic cases besides the listed miss (a patched copy of commit e320cf4), and the circuit fault in the detector's limit moves holdover over its 2%. signoff/pending lists each open item with its reason.

At the bands that the search picks, over every ratio and the six points, the detector's charge slope about the locked static phase is 0.993 to 1.023 times Icp, Icp R is 0.568 to 0.595 V and Kvco/f at the lock is 0.372 to 0.631 per volt, so the sampled loop crosses over at 1.646 to 2.571 MHz with at least 59.69 degrees of margin (doc/notes/loop.md, Loop filter). doc/notes/cpump.md compares every row that the pump touches on the schematic and on the extraction.

### The closed loop

At tt the loop bench runs the whole transistor top for 46 reference cycles after a 1 ns phase step, which covers its settling and the window of 20 cycles, and takes lock_typical, the count and sign checks and the model's first comparison from it. At ss_hot and ff_cold the bench keeps the specification's two-run form, as the plan sets it for the CI time, with ten reference cycles of the whole transistor top for the count and sign checks. At every corner a settling run with the transistor pfd, cpump, cpbias, cgmbias and lpf and a ring and dividers fitted to that corner's runs (with the ring's measured lag from vctrl) gives the lock figures at ss_hot and ff_cold, and goes on to a 50 ps step of the reference at cycle 80, after 60 cycles of lock, for model_small_step. The ring's floor gate is started where it settles in every ring run of the bench (doc/notes/loop.md, The floor gate started unsettled). The figures come from `signoff sim signoff/txpll.toml loop --corner CORNER -j 1` on commit 216488e.

| Corner | lock_phase_ps | static_phase_ps | settle_us | model_error_pct | small_step_error_pct | small_step_overshoot_pct | bench CPU |
|---|---|---|---|---|---|---|---|
| tt, whole top | 70.87 | 33.66 | 0.42 | 3.07 | 2.35 | 14.42 | 828 s |
| ss_hot | 11.68 | 4.06 | 0.44 | 3.81 | 2.69 | 17.14 | 489 s |
| ff_cold | 10.54 | 8.63 | 0.42 | 2.51 | 2.25 | 15.97 | 576 s |

`make loop-whole CORNER=ss_hot` and `CORNER=ff_cold` run the whole transistor top for 80 cycles outside CI. On commit 216488e they gave lock_phase_ps of 30.65 ps at ss_hot and 13.68 ps at ff_cold, with static phases of 28.46 and 11.15 ps, and the model followed them within 3.81% and 2.51% of the 1 ns step (1032 and 1218 s of bench CPU). The whole top's static phase is 28.46 ps at ss_hot against 4.06 ps for the settling run, and 11.15 against 8.63 ps at ff_cold. The settling runs' ring and dividers are fitted behavioural blocks. doc/notes/loop.md gives the error sequences of the earlier runs.

### Random jitter

The jitter bench estimates the random jitter from 100 kHz to 25 MHz at 1.2 GHz at each corner. ngspice has no periodic noise analysis, so the figure is an estimate: `.noise` of every block at its locked bias point, the ring's impulse sensitivity function from 36 charge kicks in one transient, and the closed-loop transfers of the sampled loop, with the detector's slope about the locked static phase and the ring's lag measured at that corner. doc/notes/jitter.md and doc/notes/jitter_ring.md describe it. The figures below come from `signoff sim signoff/txpll.toml jitter --corner CORNER -j 1` on commit 216488e (estimates, schematic blocks and the extracted pump).

| Corner | Ring | Pump and bias | Filter resistor | Detector and dividers | Output buffer | Total | Ring's share of the variance | Crossover and margin at N = 24 |
|---|---|---|---|---|---|---|---|---|
| tt | 5.85 ps | 2.15 ps | 0.71 ps | 0.45 ps | 0.15 ps | 6.29 ps | 86.4% | 2.12 MHz, 63.8 degrees |
| ss_hot | 6.54 ps | 2.34 ps | 0.76 ps | 0.62 ps | 0.22 ps | 7.02 ps | 86.9% | 1.61 MHz, 64.2 degrees |
| ff_cold | 4.98 ps | 1.78 ps | 0.55 ps | 0.31 ps | 0.11 ps | 5.33 ps | 87.4% | 2.01 MHz, 64.6 degrees |

The earlier loop (detector slope about twice Icp, native starving devices on vctrl) gave 4.44, 5.03 and 4.05 ps on commit 06dadcc. The ring of this release carries its stage current through a mirror from a voltage-to-current converter, and that line's noise reaches all three stages at once, so the ring's share rose although the loop's margin is larger.

The first runs of the bench found the ring at 11.96 to 14.22 ps, set by the flicker noise of its floor current (the plan review's DR-11 asks for exactly this measurement). The floor mirrors were enlarged and their gates filtered, and the controller's power-up wait was raised to 128 fb cycles so that the filtered floor current settles before the band search (doc/notes/vco.md).

### Controller

The controller goes through OpenROAD-flow-scripts as installed on sky130hd (flow/run.py, doc/notes/flow.md), routed and timed at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) library views with a 5% derate. fb and refclk are asynchronous clocks, and fb is declared with the shortest half cycles it has in lock. The flow's `make lvs` fails as installed and is not run, and neither is its KLayout DRC. Because fb runs faster than 50 MHz while the band search tries band 8 at vmid, the bench also times the routed controller at that rate plus 10% at the typical, fast and slow views. The lock samples are copied on the rising edge of fb before any logic uses them, which that check required (doc/controller.md, design failure 4).

### CPU

| Bench | CPU a point | Points |
|---|---|---|
| loop | 489 to 828 s (whole top at tt) | 3 |
| model | 295 to 353 s | 6, and 6 more for the circuit fault |
| power | 230 s | 1 |
| flow | 242 s | 1 (no corners) |
| jitter | 175 to 195 s | 3 |
| spur | 52 to 57 s | 6 |
| div | 82 to 123 s | 6 |
| pfd | 89 to 96 s | 6 |
| osc | 77 to 127 s | 6 |
| pump | about 61 s (a scratch run of its deck at all twelve points, schematic pump) | 12 |
| glitch | about 63 s | 6 |
| limit | about 19 s | 10 mismatch samples |
| logic | 2.6 s with a built bench, about 30 s with its build | 1, and 1 more for the logic fault |
| cpleak (signoff/cpump.toml) | about 15 s (`signoff sim signoff/cpump.toml cpleak`, with the extraction) | 12, and 12 more for each of its two faults |

The loop, model, jitter, power and spur figures come from the `signoff sim` runs on commit 216488e, the flow and logic figures from those on commit e320cf4, and the other block benches' from the runs named in their notes. In the CI run on commit 3852dd0 .ci/run took 2121 s of wall time on 8 cores and 9522 s (159 minutes) of summed CPU. The summed CPU is within the architecture's 240 CPU-minutes, but the wall time misses its aim of 30 minutes, and the miss is on the pending list (ci_wall_time). The specification stage of signoff/txpll.toml took 1359 s and its two faults 670 s, against 912 s and 386 s on commit 4088ab8: the pump's reference adds 36 transistors, 40 resistors and 9 pnps to every deck that holds cgmbias, the ring's converter and wider stages lengthen every ring run, and the circuit fault reruns the model bench at six points. This machine runs the whole transistor loop in about a quarter of the CPU that earlier machines took, so on those the tt loop bench, 925 s of CPU in that CI run, would take about 4000 to 4800 s, over its 30 minutes, and WHOLE_CORNERS in bench/loop.py would have to return it to the two-run form.

## Tools

The project needs ngspice 45, Python 3 with NumPy (and matplotlib for the datasheet plots), GNU Make, g++, Verilator, Icarus Verilog, Yosys with read_slang, KLayout's Python module (found through $PYTHON_EXE), Magic and Netgen, OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD, the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`, which judges every row of the specification against the locked limits. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all on the pending list, signoff/pending, and is not a sign-off.

## Use

On a fresh machine two commands do all the set-up and checking:

```
bash .ci/run   # installs the packages that the checks use, then runs make test
make test      # measurement tests, controller lint, model tests, the pump's layout, then signoff run on signoff/cpump.toml and signoff/txpll.toml
```

The model runs on its own, with a parameter file that the model bench writes (model/params/tt.txt holds the typical corner's):

```
make model-step PARAMS=model/params/tt.txt RATIO=4 BAND=7 VSTART=0.8866 STEP=1e-9 CYCLES=60
make model-coldstart PARAMS=model/params/tt.txt RATIO=2
```

`model-step` prints the phase error and vctrl at every reference cycle after a phase step of STEP seconds, with the controller's outputs held as in a warm start, and `model-coldstart` prints a cold start from en at one ratio code (N = 2 (8 + RATIO)). `make model-params` measures the blocks at tt again and rewrites model/params/tt.txt. The file in the tree was written that way from the blocks of commit 5858d0f (extracted pump, the rest schematic), with the ring's lag and the detector's gain about the locked static phase.

Runs outside CI are make targets: `make lock` and `make loop-whole CORNER=ss_hot` (the whole transistor loop), `make spur-crossing` (the spur at ff, 125 C and 1.71 V), `make layout-png` (the picture of the drawn pump), `make osc-crossing` (band 0 at the slow corner with the ring's wire loads doubled), `make osc-floor` (every band at zero control), `make glitch-sweep` (the enable swept in 2 ps steps at the slow corner) and `make enable-edge CORNER=...` (the first comparison after the pump's enable, doc/notes/pump_enable.md).

The datasheet, doc/datasheet.md, is the user's guide to the IP. The design notes for each block are in doc/notes/, the review of the plan is in doc/design_review.rst, and the controller's description is in doc/controller.md. The datasheet's plots are made by `make plots` from named bench runs (doc/plots/README.md).
