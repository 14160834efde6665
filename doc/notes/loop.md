# Closed loop

The loop is closed around the transistor blocks of ip/txpll.spice at N = 24 (ratio code 4, 1.2 GHz). Until the controller exists, the testbench holds the warm-start state with ties to the supply rails: the band code, ratio 4, pump_en high, preset and limit low, en and oe high.

## Loop filter

The filter is sized from the ring's measured gain, not from the plan's first guess. At tt the osc bench gives 0.63 to 0.72 GHz/V at 1.2 GHz (band 7, vctrl near 0.89 V), and the loop bench's own measurement in the same band gives 0.70 GHz/V. With Kvco/N near 29 MHz/V, Icp = 60 uA and R = 7.0 kohm, the crossover fc = Icp R (Kvco/N) / 2 pi is 1.96 MHz. C1 = 45 pF puts the zero at 0.5 MHz and C2 = 3.0 pF puts the pole near 8 MHz, which gives about 62 degrees at the crossover.

Over the corners the pump current runs from 42 to 89 uA and the ring gain from 0.57 to 0.84 GHz/V (pump and osc benches, schematic), so the crossover moves from about 1.1 to 4.2 MHz. The fast end is a little beyond the factor of 2 for which the plan keeps 56 degrees. The phase_margin row checks this once the model exists.

## Testbench

bench/loop.py runs as the command bench `loop`. At each corner it first finds the band as the controller will, by a binary search of the ring at 0.9 V with its real loads and bias, and it interpolates the control voltage for 1.2 GHz from two more points. An open-loop run of the whole top then corrects that voltage once, from the measured fb period, and finds the first feedback edge that ends a whole count. The closed run enables the pump at that edge, as the warm start closes the loop, and delays the reference so that its first edge arrives 1 ns after it. The reference enters through 1 kohm and two transistor inverters, and the outputs drive 100 fF each.

bench/phase.py pairs each reference edge with the nearest feedback edge at the detector's inputs. The loop bench prints the largest |error| over the last 20 reference cycles (lock_phase_ps), the magnitude of their mean (static_phase_ps), the first error, the time to stay within 100 ps (settle_us), the number of slipped cycles, and the CPU seconds of the closed run (loop_cpu_s) and of the whole bench (bench_cpu_s).

## Design failures

### Cycle slips after a cold bias start

The first whole-transistor run released en 1 ns after the start, as a power-up would. The bias was still settling while the open-loop run measured the ring, so the measured frequency was 3% high, and the correction moved the start voltage the wrong way (0.817 V to 0.749 V, against a locked 0.881 V). The loop then slipped cycles during acquisition, and the phase measurement stopped at the first slipped cycle although the loop locked later (loop bench, tt, schematic, 2 us run). The testbench now starts with en high and the bias settled at the operating point, with the detector's requests held idle there, and the measurement only fails on a slip inside the last 20 cycles. A slip before that counts in settle_us and slipped_cycles.

### A short first count became a cycle slip

With en high at the operating point, the dividers start from an arbitrary state, and the first feedback edge can come early. In one run it came at 1 ns and the next at 8 ns, so the reference, aligned to the first edge, met a short count, and the loop slipped a cycle before it settled (loop bench, tt, schematic: lock_phase_ps 120.04, settle_us 1.06, one slipped cycle). The bench now aligns the reference to the first edge that ends a whole count, and enables the pump there. With the ring stand-in and the transistor detector, pump and dividers, the first error then reads -1000 ps and the error settles with no slip (development run, tt, schematic).

### Run time

A 1.6 us closed run took 24 minutes of CPU at tt for the whole transistor loop, and 30 minutes with the band search and the open-loop runs, against a settling time of 0.34 us (loop bench, tt, schematic, on a machine shared with other runs). The closed run was shortened to 1.4 us. The same bench took 43 minutes of CPU at ss_hot (1.6 us run, lock_phase_ps 123.14, one slipped cycle) and did not finish within 45 minutes at ff_cold, so at those corners the specification's two-run form is needed. It is not built yet, and the bench measures nothing there.

## Results

In CI (`signoff run` on a clean clone, loop bench, tt, schematic) the whole transistor loop started at band 7 and 0.8866 V with a first error of -977.5 ps, settled within 100 ps after 0.56 us with no slipped cycle, and ended at 0.8873 V. Over the last 20 reference cycles the largest error was 39.16 ps and the mean 36.04 ps. The closed run took 1627 s of CPU and the whole bench 2296 s, which is over the 30 minutes after which the specification asks for the two-run form at a corner. That form is not built yet.
