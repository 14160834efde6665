# Enabling the pump during a request

When pump_en rises while the detector's dn request is already high, the pump's DN switch turns on through the pump's own enable path and not through the detector. That path is as fast as the pump's path from dn, so the detector's delay from the fb edge to its dn output drops out of that one pulse. The first comparison after the enable therefore carries the charge of a DN pulse about 300 ps (tt) to 400 ps (ss_hot) longer than in a normal comparison at the same phase error. The comparison after it is normal again. The effect is an artefact of the way the loop bench closes the loop, and the loop model does not need to carry it for the small step that follows 20 cycles of lock.

## How a comparison reaches the switches

In a normal comparison the fb edge sets the detector's dn request, the detector's output stages pass it to dn, and the pump's gating and cross-coupled drivers raise gn2, which turns MN2 on. The reference side takes the same path to gp2 and MP2. Both delays are the same, so they cancel in the net pulse width, and the detector bench's charge table holds them.

The loop bench closes the loop with the detector already holding dnreq, because the dividers have sent fb edges with no reference edge before the first whole count. pump_en then rises 25 ps before the fb edge that ends that count, and gn2 follows pump_en through dg and the NAND pair. The fb edge itself finds the request already set and does nothing. The end of the pulse is set by the reset after the reference edge, as always.

| Delay (50 ps step) | tt, 27 C | ss_hot, 125 C |
|---|---|---|
| fb edge to the detector's dn output | 269.7 ps | 369.6 ps |
| fb edge to gn2, normal comparison | 447.8 ps | 597.8 ps |
| pump_en to gn2, request pending | 173.5 ps | 223.0 ps |
| fb edge to gn2, first comparison | 148.9 ps | 198.5 ps |
| DN switch advance over a normal comparison | 298.9 ps | 399.3 ps |

The pump's path from pump_en to gn2 is within 6 ps of its path from dn to gn2 (178.1 and 228.2 ps), so the advance is the detector's output delay plus the 25 ps lead of the enable.

## Experiment

bench/enable_edge.py runs as a command bench of a scratch configuration, build/enable_edge/enable_edge.toml, which includes signoff/txpll.toml. The corner, the kit and the extracted pump therefore come from signoff, and pfd, cpbias, cgmbias and lpf are simulated from their schematics. Each deck is the detector deck of bench/blocks.py with three changes: pump_en is driven by a source, a 0 V source between the pump's vctrl pin and the vctrl node gives the pump's current into the filter, and vctrl either carries the real filter and the top's 12 fF of wiring, started at the locked voltage, or is held there by a source. The pump_en source ramps over 50 ps and ends the ramp at the fb edge at the detector's input, as the loop bench's does.

Every run ends in three cycles at the step's phase error, with fb early. The charge of a cycle is taken from 2 ns before its reference edge over one period, as the detector bench takes it. The change of vctrl is taken as the loop bench takes it, between 1 ns means that end 1 ns before the earlier edge and start 1 ns after the later one.

| Run | Before the measured cycles | pump_en | vctrl |
|---|---|---|---|
| first | one fb edge with no reference edge, so dnreq is high | ramp ending at the first measured fb edge | filter |
| paired | one locked pair with the pump disabled, so no request is pending | the same ramp | filter |
| idle | one locked pair with the pump disabled | rises half a period before the first measured cycle | filter |
| steady | five locked cycles | high throughout | filter |
| held | five locked cycles | high throughout | held, as on the detector bench |
| disabled | one fb edge with no reference edge | low throughout | filter |
| model | five locked cycles, at the step plus the measured lead | high throughout | held |

The differences of neighbouring runs split the excess of the first comparison over the detector bench (first less held) into four parts, which add up to it exactly:

| Part | Runs | Cause it isolates |
|---|---|---|
| dnreq | first less paired | request pending when pump_en rises |
| enable | paired less idle | the enable edge itself, 25 ps before the fb edge |
| idle | idle less steady | switch nodes, dump follower and bias lines after a long idle time against after lock |
| filter | steady less held | real filter against a held vctrl |

You run it at one corner with `make enable-edge` (tt) or `make enable-edge CORNER=ss_hot`. The log is build/enable_edge/CORNER.log, the figures are printed from the bench's command.log, and each run's deck and table stay in build/enable_edge/CORNER/spec/enable_edge/CORNER/. The measurements are tested by `python3 -m unittest tests/test_enable_edge.py` on waveforms written by tests/cases/enable_edge/make_cases.py. You can set ENABLE_VCTRL to run at another control voltage.

## Results

The figures below come from `make enable-edge` and `make enable-edge CORNER=ss_hot` (runs in build/enable_edge/tt and build/enable_edge/ss_hot, schematic pfd, cpbias, cgmbias and lpf, extracted cpump). vctrl started at 0.8880 V at tt and 0.8168 V at ss_hot, the loop bench's locked voltages, where the pump bench's DN current is 60.86 and 65.73 uA. The bench took 245.6 s of CPU at tt and 231.7 s at ss_hot. Charges are into vctrl, so a DN pulse is negative.

| Charge of the first measured cycle (fC) | tt, 50 ps | tt, 1 ns | ss_hot, 50 ps | ss_hot, 1 ns |
|---|---|---|---|---|
| first | -26.51 | -84.01 | -38.32 | -100.62 |
| paired | -8.07 | -66.34 | -11.46 | -75.22 |
| idle | -8.58 | -66.59 | -12.66 | -75.82 |
| steady | -9.11 | -67.10 | -13.56 | -76.68 |
| held | -9.18 | -67.79 | -13.65 | -77.46 |
| disabled | -0.03 | -0.03 | -0.03 | -0.03 |
| model, at the step plus 24.6 ps | -11.01 | -69.32 | -15.94 | -79.10 |
| first run, second cycle | -9.16 | -67.30 | -13.63 | -76.85 |
| steady run, second cycle | -9.11 | -67.25 | -13.57 | -76.81 |

| Split of first less held (fC) | tt, 50 ps | tt, 1 ns | ss_hot, 50 ps | ss_hot, 1 ns |
|---|---|---|---|---|
| dnreq | -18.44 | -17.68 | -26.86 | -25.41 |
| enable | +0.51 | +0.25 | +1.20 | +0.60 |
| idle | +0.53 | +0.52 | +0.90 | +0.86 |
| filter | +0.06 | +0.69 | +0.09 | +0.78 |
| excess | -17.33 | -16.22 | -24.67 | -23.17 |

| Change of vctrl (mV) | tt, 50 ps | tt, 1 ns | ss_hot, 50 ps | ss_hot, 1 ns |
|---|---|---|---|---|
| first | -4.84 | -15.41 | -6.27 | -16.57 |
| first run, second cycle | -1.41 | -11.24 | -1.93 | -11.60 |
| steady | -1.58 | -12.18 | -2.08 | -12.43 |

The first comparison moves vctrl by 6.27 mV at ss_hot with the 50 ps step, which reproduces the 6.3 mV that the design review found in the loop bench's settling run. The held run's 13.65 fC at the same point lies near the review's 13.1 fC from the detector bench, where the -50 ps cycle follows a -150 ps cycle and not five locked cycles. The ratio of charge to the change of vctrl in the first comparison is 5.48 pF at tt and 6.12 pF at ss_hot, C2 and the wiring at the nominal and high cap corners.

## Cause

Nearly the whole excess is the dnreq part, the pulse started by the enable. It equals the DN current over the switch advance of the table above to within 1 fC (60.86 uA over 298.9 ps is 18.2 fC against 18.4 fC at tt, and 65.73 uA over 399.3 ps is 26.2 fC against 26.9 fC at ss_hot). The plain reading of the 25 ps lead, Idn times 25 ps, gives only 1.5 and 1.6 fC.

The other candidates are small, and all three have the opposite sign:

- The enable edge itself, with no request pending, takes 0.25 to 1.20 fC off the DN charge.
- After a long idle time the first pulse delivers 0.52 to 0.90 fC less than after lock. Before every measured fb edge of every run, pc sits 382 to 386 mV above vctrl, nc 112 to 143 mV below it and vdump within 4 mV of it, the same after the operating point as after five locked cycles, so the switch nodes do not remember the idle time.
- A held vctrl takes 0.06 to 0.09 fC more than the real filter at 50 ps and 0.69 to 0.78 fC (1%) more at 1 ns. The part grows with the pulse, over which vctrl falls by 12 mV at 1 ns.

The disabled pump delivers 0.03 fC into the filter in the same window, which every filter run contains.

## What follows

### For the loop bench

The effect belongs to the one comparison at which pump_en rises with a request pending. The second cycle of the first run carries the same charge as the second cycle of the steady run within 0.07 fC at every point, so the loop bench's 50 ps step, which comes after at least 20 locked cycles with the pump enabled, does not see it. For that step the held run, which is the detector bench's condition, gives the charge within the filter part of 0.1 fC.

The 1 ns step's first correction is explained. Its charge is 24% (tt) and 30% (ss_hot) above the held run's at the same error, and 21% and 27% above the held run's at the step plus the 25 ps lead, which is the charge the model reads from its table. The rest of the 40% per picosecond in doc/notes/loop.md comes from the way the change of vctrl is read. In the cycle after a 1 ns pulse, C2 recharges from C1 through R during the 5 ns over which the change is taken, so the second cycle reads 0.167 mV/fC against 0.182 mV/fC after lock (tt). Together the two make the first change 1.37 times the second at the same error (15.41 against 11.24 mV at tt). The 23.2 mV quoted there was measured with the earlier C2 of 3.0 pF and is not compared here.

If the bench should give the model a first comparison that it can follow, it can clear the detector before the enable. Give the reference one edge paired with an fb edge while the pump is disabled, and raise pump_en half a period before the step, which is the idle run. Its first comparison lies within 0.53 fC of the steady charge at tt and 0.90 fC at ss_hot.

### For the model

The model already starts a pulse that is enabled during its request at the enable, and reads the detector table at the longer pulse. To follow the bench's closing comparison as it stands, it would also have to lengthen such a pulse by the enable advance t_adv, so that its charge is the table's at (error - lead - t_adv). The experiment gives t_adv from the charges as (model less first) / Idn:

| Corner | t_adv, 50 ps step | t_adv, 1 ns step | DN switch advance less the lead |
|---|---|---|---|
| tt, 27 C | 254.6 ps | 241.5 ps | 274.3 ps |
| ss_hot, 125 C | 340.4 ps | 327.4 ps | 374.8 ps |

The mean of the two steps lies within 7 ps of both at each corner, so one figure a corner would do, measured by a run like the first run here. The model does not need it for the small step after lock.

The real controller raises pump_en on an edge of fb, so the same advance can occur in silicon, once each time the loop is closed. Because pump_en can then only follow the fb edge, the advance is at most the detector's output delay, which adds up to 16 fC at tt and 24 fC at ss_hot to that comparison, less than one comparison of the 1 ns step carries. This was not simulated.

## The switch nodes

The experiment found pc 382 to 386 mV above vctrl and nc 112 to 143 mV below it before every comparison. That is the drop of the idle bypass switch at Icp, not a failure of the bypass. Idle, pc sits at vdump plus the drop of MP6, and when MP2 takes over it sits at vctrl plus the drop of MP2, the same device at the same current. The node therefore moves only by the vdump offset at a switch-over, and the drop never reaches the filter. On the redrawn pump a DC sweep gives steps of at most 17 mV over 0.6 to 1.2 V at every corner, while the idle offsets run from +112 to +721 mV on pc and -19 to -452 mV on nc (doc/notes/cpump.md, Static phase).

The figures of the sections above were measured with the earlier switch drive, whose cross-coupled gates did not switch a 265 ps request completely. The DN switch's path from pump_en is now the same two gates as its path from dn (the dgb NAND and the gn2 inverter), so the advance at the enable should still equal the detector's output delay, but the experiment has not been run again.
