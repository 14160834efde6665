# Loop model

The loop model is an event-driven C++17 program that closes the PLL around the Verilated controller (rtl/txpll_ctrl.sv). Its events are reference edges, ring phase targets of the dividers, divider output edges and detector transitions. Between two events the pump current is constant, and the second-order filter and the ring's own control voltage v_r are solved in closed form. The ring runs at f(band, v_r), where ring_lag_s dv_r/dt = vctrl - v_r, and its phase is integrated with Gauss-Legendre quadrature. An fb edge therefore lands within 0.1 ps of its exact time over a reference cycle.

Every block enters through figures that the block benches measure at one corner, written to a parameter file. The model holds no circuit figure of its own.

## Blocks

| Block | Model |
|---|---|
| Ring | ring_band_B_hz against ring_vctrl_v, joined by a monotone cubic (PCHIP) and extended along the end slopes, times a scale factor that a testbench can set, driven through a first-order lag of ring_lag_s from vctrl |
| div2 and divn | fb rises N ring cycles after the previous count boundary plus div_delay_s and stays high for the first half of the count in whole ck2 cycles. early and late are fb moved by one ck2 cycle either way. |
| Ratio | read from the controller two ck2 cycles after each count starts, so a ratio set on an fb edge changes the count in progress and a later one changes the next count |
| Detector | tri-state, with the measured reset pulse and dead zone. upreq and dnreq are the raw requests and stay high until the reset. |
| Pump | UP and DN currents against vctrl during the leading pulse. At the second edge the reset overlap is given the rest of the charge of pfd_charge_c at that phase error, with the locked-cycle charge in place of the table's charge at zero error. pump_idle_a flows whenever en is high. |
| Limit | while limit is high a pulse carries pfd_missing_edge_charge_c over pfd_limited_pulse_s and ends there, and its request stays high for the controller |
| Preset | vctrl is tied to vmid_v through preset_r_ohm while preset and en are high |
| Controller | rtl/txpll_ctrl.sv through Verilator, evaluated at every change of its inputs, or a held controller whose outputs the caller sets |

Beyond the table of pfd_charge_c the charge grows with the pump current at the present vctrl. A pump that is enabled during a request pumps from that moment, so its charge is counted from there.

The linear figures (margin, searched and transfer) take the detector's gain from its own group instead of pfd_charge_c, because the loop locks at its static phase and not at zero error.

| Parameter | Meaning |
|---|---|
| ring_lag_s | time constant of the first-order lag from vctrl to the ring frequency, at least 0 and below 100 ns (ring group) |
| pfd_gain_vctrl_v | control voltages at which the detector gain was measured, rising, one or more |
| pfd_gain_slope_a | charge slope about the locked static phase at each voltage, positive, in C per s of phase error |
| pfd_gain_static_s | locked static phase t_fb - t_ref at each voltage |

The detector gain at a voltage v is the ratio slope / Icp at each measured voltage, interpolated linearly in v and held at the end values beyond them, times Icp at v. Icp is (pump_up_a + pump_dn_a) / 2 from the pump tables.

## Building and running

You build the program with `make model`. It verilates rtl/*.sv into build/model/vl and links build/model/txpll_model and the library build/model/libtxpll_model.a, which other C++ testbenches can link with the Verilator objects.

| Call | Prints |
|---|---|
| `txpll_model check PARAMS` | fb periods and strobes at each ratio code, the limited pulse, `check_failures` |
| `txpll_model coldstart PARAMS [RATIO]` | per ratio code the band, vctrl, lock and `cold_start_us_rK`, then `cold_start_us` |
| `txpll_model holdover PARAMS` | one line a case with the excursion of each stretch (stop, return, second loss), then `holdover_drift_pct` |
| `txpll_model margin PARAMS` | per ratio code and usable band the lock voltage, ring gain, detector gain, crossover and margin, then `phase_margin_min_deg` |
| `txpll_model searched PARAMS` | per ratio code the searched band, lock voltage, Kvco, Kvco/f, Icp, Icp R, detector gain, static phase, crossover and margin, then the six figures of the searched bands |
| `txpll_model step PARAMS RATIO BAND VSTART STEP_S CYCLES [SMALL_STEP_S SMALL_CYCLE]` | one line a reference cycle (`cycle error_s vctrl_v`), then `vlock_v` |
| `txpll_model transfer PARAMS RATIO BAND VLOCK OFFSET_HZ...` | one line an offset with the three closed-loop transfers, then `crossover_hz`, `phase_margin_deg`, `charge_slope_a`, `detector_gain_ratio`, `ring_gain_hz_per_v` and `ring_lag_s` |

Progress goes to standard error. A missing or malformed parameter ends the call with status 2 and names the parameter, a failed check or figure with status 1. coldstart, holdover, margin and searched run the check first.

The make targets `model-step` and `model-coldstart` take PARAMS (default model/params/tt.txt), RATIO, BAND, VSTART, STEP and CYCLES:

```
make model-step PARAMS=model/params/tt.txt RATIO=4 BAND=7 VSTART=0.8866 STEP=1e-9 CYCLES=60
make model-coldstart RATIO=2
```

`make model-test` builds and runs the model's own tests against the hand-written cases in tests/cases/model/.

## Parameters each call reads

| Call | Groups |
|---|---|
| check | div_cycles_rK, div_strobes_rK, pfd_limited_pulse_s, pfd_missing_edge_charge_c |
| coldstart, holdover | every parameter of the file format, with vmid_v and preset_r_ohm |
| margin | the filter, the ring, the pump, the detector gain and the check's parameters |
| searched | every parameter of the file format |
| step | the filter, the ring in the band given, the pump, the detector and div_delay_s |
| transfer | the filter, the ring in the band given, the pump and the detector gain |

The check fails unless every div_cycles_rK value is within 0.05 of 2(8 + K), every div_strobes_rK is 1, and pfd_missing_edge_charge_c is negative (a DN pulse).

## Figures

| Figure | Definition |
|---|---|
| cold_start_us | From en rising, with the reference running and the filter discharged to 0 V, to the end of the first reference period after which the ring's mean frequency over every later period stays within 100 ppm of N x 50 MHz. The run lasts 60 us after en, and a ratio that is outside 100 ppm at its end fails. Worst of the ratio codes run. |
| holdover_drift_pct | Largest abs(f - f_locked) / f_locked of the ring, sampled at every event, from the stop of the reference to 20 us later or 10 us after the last return, whichever is later. f_locked is the mean over the ten periods before the stop. Worst over the five ratio codes and 34 cases each (see below). |
| phase_margin_min_deg | Least margin of the sampled loop over every band and ratio code whose target lies within the band's range over 0.4 to 1.4 V. The ring gain is the slope at the band's lock voltage, with the ring lag, and the detector gain is taken at that voltage. |
| margin_searched_deg | Least margin of the sampled loop over the five ratio codes, each at the band that the search picks in its cold start and at the mean vctrl over the last reference period of that run (60 us after en) |
| crossover_low_mhz, crossover_high_mhz | least and greatest crossover of the sampled loop over the same five locks |
| detector_gain_ratio | detector slope over Icp at each lock voltage, the one furthest from 1 by abs(ln ratio), so that 0.79 and 1.24 give 0.79 |
| kvco_over_f_spread | largest over least Kvco / (N x 50 MHz) at the five locks |
| icp_r_v | Icp times filter_r_ohm at the lock voltage of ratio code 4 (N = 24). The ratio lines give it at every ratio code. |
| vlock_v | vctrl half a period after the last reference edge of the step |

A ratio that is not within 100 ppm at 60 us, or whose lock output is low there, fails the searched call, and so does a lock voltage outside 0.4 to 1.4 V, which the ring table reaches only by extrapolation, and a loop with no crossover below 25 MHz in margin or searched.

Each holdover case starts from a cold start at the ratio, so the band is the one that the search picks. The cases are:

- the reference stopped at eight phases, each 9/8 of a period later than the one before
- outages of 1, 5 and 19 us with the return at eight phases over one period
- an outage of 1 us, a second loss 1 us after the return and a second outage of 5 us, at two return phases

## Sampled loop

The detector compares the phases once a reference period and hands the filter one charge packet of about slope x error, so the loop is sampled at 50 MHz. The continuous loop gain is

L(s) = slope Z(s) Kvco / (N s) / (1 + s ring_lag_s)

with the detector slope in A (C per s of phase error), Z(s) the filter's impedance at vctrl (C2 beside R in series with C1) and Kvco in Hz/V. The loop that the charge packets close is the alias sum

Ld(w) = sum over every k of L(j(w + 2 pi k fref))

which the model computes in closed form. L is split into A/s^2 + B/s and one term for each simple pole, the filter's at 1/(R Cs) with Cs = C1 C2 / (C1 + C2) and the lag's at 1/ring_lag_s, and each term is summed over k with sum 1/(x + j k ws) = (T/2) coth(x T/2) and sum 1/(x + j k ws)^2 = (T/2)^2 / sinh^2(x T/2), where T = 1/fref and ws = 2 pi fref. The single-pole residues add to zero, so the sum converges. With ring_lag_s = 0 the lag's pole is left out, and when the two poles lie within 1e-4 of each other (relative to their mean) their pair is summed through the derivative at their mean.

The crossover is where |Ld| = 1, searched on a log grid from 50 Hz up to fref/2, and the margin is 180 degrees plus the phase of Ld there, unwrapped from far below the loop. A loop whose |Ld| stays above 1 up to fref/2, or crosses 1 more than once, has no margin, and the call fails. Ld is real at fref/2. A half-period delay e^(-sT/2) in place of the sum understates the margin, by 3.1 to 15.7 degrees over the usable bands of tests/cases/model/typical.txt, because the sum of the A/s^2 term carries no phase at all.

The unit tests hold Ld against a term-by-term alias sum and the impulse-invariant z-transform, and the step call's answer to a 2 ps step after lock against the impulse-sampled loop's within 1% of the step over 80 cycles.

## Closed-loop transfers

The transfer call linearises the loop at VLOCK in one band, with the detector gain and the ring gain and lag there. For each offset it prints one line:

```
offset 1.000000000e+05 reference 5.852374577e+02 current 6.105888564e+12 ring 6.599102704e-05
```

| Column | Transfer to the output phase | Squared magnitude of |
|---|---|---|
| reference | reference phase, or detector and divider timing as phase at 50 MHz | N L / (1 + Ld) |
| current | noise current into vctrl, in rad^2 per A^2 | Z(s) 2 pi Kvco / s / (1 + s ring_lag_s) (1 - L / (1 + Ld)) |
| ring | free-running ring phase | 1 - L / (1 + Ld) |

These are the sampled loop's transfers for a source at the offset whose aliases are not folded back, that is the output at the source's own frequency. The current enters at vctrl and reaches the ring through its lag. Far below crossover the reference column tends to N^2 and the ring column to zero, and far above it the reference column falls to zero and the ring column tends to one. The jitter bench writes a file with the ring in the locked band alone, three points around the lock voltage, the pump and detector gain at that voltage, and calls `transfer` at the 1.2 GHz lock.

## Cold-start trace

When TXPLL_COLDSTART_TRACE names a file, coldstart also writes a trace there, one row a reference period after en for each ratio code run. The printed lines and figures do not change.

| Column | Meaning |
|---|---|
| ratio | ratio code |
| time_us | end of the period, counted from en rising |
| vctrl_v | vctrl at that moment |
| ring_hz | mean ring frequency over the period |
| band | band code from the controller |
| lock | lock output of the controller |

The file starts with a comment line that names the call and the parameter corner, then the column names. A path that cannot be written ends the call with status 1 before any run.

```
TXPLL_COLDSTART_TRACE=build/coldstart_r4.csv build/model/txpll_model coldstart model/params/tt.txt 4
```

## Step comparison

The step call reproduces the transistor loop bench. The controller's outputs are held at the band and ratio with preset and limit low. A first run without a reference finds the fb edge that ends the first whole count. In the second run pump_en rises 25 ps before that edge, at the middle of the bench source's 50 ps ramp, and the first reference edge arrives STEP_S after it. Each reference edge is paired with its nearest fb edge, as bench/phase.py pairs them. Note that dnreq is already high from the earlier fb edges when the pump is enabled, as it is in the transistor run, so the first DN pulse runs from the pump's enable to the reference edge.

With SMALL_STEP_S and SMALL_CYCLE given, every reference edge from the comparison of index SMALL_CYCLE on (0-based, the index of the printed lines) comes SMALL_STEP_S later, so a positive small step makes t_fb - t_ref fall by that much at that comparison. The lines before it are the same as without the small step. SMALL_CYCLE must be below CYCLES and abs(SMALL_STEP_S) below a quarter of the reference period. The loop bench uses it for a 50 ps step after about 50 cycles of lock:

```
build/model/txpll_model step PARAMS 4 7 0.8866 1e-9 100 50e-12 50
```

## Limits of the model

- The ring has no noise, and its frequency follows vctrl through one first-order lag. set_vctrl starts the ring settled at the new voltage.
- A ratio that changes late in a count takes effect at the next count, where divn can give one count of mixed length instead.
- Below the lowest ring_vctrl_v the ring frequency is extended along the end slope and kept above a quarter of the band's lowest figure, since the floor current keeps the ring running.
- Pump currents are re-read from vctrl at least every 2 ns, and the pump's switching charge enters only through the pfd_charge_c table and the locked-cycle charge.
- The pulse charge follows the measured table point by point, so a scatter of about 1 fC near zero error moves the locked phase by a few picoseconds.
- The margin and the transfers take each comparison as an impulse of charge. The pulse widths of a locked loop are tens of picoseconds against a 20 ns period, so the difference is small, but a step of nanoseconds switches the pump for longer and is not linear.
- The linear figures use the detector gain about the locked static phase, while the event loop uses the pfd_charge_c table. The two agree only as far as the bench's table and its gain runs agree.
