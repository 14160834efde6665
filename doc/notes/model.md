# Loop model

The loop model (model/, described in model/README.md) closes the loop around the Verilated controller with the block figures of one corner. The model bench feeds it the figures it measures, and the loop bench runs its step call for the comparison with the transistors.

## Figures from the hand-written case

The figures below come from the model alone, on tests/cases/model/typical.txt. That file is written by hand from the typical-corner figures in these notes (ring from the osc bench at 27 C, pump at 27 C, detector at -40 C), so it stands for no single run. The CI figures come from the model bench instead.

| Call | Result | Where the worst lies | CPU |
|---|---|---|---|
| `build/model/txpll_model check tests/cases/model/typical.txt` | check_failures = 0 | | under 0.01 s |
| `build/model/txpll_model coldstart tests/cases/model/typical.txt` | cold_start_us = 10.620 | ratio code 3, band 8 at 0.879 V | 0.2 s |
| `build/model/txpll_model holdover tests/cases/model/typical.txt` | holdover_drift_pct = 0.8393 | ratio code 0, outage of 1 us, return phase 2 | 5.6 s |
| `build/model/txpll_model margin tests/cases/model/typical.txt` | phase_margin_min_deg = 48.16 | ratio code 1, band 4 at 0.407 V | under 0.01 s |
| `build/model/txpll_model searched tests/cases/model/typical.txt` | margin_searched_deg = 60.50, crossover 2.038 to 2.298 MHz | ratio code 2, band 9 | 0.2 s |
| `build/model/txpll_model step tests/cases/model/typical.txt 4 7 0.8866 1e-9 60` | vlock_v = 0.88592 | | under 0.01 s |

The case has no ring lag and a detector slope of 1.07 times Icp, which a pump that switches short requests completely would give. The search picks band 13, 11, 9, 8 and 7 at ratio codes 0 to 4, where the sampled margin lies between 60.5 and 60.9 degrees. The least margin over every usable band comes from bands that reach the target only near the bottom of the control range, where the ring gain is two to three times its value near 0.9 V.

In holdover the worst case is a return after an outage of 1 us (0.84%). A return cost 1.39% on an earlier version of this case, before the reacquire state paced the pump, because the loop closed with an error of up to one ck2 cycle and several pulses in a row were cut to the limited width.

In the step at band 7 and N = 24 the first error is -1000 ps, the error is within 100 ps after 24 reference cycles (0.48 us), and it then decays slowly with R C1.

## Figures from the typical parameter file

model/params/tt.txt is written by `make model-params` from the model bench at tt, 1.8 V and 27 C (schematic). The calls below ran on it (model).

| Call | Result | Where the worst lies | CPU |
|---|---|---|---|
| `build/model/txpll_model check model/params/tt.txt` | check_failures = 0 | | under 0.01 s |
| `build/model/txpll_model coldstart model/params/tt.txt` | cold_start_us = 10.140 | ratio code 3, band 8 at 0.857 V | 0.3 s |
| `build/model/txpll_model holdover model/params/tt.txt` | holdover_drift_pct = 0.8633 | ratio code 4, outage of 1 us, return phase 4, second loss | 7.7 s |
| `build/model/txpll_model margin model/params/tt.txt` | phase_margin_min_deg = 29.21 | ratio code 0, band 6 | under 0.01 s |
| `build/model/txpll_model searched model/params/tt.txt` | margin_searched_deg = 44.67, crossover 3.384 to 3.720 MHz, detector gain 2.05 | ratio code 2, band 9 at 0.821 V | 0.3 s |

At the bands that the search picks (13, 11, 9, 8 and 7) the sampled margin lies between 44.7 and 46.6 degrees. The file was regenerated with the sampled model, the ring's lag and the detector's gain about the static phase, from the blocks as they stand in the commit that brought them (extracted pump, the rest schematic).

## Figures from the model bench's development runs

The model bench was still under development when these were run. Its parameter files from four points (model bench, schematic, made in that bench's scratch folders) were copied and run through the same calls. They are recorded here because they show where the rows stand, and the CI run replaces them.

| Point | cold_start_us | holdover_drift_pct | phase_margin_min_deg | Margin at the searched bands |
|---|---|---|---|---|
| tt, -40 C | 7.280 | 1.6931 | 31.34 | 51.5 to 55.4 |
| tt, 125 C | 7.960 | 1.8820 | 29.12 | 46.4 to 51.8 |
| ss_hot, -40 C | 9.680 | 1.6583 | 26.72 | 50.7 to 52.9 |
| ff_cold, -40 C | 6.980 | 2.4128 | 32.59 | 45.8 to 53.8 |

Each holdover call took about 10 s of CPU, and each of the others under 1 s.

The holdover figures in this table were made before the pump pacing of the reacquire state and miss the specification's 2% at ff_cold. The next section gives the figures with the pacing. The worst margins come from bands that reach the target only near 0.4 V, where the ring gain is two to three times its value in the middle of the range.

## Holdover at the fast corner

At ff_cold the search picks band 15 at ratio code 0, the slowest band, where the ring locks at 0.63 to 0.64 V with a gain of 1.16 GHz/V at -40 C. A limited pulse there carries 28 fC at -40 C and 44 fC at 125 C, where the pump gives 89 uA. Its step on C2 alone moves the ring by 1.55% and 1.64%. That is what a plain stop costs, because the missing-edge pulse comes before the gate can act, and no controller change reaches it. The return is the larger part. Alignment ends with an error of up to one ck2 cycle (2.5 ns at 0.8 GHz), and with limit high every pulse carries the same charge whatever the error. In the worst case (outage of 5 us, return phase 5, -40 C) fb was 2.4 ns ahead, and ten DN pulses in a row left about 0.9% on C1 before the error had gone, so the last step took the ring to -2.41%.

The holdover call prints each case split into three stretches: from the stop to the return (the missing-edge pulse and the drift of the outage), from the return to the second loss or the end, and after the second loss. The worst of each stretch over the cases and ratio codes was, before any change:

| Point | Stop | Return | Second loss | holdover_drift_pct |
|---|---|---|---|---|
| tt, -40 C | 1.018 | 1.681 | 1.693 | 1.6931 |
| tt, 27 C | 1.025 | 1.615 | 1.717 | 1.7172 |
| tt, 125 C | 1.201 | 1.869 | 1.882 | 1.8820 |
| ss_hot, -40 C | 0.868 | 1.658 | 1.603 | 1.6583 |
| ss_hot, 125 C | 1.291 | 2.227 | 1.789 | 2.2270 |
| ff_cold, -40 C | 1.546 | 2.413 | 2.141 | 2.4128 |
| ff_cold, 125 C | 1.639 | 2.443 | 2.333 | 2.4433 |

The figures are in percent, from `build/model/txpll_model holdover PARAMS` (model, schematic parameters). The 27 C point is model/params/tt.txt, the ff_cold and ss_hot points at 125 C came from `signoff sim signoff/txpll.toml model -j 1 --corner CORNER --at temp=125`, and the others are the development runs above.

Three changes to the reacquire state were tried, each on the same seven parameter files.

| Attempt | Change | tt -40 | tt 27 | tt 125 | ss_hot -40 | ss_hot 125 | ff_cold -40 | ff_cold 125 |
|---|---|---|---|---|---|---|---|---|
| none | pump on every cycle | 1.6931 | 1.7172 | 1.8820 | 1.6583 | 2.2270 | 2.4128 | 2.4433 |
| 1 | pump on one cycle in four for the first 64 cycles | 1.3064 | 1.3502 | 1.6522 | 1.3443 | 1.9161 | 1.9232 | 2.0942 |
| 2 | one window, then coast until the error changes sign, one more window after 64 cycles of coasting | 1.4384 | 1.4180 | 24.1487 | 1.1765 | 1.4351 | 1.7562 | 2.1735 |
| 3 | as 2, with one more window after 32 cycles, and the loop closed when a lock sample fails | 1.1184 | 1.1270 | 1.4447 | 1.0733 | 1.4236 | 1.7562 | 1.8501 |

Attempt 1 spreads the pulses so that the charge on C1 moves the phase between them, and fewer pulses close the error. One cycle in eight gave 2.0475 at ff_cold and -40 C, because the loop then overshoots by more. It still missed at ff_cold and 125 C, where the larger charge leaves 0.36% above the plain stop.

Attempt 2 is the least charge that can close the error. One window gives one pulse, and its charge on C1 then carries the phase to zero while the pump coasts. The controller sees the crossing by the sign of the error (upreq at the rising edge of fb) and closes the loop there, with an error near zero. Its first version compared two samples in a row and missed a crossing that fell on the cycle of a second window, which gave 2.1141 at ff_cold and -40 C. It now compares against the sign at the last window. At ff_cold and 125 C it still gave 2.1735 (outage of 19 us, return phase 6). There alignment had ended with the error near zero, but the outage had left the ring 0.09% slow, so the error grew while the pump coasted, and after 64 cycles it was over 1 ns.

Attempt 3 shortens the coast to 32 cycles, which bounds that growth, and is in rtl/txpll_seq.sv. With a 64-cycle coast a frequency offset could also carry the error out of the lock window, and at tt and 125 C one second-loss case (ratio code 1, return phase 0) then timed out, searched again from preset and gave 24.1%. The coast therefore also ends, and the loop closes on every cycle, as soon as a lock sample fails. That guard left every figure of attempt 3 unchanged, and every case relocked. One window in 16 gave 1.8587 and 1.8125 at the two ff_cold points. With attempt 3 the stretches at ff_cold are:

| Point | Stop | Return | Second loss | holdover_drift_pct |
|---|---|---|---|---|
| ff_cold, -40 C | 1.546 | 1.699 | 1.756 | 1.7562 |
| ff_cold, 125 C | 1.639 | 1.799 | 1.850 | 1.8501 |

The return and the second loss now cost 0.15 to 0.21% above the plain stop, which is the floor. Each holdover call took 9 to 10 s of CPU.

With attempt 3 in the tree, `signoff sim signoff/txpll.toml model -j 1 --corner ff_cold` gave holdover_drift_pct = 1.7476 at -40 C and 1.8501 at 125 C (model bench, schematic), so the row is met at ff_cold. That bench took 414 s and 338 s of CPU at the two points. At ss_hot and 125 C the same bench gave 1.4236 (275 s). tt and ss_hot at -40 C were not rerun through signoff, only through the holdover call on the development files.

## The sampled loop at the searched bands

On the design of commit 216488e (linear detector, pump reference across res_high_po, converter ring, filter of 7.3 kohm, 64.8 pF and 3.0 pF), the model bench (`signoff sim signoff/txpll.toml model --corner CORNER -j 1 --out build/lead/m2_CORNER`, both temperatures) gives, over the five ratios at each point:

| Corner | Temp | detector_gain_ratio | icp_r_v | Kvco/f (1/V) | kvco_over_f_spread | crossover (MHz) | margin_searched_deg | holdover_drift_pct | cold_start_us |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 0.996 to 0.999 | 0.578 to 0.582 | 0.444 to 0.547 | 1.23 | 1.943 to 2.345 | 63.19 | 0.867 | 12.50 |
| tt | 125 C | 1.004 to 1.011 | 0.588 to 0.590 | 0.399 to 0.460 | 1.15 | 1.792 to 2.024 | 63.77 | 0.671 | 12.56 |
| ss_hot | -40 C | 1.006 to 1.016 | 0.568 to 0.575 | 0.442 to 0.631 | 1.43 | 1.905 to 2.571 | 59.69 | 1.007 | 17.28 |
| ss_hot | 125 C | 1.009 to 1.023 | 0.578 to 0.584 | 0.372 to 0.525 | 1.41 | 1.646 to 2.198 | 60.77 | 0.774 | 14.72 |
| ff_cold | -40 C | 0.993 to 0.999 | 0.586 to 0.587 | 0.427 to 0.488 | 1.14 | 1.939 to 2.177 | 64.47 | 0.743 | 10.52 |
| ff_cold | 125 C | 1.001 to 1.006 | 0.592 to 0.595 | 0.376 to 0.444 | 1.18 | 1.742 to 2.012 | 64.56 | 0.625 | 10.34 |

The stretch row phase_margin, over every band that can lock at every ratio, is 53.52 degrees at ss_hot and -40 C and 58.89 to 61.87 degrees elsewhere. The older figures below belong to the earlier design.

The detector hands the filter one charge packet a reference period, so the model's margin, crossover and closed-loop transfers come from the alias sum of the loop gain (model/README.md). The detector's gain in them is its charge slope over -50 to +50 ps about the locked static phase, which the model bench measures at each voltage where the search locks, and the ring follows vctrl through its measured lag (0.21 to 0.35 ns, doc/notes/vco.md). The earlier figures in this note were made with a half-period delay and the slope at zero error, and understate the margin by 3 to 21 degrees.

The figures below come from `signoff sim signoff/txpll.toml model --corner CORNER -j 2` at each corner, both temperatures, on commit 06dadcc, and the tt, 27 C line from `make model-params` on the same tree (model, extracted pump, the rest schematic).

| Point | margin_searched_deg | crossover_low_mhz | crossover_high_mhz | detector_gain_ratio | kvco_over_f_spread | icp_r_v | static phase (ps) | phase_margin_min_deg |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 47.02 | 2.775 | 3.401 | 2.113 | 1.322 | 0.339 | 23.2 to 28.8 | 28.81 |
| tt, 27 C | 44.67 | 3.384 | 3.720 | 2.051 | 1.141 | 0.423 | 31.0 to 32.0 | 29.21 |
| tt, 125 C | 39.83 | 3.971 | 4.361 | 2.106 | 1.141 | 0.560 | 33.8 to 33.9 | 27.29 |
| ss_hot, -40 C | 40.55 | 3.409 | 3.737 | 2.420 | 1.164 | 0.322 | 24.0 to 28.3 | 25.08 |
| ss_hot, 125 C | 36.65 | 3.689 | 4.051 | 2.348 | 1.147 | 0.542 | 41.7 to 42.6 | 25.17 |
| ff_cold, -40 C | 42.24 | 2.775 | 5.305 | 1.730 | 2.302 | 0.354 | 20.3 to 23.7 | 33.97 |
| ff_cold, 125 C | 36.98 | 3.305 | 6.116 | 1.840 | 2.246 | 0.574 | 18.5 to 23.9 | 30.68 |

The three factors of the loop gain show where the design change must act. The detector's slope is 1.7 to 2.4 times Icp, Icp R runs from 0.32 to 0.57 V, and Kvco/f over the searched bands spreads 1.14 to 1.32 times except at ff_cold, where the search runs out of slow bands at N = 16 to 20 and locks near 0.6 V (2.3 times). crossover_low is met at every point, and detector_gain, margin_searched and crossover_high are missed and listed in signoff/pending.

## Phase margin against the ring's gain spread

The figures of this section were made with the half-period delay and the slope at zero error. The stretch row asks for 55 degrees in every band, and the model gives 4.77 degrees at ss_hot and -40 C (`signoff sim signoff/txpll.toml model --corner ss_hot --at temp=-40 -j 1` on commit f71e0d1, extracted pump, the rest schematic, 305 s of CPU). The least margin is always a band that locks near 0.4 V. In that run the ring's gain at the lock voltage runs from 0.21 GHz/V (ratio code 0, band 10 at 1.23 V) to 2.42 GHz/V (ratio code 4, band 0 at 0.44 V), a spread of 11.5 times, and the detector's charge slope near zero error is 97.9 uA against an Icp of 42 uA. One filter keeps 55 degrees only over a loop gain spread of about three times, so the row is out of reach with this ring. Three attempts were made on that run's parameter file with the margin call (model), each keeping every other parameter:

| Attempt | Change | Least margin | Where | Margin at the band searched at N = 24 (band 3, 0.74 V) |
|---|---|---|---|---|
| none | measured | 4.77 deg | ratio code 0, band 2 at 0.41 V | 29.60 deg |
| 1 | detector slope equal to Icp (42.2 uA), as a pump that switches a 265 ps request completely would give | 26.67 deg | ratio code 0, band 2 | 46.48 deg |
| 2 | attempt 1 and C2 back to 3.0 pF | 33.44 deg | ratio code 0, band 2 | 53.85 deg |
| 3 | attempt 2 and C1 doubled to 102 pF | 34.57 deg | ratio code 0, band 2 | 58.60 deg |

Halving R on top of attempt 3 moves the least margin to the bands that lock near 1.2 V, where the crossover falls below the zero (43.02 degrees at ratio code 3, band 6), so no single filter meets the row. Attempt 2 also costs the holdover row, which C2 of 4.9 pF now holds (2.0% at ff_cold with 3.0 pF, doc/notes/loop.md). Meeting the row needs a ring whose gain varies by less than about three times over the control range, for example starving devices with source degeneration and narrower bands, and a pump whose switch logic switches a short request completely. Neither was attempted. The bands that the search picks in that run lock at 0.74 to 0.80 V, where the measured margin is 29.6 to 33.0 degrees.

## Design failures

### The holdover row missed at ff_cold

With the pump enabled on every cycle of the reacquire state, a return at ff_cold gave 2.41% at -40 C and 2.44% at 125 C (holdover call, model bench parameter files, model). Every pulse is cut to the limited width, so the loop closed an alignment error of up to one ck2 cycle with about ten pulses of fixed charge, which built up on C1. The controller now lets one pulse through, coasts until the sign of the error changes, and only then enables the pump on every cycle, with one more pulse after 32 cycles of coasting. A lock sample that fails while the pump coasts closes the loop at once. The figures are 1.76% and 1.85% (see Holdover at the fast corner). The logic bench cases reacquire_pacing_phase0.30 and 0.70 hold the windows and their spacing.

### The coast missed its crossing

The first version of the coast compared two sign samples in a row. When the error crossed zero on the cycle where a second window opened, the new window took the new sign as its own, and the pump coasted on while the error grew, which gave 2.11% at ff_cold and -40 C (holdover call, model). The coast now compares every sample with the sign at its last window, and the window itself closes the loop when the sign has changed.

### The controller's alignment never ended

The first model read the ratio output at the boundary where each count starts, after the fb edge that changes it. A new ratio then reached the count after the next one. The controller's alignment skips one sample after each one-period step, which suits divn, where a code that arrives within two ck2 cycles after fb rises already sets the count in progress. With the model's extra count of latency the sample after the skip still predated the step, so the alignment stepped past the reference, went round the whole count without stopping, and at ratio code 4 timed out and returned to preset. Outages of 1 and 5 us then gave 31.2% (holdover call, hand-written typical case, model). The model now reads the ratio two ck2 cycles into each count, as divn takes it, and the same run gives 1.39%. A test holds this with a change one ring cycle and six ring cycles after an fb edge.

### The step pumped a stale request

In the step run the first fb edge ends a short count and sets dnreq while pump_en is low. The first model charged the filter at the reference edge by the detector's pair error, which was then -21 ns, so vctrl fell from 0.887 V to 0.71 V on the first cycle (step call, hand-written typical case, model). The transistor pump only pumps from the moment pump_en rises. The model now counts a pulse from the later of its request and the pump's enable, and the printed error pairs each reference edge with its nearest fb edge, as bench/phase.py does. The first error then reads -1000 ps.

### The detector slope turned negative

The margin call first took the detector's slope from the two grid points nearest zero error. The model bench's charges near zero scatter by about 1 fC, and at tt and 125 C the point at 0.03 ps lay 0.2 fC below the point at -10 ps. The slope came out at -19.9 uA and the margin at -142.9 degrees, and at tt and -40 C a slope of 154 uA gave -5.2 degrees (margin call, model bench development runs, model). The slope then became a least-squares line through the points within 60 ps of zero, which gave 87.6 and 55.5 uA at those points. It has since been replaced by the slope about the locked static phase, measured on a grid of its own at each lock voltage.
