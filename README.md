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
| lpf | ip/lpf.spice | second-order passive filter of res_high_po and cap_mim_m3_1 |
| vco | ip/vco.spice | three-stage current-starved ring with a 4-bit MIM band bank and a level restorer |
| div2 | ip/div2.spice | TSPC divide-by-2 |
| divn | ip/divn.spice | programmable counter of 8 to 12 with early and late strobes |
| cgmbias | ip/cgmbias.spice | constant-gm bias with start-up, floor current and vmid |
| outbuf | ip/outbuf.spice | retimed, latch-based glitch-free enable and differential driver, cleared while en is low |
| txpll | ip/txpll.spice | the top, joining the blocks |
| txpll_ctrl | rtl/ | power-up sequencer, band search, lock detector, loss-of-reference gate, holdover, registers (doc/controller.md) |
| model | model/ | event-driven loop model around the Verilated controller (model/README.md) |

## Results

Figures marked schematic come from the transistor netlists of ip/ with junction areas and estimated wire loads (no layout exists yet), and figures marked model come from the loop model on parameters that the model bench measured on those netlists at the same point. Each row shows the worst value over the corners tt, ss_hot and ff_cold at -40 and 125 C unless it says otherwise, and names the bench that made it. Every figure in the table comes from the `signoff run signoff/txpll.toml` of .ci/run on a clean clone of commit 6ecd491 with an empty HOME.

| Row | Limit | Worst figure | Source |
|---|---|---|---|
| band_low | at most 0.8 GHz | 0.583 GHz (ff_cold, 125 C) | osc bench, schematic, real cgmbias floor |
| band_high | at least 1.2 GHz | 2.253 GHz (ss_hot, 125 C) | osc bench, schematic |
| band_overlap | at least 5% | 54.2% (ss_hot, 125 C) | osc bench, schematic |
| pump_leakage | at most 2 nA | 0.0225 nA (ss_hot, 125 C, 1.71 V) | pump bench, schematic, 12 points |
| enable_glitch | at least 40% | 48.99% (ss_hot, 125 C) | glitch bench, schematic |
| cold_start | at most 25 us | 9.70 us (ss_hot, 125 C) | model bench, model |
| holdover | at most 2% | 1.850% (ff_cold, 125 C) | model bench, model, worst over every ratio, stopping phase, outage and return phase |
| phase_margin (stretch) | at least 55 degrees | 27.67 degrees (ss_hot, -40 C), not met | model bench, model, every band that can lock at every ratio |
| lock_typical | at most 150 ps | 42.79 ps (tt) | loop bench, two-run form, settling run |
| lock_corners | at most 150 ps | 67.19 ps (ss_hot) | loop bench, two-run form, settling run |
| model_agreement | at most 20% | 9.45% (ff_cold) | loop bench, model against the ten transistor cycles |
| static_phase_error (stretch) | at most 60 ps | 63.60 ps (ss_hot), not met | loop bench, two-run form, settling run (the whole transistor loop gives 44.71 ps there) |
| logic_bench | 0 failures | 0 of 39 cases | logic bench, controller in the model at tt |
| logic_reset | 0 unknown bits | 0 | logic bench, Icarus reset test |
| divider_ratios (project row) | 0 errors | 0 over 15 fb periods a point | div bench, schematic, at the top ring frequency |
| pulse_limit (project row) | at most 1.0 ns | 0.801 ns (ss_hot, -40 C) | pfd bench, schematic |
| enable_powerup (project row) | 0 edges | 0 | glitch bench, schematic, en rising with oe low |
| limit_margin (project row) | at least 100 ps | 161.2 ps (worst of 10 mismatch samples, tt) | limit bench, schematic |
| loop_counts (project row) | 0 | 0 | loop bench, ten cycles of the whole transistor top |
| loop_signs (project row) | 0 | 0 | loop bench, ten cycles of the whole transistor top |

The rows reference_spur, random_jitter, power and the three flow rows are not met yet, because the spur, power and jitter benches and the controller's flow are not built. signoff/pending lists each of them with its reason, and CI prints that list.

### The closed loop

The whole transistor loop takes over 30 minutes of CPU at every corner, so the loop bench uses the specification's two-run form at tt, ss_hot and ff_cold. A settling run with the transistor pfd, cpump, cpbias, cgmbias and lpf and a ring and dividers fitted to that corner's ring runs gives the lock figures, and ten reference cycles of the whole transistor top, started at the locked band and voltage with the same 1 ns step, give the count and sign checks. The row lock_typical is therefore judged on the settling run at tt, not on the whole transistor loop that its wording names. The whole transistor loop is a recorded make target, and its runs on this tree gave the following (schematic, `make loop-whole CORNER=...`, 80 reference cycles at ss_hot and ff_cold, and 51 cycles at tt by `signoff sim` before tt moved to two runs).

| Corner | lock_phase_ps | static_phase_ps | settle_us | model_error_pct | bench CPU |
|---|---|---|---|---|---|
| tt | 71.94 | 48.62 | 0.52 | 4.12 | 1935 s |
| ss_hot | 45.64 | 44.71 | 0.38 | 6.23 | 3063 s |
| ff_cold | 30.74 | 30.67 | 0.54 | 9.52 | 3629 s |

doc/notes/loop.md compares the two forms cycle by cycle.

### CPU

The loop, model and logic figures come from that CI run, and the block benches' from the `signoff sim` runs named in their notes.

| Bench | CPU a point | Points |
|---|---|---|
| loop | 705 to 837 s | 3 |
| model | 302 to 387 s | 6, and 6 more for the circuit fault |
| div | about 195 s | 6 |
| pfd | 183 to 201 s | 6 |
| osc | 102 to 132 s | 6 |
| pump | about 81 s | 12 |
| glitch | about 63 s | 6 |
| limit | about 19 s | 10 mismatch samples |
| logic | 36.6 s with its build | 1, and 1 more for the logic fault |

.ci/run prints its wall time and the summed CPU of every command. In that run they were 2170 s on 8 cores, over the 30-minute aim because the two faults run after the benches, and 11107 s (185 minutes).

## Tools

The project needs ngspice 45, Python 3 with NumPy, GNU Make, g++, Verilator, Icarus Verilog, Yosys with read_slang, KLayout's Python module (found through $PYTHON_EXE), Magic and Netgen, the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`, which judges every row of the specification against the locked limits. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all on the pending list, signoff/pending, and is not a sign-off.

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

`model-step` prints the phase error and vctrl at every reference cycle after a phase step of STEP seconds, with the controller's outputs held as in a warm start, and `model-coldstart` prints a cold start from en at one ratio code (N = 2 (8 + RATIO)). `make model-params` measures the blocks at tt again and rewrites model/params/tt.txt.

Runs outside CI are make targets: `make lock` and `make loop-whole CORNER=ss_hot` (the whole transistor loop), `make spur-crossing` (the spur at ff, 125 C and 1.71 V), `make layout-png` (the picture of the drawn pump), `make osc-crossing` (band 0 at the slow corner with the ring's wire loads doubled), `make osc-floor` (every band at zero control) and `make glitch-sweep` (the enable swept in 2 ps steps at the slow corner).

The design notes for each block are in doc/notes/, the review of the plan is in doc/design_review.rst, and the controller's description is in doc/controller.md.
