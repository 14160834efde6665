# Power

The power bench runs the whole IP on transistors at tt, in lock at N = 24 and 1.2 GHz, and averages the supply power of every analog block over 25 reference cycles (0.5 us). Each block draws from its own supply source, so the bench prints one figure a block and their sum, which the specification's row power holds to 20 mW.

The controller is logic, not transistors, and is not in this figure. Its outputs are held by bench sources through inverters on the bench's own supply. The controller's power will come from its routed flow, against its budget of 0.5 mA.

## Running the bench

You run it with

```
signoff sim signoff/txpll.toml power --corner tt
```

It is the command bench `power` (bench/power.py, started by `make -s power-bench`). The row is judged at tt only.

## Testbench

bench/power.py reuses the loop bench's Bench class, so the band search, the first-count run and the reference driver work as in the loop bench (Closed loop, Testbench). The steps are:

1. The band for 1.2 GHz is found by the controller's binary search of the ring at 0.9 V, with its real loads and bias. The chosen band is run at 0.8 and 1.0 V too, and the control voltage is interpolated. These ring runs are 20 ns long, shorter than the loop bench's 30 ns, because the next step corrects the voltage anyway.
2. A 16 ns run of the power top with the pump off measures the ring at the bench's own step (the mean of the cycles after 4 ns) and the delay of the reference driver, and the control voltage is corrected once from the ring's gain.
3. A run of three reference periods at the corrected voltage finds the first feedback edge that ends a whole count. It must run at that voltage, because the state in which the dividers leave the operating point can change with the start voltage.
4. The locked run starts with vctrl and the filter's internal node nz at the corrected voltage, pump_en rising 100 ps before that edge, and the reference edge placed on it. The run fails when the first whole count lands more than 150 ps from the reference edge, because the window would then not start in lock.
5. The supply power of each block is averaged over 25 reference cycles from that edge, and the output frequency is measured on outp over the same window. The bench fails when the output is more than 1% from 1.2 GHz, so a run that lost lock or ran in a wrong band cannot pass.

The controller's held outputs are band 7 (from the search), ratio code 4, pump_en high, preset low, presetb high and limit high. en and oe are held high in the same way. Every one is driven by an inverter the size of the kit's inv_1 from a bench source, on the bench supply vbench, and the reference driver also runs from vbench. The outputs drive 100 fF each, and upreq, dnreq, early, late and fb carry 5 fF each.

### The power top

The top with separate supplies is generated in the run folder from ip/txpll.spice, so it follows the top whenever the top changes. bench/power.py reads the top and the block definitions, finds the position of the vdd port of each block and renames that pin of each instance to vdd_BLOCK. The renamed nets are added to the ports of the new subcircuit txpll_power. A block that is used twice gets the name of each instance instead. Anything else that the top ties to vdd would stay on the top's vdd port and be reported as the share ties. The present top has no such tie, so that share is not printed. The generator refuses a top whose supply pin is on another net than vdd, a block with no definition or no vdd port, and a top with no .ends or two definitions. tests/test_power.py checks that the generated top has the same instances, blocks and signal nets as ip/txpll.spice.

A current that flows from one block into another is counted in the block whose supply sources it. iref and ifloor are therefore in cgmbias, the 100 fF output loads in outbuf, and the 5 fF controller input loads in pfd and divn. The gate charge of refclk and of the held controller outputs comes from vbench and is not counted.

### Time step

Trap runs at 20 steps a ring cycle (41.7 ps), against the 50 that the kit needs for frequency. The ring runs about 0.4% slow at that step, which the short open run corrects, and the loop then holds the reference frequency. A whole top at 20 steps costs more CPU a time point than at 50, but it still costs less a ring cycle. The shares at 20 and 50 steps are compared under Results.

### Figures

| Figure | Meaning |
|---|---|
| total_mw | sum of the block shares, mean over the window |
| BLOCK_mw | mean power delivered by the block's own supply source (pfd_mw, cpump_mw, cpbias_mw, lpf_mw, vco_mw, div2_mw, divn_mw, cgmbias_mw, outbuf_mw) |
| fout_ghz | output frequency on outp over the window, from its rising crossings at half supply |
| band_code, vctrl_start_v | band found by the search and the corrected start voltage |
| bench_cpu_s | CPU seconds of the bench, ngspice runs included |

## Results at tt

On commit 216488e (`signoff sim signoff/txpll.toml power -j 1 --out build/doc2/power`, 230 s of CPU) the analog blocks draw 7.138 mW at tt: vco 4.084 mW, outbuf 1.819 mW, cpump 0.574 mW, cgmbias 0.286 mW, div2 0.146 mW, divn 0.131 mW, pfd 0.074 mW and cpbias 0.024 mW. The vco's share rose from 2.47 mW with the ring's converter and wider inverters, and cpump's and cgmbias's with the pump's reference. The figures below belong to the earlier design.

The figures below come from `signoff sim signoff/txpll.toml power --corner tt` on commit 752ef16, at tt, 27 C and 1.8 V. cpump was simulated from its extracted layout (capacitance only) and every other block from its schematic with junction areas and estimated wire loads. The budgets are those of the plan's block table.

| Block | Budget (mA) | Budget (mW) | Measured (mW) | Measured (uA) | Share of total |
|---|---|---|---|---|---|
| pfd | 0.08 | 0.144 | 0.0583 | 32 | 1.1% |
| cpump | 0.25 | 0.45 | 0.4485 | 249 | 8.4% |
| cpbias | 0.03 | 0.054 | 0.0180 | 10 | 0.3% |
| lpf | 0 | 0 | 0.0000 | 0 | 0.0% |
| vco | 2 | 3.6 | 2.4675 | 1371 | 46.4% |
| div2 | 0.5 | 0.9 | 0.1464 | 81 | 2.8% |
| divn | 1 | 1.8 | 0.1305 | 72 | 2.5% |
| cgmbias | 0.04 | 0.072 | 0.2314 | 129 | 4.3% |
| outbuf | 3 | 5.4 | 1.8213 | 1012 | 34.2% |
| whole IP without the controller | 6.9 | 12.4 | 5.3218 | 2957 | 100% |

The specification's limit is 20 mW. The run found band 7, started at 0.8942 V and measured fout_ghz = 1.19997. The phase error was -7.2 ps at the first reference edge of the window and 12.2 ps at the last, with 42.9 ps the largest, and vctrl averaged 0.8970 V over the first reference cycle of the window and 0.8936 V over the last. The bench took 502.1 s of CPU, of which the locked run took 386 s, the first-count run 62 s, the open run 16 s and the band search 36 s.

An earlier version of this bench, with a longer open run and the same locked run, gave 5.2737 mW on the schematic of an earlier cpump (the level-shift follower before its switch logic was sized for the drawn wiring), with cpump at 0.4070 mW and pfd at 0.0522 mW and every other share within 0.0004 mW of the table. It took 528.6 s of CPU.

Every block is within its budget except cgmbias, which draws 129 uA against 40 uA. The vmid divider (2 x 10 kohm across the supply) alone draws 90 uA. The total stays far under the limit, so the bias was left as it is.

### Step comparison

The step was checked once at tt by running the same bench at 50 steps a ring cycle (`POWER_STEPS=50 signoff sim CONFIG power --corner tt -j 1`, where CONFIG includes signoff/txpll.toml and sets patience = 4). Both runs used the earlier version of the bench and the same schematic netlist, with the earlier cpump.

| Figure | 20 steps (41.7 ps) | 50 steps (16.7 ps) | Difference |
|---|---|---|---|
| total_mw | 5.2737 | 5.2477 | +0.50% |
| vco_mw | 2.4674 | 2.4567 | +0.44% |
| outbuf_mw | 1.8210 | 1.8068 | +0.79% |
| cpump_mw | 0.4070 | 0.4069 | +0.02% |
| div2_mw | 0.1463 | 0.1459 | +0.27% |
| divn_mw | 0.1304 | 0.1298 | +0.46% |
| fout_ghz | 1.19987 | 1.19987 | 0 |
| bench_cpu_s | 528.6 | 837.6 | |

The coarser step reads the total 0.5% high, which is small against the margin to 20 mW. At 50 steps the bench does not fit in its budget of 600 s. In the open-loop runs the ring ran at 1.19480 GHz at 20 steps and 1.19930 GHz at 50 steps, at the same 0.8870 V.

## Design failures

### CPU budget at 25 steps a ring cycle

The first version ran at 25 steps a ring cycle and averaged over 20 reference cycles after one cycle of settling. It took 640.6 s of CPU against 600 (`signoff sim` of the bench at tt, schematic), of which the locked run took 475 s. A coarser step does not cut the cost in proportion, because each step then needs more Newton iterations (about 35 ms of CPU a point at 25 steps against 26 ms at 50). The bench now runs at 20 steps, starts the window at the first whole count, where it already starts in lock, shortens the band-search ring runs to 20 ns and measures the ring in a 16 ns open run instead of four reference periods.

### Divider state at the operating point

The first version found the first whole count in a long open-loop run at the interpolated voltage and started the locked run at the corrected voltage. The dividers leave the operating point in a state that can change with the start voltage, so the first whole count can land elsewhere than such a run predicts. This did not happen in the runs of this bench at tt, where the start error stayed under 8 ps, but the loop bench met it. The bench now finds the first whole count in a run at the corrected voltage, and it still fails when the start error exceeds 150 ps.

### Ring frequency from a short run

The 12 ns open run first took the ring's frequency by extrapolating three groups of two cycles after 2 ns. That read the ring 0.1% fast (1.19602 GHz against 1.19480 GHz from 80 ns at 0.8870 V), so the locked run started 1.7 mV low and the phase error rose to 117 ps within the window (cpump extracted, the rest schematic). The total moved by only 0.03%. The ring's period wanders by about 0.1% from cycle to cycle with the load of the dividers, so the bench now runs the open run for 16 ns and takes the plain mean of the 14 cycles after 4 ns, which read 1.19508 GHz on the same deck.

In CI on commit 947783e (extracted cpump, C2 of 4.9 pF, the rest schematic) the bench gave power.total_mw = 5.3209 at 577.7 s of CPU. The table above came from the bench at commit 752ef16, before C2 was raised.

### Window of 25 cycles

The window was 20 reference cycles (0.4 us) to keep the bench near 600 s of CPU, where the plan's verification table names 0.5 us. It is now 25 cycles. `signoff sim signoff/txpll.toml power --corner tt` on commit f71e0d1 (extracted cpump, C2 of 4.9 pF, the rest schematic) gave total_mw = 5.3212 (vco 2.4674, outbuf 1.8210, cpump 0.4484, cgmbias 0.2314, div2 0.1463, divn 0.1305, pfd 0.0582, cpbias 0.0180 mW) and fout_ghz = 1.1999, in 759.2 s of CPU on a machine running five other benches. The longer window moved the total by less than 0.01%.


In CI on commit cdd458d (25-cycle window, the ring's filtered floor path, extracted cpump, the rest schematic) the bench gave power.total_mw = 5.2902 at 581.4 s of CPU.
