# Closed loop

The loop is closed around the transistor blocks of ip/txpll.spice at N = 24 (ratio code 4, 1.2 GHz). The testbench holds the warm-start state with ties to the supply rails: the band code, ratio 4, preset and limit low, en and oe high, and pump_en rising at the first whole count.

## Loop filter

The filter is sized from the ring's measured gain, not from the plan's first guess. At tt the osc bench gives 0.63 to 0.72 GHz/V at 1.2 GHz (band 7, vctrl near 0.89 V), and the loop bench's own measurement in the same band gives 0.70 GHz/V. With Kvco/N near 29 MHz/V, Icp = 60 uA and R = 7.0 kohm, the crossover fc = Icp R (Kvco/N) / 2 pi is 1.96 MHz. C1 = 45 pF puts the zero at 0.5 MHz and C2 = 3.0 pF puts the pole near 8 MHz, which gives about 62 degrees at the crossover. C2 was later raised to 4.9 pF (pole near 5 MHz) for the holdover row, see Holdover and C2 below.

Over the corners the pump current runs from 42 to 89 uA and the ring gain from 0.57 to 0.84 GHz/V (pump and osc benches, schematic), so the crossover moves from about 1.1 to 4.2 MHz. The fast end is a little beyond the factor of 2 for which the plan keeps 56 degrees. The phase_margin row checks this with the model.

## Testbench

bench/loop.py runs as the command bench `loop`. At every corner it starts the same way:

1. The band is found as the controller finds it, by a binary search of the ring at 0.9 V with its real loads and the real cgmbias floor. The chosen band is then run at 0.8 and 1.0 V as well, and the control voltage for 1.2 GHz is interpolated.
2. One open-loop run of the whole transistor top (5 reference periods) measures the ring, corrects the control voltage once, and finds the first feedback edge that ends a whole count. The ring reaches that edge sooner in proportion to the correction, so its time is scaled rather than run again.
3. The closed run enables the pump at that edge, as the warm start closes the loop, and delays the reference so that its first edge arrives 1 ns after it. The run fails when the real first whole count lies more than 50 ps from where the pump was enabled. The reference enters through 1 kohm and two transistor inverters, and the outputs drive 100 fF each.

The whole transistor loop is too slow for CI at every corner. At tt a 51-cycle run (the settling of about 26 cycles and the window of 20) brought its bench to 1935 s of CPU, over the 30 minutes at which the specification asks for two runs, and at ss_hot an 80-cycle run took 3063 s. The bench therefore uses the two-run form at tt, ss_hot and ff_cold:

- Ten reference cycles of the whole transistor top, started at the locked band and voltage with the same 1 ns step. They give count_errors and sign_errors.
- A settling run of 80 reference cycles with the transistor pfd, cpump, cpbias, cgmbias and lpf, and a stand-in for the ring and both dividers. It gives lock_phase_ps, static_phase_ps and the settling figures.

The stand-in is written into the run folder, never into bench/behav/. loop_ring.spice holds a d_osc whose table is the three measurements of the locked band (its end segments carried to 0 V and vdd), a d_fdiv counting 24 with the divider delay measured in the open-loop run, and one bridge onto fb. The ring and the counter stay digital, so no bridge samples the ring, and the analog step can be 100 ps (50 ps gave errors within 2 ps of it at ss_hot). loop_settle.spice is ip/txpll.spice with the ring, the dividers and the output buffer replaced by the stand-in. The settling run starts at the voltage where the fitted ring runs at 1.2 GHz, its own locked voltage.

The bench copies ip/txpll.spice into the run folder when it starts and includes that copy, so that a long run keeps the top that matches the cells it was given.

### Figures

| Figure | Meaning |
|---|---|
| lock_phase_ps | largest \|t_fb - t_ref\| over the last 20 reference cycles |
| static_phase_ps | magnitude of the mean error over the same cycles |
| first_error_ps | error at the first comparison, about -1000 ps |
| settle_us | time from the first comparison to the cycle after which the error stays within 100 ps |
| slipped_cycles | reference edges with no feedback edge within half a period |
| count_errors | feedback periods after the first whole count that do not hold 24 rising ring edges |
| sign_errors | cycles with \|error\| of 100 ps or more whose change of vctrl has the wrong sign |
| model_error_pct | largest difference between the model's and the transistors' error sequences, as a share of the step |
| vlock_diff_mv | model's locked voltage less the transistor top's |
| vctrl_lock_v | locked voltage of the transistor top, taken as the corrected open-loop voltage, or as the mean vctrl over the last cycle of a whole run |
| loop_cpu_s, bench_cpu_s | CPU seconds of the closed runs and of the whole bench, ngspice included |

The error is t_fb - t_ref at the detector's inputs, each reference edge paired with the nearest feedback edge, so a lagging feedback edge is positive and must raise vctrl. The change of vctrl in a cycle is taken between 1 ns means of vctrl that end 1 ns before the earlier edge and start 1 ns after the later one, which averages out the ring's ripple on vctrl. Cycles under 100 ps are not judged, because the pump's offset charge can set their sign. Each closed run leaves its error sequence, one line a reference cycle, in RUN_phase.txt in the run folder. The log names the run that each figure comes from.

### Model comparison

The bench measures what the model's phase step needs at the corner, with the functions of bench/blocks.py: the filter's R, C1 and C2, the pump's currents at the locked voltage, the detector's charge against phase error, reset pulse and dead zone, and the locked-cycle charge. The ring is the locked band at the three voltages, and div_delay_s comes from the open-loop run. These go into loop_params.txt in the run folder. `txpll_model step` then runs once for each transistor run, from the voltage where the model's ring runs at 1.2 GHz, with that run's own first error as the step. The comparison covers the cycles up to the one after which the transistor error stays within 100 ps, or every cycle of a run that has not settled. model_error_pct is the larger of the two comparisons, with the settling run and with the ten cycles. vlock_diff_mv is the model's final voltage in the first comparison less vctrl_lock_v.

### Running it

| Command | What it runs |
|---|---|
| `make lock` | the whole transistor loop at tt, outside CI (`make loop-whole CORNER=tt`) |
| `signoff sim signoff/txpll.toml loop --corner tt -j 1` | the bench at tt, as CI runs it |
| `signoff sim signoff/txpll.toml loop --corner ss_hot -j 1` | the bench at another corner |
| `make loop-whole CORNER=ss_hot` | the whole transistor loop at a corner outside CI, 1.6 us by default (LOOP_TSTOP) |

`make loop-whole` runs the same bench with LOOP_FORM=whole through a configuration in build/loop_whole/ that includes signoff/txpll.toml and raises the bench time-out fourfold. Its log is build/loop_whole/CORNER.log and its run folder is under build/signoff/loop_whole_CORNER.sim.loop/. The tests of the measurements run with `python3 -m unittest tests/test_phase.py tests/test_loop.py`.

## Design failures

### Cycle slips after a cold bias start

The first whole-transistor run released en 1 ns after the start, as a power-up would. The bias was still settling while the open-loop run measured the ring, so the measured frequency was 3% high, and the correction moved the start voltage the wrong way (0.817 V to 0.749 V, against a locked 0.881 V). The loop then slipped cycles during acquisition, and the phase measurement stopped at the first slipped cycle although the loop locked later (loop bench, tt, schematic, 2 us run). The testbench now starts with en high and the bias settled at the operating point, with the detector's requests held idle there, and the measurement only fails on a slip inside the last 20 cycles. A slip before that counts in settle_us and slipped_cycles.

### A short first count became a cycle slip

With en high at the operating point, the dividers start from an arbitrary state, and the first feedback edge can come early. In one run it came at 1 ns and the next at 8 ns, so the reference, aligned to the first edge, met a short count, and the loop slipped a cycle before it settled (loop bench, tt, schematic: lock_phase_ps 120.04, settle_us 1.06, one slipped cycle). The bench now aligns the reference to the first edge that ends a whole count, and enables the pump there. With the ring stand-in and the transistor detector, pump and dividers, the first error then reads -1000 ps and the error settles with no slip (development run, tt, schematic).

### Run time

A 1.6 us closed run took 24 minutes of CPU at tt for the whole transistor loop, and 30 minutes with the band search and the open-loop runs, against a settling time of 0.34 us (loop bench, tt, schematic, on a machine shared with other runs). The same bench took 43 minutes of CPU at ss_hot (1.6 us run, lock_phase_ps 123.14, one slipped cycle) and did not finish within 45 minutes at ff_cold. The whole run at tt was then cut to 51 reference cycles and one open-loop run, and still took 1618 s of CPU, 1935 s for its bench, on a machine shared with five other sets of runs. The bench now uses the two-run form at every corner, which takes 677 to 831 s.

### A long run lost its top

The first `make loop-whole` runs at ss_hot and ff_cold included ip/txpll.spice from the tree at each ngspice call, while their cells were the copy that signoff made at the start. The output buffer gained its en pin during the runs, so the closed run met the new top with the old buffer and ngspice stopped with "Too many parameters for subcircuit type outbuf", after about 10 minutes each. The bench now copies the top into its run folder when it starts.

## Results

Every figure here comes from the schematic, with the blocks of ip/ as they stood when each run started, on a machine shared with other runs.

### Bench as CI runs it

Two-run form, one run a corner: `signoff sim signoff/txpll.toml loop --corner CORNER -j 1 --out build/signoff/loop-CORNER` (the tt run with `--out build/signoff/loop-tt-two`).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band_code | 7 | 4 | 13 |
| vctrl_lock_v (V) | 0.8880 | 0.8168 | 0.9257 |
| kvco_ghz_per_v | 0.701 | 0.567 | 0.840 |
| first_error_ps | -1000.4 | -999.3 | -999.0 |
| settle_us | 0.560 | 0.680 | 0.560 |
| slipped_cycles | 0 | 0 | 0 |
| lock_phase_ps | 42.79 | 67.19 | 32.11 |
| static_phase_ps | 41.53 | 63.60 | 31.78 |
| count_errors (fb periods counted) | 0 (10) | 0 (10) | 0 (10) |
| sign_errors (cycles judged) | 0 (8) | 0 (8) | 0 (8) |
| model_error_pct, against the settling run | 8.15 | 6.16 | 5.20 |
| model_error_pct, against the ten cycles | 4.12 | 5.80 | 9.45 |
| vlock_diff_mv | -0.85 | -0.91 | -0.28 |
| loop_cpu_s | 436 | 399 | 496 |
| bench_cpu_s | 723 | 677 | 831 |

A second set of runs with `--out build/signoff/final-CORNER` gave every figure the same, with bench_cpu_s of 716, 687 and 834 s.

The settling run's static phase error at ss_hot (63.60 ps) misses the stretch limit of 60 ps. The whole loop at the same corner gives 44.71 ps (below).

### Whole transistor loop

The runs at ss_hot and ff_cold are `make loop-whole CORNER=ss_hot` and `make loop-whole CORNER=ff_cold` (80 reference cycles). They were started from an earlier state of the bench, which ran a second open-loop run to check the corrected voltage and printed vlock_diff_mv as a magnitude, so the signs below come from the voltages in their logs. The tt run is `signoff sim signoff/txpll.toml loop --corner tt -j 1 --out build/signoff/loop-tt`, made while the whole form was still the default at tt (51 cycles). `make loop-whole CORNER=tt LOOP_TSTOP=1.02e-6` repeats it.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| reference cycles | 51 | 80 | 80 |
| first_error_ps | -1000.4 | -1000.5 | -1001.3 |
| settle_us | 0.520 | 0.380 | 0.540 |
| slipped_cycles | 0 | 0 | 0 |
| lock_phase_ps | 71.94 | 45.64 | 30.74 |
| static_phase_ps | 48.62 | 44.71 | 30.67 |
| count_errors (fb periods counted) | 0 (51) | 0 (80) | 0 (80) |
| sign_errors (cycles judged) | 0 (24) | 0 (17) | 0 (25) |
| vctrl_lock_v (V) | 0.8878 | 0.8145 | 0.9259 |
| model_error_pct | 4.12 | 6.23 | 9.52 |
| vlock_diff_mv | -0.58 | +1.4 | -0.5 |
| loop_cpu_s | 1618 | 2520 | 2924 |
| bench_cpu_s | 1935 | 3063 | 3629 |

The window of 20 cycles ends at cycle 50 at tt and at cycle 79 at the other corners, so the lock figures of the tt run are not comparable with the other two.

### Two runs against the whole loop

The error sequences were compared cycle by cycle with `sequence_error` of bench/phase.py, from the RUN_phase.txt files of the runs above, up to the cycle after which the whole run stays within 100 ps (26 at tt, 19 at ss_hot, 27 at ff_cold).

| Comparison, share of the step | tt | ss_hot | ff_cold |
|---|---|---|---|
| ten transistor cycles against the whole run | 0.00% | 1.21% | 0.47% |
| settling run against the whole run | 4.12% | 6.92% | 6.78% |
| model against the whole run | 4.12% | 6.23% | 9.52% |

At tt the ten cycles repeat the whole run exactly, because both start from the same state. At ss_hot the bench enabled the pump 12.2 ps before the first whole count (first error -1012.2 ps), where the whole run from the earlier bench was within 1 ps of it, and at ff_cold the two differ by 1.7 ps.

The settling run differs from the whole loop in two ways. At tt and ff_cold the largest difference comes within the first five cycles and has opposite signs (40 ps ahead of the whole loop at tt, 67 ps behind it at ff_cold). At ss_hot the difference grows over the tail instead (67 ps at cycle 17, after an overshoot of 230 against 184 ps at cycle 10). The fitted ring ends the settling run 0.5 to 1.1 mV above the whole loop (vctrl at the last reference edge: 0.8880 against 0.8875 V at tt, 0.8160 against 0.8149 V at ss_hot, 0.9268 against 0.9263 V at ff_cold). The fit comes from the ring with its real bias in the osc deck, so it runs 0.03 to 0.05% slower than the ring of the closed transistor loop at the same voltage, and the stand-in carries that error into the phase. Over the same 20 cycles the settling run's largest error is 80.4 against 71.9 ps at tt (cycles 31 to 50), 67.2 against 45.6 ps at ss_hot and 32.1 against 30.7 ps at ff_cold (cycles 60 to 79), so the two-run form reads the lock figures high.

The open-loop estimate of the locked voltage is off by a little as well. With the pump disabled, vctrl rises up to 1.6 mV above its initial value within 5 ns (ss_hot, ten cycles), and the whole loop at ss_hot locks 2.2 mV below the corrected open-loop voltage (0.8145 against 0.8167 V). vlock_diff_mv in the two-run form is therefore good to about 2 mV.

### Model against the transistors

The model's first corrections are weaker than the transistors'. In the whole runs its error lags by 41 ps at tt (cycle 3), 62 ps at ss_hot (cycle 3) and 95 ps at ff_cold (cycle 5), which sets model_error_pct against the whole runs. At tt the transistor loop moved vctrl by 23.2 mV on the first comparison (-1000 ps) and by 9.8 and 3.7 mV on the comparisons at -589 and -215 ps, so the first correction moves vctrl about 40% more for each picosecond of error than the later ones. The model's charge against phase error is measured with the detector driving the real pump into a held vctrl, and it shows no such step. The cause has not been isolated.

## Holdover and C2

With the drawn pump, the model bench gave holdover_drift_pct = 2.0108 at ff_cold and 125 C (extracted pump) and 2.0031 at ff_cold and -40 C (schematic pump with the same sizing), against the specification's 2%. The plain stop costs 1.54 to 1.70% there, because the limited missing-edge pulse (45 fC at 125 C) lands on C2. Changing the reacquire pacing did not help reliably: 16 cycles of coasting gave 1.94% and 64 cycles 2.34% at the worst point (holdover call on the same six parameter files, model). Raising C2 in the parameter files by 20% gave 1.87% at worst and by 35% gave 1.58%, with the least phase margin 1 to 2 degrees lower (holdover and margin calls, model). With C2 at 4.05 pF in the circuit, the model bench at ff_cold and -40 C (`signoff sim signoff/txpll.toml model --corner ff_cold -j 1`, extracted pump) cut the plain stop to 1.13% but gave 1.92% in one case where the reference is lost again during the return (ratio code 0, outage of 1 us, return phase 4). The second loss adds a second limited pulse of the same sign, and whether it meets the first one's recovery depends on the case's timing, so the figure jumps between cases. Scaling that run's C2 by 1.1, 1.2 and 1.3 in its parameter file gave 1.26, 1.18 and 1.05%, and scaling the six earlier parameter files to 4.9 pF gave 1.05 to 1.43% at every one. C2 is now 4.9 pF, and the pole moves from 8 to about 5 MHz. The least phase margin of the model falls by 3 to 6 degrees at the schematic points (23.7 to 26.3 degrees at ff_cold). The loop and model benches in CI give the figures with it.

## The dividers' start state moved with the netlist

With the drawn pump in the netlist, the ten transistor cycles at tt found their first whole count at 22.60 ns where the open run had predicted 27.60 ns (`signoff sim signoff/txpll.toml loop --corner tt -j 1 --schematic`, new follower), and the bench stopped. The dividers leave the operating point in a state that moves with the start voltage, and the ten cycles start 1 mV above the open run. The bench now runs three periods of the top at the corrected voltage to find the first whole count (about 80 s of CPU), and reruns the closed run once, aligned to a whole count of its own, if it still misses. tests/test_loop.py holds both edge searches.
