# Phase-frequency detector

The detector (ip/pfd.spice) is a tri-state NAND design. Two resettable NAND flip-flops hold the requests, one NAND clears them both, and a pulse limiter sits between each request and its pump output. It contains 120 transistors, two poly resistors, two MIM capacitors and estimated wire loads.

## Pins

| Pin | Direction | Function |
|---|---|---|
| ref | in | reference clock, rising edge sets the up request |
| fb | in | feedback clock, rising edge sets the dn request |
| limit | in | high cuts every pump pulse to the timer length |
| upreq | out | raw up request for the controller, never limited |
| dnreq | out | raw dn request for the controller, never limited |
| up, upb | out | up pulse and its complement for the pump |
| dn, dnb | out | dn pulse and its complement for the pump |
| vdd, vss | supply | 1.71 to 1.89 V |

## Operation

Each flip-flop is the six-NAND edge-triggered form with its data input tied high. A rising clock edge pulls the set NAND low, which sets the request latch. The request then holds until clrb falls, whatever the clock does afterwards. This matters because the controller samples dnreq at the falling edge of fb. While the clock stays high after a clear, the block latch keeps the set NAND high, so one clock edge can set the flip-flop only once.

The reset NAND takes each internal request through two inverters (up_rdb, up_rd and dn_rdb, dn_rd) and drives clrb into both flip-flops. The buffers keep the NAND's Miller kick off up_req and dn_req, which drive the output stages, and they lengthen the loop through the reset NAND, the set NAND and the request latch by two gate delays. The set NAND's pfet on clrb is 4 um, so that the rise of setb, which ends the request, is short. With the output stages, the loop keeps up and dn high together for 225 to 384 ps, so the pump always switches fully and there is no dead zone. The gate delays of this kit spread by about 1.7 times between ff at -40 C and ss at 125 C, which the 150 to 400 ps window accepts.

The later request must have settled when its clear arrives. A request still on its way to the rail clears a few picoseconds early, and a clear that slows the later request's own edge delays its start, so the net width grows faster than the phase error near zero, where both requests arrive together. With the buffers the net width stays within 1.3 ps of the phase error from -50 to +50 ps at every corner (linearity_ps below).

The internal request of each side drives its own request port through two small inverters. The 10 fF of controller wire on upreq and dnreq therefore never moves the reset pulse.

### Pulse limit

The kawbypass-txpll architecture (section Charge pump) asks that, while limit is high, no pump pulse lasts longer than 1 ns at any corner, and that no pulse is cut short in normal lock. A gate-delay line cannot do both, so each side has an RC timer. When the request has passed the two reset buffers, a small inverter discharges 21 fF of MIM through 22 kohm of res_high_po. Because the timer starts after the buffers, the limited pulse grows with the buffer delay at every corner, as the reset pulse does. A threshold inverter detects the slow edge, and its output clears the keep NAND while limit is high. The gate NAND then ends the pump pulse, and the request itself stays high for the controller. When the request falls, the same resistor recharges the timer within a few nanoseconds.

The RC alone varies by 0.72 to 1.38 times over the three corners and both temperatures, as the poly resistor, its temperature coefficient and the MIM capacitor move together. The threshold pfet is low-Vt, because the trip point of a standard-Vt inverter falls from 0.90 V to 0.71 V at ss and -40 C (see failure 3 below).

While limit is low, up follows the internal up request through the gate NAND and the same stages as dn. The true output passes a transmission gate in place of the first inverter of the complement path, and a 2.5 um pfet in that inverter keeps the crossings of up and upb, and of dn and dnb, within 10 ps of each other at both edges.

## Testbench

The pfd testbench (bench/pfd.sp with bench/pfd_post.py) drives ref, fb and limit from PWL sources with 50 ps edges, each through 1 kohm and a bench inverter. The outputs drive the real pump (cpump with cpbias, cgmbias and lpf), with pump_en high and preset low. vctrl is held at 0.9 V by a source, so that the pump's charge can be read from that source. upreq and dnreq each carry 10 fF. The detector has its own supply source.

One transient of 11 cycles (131 ns) covers every figure. Cycle 0 settles the power-up state. Cycles 1 and 2 have no phase error and run at the 50 MHz reference. The net width at zero error is read in cycle 1, the reset pulse in cycle 2, and the supply current over both. In cycles 3 to 6 fb lags ref by -50, -10, +10 and +50 ps, one cycle each. A ref edge is left out in cycle 7 with limit high and in cycle 9 with limit low, and limit falls at 102.5 ns between the two. Cycle 9 lasts one reference period, as a missing edge does in the loop. Cycles 3 to 7 last only 7.5 to 10 ns, which still leaves the timers over 6 ns to recover after each pulse. The post script finds every pulse by its crossings of vdd/2, with linear interpolation between time points, and fails if a pulse is missing, cut by its window or doubled. A pulse is looked for from 2 ns before to 5 ns after the ref edge of its cycle, and the unlimited pulse up to 5 ns after the next ref edge.

| Figure | Meaning |
|---|---|
| reset_ps | time that up and dn are both high at zero phase error |
| net_m50_ps to net_p50_ps | width of up minus width of dn at each phase error (fb late is positive) |
| deadzone_ps | 10 ps minus half the change of the net width from -10 to +10 ps, floored at zero (a dead zone of d below 10 ps reads as d) |
| linearity_ps | largest difference between the net width and the phase error, after removing the net width at zero error |
| limited_pulse_ns | width of dn after a missing ref edge, limit high |
| unlimited_pulse_ns | the same with limit low, which runs until the next ref edge (about 20 ns) |
| missing_edge_charge_fc | charge into the held vctrl from 2 ns before to 8 ns after the fb edge of the limited pulse (negative when charge leaves the filter) |
| supply_ua | mean detector supply current over two locked cycles at 50 MHz |

Run it at one corner with

```
signoff sim signoff/txpll.toml pfd --corner tt -j 1 --out build/signoff/pfd-tt --at temp=-40,125
```

Each point took 89 to 96 s of CPU in the runs of the earlier detector (see Run time). The present detector takes the same 26,377 time points a point. The tests of the post script run with `python3 -m unittest tests/test_pfd_post.py`, and their waveforms are written by tests/cases/pfd/make_cases.py.

## Results

All figures below come from the pfd testbench with the extracted pump and the filter (vctrl held), at the three corners of the limits (tt at 1.80 V, ss_hot at 1.71 V with high res and cap, ff_cold at 1.89 V with low res and cap), each run at -40 and 125 C with `signoff sim signoff/txpll.toml pfd --corner CORNER -j 1 --out build/pumpwork/final/pfd_CORNER`, using the 131 ns schedule above. The bias cells were those of the working tree during the change, so the charge follows a flatter pump current than before.

| Corner, temperature | reset_ps | limited_pulse_ns | unlimited_pulse_ns | missing_edge_charge_fc | supply_ua |
|---|---|---|---|---|---|
| tt, -40 C | 281.4 | 0.628 | 20.28 | -39.6 | 38.8 |
| tt, 125 C | 308.8 | 0.663 | 20.31 | -38.6 | 45.5 |
| ss_hot, -40 C | 366.5 | 0.831 | 20.36 | -45.8 | 36.6 |
| ss_hot, 125 C | 383.9 | 0.835 | 20.38 | -43.0 | 40.5 |
| ff_cold, -40 C | 224.8 | 0.488 | 20.22 | -36.0 | 41.5 |
| ff_cold, 125 C | 254.5 | 0.529 | 20.25 | -35.6 | 57.9 |

The reset pulse stays within 150 to 400 ps at every point. The limited pulse stays below 1 ns, and its margin over the longest pulse of a locked cycle is given under Pulse limit margin below.

| Corner, temperature | net_m50_ps | net_m10_ps | net_zero_ps | net_p10_ps | net_p50_ps | deadzone_ps | linearity_ps |
|---|---|---|---|---|---|---|---|
| tt, -40 C | -50.20 | -9.70 | 0.48 | 10.66 | 50.98 | 0 | 0.68 |
| tt, 125 C | -50.90 | -10.01 | 0.30 | 10.61 | 51.39 | 0 | 1.20 |
| ss_hot, -40 C | -49.99 | -9.52 | 0.69 | 10.90 | 51.26 | 0 | 0.68 |
| ss_hot, 125 C | -50.83 | -9.91 | 0.42 | 10.76 | 51.61 | 0 | 1.25 |
| ff_cold, -40 C | -50.35 | -9.84 | 0.32 | 10.47 | 50.78 | 0 | 0.67 |
| ff_cold, 125 C | -50.97 | -10.16 | 0.19 | 10.53 | 51.19 | 0 | 1.17 |

The transfer has no dead zone. Its slope over -50 to +50 ps is 1.011 to 1.024 ps of net width per ps of phase error, against 1.07 to 1.13 before the reset buffers, and its offset at zero error is under 1 ps.

### The longer reset pulse

Against the detector without the reset buffers, the reset pulse is 7 ps (ff_cold, -40 C) to 40 ps (ss_hot, 125 C) longer. The extra overlap carries Iup - Idn, at most 7 uA at vctrl 1.4 V and 1 to 3 uA near 0.9 V, so it adds at most 0.3 fC to a locked cycle, about 2 ps of static phase near lock and 5 ps at the edge of the control range. The reference spur stays at -78.7 to -96.1 dBc (doc/notes/cpump.md, Rows on the drawn pump). The timer tracks the buffers, so the pulse limit's margin grows at every corner instead of shrinking (next section), and the limited pulse grows by 19 to 45 ps. In a scratch configuration with the committed bias cells (build/pumpwork/var.toml), where the pump current is the same as before, the missing-edge charge moved by under 0.6% at every point (-29.3 to -54.0 fC against -29.4 to -53.7 fC).

### Run time

The testbench was shortened to keep the CPU time of CI within its budget. Its schedule used to give every cycle the 20 ns of the reference, 214 ns in all. Only the supply current and the unlimited pulse depend on the reference period, so cycles 1, 2 and 9 keep it and the others were shortened to 131 ns in all, with the pulse windows narrowed to match. A first draft left the falling edges of cycle 0 inside the supply window and read supply_ua 5% high, so cycle 0 now ends its pulses at 10 ns. The step limit stays at 5 ps. In a scratch run at ss_hot and -40 C, a 10 ps limit halved the time points but moved net_m10_ps and net_zero_ps by about 1.3%.

Both schedules were run at ss_hot on the same circuit, with `signoff sim signoff/txpll.toml pfd --corner ss_hot --schematic -j 1`. No figure moved by more than 0.6%.

| Figure | -40 C, 214 ns | -40 C, 131 ns | 125 C, 214 ns | 125 C, 131 ns |
|---|---|---|---|---|
| reset_ps | 345.93 | 345.93 | 343.71 | 343.71 |
| net_zero_ps | 0.77898 | 0.77894 | 0.40111 | 0.39984 |
| linearity_ps | 4.536 | 4.5351 | 5.7123 | 5.7461 |
| limited_pulse_ns | 0.7991 | 0.79873 | 0.79036 | 0.78978 |
| missing_edge_charge_fc | -34.194 | -34.189 | -53.701 | -53.694 |
| supply_ua | 27.042 | 27.043 | 29.91 | 29.911 |

| Schedule | Time points | CPU a point (s) |
|---|---|---|
| 214 ns | 42,971 | 122 |
| 131 ns | 26,377 | 89 |

The CPU time of one run moves by up to a third with the load of the machine, so compare schedules only on runs made close together. Before the trim the six points had taken 183 to 201 s each.

### Crossing run

With the earlier 21-cycle schedule, the fast corner at 125 C and the low supply of 1.71 V gave reset_ps 268.6, limited_pulse_ns 0.501, unlimited_pulse_ns 20.27, missing_edge_charge_fc -43.9 and supply_ua 38.1 (pfd testbench, ff_cold with vdd 1.71 V, 125 C, schematic). Slow and cold is the ss_hot row at -40 C above.

## Pulse limit margin

The limit must never cut a pulse of a locked cycle, or the loop gain would change with no figure to show it. The specification's lock rows allow a phase error of up to 150 ps in lock, so the longest locked pulse is the reset pulse plus 150 ps. The limit testbench (bench/limit.sp with bench/limit_post.py) measures both pulses directly. It has the drivers, pump load, held vctrl and request loads of the pfd testbench, leaves out the filter (which the vctrl source shorts), and holds limit high throughout. Edges come every 10 ns, which still leaves the timers over 9 ns to recover after each pulse. fb is 150 ps late in cycle 1 and 150 ps early in cycle 2, which gives the longest locked up and dn pulses. A ref edge is left out in cycle 3 and an fb edge in cycle 5, which gives the limited dn and up pulses. The run is 62 ns long with a 20 ps step limit and takes about 18 s of CPU.

| Figure | Meaning |
|---|---|
| up_locked_ps | width of up with fb 150 ps late |
| dn_locked_ps | width of dn with fb 150 ps early |
| up_limited_ps | width of up after a missing fb edge |
| dn_limited_ps | width of dn after a missing ref edge |
| margin_ps | the smaller of up_limited_ps minus up_locked_ps and dn_limited_ps minus dn_locked_ps |

A limit that cut a locked pulse would make that pulse as long as the limited one, and margin_ps would read 0. The post script fails when a pulse is missing, doubled or cut by its window, when the waveform is short or garbled, and when the longer pulse of cycle 1 or 2 is on the wrong side. Its tests run with `python3 -m unittest tests/test_limit_post.py`, and their waveforms are written by tests/cases/limit/make_cases.py.

Nominal figures with the extracted pump, `signoff sim build/pumpwork/var.toml limit --corner CORNER --at temp=T --samples 0 -j 1` (runs in build/pumpwork/runs/lim_L4_v18_CORNER_T, a scratch configuration with the committed bias cells and the present detector and pump):

| Corner, temperature | up_locked_ps | dn_locked_ps | up_limited_ps | dn_limited_ps | margin_ps |
|---|---|---|---|---|---|
| tt, -40 C | 434.1 | 430.2 | 627.7 | 629.6 | 193.6 |
| tt, 125 C | 460.9 | 456.9 | 663.5 | 665.5 | 202.6 |
| ss_hot, -40 C | 516.3 | 512.8 | 827.7 | 830.0 | 311.4 |
| ss_hot, 125 C | 535.0 | 530.7 | 835.0 | 837.0 | 300.0 |
| ff_cold, -40 C | 379.4 | 377.1 | 490.0 | 491.7 | 110.7 |
| ff_cold, 125 C | 406.0 | 403.0 | 528.8 | 531.1 | 122.8 |

The worst nominal margin is 110.7 ps at ff_cold and -40 C, against 103.1 ps before the reset buffers. The locked pulses grew with the reset pulse, and the limited pulses grew more, because the timer starts after the same buffers and its resistor went from 25 to 22 kohm to take back part of the gain.

The project row limit_margin runs the testbench at tt (27 C) with 10 fixed-seed mismatch samples and holds margin_ps to at least 100 ps in every sample. The bound is set from the worst corner. The nominal margin at tt and 27 C is 194.2 ps (build/pumpwork/final/limit_tt_nominal), so a sample that keeps 100 ps has lost at most 94 ps to mismatch, and that loss still fits inside the 111 ps that ff_cold at -40 C has nominally. The same mismatch should move the fast corner's pulses by less, because its limited pulse is only 0.77 times as long as at tt. The row therefore fails before the mismatch seen at tt could cut a locked pulse at the worst corner.

Mismatch results, `signoff sim signoff/txpll.toml limit --corner CORNER -j 1 --out build/pumpwork/final/limit_CORNER` (10 samples, extracted pump):

| Corner | margin_ps lowest | margin_ps highest | margin_ps standard deviation | up_limited_ps | dn_limited_ps |
|---|---|---|---|---|---|
| tt, 27 C | 171.6 | 202.3 | 10.0 | 619.2 to 665.6 | 617.2 to 666.5 |
| ss_hot, 125 C | 265.2 | 311.0 | 14.2 | 808.6 to 871.1 | 802.5 to 873.7 |
| ff_cold, -40 C | 94.9 | 117.4 | 7.3 | 473.3 to 507.9 | 474.3 to 508.1 |

At tt the lowest sample keeps 171.6 ps, 71.6 ps above the bound, against 161.1 ps before the reset buffers. Its loss of 23 ps against the nominal 194.2 ps is well inside the worst corner's 111 ps. The ff_cold samples show what the row guards against: with a standard deviation of 7.3 ps, two of ten fall below 100 ps there, and the lowest keeps 94.9 ps, so no locked pulse is cut. The spread comes from the timer path of each side (the RC, the threshold inverter and the keep NAND), because the locked pulses, which share every other stage, move by only a few picoseconds.

## Design failures

1. The first flip-flop was the four-NAND form without an output latch. Its request was the set NAND's output, which follows the clock once the clock falls. After a missing ref edge, dn ended when fb fell, after 10.0 ns instead of running to the next ref edge (pfd testbench, tt, -40 C, schematic). The controller samples dnreq at exactly that edge, so it could not have seen the missing reference. The fix is the six-NAND flip-flop with a request latch. dnreq now holds until the next ref edge, and unlimited_pulse_ns reads 20.27 ns at the same point.
2. With the two-inverter delay in the reset path, the reset pulse reached 400 ps at ss, -40 C and 1.71 V (scratch testbench with inverter loads, schematic). The delay was removed and the reset NAND drives clrb itself.
3. The timer's threshold inverter used a standard pfet at first. At ss and -40 C its trip point fell to 0.71 V against 0.90 V at typical, so the limited pulse stretched to 1.28 ns against 0.89 ns at tt and -40 C (scratch testbench with inverter loads, schematic). A low-Vt pfet of 3 um holds the trip point within 0.91 to 1.09 V over the corners, and the resistor was shortened from 30 to 25 kohm.
4. The request ports first came from the complement latch node, which falls late and only on the early side. At zero phase error neither upreq nor dnreq crossed vdd/2 (pfd testbench, tt, -40 C, schematic). The ports are now buffered from the internal request and carry the whole request pulse.
5. A request that arrives late has not settled at the rail when the clear arrives, so it clears a few picoseconds early. The gain near zero phase error was 1.11 (pfd testbench, tt, -40 C, schematic). Wider pfets in the request latch and a strong clrb pfet in its complement NAND brought it to 1.08. The rest is left in, because it steepens the transfer and adds no dead zone. The loop model takes the measured net widths.
6. With a 1.3 um pfet in the first complement inverter, up rose 13 to 15 ps before upb fell (pfd testbench, tt and ss_hot at -40 C, ff_cold at 125 C, schematic). A 1.7 um pfet brings both edges within 10 ps.
7. The detector's net width grew 1.125 ps per ps of phase error near zero once the pump switched completely (scratch copy of the model bench's detector deck, tt, 27 C, schematic pump with its drawn wiring as capacitors). That is failure 5 again, and it set most of the detector's gain above Icp. At +50 ps the net width came out 7.4 ps over the error, 2.2 ps of it from the set NAND, 0.3 ps from the request latch, 3.2 ps from the gate NAND and 1.7 ps from the output stage, and the reset NAND's Miller kick, which only the later request meets, delayed its start. A capacitor on clrb that lengthened the reset pulse by 70 ps brought the slope to 1.04, and a 4 um pfet on clrb in the set NAND, which shortened it by 49 ps, raised it to 1.24, so the settling time before the clear sets the error. The reset NAND now takes each request through two inverters, which keep the kick off the request nodes and add two gate delays, and the output stages are 1.5 times wider. The slope is 1.011 to 1.024 in the testbench.
8. With the buffers alone the reset pulse reached 432 to 444 ps at ss_hot (scratch copy of the detector deck), over the 400 ps of the plan. The 4 um pfet on clrb in the set NAND shortens the loop again, and the buffers were widened to 1.26 and 2.52 um pfets, which gives 225 to 384 ps in the testbench.
9. The longer reset pulse left the pulse limit's nominal margin at ff_cold and -40 C at 94.1 ps, against 103.1 ps before (limit testbench, extracted pump). The timer's driver now takes its input from the second reset buffer, so that the limited pulse grows with the buffer delay, which raised that margin to 152.6 ps and the limited pulse at ss_hot and 125 C to 0.905 ns. The timer resistor went from 25 to 22 kohm, which leaves 110.7 ps and 0.835 ns.
