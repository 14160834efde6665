# Loop model

The loop model (model/, described in model/README.md) closes the loop around the Verilated controller with the block figures of one corner. The model bench feeds it the figures it measures, and the loop bench runs its step call for the comparison with the transistors.

## Figures from the hand-written case

The figures below come from the model alone, on tests/cases/model/typical.txt. That file is written by hand from the typical-corner figures in these notes (ring from the osc bench at 27 C, pump at 27 C, detector at -40 C), so it stands for no single run. The CI figures come from the model bench instead.

| Call | Result | Where the worst lies | CPU |
|---|---|---|---|
| `build/model/txpll_model check tests/cases/model/typical.txt` | check_failures = 0 | | under 0.01 s |
| `build/model/txpll_model coldstart tests/cases/model/typical.txt` | cold_start_us = 7.760 | ratio code 2, band 9 at 0.838 V | 0.5 s |
| `build/model/txpll_model holdover tests/cases/model/typical.txt` | holdover_drift_pct = 1.3885 | ratio code 3, outage of 5 us, return phase 6 | 10.2 s |
| `build/model/txpll_model margin tests/cases/model/typical.txt` | phase_margin_min_deg = 32.51 | ratio code 1, band 4 at 0.407 V, ring gain 1.68 GHz/V | under 0.01 s |
| `build/model/txpll_model step tests/cases/model/typical.txt 4 7 0.8866 1e-9 60` | vlock_v = 0.88592 | | under 0.01 s |

The search picks band 13, 11, 9, 7 and 7 at ratio codes 0 to 4 in the cold start. At those bands the margin lies between 51.5 and 54.7 degrees. The least margin comes from bands that reach the target only near the bottom of the control range, where the ring gain is two to three times its value near 0.9 V. The stretch limit of 55 degrees is therefore not met with these figures, neither at the searched bands nor over every usable band.

In holdover a plain stop moves the ring by 0.64% (ratio code 0) to 0.84% (ratio code 3), through the one limited DN pulse. A return costs up to 1.39%, because the loop closes with an error of up to one ck2 cycle and several pulses in a row are cut to the limited width.

In the step at band 7 and N = 24 the first error is -1000 ps, the error is within 100 ps after 24 reference cycles (0.48 us), and it then decays slowly with R C1.

## Figures from the typical parameter file

model/params/tt.txt is written by `make model-params` from the model bench at tt, 1.8 V and 27 C (schematic). The calls below ran on it (model).

| Call | Result | Where the worst lies | CPU |
|---|---|---|---|
| `build/model/txpll_model check model/params/tt.txt` | check_failures = 0 | | under 0.01 s |
| `build/model/txpll_model coldstart model/params/tt.txt` | cold_start_us = 7.780 | ratio code 2, band 9 at 0.840 V | 0.5 s |
| `build/model/txpll_model holdover model/params/tt.txt` | holdover_drift_pct = 1.7172 | ratio code 3, outage of 1 us, return phase 0, second loss | 8.8 s |
| `build/model/txpll_model margin model/params/tt.txt` | phase_margin_min_deg = 30.25 | ratio code 1, band 4 at 0.407 V, ring gain 1.63 GHz/V | under 0.01 s |
| `make model-step CYCLES=30` | vlock_v = 0.88915 | | under 0.01 s |

At the bands that the search picks (13, 11, 9, 7 and 7) the margin lies between 49.9 and 54.1 degrees.

## Figures from the model bench's development runs

The model bench was still under development when these were run. Its parameter files from four points (model bench, schematic, made in that bench's scratch folders) were copied and run through the same calls. They are recorded here because they show where the rows stand, and the CI run replaces them.

| Point | cold_start_us | holdover_drift_pct | phase_margin_min_deg | Margin at the searched bands |
|---|---|---|---|---|
| tt, -40 C | 7.280 | 1.6931 | 31.34 | 51.5 to 55.4 |
| tt, 125 C | 7.960 | 1.8820 | 29.12 | 46.4 to 51.8 |
| ss_hot, -40 C | 9.680 | 1.6583 | 26.72 | 50.7 to 52.9 |
| ff_cold, -40 C | 6.980 | 2.4128 | 32.59 | 45.8 to 53.8 |

Each holdover call took about 10 s of CPU, and each of the others under 1 s.

At ff_cold and -40 C the holdover figure is over the specification's 2%. The search picks band 15 at ratio code 0, where the ring locks at 0.63 V with a gain of 1.16 GHz/V. A plain stop then costs 1.55%. In the worst case (outage of 5 us, return phase 5) alignment ends with fb 2.4 ns ahead of the reference, inside one ck2 cycle (2.5 ns at 0.8 GHz). The loop then closes with limit high, and ten DN pulses in a row, each cut to 0.46 ns, pull the ring down by 2.4% before the error has gone. The worst margins come from bands that reach the target only near 0.4 V, where the ring gain is two to three times its value in the middle of the range.

## Design failures

### The controller's alignment never ended

The first model read the ratio output at the boundary where each count starts, after the fb edge that changes it. A new ratio then reached the count after the next one. The controller's alignment skips one sample after each one-period step, which suits divn, where a code that arrives within two ck2 cycles after fb rises already sets the count in progress. With the model's extra count of latency the sample after the skip still predated the step, so the alignment stepped past the reference, went round the whole count without stopping, and at ratio code 4 timed out and returned to preset. Outages of 1 and 5 us then gave 31.2% (holdover call, hand-written typical case, model). The model now reads the ratio two ck2 cycles into each count, as divn takes it, and the same run gives 1.39%. A test holds this with a change one ring cycle and six ring cycles after an fb edge.

### The step pumped a stale request

In the step run the first fb edge ends a short count and sets dnreq while pump_en is low. The first model charged the filter at the reference edge by the detector's pair error, which was then -21 ns, so vctrl fell from 0.887 V to 0.71 V on the first cycle (step call, hand-written typical case, model). The transistor pump only pumps from the moment pump_en rises. The model now counts a pulse from the later of its request and the pump's enable, and the printed error pairs each reference edge with its nearest fb edge, as bench/phase.py does. The first error then reads -1000 ps.

### The detector slope turned negative

The margin call first took the detector's slope from the two grid points nearest zero error. The model bench's charges near zero scatter by about 1 fC, and at tt and 125 C the point at 0.03 ps lay 0.2 fC below the point at -10 ps. The slope came out at -19.9 uA and the margin at -142.9 degrees, and at tt and -40 C a slope of 154 uA gave -5.2 degrees (margin call, model bench development runs, model). The slope is now a least-squares line through the points within 60 ps of zero, which gives 87.6 and 55.5 uA at those points. A test holds it with a scattered point at zero.
