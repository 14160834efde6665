# Closed loop

The loop is closed around the transistor blocks of ip/txpll.spice at N = 24 (ratio code 4, 1.2 GHz). The testbench holds the warm-start state with ties to the supply rails: the band code, ratio 4, preset and limit low, en and oe high, and pump_en rising at the first whole count.

## Loop filter

The filter (ip/lpf.spice) is R = 7.3 kohm (res_high_po) in series with C1 = 64.8 pF, and C2 = 3.0 pF across vctrl, both cap_mim_m3_1. A second preset gate ties C1's node to vmid while preset is high.

The loop gain is g = (detector slope / Icp) x (Icp R) x (Kvco/f at the lock voltage), and the sampled crossover is close to 7.5 MHz times g with this filter. The pump's reference is a current set across a res_high_po of the filter's own kind, so Icp R holds near 0.59 V at every corner (bias.md), the detector's slope is within 2% of Icp (cpump.md), and the ring's Kvco/f at the searched lock is 0.37 to 0.51 per volt (vco.md). The crossover therefore stays within 1.4 to 2.8 MHz over every ratio, corner and temperature with room at both ends. With b = 1 + C1/C2 near 22, the filter alone gives about 68 degrees at the geometric middle of that window and the sampled loop keeps at least 60 degrees at the band the search picks.

C2 is not made smaller for margin, because the first comparisons after the reference returns from an outage land on it. With the same gain, C2 at 2.2 pF raised the model's holdover figure to 1.9% at ss_hot and 125 C, against 1.6% at 3.0 pF (holdover call on parameter files scaled from the model bench runs on commit 06dadcc, model).

The preset must bring vctrl within 20 mV of vmid 3 us after a 1 us supply ramp. Through R alone the preset would settle C1 with (Rp + R) C1, about 1 us at ss and -40 C, where the vmid divider and the preset gate give Rp of about 8 kohm. The gate on C1's node settles it with Rp C1 instead, about 0.55 us there, and C2 settles through the pump's own preset gate. The gate's leakage reaches vctrl through R, so the pump bench, which holds the filter on its held vctrl, counts it with the pump's own (0.0914 nA at worst against 2 nA, pump bench on the working tree with this filter, extracted pump). The model presets vctrl only, through the path resistance measured at the pump, so its preset of C1 is slower than the circuit's.

## Testbench

bench/loop.py runs as the command bench `loop`. At every corner it starts the same way:

1. The band is found as the controller finds it, by a binary search of the ring at 0.9 V with its real loads and the real cgmbias floor.
2. The ring then runs for 0.8 us in that band at the interpolated voltage, until its floor gate filter has settled (see The floor gate started unsettled, below). Every later run of the ring starts the filter from the voltage found there. The band is measured again at 0.8, 0.9 and 1.0 V, and the control voltage for 1.2 GHz is interpolated.
3. One open-loop run of the whole transistor top (5 reference periods) measures the ring, corrects the control voltage once, and finds the first feedback edge that ends a whole count. The ring reaches that edge sooner in proportion to the correction, and a short run at the corrected voltage finds the first whole count again.
4. Blocks.ring_response (bench/blocks.py) measures the lag of the ring's frequency behind vctrl in the band at the corrected voltage.
5. The closed runs enable the pump at the first whole count, as the warm start closes the loop, and delay the reference so that its first edge arrives 1 ns after it. A run fails when the real first whole count lies more than 50 ps from where the pump was enabled. The reference enters through 1 kohm and two transistor inverters, and the outputs drive 100 fF each.

Each corner runs the settling run and one run of the whole transistor top:

| Corner | Whole transistor top | Settling run |
|---|---|---|
| tt | 46 reference cycles, the settling of the 1 ns step (about 20 cycles) and the window of 20. It gives the lock, settling, count and sign figures. | 130 reference cycles with the small step at cycle 80. It gives the small-step figures. |
| ss_hot, ff_cold | Ten reference cycles. They give the count and sign figures. | 130 reference cycles. Cycles 60 to 79 give the lock figures, and the small step at cycle 80 gives the small-step figures. |

The settling run has the transistor pfd, cpump, cpbias, cgmbias and lpf, and a stand-in for the ring and both dividers. The stand-in is written into the run folder, never into bench/behav/. loop_ring.spice holds a d_osc whose table is the three measurements of the locked band (its end segments carried to 0 V and vdd), driven from vctrl through a unity buffer and an RC of the measured lag, a d_fdiv counting 24 with the divider delay measured in the open-loop run, and one bridge onto fb. The ring and the counter stay digital, so no bridge samples the ring, and the analog step can be 100 ps (50 ps gave errors within 2 ps of it at ss_hot). loop_settle.spice is ip/txpll.spice with the ring, the dividers and the output buffer replaced by the stand-in. The settling run starts at the voltage where the fitted ring runs at 1.2 GHz, its own locked voltage.

In the settling run every reference edge from cycle 80 on comes 50 ps later, so t_fb - t_ref falls by 50 ps there. The reference source is then a PWL of the pulse source's edges. By cycle 80 the error has stayed within 100 ps for over 50 cycles with the pump enabled, and no enable edge lies near the step. The bench fails the small-step figures when the error was not within 100 ps from cycle 60 on. The run goes on for 50 cycles after the step. The response must settle within 5 ps of its final mean at least 10 cycles before the end, and it did so 10 to 13 cycles after the step.

The bench copies ip/txpll.spice into the run folder when it starts and includes that copy, so that a long run keeps the top that matches the cells it was given.

### Figures

| Figure | Meaning |
|---|---|
| band_code | band that the search picks |
| vctrl_lock_v | locked voltage of the transistor top, the mean vctrl over the last cycle of a whole run, or the corrected open-loop voltage |
| kvco_ghz_per_v | gain of the locked band from 0.8 to 1.0 V, with the floor settled |
| ring_lag_ns | lag of the ring's frequency behind vctrl at the locked band and voltage, put into the fitted ring and into the model as ring_lag_s |
| first_error_ps | error at the first comparison, about -1000 ps |
| settle_us | time from the first comparison to the cycle after which the error stays within 100 ps |
| slipped_cycles | reference edges with no feedback edge within half a period |
| lock_phase_ps | largest \|t_fb - t_ref\| over the last 20 cycles of the whole run at tt, or over cycles 60 to 79 of the settling run, the 20 cycles just before the small step |
| static_phase_ps | magnitude of the mean error over the same cycles |
| count_errors | feedback periods after the first whole count that do not hold 24 rising ring edges |
| sign_errors | cycles with \|error\| of 100 ps or more whose change of vctrl has the wrong sign |
| small_step_overshoot_pct | largest excursion of the settling run's error past its final mean on the far side from the first error after the small step, as a share of the step (0 when there is none) |
| small_step_error_pct | largest difference between the model's and the settling run's responses to the small step, as a share of the step |
| model_error_pct | largest difference between the model's and the transistors' responses to the 1 ns step, as a share of the step, the worst of the two comparisons |
| vlock_diff_mv | model's locked voltage less vctrl_lock_v, from the whole run at tt and from the settling run at the other corners |
| loop_cpu_s, bench_cpu_s | CPU seconds of the closed runs and of the whole bench, ngspice included |

The first five lock figures come from the cycles before the small step, and the log names the run and the cycles that each figure comes from.

The error is t_fb - t_ref at the detector's inputs, each reference edge paired with the nearest feedback edge, so a lagging feedback edge is positive and must raise vctrl. The change of vctrl in a cycle is taken between 1 ns means of vctrl that end 1 ns before the earlier edge and start 1 ns after the later one, which averages out the ring's ripple on vctrl. Cycles under 100 ps are not judged, because the pump's offset charge can set their sign. Each closed run leaves its error sequence, one line a reference cycle, in RUN_phase.txt in the run folder (loop, ten and settle).

### Model comparison

The bench measures what the model's phase step needs at the corner, with the functions of bench/blocks.py: the filter's R, C1 and C2, the pump's currents at the locked voltage, the detector's charge against phase error, reset pulse and dead zone, and the locked-cycle charge. The ring is the locked band at the three voltages with ring_lag_s, and div_delay_s comes from the open-loop run. These go into loop_params.txt in the run folder. The step call needs none of the detector-gain parameters (pfd_gain_*) that margin and transfer read.

The drawn pump's charge slope near lock is about twice Icp, and a 1 ns step hides it. The detector run therefore adds phase errors every 20 ps within 100 ps of the settling run's static phase (rounded to 20 ps) to the coarse grid of PFD_GRID, whose points in that span it drops. At tt that is 18 errors in place of 11, and the detector run takes 47 s of CPU against 30 s on the coarse grid (79 s with points every 10 ps). Points every 10 ps gave the model the same small step within 0.1% of the step.

`txpll_model step` then runs once for each transistor run, from the voltage where the model's ring runs at 1.2 GHz, with that run's own first error as the step. For the settling run it also gets the small step (SMALL_STEP_S 50e-12, SMALL_CYCLE 80). The 1 ns comparison covers the cycles up to the one after which the transistor error stays within 100 ps, and never goes past cycle 79 of the settling run. model_error_pct is the larger of the two comparisons (the whole run and the settling run at tt, the settling run and the ten cycles at the other corners).

For the small step, each error sequence from cycle 80 on is taken about its own mean over its last 10 cycles. The comparison runs from cycle 80 to the cycle at which the transistor response stays within 5 ps of its mean, that cycle included, and small_step_error_pct is the largest difference there as a share of 50 ps. small_step_response and small_step_error of bench/phase.py do this, and tests/test_phase.py tests them. A comparison that fails leaves its figure unprinted, so its row fails while the transistor figures are still judged.

### Running it

| Command | What it runs |
|---|---|
| `signoff sim signoff/txpll.toml loop --corner tt -j 1` | the bench at tt, as CI runs it |
| `signoff sim signoff/txpll.toml loop --corner ss_hot -j 1` | the bench at another corner |
| `make loop-whole CORNER=ss_hot` | the whole transistor loop and the settling run at a corner outside CI, 1.6 us by default (LOOP_TSTOP) |
| `make lock` | `make loop-whole CORNER=tt` |

`make loop-whole` runs the same bench with LOOP_FORM=whole through a configuration in build/loop_whole/ that includes signoff/txpll.toml and raises the bench time-out fourfold. Its log is build/loop_whole/CORNER.log and its run folder is under build/signoff/loop_whole_CORNER.sim.loop/. The tests of the measurements run with `python3 -m unittest tests/test_phase.py tests/test_loop.py`.

## Design failures

### Cycle slips after a cold bias start

The first whole-transistor run released en 1 ns after the start, as a power-up would. The bias was still settling while the open-loop run measured the ring, so the measured frequency was 3% high, and the correction moved the start voltage the wrong way (0.817 V to 0.749 V, against a locked 0.881 V). The loop then slipped cycles during acquisition, and the phase measurement stopped at the first slipped cycle although the loop locked later (loop bench, tt, schematic, 2 us run). The testbench now starts with en high and the bias settled at the operating point, with the detector's requests held idle there, and the measurement only fails on a slip inside the last 20 cycles. A slip before that counts in settle_us and slipped_cycles.

### A short first count became a cycle slip

With en high at the operating point, the dividers start from an arbitrary state, and the first feedback edge can come early. In one run it came at 1 ns and the next at 8 ns, so the reference, aligned to the first edge, met a short count, and the loop slipped a cycle before it settled (loop bench, tt, schematic: lock_phase_ps 120.04, settle_us 1.06, one slipped cycle). The bench now aligns the reference to the first edge that ends a whole count, and enables the pump there. With the ring stand-in and the transistor detector, pump and dividers, the first error then reads -1000 ps and the error settles with no slip (development run, tt, schematic).

### Run time

A 1.6 us closed run took 24 minutes of CPU at tt for the whole transistor loop, and 30 minutes with the band search and the open-loop runs, against a settling time of 0.34 us (loop bench, tt, schematic, on a machine shared with other runs). The same bench took 43 minutes of CPU at ss_hot (1.6 us run, lock_phase_ps 123.14, one slipped cycle) and did not finish within 45 minutes at ff_cold. The whole run at tt was then cut to 51 reference cycles and one open-loop run, and still took 1618 s of CPU, 1935 s for its bench, on a machine shared with five other sets of runs. The bench now uses the two-run form at every corner, which takes 677 to 831 s.

On the machine of the present runs the whole top costs about 6.5 ms of CPU a time point, a third to a quarter of the figures above. The 80-cycle whole runs at ss_hot and ff_cold from the earlier bench took 574 and 723 s, and 46 cycles at tt took 371 to 552 s, depending on the other runs on the machine. The tt bench therefore runs the whole top again, at 681 to 910 s of CPU. Note that on the machine of the figures above, where the whole runs took 3.7 to 4.4 times as long a cycle, the same tt bench would take about 2,600 to 3,100 s, over the 30 minutes at which the specification asks for two runs. WHOLE_CORNERS in bench/loop.py selects the corners that run the whole top.

### The floor gate started unsettled

The whole transistor top rang more than the settling run and the model, and locked a few millivolts above the voltage that the bench had predicted. After the 1 ns step at ss_hot the 80-cycle whole run peaked at 381.4 ps against 293.6 ps in the settling run and 269.3 ps in the model, and it locked at 0.980 V against a corrected open-loop voltage of 0.9754 V. The ring's lag (0.21 to 0.35 ns) cannot explain this, because it costs well under a degree at the crossover. A fit with two more ring points, 20 mV either side of the lock, gave a peak of 289.7 ps, so the three-point fit does not explain it either (development runs, build/loop_dev/fit5_ss_hot).

The cause is the floor gate filter of ip/vco.spice (about 22 kohm and 5.3 pF on floorgate). Every run starts from the operating point of a stopped ring. The ring's first edges kick floorgate 1.7 to 2.4 mV above that point through the floor mirrors, and it falls back to the operating-point voltage with a time constant near 0.15 us while the ring slows by 0.12 to 0.14%. A 1.2 us run of the ring alone at ss_hot (band 5, 0.9754 V) went from 1.19961 GHz over 10 to 60 ns to 1.19778 GHz after 0.6 us (build/loop_dev/drift_ss_hot). The 30 ns ring runs and the 100 ns open-loop run measured the ring during the kick, so the fit ran fast, and the whole loop had to follow a ring that slowed by about 1.7 MHz while it settled from the step. Starting floorgate at its settled voltage did not help, since the kick then lifted it just as far (the runs in build/loop_dev/floorop_CORNER gave the same figures as before).

The bench now runs the ring for 0.8 us in the locked band, takes the kick (the mean over 0.5 to 2 ns less the starting voltage) and the settled voltage (the mean over the last 100 ns), and starts floorgate in every later run of the ring at the settled voltage less the kick. A check run at tt then kept the ring within 0.04% of its settled frequency from 10 ns on, against 0.14% before. The fitted ring now locks within 1.5 mV of the transistor top (0.8638 against 0.8623 V at tt), and the whole run at tt follows the settling run within 14 ps up to cycle 25 (see Results). The same start-up drift is in every ring measurement that starts from a stopped ring, the model bench's included.

### The small step came during the tail

The first version of the small step came at cycle 50. The 1 ns step had settled within 100 ps by cycle 22, but its tail at R C1 still moved the error from 71 to 54 ps over cycles 30 to 49 at ss_hot, and the lock window read 71.37 ps and a static phase of 61.86 ps, over the stretch limit of 60 ps (build/loop_dev/cycle50_ss_hot). The step now comes at cycle 80, where the window of cycles 60 to 79 gave 51.19 and 47.94 ps, as the 80-cycle runs had it.

### A long run lost its top

The first `make loop-whole` runs at ss_hot and ff_cold included ip/txpll.spice from the tree at each ngspice call, while their cells were the copy that signoff made at the start. The output buffer gained its en pin during the runs, so the closed run met the new top with the old buffer and ngspice stopped with "Too many parameters for subcircuit type outbuf", after about 10 minutes each. The bench now copies the top into its run folder when it starts.

## Results

Every figure here comes from the schematic blocks with the pump's extraction, with the blocks of ip/ as they stood when each run started, on a machine shared with other runs. Figures marked model come from the loop model on the parameters that the same run measured.

### Linear detector, flat ring and new filter (commit 216488e)

`signoff sim signoff/txpll.toml loop --corner CORNER -j 1 --out build/doc2/loop_CORNER`, three corners at once, and `make loop-whole CORNER=ss_hot` and `CORNER=ff_cold` for 80 cycles of the whole transistor top.

| Run | lock_phase_ps | static_phase_ps | settle_us | model_error_pct | small_step_error_pct | small_step_overshoot_pct | bench CPU |
|---|---|---|---|---|---|---|---|
| tt, whole top, 46 cycles | 70.87 | 33.66 | 0.42 | 3.07 | 2.35 | 14.42 | 828 s |
| ss_hot, settling run | 11.68 | 4.06 | 0.44 | 3.81 | 2.69 | 17.14 | 489 s |
| ff_cold, settling run | 10.54 | 8.63 | 0.42 | 2.51 | 2.25 | 15.97 | 576 s |
| ss_hot, whole top, 80 cycles | 30.65 | 28.46 | | 3.81 | | | 1032 s |
| ff_cold, whole top, 80 cycles | 13.68 | 11.15 | | 2.51 | | | 1218 s |

A 1 ns step now overshoots to about 130 ps at tt and a 50 ps step by 14 to 17%, against 30 to 37% on commit 06dadcc, because the margin at the lock is near 64 degrees. The whole top's static phase is 28.46 ps at ss_hot against 4.06 ps for the settling run, and 11.15 against 8.63 ps at ff_cold. The settling runs differ from the whole top in their fitted behavioural ring and dividers, and the lock figure at tt, from the whole top, holds the larger static phase. The model follows every run within 3.81% of the step.

### Bench as CI runs it

One run a corner, three at once: `signoff sim signoff/txpll.toml loop --corner CORNER -j 1 --out build/loop_dev/CORNER`. The whole top runs at tt and the ten cycles at the other corners.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band_code | 7 | 5 | 13 |
| vctrl_lock_v (V) | 0.8622 | 0.9816 | 0.9052 |
| kvco_ghz_per_v | 0.7034 | 0.538 | 0.8352 |
| ring_lag_ns | 0.265 | 0.35 | 0.205 |
| first_error_ps | -1000.2 | -999.4 | -1000.4 |
| settle_us | 0.38 | 0.44 | 0.46 |
| slipped_cycles | 0 | 0 | 0 |
| lock_phase_ps | 43.09 | 50.28 | 23.84 |
| static_phase_ps | 36.09 | 47.83 | 23.5 |
| count_errors | 0 | 0 | 0 |
| sign_errors | 0 | 0 | 0 |
| small_step_overshoot_pct | 29.82 | 36.84 | 24.03 |
| small_step_error_pct (model) | 2.48 | 3.47 | 4.07 |
| model_error_pct (model) | 8.61 | 6.88 | 3.78 |
| vlock_diff_mv (model) | 0.34 | -0.23 | -0.75 |
| loop_cpu_s | 486.5 | 175.2 | 209.5 |
| bench_cpu_s | 714.2 | 377.5 | 488.8 |

At tt the lock figures come from cycles 26 to 45 of the whole run, and at the other corners from cycles 60 to 79 of the settling run. The 1 ns comparisons behind model_error_pct are 7.27% with the whole run and 8.61% with the settling run at tt, 6.88% with the settling run and 3.46% with the ten cycles at ss_hot, and 2.56% and 3.78% at ff_cold. The ring's lag came out 0.27 (up) and 0.26 ns (down) at tt, 0.35 and 0.35 ns at ss_hot, and 0.18 and 0.23 ns at ff_cold. The small step settles within 5 ps of its final mean at cycle 90, 92 and 93, and the final means of the transistors and the model are 32.31 and 31.00 ps at tt, 44.93 and 40.23 ps at ss_hot, and 23.34 and 23.91 ps at ff_cold. The responses to the small step, each about its own mean (ps, settling run and model):

| Cycle | tt | ss_hot | ff_cold |
|---|---|---|---|
| 80 | -48.7, -49.9 | -49.0, -48.8 | -50.5, -50.1 |
| 81 | -36.7, -37.4 | -40.1, -39.7 | -40.2, -38.8 |
| 82 | -19.2, -19.9 | -26.3, -25.6 | -24.9, -23.6 |
| 83 | -4.3, -3.7 | -11.7, -11.1 | -11.4, -9.3 |
| 84 | +6.6, +7.6 | +1.7, +1.2 | -0.3, +1.4 |
| 85 | +13.5, +13.5 | +10.8, +9.9 | +7.5, +7.9 |
| 86 | +14.9, +14.9 | +15.8, +14.9 | +10.6, +11.0 |
| 87 | +13.3, +13.3 | +18.4, +16.7 | +11.9, +11.7 |
| 88 | +10.3, +10.4 | +16.2, +16.0 | +12.0, +11.0 |
| 89 | +6.7, +7.2 | +13.7, +13.8 | +10.5, +9.6 |
| 90 | +4.4, +4.4 | +10.6, +10.8 | +9.6, +8.0 |
| 91 |  | +6.7, +7.8 | +7.9, +6.5 |
| 92 |  | +3.8, +5.1 | +5.9, +5.3 |
| 93 |  |  | +5.0, +4.4 |

The versions of the bench on the way there gave these figures. Each row is a set of three runs as above, in build/loop_dev/ under the folder named.

| Bench | Folder | small_step_error_pct | model_error_pct | lock_phase_ps | bench_cpu_s |
|---|---|---|---|---|---|
| small step at cycle 50, no ring lag in the stand-in (tt only) | tt_dev1 | 3.25 | 10.97 | 80.05 | 708 |
| small step at cycle 50 | cycle50_CORNER | 3.97, 4.01, 6.01 | 11.11, 10.39, 6.63 | 80.05, 71.37, 28.78 | 910, 487, 589 |
| small step at cycle 80 | cycle80_CORNER | 2.61, 3.39, 6.13 | 11.11, 10.37, 6.63 | 80.05, 51.19, 23.78 | 681, 332, 399 |
| floor gate started at its operating point | floorop_CORNER | 2.42, 4.08, 6.65 | 12.35, 8.60, 7.13 | 84.83, 50.45, 23.88 | 786, 511, 589 |
| floor gate started settled, as the bench is now | CORNER | 2.48, 3.47, 4.07 | 8.61, 6.88, 3.78 | 43.09, 50.28, 23.84 | 714, 378, 489 |

A rerun at ss_hot after the last edits of bench/loop.py (`--out build/loop_dev/final_ss_hot`) gave every figure the same, with bench_cpu_s of 341.7 s. So did `signoff sim signoff/txpll.toml loop --corner CORNER -j 1 --out build/doc/loop_CORNER` on commit 06dadcc at all three corners (bench_cpu_s 744.5, 357.4 and 447.9 s), and the loop bench of the CI run on commit 4088ab8 (591.3, 327.9 and 426.8 s). Each group of three figures in the table is tt, ss_hot and ff_cold. The tt_dev1 run came from a development driver (build/loop_dev/dev_loop.py) that left the ring's lag out of the stand-in before the stand-in took it. The runs differ in CPU mostly through the load of the machine.

### Whole transistor loop

The earlier runs are `make loop-whole CORNER=ss_hot` and `make loop-whole CORNER=ff_cold` from the bench as it stood before this work (80 cycles, floor gate started at its operating point, no small step), with their run folders in build/signoff/loop_whole_CORNER.sim.loop/. The runs with the floor gate started settled are `LOOP_FORM=whole LOOP_TSTOP=1.6e-6 signoff sim build/loop_dev/whole.toml loopwhole --corner CORNER -j 1 --out build/loop_dev/whole_CORNER`, a configuration that includes signoff/txpll.toml and runs `python3 bench/loop.py` as it is now. Their lock figures come from cycles 60 to 79.

| Figure | ss_hot, earlier | ss_hot, settled floor | ff_cold, earlier | ff_cold, settled floor |
|---|---|---|---|---|
| vctrl_lock_v (V) | 0.9798 | 0.9798 | 0.9054 | 0.9054 |
| settle_us | 0.62 | 0.40 | 0.50 | 0.44 |
| lock_phase_ps | 43.49 | 34.08 | 21.29 | 21.19 |
| static_phase_ps | 39.13 | 33.00 | 21.15 | 21.03 |
| count_errors | 0 | 0 | 0 | 0 |
| sign_errors | 0 | 0 | 0 | 0 |
| model against the whole run (model, each from its own run's parameters) | 12.46% | 3.45% | 8.10% | 3.80% |
| loop_cpu_s | 574.1 | 748.5 | 723.1 | 877.3 |
| bench_cpu_s | 702.9 | 966.8 | 876.0 | 1191.0 |

The make targets themselves, `make loop-whole CORNER=ss_hot` and `make loop-whole CORNER=ff_cold` on commit 06dadcc (run folders build/signoff/loop_whole_CORNER.sim.loop/), gave every figure of the settled-floor columns again: lock_phase_ps 34.08 and 21.19, static_phase_ps 33.00 and 21.03, settle_us 0.40 and 0.44, the model against the whole run 3.45% and 3.80% and against the settling run 6.87% and 2.57% of the 1 ns step, and the small step on the settling run 3.45% and 4.07% (bench_cpu_s 937.2 and 1141.8).

### Whole runs against the settling run and the model

The table gives the error (ps) of the first 30 cycles of each whole run beside the settling run of the CI-form bench at the same corner and the model. The model column is `txpll_model step` on that settling run's loop_params.txt, from the voltage where its ring runs at 1.2 GHz, with the earlier whole run's own first error as the step (build/loop_dev/whole_compare.py, model).

| Cycle | ss_hot whole, earlier | ss_hot whole, settled floor | ss_hot settling | ss_hot model | ff_cold whole, earlier | ff_cold whole, settled floor | ff_cold settling | ff_cold model |
|---|---|---|---|---|---|---|---|---|
| 0 | -1000.4 | -1000.0 | -999.4 | -1000.4 | -1000.9 | -1000.9 | -1000.4 | -1000.9 |
| 1 | -893.4 | -895.0 | -889.1 | -915.1 | -844.6 | -841.3 | -864.5 | -863.0 |
| 2 | -734.1 | -742.7 | -729.6 | -773.7 | -638.0 | -634.7 | -661.0 | -666.4 |
| 3 | -550.5 | -569.9 | -548.1 | -604.7 | -425.1 | -428.0 | -448.6 | -461.9 |
| 4 | -361.3 | -394.2 | -364.0 | -428.3 | -229.0 | -237.8 | -254.9 | -274.6 |
| 5 | -180.4 | -227.6 | -189.2 | -258.3 | -62.2 | -77.0 | -90.6 | -114.9 |
| 6 | -14.8 | -78.0 | -34.5 | -103.4 | 77.4 | 51.1 | 40.1 | 14.4 |
| 7 | 125.5 | 50.1 | 96.2 | 30.9 | 176.0 | 142.6 | 128.6 | 110.1 |
| 8 | 230.0 | 145.6 | 188.9 | 134.3 | 246.7 | 204.4 | 184.8 | 173.4 |
| 9 | 301.6 | 208.3 | 248.3 | 203.8 | 288.4 | 242.5 | 220.2 | 213.0 |
| 10 | 348.5 | 244.4 | 281.6 | 245.2 | 315.6 | 264.3 | 241.0 | 235.0 |
| 11 | 372.8 | 260.2 | 293.6 | 265.2 | 326.7 | 271.9 | 248.2 | 243.9 |
| 12 | 381.4 | 261.0 | 292.7 | 269.3 | 329.1 | 267.1 | 248.0 | 243.5 |
| 13 | 377.8 | 251.1 | 278.5 | 262.1 | 319.8 | 259.5 | 241.7 | 236.3 |
| 14 | 365.4 | 233.9 | 259.2 | 247.3 | 307.7 | 242.8 | 231.5 | 224.6 |
| 15 | 348.2 | 212.0 | 236.0 | 227.9 | 290.8 | 224.5 | 218.5 | 210.0 |
| 16 | 325.8 | 187.4 | 210.0 | 206.0 | 272.4 | 206.0 | 201.1 | 193.8 |
| 17 | 303.6 | 162.9 | 184.8 | 183.3 | 251.1 | 187.2 | 185.5 | 176.8 |
| 18 | 281.7 | 138.3 | 163.3 | 160.9 | 226.8 | 166.9 | 168.4 | 159.7 |
| 19 | 258.9 | 115.6 | 140.9 | 140.0 | 205.8 | 146.0 | 151.3 | 143.0 |
| 20 | 238.0 | 95.1 | 120.9 | 121.0 | 185.5 | 129.2 | 135.5 | 126.9 |
| 21 | 218.4 | 77.6 | 102.8 | 104.6 | 164.6 | 113.0 | 119.9 | 111.7 |
| 22 | 199.7 | 64.4 | 88.5 | 91.3 | 143.8 | 98.8 | 105.0 | 97.4 |
| 23 | 182.5 | 54.7 | 79.6 | 81.1 | 127.6 | 84.0 | 90.9 | 84.1 |
| 24 | 166.9 | 49.5 | 73.5 | 74.0 | 112.2 | 70.2 | 76.6 | 71.8 |
| 25 | 152.5 | 46.9 | 70.2 | 69.5 | 98.7 | 59.0 | 66.1 | 60.9 |
| 26 | 139.2 | 46.3 | 69.1 | 67.2 | 84.5 | 49.1 | 55.4 | 51.7 |
| 27 | 127.4 | 47.2 | 68.5 | 66.3 | 71.6 | 40.9 | 45.4 | 44.2 |
| 28 | 117.1 | 48.5 | 70.1 | 66.3 | 61.0 | 35.3 | 38.9 | 38.6 |
| 29 | 107.7 | 49.7 | 71.1 | 66.6 | 50.9 | 32.0 | 33.7 | 34.6 |

| Largest difference over cycles 0 to 29 | ss_hot | ff_cold |
|---|---|---|
| settling run less the earlier whole run | -118.8 ps at cycle 17 | -81.1 ps at cycle 12 |
| model less the earlier whole run | -120.8 ps at cycle 18 | -85.6 ps at cycle 12 |
| settling run less the settled whole run | +46.1 ps at cycle 7 | -26.3 ps at cycle 2 |
| model less the settled whole run | -34.8 ps at cycle 3 | -37.9 ps at cycle 5 |

Against the earlier whole runs the settling run and the model both read 8 to 12% of the step low, because those runs started with the floor gate kicked and the ring slowing by about 0.14% while the loop settled (The floor gate started unsettled). With the floor gate started settled the whole loop peaks at 261.0 ps at ss_hot and 271.9 ps at ff_cold instead of 381.4 and 329.1 ps, and it settles as the settling run and the model do. The earlier peak of 381.4 ps was the start-up drift and not a lag of the real ring, whose lag is 0.2 to 0.35 ns.

What remains at ss_hot is that the whole loop's first corrections are slower than the settling run's (cycles 3 to 9, up to 46 ps), and it locks 1.3 mV lower (0.9803 against 0.9816 V over cycles 60 to 79) with a static phase of 33.0 against 47.8 ps. The model's first corrections are slower still (see below), and its peak of 269.3 ps lies between the two.

### Small step on the whole transistor top

To check the small-step figure against the real ring and dividers, a development driver ran the whole transistor top for 130 cycles with the same 1 ns step and the small step at cycle 80, and compared the model with it as the bench compares the settling run: `signoff sim build/loop_dev/whole_small.toml wholesmall --corner CORNER -j 1 --out build/loop_dev/whole_small_CORNER` (build/loop_dev/whole_small.py, floor gate started settled).

| Figure | tt | ss_hot |
|---|---|---|
| small-step difference, model against the whole run (model) | 5.61% | 9.10% |
| overshoot of the whole run | 31.12% | 32.45% |
| overshoot of the settling run (CI form) | 29.82% | 36.84% |
| 1 ns difference, model against the whole run (model) | 7.27% | 3.46% |
| lock_phase_ps, cycles 60 to 79 | 26.32 | 34.08 |
| static_phase_ps, cycles 60 to 79 | 25.28 | 33.00 |
| final mean after the small step, whole run and model | 25.03, 31.02 ps | 33.19, 40.23 ps |
| CPU of the whole run | 1095 s | 1035 s |

The responses about their own means (ps, whole run and model):

| Cycle | tt | ss_hot |
|---|---|---|
| 80 | -49.6, -49.9 | -51.2, -48.8 |
| 81 | -36.8, -37.4 | -43.2, -39.7 |
| 82 | -20.9, -19.9 | -29.8, -25.6 |
| 83 | -6.5, -3.7 | -15.6, -11.1 |
| 84 | +4.9, +7.6 | -2.3, +1.2 |
| 85 | +12.9, +13.5 | +7.1, +9.9 |
| 86 | +15.6, +14.9 | +13.6, +14.9 |
| 87 | +14.3, +13.3 | +16.2, +16.7 |
| 88 | +12.1, +10.4 | +16.1, +16.0 |
| 89 | +7.3, +7.2 | +14.2, +13.8 |
| 90 | +4.6, +4.4 | +11.0, +10.8 |
| 91 | | +7.6, +7.8 |
| 92 | | +4.7, +5.1 |

The model follows the whole transistor loop after the small step within 10% of the step at both corners, so the agreement of the CI figure does not rest on the fitted ring. The whole loop's static phase is 6 to 7 ps (tt) and 7 to 15 ps (ss_hot) lower than the settling run's and the model's, and its first corrections at ss_hot are a little slower. These are not isolated.

### Model against the transistors

The model's first corrections are weaker than the transistors'. Against the settling runs of the CI-form bench its error lags by up to 86 ps at tt and 69 ps at ss_hot (both at cycle 5) and 26 ps at ff_cold (cycle 6), which sets model_error_pct at tt and ss_hot. The first comparison after the pump is enabled is investigated in doc/notes/pump_enable.md. The small step, which comes after 80 cycles with the pump enabled, agrees within 2.5 to 4.1% of the step at every corner, so the model's detector table, ring, ring lag and divider delay describe the settled loop.

## Holdover and C2 (earlier filter)

The figures of this section belong to the earlier filter (C1 45 pF, C2 3.0 to 4.9 pF) with the earlier pump, bias and ring.

With the drawn pump, the model bench gave holdover_drift_pct = 2.0108 at ff_cold and 125 C (extracted pump) and 2.0031 at ff_cold and -40 C (schematic pump with the same sizing), against the specification's 2%. The plain stop costs 1.54 to 1.70% there, because the limited missing-edge pulse (45 fC at 125 C) lands on C2. Changing the reacquire pacing did not help reliably: 16 cycles of coasting gave 1.94% and 64 cycles 2.34% at the worst point (holdover call on the same six parameter files, model). Raising C2 in the parameter files by 20% gave 1.87% at worst and by 35% gave 1.58%, with the least phase margin 1 to 2 degrees lower (holdover and margin calls, model). With C2 at 4.05 pF in the circuit, the model bench at ff_cold and -40 C (`signoff sim signoff/txpll.toml model --corner ff_cold -j 1`, extracted pump) cut the plain stop to 1.13% but gave 1.92% in one case where the reference is lost again during the return (ratio code 0, outage of 1 us, return phase 4). The second loss adds a second limited pulse of the same sign, and whether it meets the first one's recovery depends on the case's timing, so the figure jumps between cases. Scaling that run's C2 by 1.1, 1.2 and 1.3 in its parameter file gave 1.26, 1.18 and 1.05%, and scaling the six earlier parameter files to 4.9 pF gave 1.05 to 1.43% at every one. C2 is now 4.9 pF, and the pole moves from 8 to about 5 MHz. The least phase margin of the model falls by 3 to 6 degrees at the schematic points (23.7 to 26.3 degrees at ff_cold). The loop and model benches in CI give the figures with it.

## The dividers' start state moved with the netlist

With the drawn pump in the netlist, the ten transistor cycles at tt found their first whole count at 22.60 ns where the open run had predicted 27.60 ns (`signoff sim signoff/txpll.toml loop --corner tt -j 1 --schematic`, new follower), and the bench stopped. The dividers leave the operating point in a state that moves with the start voltage, and the ten cycles start 1 mV above the open run. The bench now runs three periods of the top at the corrected voltage to find the first whole count (about 80 s of CPU), and reruns the closed run once, aligned to a whole count of its own, if it still misses. tests/test_loop.py holds both edge searches.
