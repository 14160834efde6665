# Model bench

The model bench measures every block that the loop model takes, at the corner and temperature it is run at, writes the loop parameter file, and runs the model on it. It is the command bench `model` (bench/model.py, started by `make -s model-bench`), and its measurements live in bench/blocks.py, which the loop bench also imports. Every figure it prints comes from the simulations of that run. A failed simulation, an unread table, a measurement that does not fit its model or a failed model call stops the bench with a non-zero exit.

Each deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs one ngspice at a time with `set num_threads=1` and trap integration, and is written into $SIGNOFF_DIR with its log and tables. The blocks are the schematics of ip/ with their junction areas and wire loads, and each is loaded as in ip/txpll.spice.

## Measurements

| Block | Deck | What is measured | How |
|---|---|---|---|
| lpf | lpf | R, C1 and C2 | AC admittance of the filter at 0.9 V from 1 kHz to 10 GHz, fitted to C2 in parallel with R and C1 in series (the fit must agree within 2% at every point) |
| cpump | pump | UP, DN and idle current at 0.4, 0.9 and 1.4 V, vmid and the preset path resistance | DC sweeps of vctrl in 25 mV steps, held by a source, every input driven through 1 kohm and two inverters, real cgmbias and cpbias. vmid is where the preset current falls through zero, and the resistance is the slope over vmid plus and minus 50 mV, so it holds the transmission gate and the source resistance of vmid |
| pfd with cpump | pfd | reset pulse, charge and net width at phase errors of 0, 10, 50, 200 and 1000 ps either way, dead zone, locked-cycle charge at the three pump voltages, limited pulse and its charge | one transient of 21 reference cycles at 50 MHz with vctrl held, ref, fb and limit through 1 kohm and an inverter (step below) |
| div2 and divn | div | ring cycles in each fb period, early and late placement, delay | each ratio code from en low, ring stand-in at N times 50 MHz through 500 ohm and two inverters, two whole fb periods, 30 steps a ring cycle |
| vco | ring_B | frequency of every band at 0.4, 0.65, 0.9, 1.15 and 1.4 V | the ring with the real cgmbias floor, div2, outbuf (100 fF a side) and the wire loads of the top, started by `.ic`, 55 steps of a bounding period |

The phase error is t_fb - t_ref, measured at the detector's own inputs. The charge of a cycle is the charge into vctrl from 2 ns before its reference edge to 2 ns before the next one, so the charge at zero error holds the reset pulse and the switch-on charge of that cycle. The model takes the phase curve less its zero-error value and adds pump_cycle_charge_c at its own vctrl. The net width is the up width minus the dn width, and the dead zone is half the phase step between the grid points nearest zero minus half the change of net width across them, floored at zero.

For the limited pulse, limit rises half a cycle before one reference edge is left out. The dn pulse that starts at the fb edge is timed to its fall, wherever that falls, and its charge is taken from 2 ns before the edge to 2 ns after the fall. A limit that fails therefore reads as a pulse of about 20 ns and does not stop the bench.

The detector run takes steps of at most 100 ps, and 5 ps from 50 ps before to 600 ps after each edge of a measured cycle, then 20 ps up to 2.5 ns after it. A plain 50 ps step moved the pulse ends near zero error by up to 6 ps (net width 16.2 ps at -10 ps of error) and the charge that flows back while the switch nodes recover by 0.5 fC from one cycle to the next, so that the charge fell from -10 ps to zero error (scratch runs of the detector deck at tt, 125 C, schematic). With the finer steps the net widths and charges agree with a run at 5 ps throughout within 0.15 ps and 0.03 fC.

The delay of the dividers runs from the ring edge that launched the ck2 edge before fb to the fb edge. Early must rise one ck2 cycle before each fb edge and late one after it, within a quarter of that cycle, and each exactly once a period. The parameter file takes the mean delay over the five codes.

### Ring runs

Once the ring runs, its pfet bias line and floor node move away from their operating point with a time constant of about 1.5 ns. In band 0 at 0.4 V the cycle after 3.3 ns still ran 1.7% fast, and the one after 9 ns 0.02% fast (scratch run of the ring deck at tt, 125 C, 40 periods, schematic). Each run therefore skips 2 ns and times three groups of two cycles, whose frequencies approach the settled value geometrically, and takes the limit by Aitken's extrapolation. Against the last 16 periods of 40-period runs in bands 0 and 14 at 0.4 and 1.4 V this reads within 0.11% (band 0 at 0.4 V), where the plain mean of the same six cycles reads 1.1% fast. Where the groups do not settle geometrically, the last group stands.

The bands run from the slowest. Each point's step is 1/55 of the period of the next slower band at the same voltage, and band 15 chains up its voltages from a first run at 0.4 V. A point with under 45 steps of its own period is run again. A ring that stops, a band that does not speed up with vctrl, and a band that is not slower than the one below it fail the bench.

### Ring lag and detector gain

The ring's lag from vctrl to frequency is measured once a point, in the band that runs at 1.2 GHz nearest 0.9 V, at the voltage where it does (`Blocks.ring_response`: eight 10 mV steps of an ideal vctrl source, the lag being the phase lost against an instant step over the frequency step, doc/notes/vco.md). It enters the file as ring_lag_s.

The detector's gain for the linear figures is its charge slope about the static phase at which the loop locks, not at zero error. The bench first writes params_coarse.txt with the slope fitted to the coarse table at 0.9 V, runs the model's cold start on it to find the band and vctrl at which each ratio code locks, and runs the detector again at each of those voltages (those within 15 mV of each other share one run at their mean). Each run holds vctrl there and steps five errors at -50, -25, 0, 25 and 50 ps about the coarse static phase, and the static phase is the zero of the charge between the points around it. A static phase that lands more than 5 ps from the grid's centre is run once more about itself. The slope is the least-squares line through the five points (`Blocks.detector_gain`, `locked_gain`). The file takes the voltages, slopes and static phases as pfd_gain_vctrl_v, pfd_gain_slope_a and pfd_gain_static_s, and the model interpolates slope over Icp between them.

## Parameter file

The bench writes $SIGNOFF_DIR/params.txt in the loop parameter format, one parameter a line in SI units. When you need the typical parameter file again, `make model-params` runs the bench at tt and 27 C through `signoff sim` and copies the file to model/params/tt.txt, whose first line names that command. The loop bench takes its filter, pump and detector figures from the same functions at its own locked voltage.

## Model calls

The bench then runs `build/model/txpll_model` with `check`, `coldstart`, `holdover`, `margin` and `searched` on the file. Each call's output is kept in model_COMMAND.log beside it, and the first cold start's in model_coldstart_coarse.log. The bench prints cold_start_us, holdover_drift_pct, phase_margin_min_deg, margin_searched_deg, crossover_low_mhz, crossover_high_mhz, detector_gain_ratio, kvco_over_f_spread and icp_r_v as the model prints them (model/README.md defines them), the block figures below, measure_cpu_s (the measurements alone) and bench_cpu_s (the bench and its children).

| Figure | Meaning |
|---|---|
| filter_r_kohm, filter_c1_pf, filter_c2_pf | the fitted filter |
| pump_up_ua_09, pump_dn_ua_09 | pump currents at 0.9 V |
| pump_idle_max_na | largest idle current magnitude over the three voltages |
| cycle_charge_max_fc | largest locked-cycle charge magnitude over the three voltages |
| reset_ps, dead_zone_ps | detector reset pulse and dead zone |
| limited_pulse_ns, missing_edge_charge_fc | dn pulse after a missing reference edge with limit high, and its charge |
| div_delay_ps | mean divider delay |
| band0_ghz_14, band15_ghz_04 | band 0 at 1.4 V and band 15 at 0.4 V |
| vmid_v, preset_r_kohm | preset voltage and path resistance |
| ring_lag_ns | the ring's lag from vctrl to frequency at the 1.2 GHz lock |
| static_phase_min_ps, static_phase_max_ps | least and greatest static phase over the searched lock voltages |

You can run one point with

```
signoff sim signoff/txpll.toml model --corner tt --at temp=-40 -j 1 --out build/signoff/model-tt
```

To rerun one of the bench's decks by hand, set SPICE_USERINIT_DIR to the spice folder of that signoff run, whose .spiceinit sets ngbehavior=hsa. In a scratch run without it at tt and 125 C, band 8 of the ring sped up and stopped after eight edges at 0.9 V, and ran again when its 4-finger band switches were written without nf, while the unchanged deck under signoff ran at 1.119 GHz.

You run the tests of the measurements with `python3 -m unittest tests/test_blocks.py tests/test_model_bench.py`. Their tables are written by tests/cases/blocks/make_cases.py, and the stand-in model program that they call is tests/cases/blocks/fake_model.py.

## Bench library

The functions that every bench shares are kept in bench/benchlib, and no bench carries its own copy of them. bench/blocks.py keeps the decks and their figures.

| Module | Contents |
|---|---|
| benchlib | MeasureError, which every module below raises |
| benchlib.wrdata | `read` and `columns` of wrdata tables, with or without a header line |
| benchlib.waves | `crossings`, `pulses`, `one_pulse`, `overlap`, `integral`, `first_after`, `last_before` |
| benchlib.spice | `run` of one deck through ngspice with its failure check, and the unchecked `execute` |
| benchlib.params | `format_params`, `write_params` and `read_params` of the loop parameter file |
| benchlib.model_program | `call` of build/model/txpll_model, and `figures`, the one reader of its `name = value` lines |

`spice.run` writes the deck, removes the files that its wrdata, write and redirected print lines name, runs ngspice in batch and fails on a non-zero exit, on an output file that is missing or empty, and on a log line that starts with "error" or "fatal" or holds "timestep too small", "singular matrix", "simulation(s) aborted", "simulation interrupted" or "iteration limit reached". ngspice can print these and still exit with 0. "Dynamic gmin stepping failed" is not a failure, because source stepping then finds the operating point (ring runs at ff_cold print it).

A sample that lies exactly on the level belongs to neither side in `crossings`. A wave that passes through the level therefore crosses once, at that sample, and one that only touches the level does not cross. The earlier copies compared with > (a touch from above read as a falling and a rising edge at the same time) or with >= (a touch from below read as a pulse of zero width). On every voltage table of the CI run on commit 644fb96 (717 tables, 1604 columns at vdd/2) all three give the same edges.

`model_program.call` logs the command line, the output and the errors of each call (model_COMMAND.log for the model bench, model_transfer.log for the jitter bench, model_RUN.log for the loop bench). The tests of the library are in tests/test_benchlib.py, with its logs and a stand-in ngspice in tests/cases/benchlib.

## CPU

The budget is 8 minutes of CPU a point, model included. On commit 06dadcc the bench took 225 to 269 s a point, of which the ring lag took about 20 to 40 s and the detector gain runs 25 to 40 s each (two to four a point). The runs below are older. In the runs below the ring took 169 to 266 s, the detector 63 to 90 s, the dividers 53 to 67 s, the pump 4 to 10 s and the model about 10 s. The most was 413.9 s in all, at ff_cold and -40 C, where the ring runs fastest. All were measured on the shared machine with other simulations running.

## Results

Every point below comes from `signoff sim signoff/txpll.toml model --corner CORNER -j 2`, run once at each corner on the shared machine. The block measurements are of the schematic.

Loop rows, from the model on the parameters that the same run measured:

| Corner | Temp | cold_start_us | holdover_drift_pct | phase_margin_min_deg | bench_cpu_s |
|---|---|---|---|---|---|
| tt | -40 C | 7.30 | 1.645 | 29.68 | 407.8 |
| tt | 125 C | 7.94 | 1.848 | 28.14 | 370.3 |
| ss_hot | -40 C | 9.54 | 1.613 | 27.67 | 336.6 |
| ss_hot | 125 C | 9.70 | 2.227 | 28.26 | 312.0 |
| ff_cold | -40 C | 6.98 | 2.383 | 31.02 | 413.9 |
| ff_cold | 125 C | 6.96 | 2.443 | 28.81 | 350.7 |
| tt | 27 C | 7.78 | 1.717 | 30.25 | 368.2 |

The tt row at 27 C is the run of `make model-params` that wrote model/params/tt.txt. The specification's limits are 25 us for cold start and 2% for holdover, and 55 degrees for the phase margin, which is a stretch row.

Block figures of the same runs, schematic:

| Corner | Temp | R (kohm) | C1 (pF) | C2 (pF) | Iup, Idn at 0.9 V (uA) | reset (ps) | limited pulse (ns) | its charge (fC) | divider delay (ps) | band 0 at 1.4 V (GHz) | band 15 at 0.4 V (GHz) | vmid (V) | preset path (kohm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 6.837 | 45.47 | 2.995 | 48.9, 50.3 | 266.9 | 0.605 | -30.8 | 494.6 | 3.008 | 0.363 | 0.895 | 5.27 |
| tt | 125 C | 7.432 | 45.47 | 2.995 | 74.8, 75.9 | 278.6 | 0.627 | -47.8 | 524.1 | 2.724 | 0.451 | 0.898 | 5.85 |
| ss_hot | -40 C | 7.657 | 51.02 | 3.356 | 41.6, 42.9 | 346.9 | 0.799 | -34.3 | 648.7 | 2.341 | 0.260 | 0.850 | 6.22 |
| ss_hot | 125 C | 8.324 | 51.02 | 3.356 | 64.6, 65.9 | 343.5 | 0.790 | -53.4 | 659.2 | 2.233 | 0.346 | 0.854 | 6.93 |
| ff_cold | -40 C | 5.930 | 40.22 | 2.652 | 59.0, 60.5 | 218.0 | 0.468 | -28.3 | 395.9 | 3.798 | 0.510 | 0.939 | 4.49 |
| ff_cold | 125 C | 6.445 | 40.22 | 2.652 | 88.5, 89.6 | 235.3 | 0.498 | -43.9 | 432.3 | 3.281 | 0.581 | 0.944 | 5.00 |

No point showed a dead zone, every ratio code counted 2 (8 + K) ring cycles in both fb periods with its strobes in place, and the idle current stayed within 2.3 pA at -40 C and 23 pA at 125 C. The reset pulse and the limited pulse agree within 2 ps with the pfd bench figures in the pfd notes, and band 0 at ss_hot and 125 C within 0.2% with the osc bench figure in the vco notes.

## Fault

tests/faults/fault_circuit_model.patch connects the gate of the dn keep NAND in ip/pfd.spice to the up timer instead of the dn timer, as if the dn side had been copied from the up side without renaming. In lock every pulse ends before either timer runs out, so lock is unaffected. After a missing reference edge the dn pulse is then never cut and runs until the next reference edge, so the model pumps until the loss-of-reference gate acts. On a patched copy of the project, `signoff sim signoff/txpll.toml model --corner tt -j 1` read:

| Temp | limited_pulse_ns | missing_edge_charge_fc | holdover_drift_pct |
|---|---|---|---|
| -40 C | 20.26 (0.605 unpatched) | -998.2 (-30.8) | 13.84 (1.645) |
| 125 C | 20.29 (0.627) | -1513.8 (-47.8) | 17.33 (1.848) |

## Findings

The model rows at these points are findings for the loop, not for the bench.

- The holdover row is missed at ss_hot and 125 C (2.227%, ratio 0, a 19 us outage) and at ff_cold at both temperatures (2.383% and 2.443%, ratio 0, 5 us outages). In those cold starts ratio 0 locks at 0.63 to 0.65 V (band 7 at ss_hot, band 15 at ff_cold).
- The phase margin is 27.7 to 31.0 degrees at every point. The least margin is always a band that locks at 0.40 to 0.47 V, where the ring's gain is 1.0 to 2.1 GHz/V and the crossover rises to 5 to 6.4 MHz.
- At -40 C the idle current reads 1 to 2 pA of either sign in proportion to vctrl - 0.9 V, which is the simulator's minimum conductance. It only bounds the true leakage from above.
