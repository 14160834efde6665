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

RESULTS_TABLE

## Tools

The project needs ngspice 45, Python 3 with NumPy, GNU Make and the sign-off command `signoff`, which judges every row of the specification against the locked limits. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures that are all on the pending list, signoff/pending, and is not a sign-off.

## Use

On a fresh machine two commands do all the set-up and checking:

```
make lock    # the closed loop at the typical corner, printing the lock figures
make test    # the measurement tests, then signoff run on signoff/txpll.toml
```

`make lock` takes about LOCK_MINUTES minutes of CPU time. `make test` runs every bench at every corner that its rows ask for and takes about CI_MINUTES minutes on 8 cores. `bash .ci/run` installs the packages that the checks use and then runs `make test`.

The design notes for each block are in doc/notes/, the review of the plan is in doc/design_review.rst, and the rules for the controller that is not built yet are in doc/controller.md.
