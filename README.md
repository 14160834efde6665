# kawbypass-txpll

kawbypass-txpll is the transmit clock PLL for serializers on SKY130 1.8 V link chips. It is an integer-N charge-pump loop that multiplies a 50 MHz reference by N = 16 to 24 in steps of 2, for a 0.8 to 1.2 GHz differential clock and a loop bandwidth near 2 MHz. Its charge pump uses the current-bypass technique (Moon, "A Low-Jitter Phase-Locked Loop Based on a Charge Pump Using a Current-Bypass Technique", Section III): bypass switches, sized equal to the main switches, keep the idle switch nodes at the control voltage, so the off switches leak almost nothing and the pump needs no feedback amplifier.

Every analog block is a transistor-level SPICE subcircuit on the kit's devices. The controller, which starts the loop, calibrates its band, watches lock and holds the loop when the reference disappears, is not built yet.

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
| cpump | ip/cpump.spice | current-bypass pump, dump follower on vctrl, preset switch to vmid |
| cpbias | ip/cpbias.spice | replica current bias with no op-amp |
| lpf | ip/lpf.spice | second-order passive filter of res_high_po and cap_mim_m3_1 |
| vco | ip/vco.spice | three-stage current-starved ring with a 4-bit MIM band bank and a level restorer |
| div2 | ip/div2.spice | TSPC divide-by-2 |
| divn | ip/divn.spice | programmable counter of 8 to 12 with early and late strobes |
| cgmbias | ip/cgmbias.spice | constant-gm bias with start-up, floor current and vmid |
| outbuf | ip/outbuf.spice | retimed, latch-based glitch-free enable and differential driver |
| txpll | ip/txpll.spice | the top, joining the blocks |

## Results

All figures are from the schematic (no layout exists yet), with junction areas and estimated wire loads. Unless a row names a recorded run, they come from the `signoff run signoff/txpll.toml` of .ci/run on a clean clone, on the benches named; the block benches gave the same figures in earlier `signoff sim` runs. Each row shows the worst value over the corners tt, ss_hot and ff_cold at -40 and 125 C unless it says otherwise.

| Row | Limit | Worst figure | Run |
|---|---|---|---|
| lock_typical | at most 150 ps | 39.16 ps (first error -977.5 ps, settled within 100 ps after 0.56 us, no slipped cycle) | loop bench, tt, whole loop on transistors, `signoff run` in CI on a clean clone |
| lock_corners | at most 150 ps | 123 ps at ss_hot, not met as a CI row | loop bench, ss_hot, recorded run (see signoff/pending) |
| static_phase_error (stretch) | at most 60 ps | 36.04 ps at tt (CI run), 89.04 ps at ss_hot (recorded run) | loop bench |
| band_low | at most 0.8 GHz | 0.515 GHz (ff_cold, 125 C) | osc bench |
| band_high | at least 1.2 GHz | 2.237 GHz (ss_hot, 125 C) | osc bench |
| band_overlap | at least 5% | 57.7% (ss_hot, 125 C) | osc bench |
| pump_leakage | at most 2 nA | 0.0225 nA (ss_hot, 125 C, 1.71 V) | pump bench, 12 points |
| enable_glitch | at least 40% | 48.99% (ss_hot, 125 C) | glitch bench |
| divider_ratios (project row) | 0 errors | 0 errors over 30 fb periods a point | div bench |
| pulse_limit (project row) | at most 1.0 ns | 0.801 ns (ss_hot, -40 C) | pfd bench |

The rows reference_spur, cold_start, holdover, random_jitter, power, model_agreement, phase_margin, logic_bench, logic_reset and the three flow rows are not met yet, because the model, the controller, its flow and the spur, power and jitter benches are not built. signoff/pending lists each of them with its reason, and CI prints that list.

In CI the closed loop at tt took 1627 s of CPU for a 1.4 us run and 2296 s for the whole bench, so the tt corner is over the 30 minutes after which the specification asks for its two-run form. The transistor run is kept at tt because lock_typical must be met on transistors, and the two-run form is not built yet. At ss_hot a 1.6 us run took 2102 s and the whole bench 2562 s, and at ff_cold the bench did not finish within 45 minutes (recorded runs on a machine shared with other simulations). CI took 2925 s of wall time on 8 cores.

## Tools

The project needs ngspice 45, Python 3 with NumPy, GNU Make and the sign-off command `signoff`, which judges every row of the specification against the locked limits. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all on the pending list, signoff/pending, and is not a sign-off.

## Use

On a fresh machine two commands do all the set-up and checking:

```
make lock    # the closed loop at the typical corner, printing the lock figures
make test    # the measurement tests, then signoff run on signoff/txpll.toml
```

`make lock` takes about 40 minutes of CPU time. `make test` runs every bench at every corner that its rows ask for, and its longest part is the same closed loop. `bash .ci/run` installs the packages that the checks use and then runs `make test`.

The design notes for each block are in doc/notes/, the review of the plan is in doc/design_review.rst, and the rules for the controller that is not built yet are in doc/controller.md.
