# Loop model

The loop model is an event-driven C++17 program that closes the PLL around the Verilated controller (rtl/txpll_ctrl.sv). Its events are reference edges, ring phase targets of the dividers, divider output edges and detector transitions. Between two events the pump current is constant, the second-order filter is solved in closed form, and the ring phase is integrated from f(band, vctrl) with Gauss-Legendre quadrature. An fb edge therefore lands within 0.1 ps of its exact time over a reference cycle.

Every block enters through figures that the block benches measure at one corner, written to a parameter file. The model holds no circuit figure of its own.

## Blocks

| Block | Model |
|---|---|
| Ring | ring_band_B_hz against ring_vctrl_v, joined by a monotone cubic (PCHIP) and extended along the end slopes, times a scale factor that a testbench can set |
| div2 and divn | fb rises N ring cycles after the previous count boundary plus div_delay_s and stays high for the first half of the count in whole ck2 cycles. early and late are fb moved by one ck2 cycle either way. |
| Ratio | read from the controller two ck2 cycles after each count starts, so a ratio set on an fb edge changes the count in progress and a later one changes the next count |
| Detector | tri-state, with the measured reset pulse and dead zone. upreq and dnreq are the raw requests and stay high until the reset. |
| Pump | UP and DN currents against vctrl during the leading pulse. At the second edge the reset overlap is given the rest of the charge of pfd_charge_c at that phase error, with the locked-cycle charge in place of the table's charge at zero error. pump_idle_a flows whenever en is high. |
| Limit | while limit is high a pulse carries pfd_missing_edge_charge_c over pfd_limited_pulse_s and ends there, and its request stays high for the controller |
| Preset | vctrl is tied to vmid_v through preset_r_ohm while preset and en are high |
| Controller | rtl/txpll_ctrl.sv through Verilator, evaluated at every change of its inputs, or a held controller whose outputs the caller sets |

Beyond the table of pfd_charge_c the charge grows with the pump current at the present vctrl. A pump that is enabled during a request pumps from that moment, so its charge is counted from there.

## Building and running

You build the program with `make model`. It verilates rtl/*.sv into build/model/vl and links build/model/txpll_model and the library build/model/libtxpll_model.a, which other C++ testbenches can link with the Verilator objects.

| Call | Prints |
|---|---|
| `txpll_model check PARAMS` | fb periods and strobes at each ratio code, the limited pulse, `check_failures` |
| `txpll_model coldstart PARAMS [RATIO]` | per ratio code the band, vctrl, lock and `cold_start_us_rK`, then `cold_start_us` |
| `txpll_model holdover PARAMS` | one line a case with the excursion of each stretch (stop, return, second loss), then `holdover_drift_pct` |
| `txpll_model margin PARAMS` | per ratio code and usable band the lock voltage, ring gain, crossover and margin, then `phase_margin_min_deg` |
| `txpll_model step PARAMS RATIO BAND VSTART STEP_S CYCLES` | one line a reference cycle (`cycle error_s vctrl_v`), then `vlock_v` |
| `txpll_model transfer PARAMS RATIO BAND VLOCK OFFSET_HZ...` | one line an offset with the three closed-loop transfers, then `crossover_hz`, `phase_margin_deg`, `charge_slope_a` and `ring_gain_hz_per_v` |

Progress goes to standard error. A missing or malformed parameter ends the call with status 2 and names the parameter, a failed check or figure with status 1. coldstart, holdover and margin run the check first.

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
| margin | the filter, the ring, the detector table and reset pulse, and the check's parameters |
| step | the filter, the ring in the band given, the pump, the detector and div_delay_s |
| transfer | the filter, the ring in the band given and the detector table |

The check fails unless every div_cycles_rK value is within 0.05 of 2(8 + K), every div_strobes_rK is 1, and pfd_missing_edge_charge_c is negative (a DN pulse).

## Figures

| Figure | Definition |
|---|---|
| cold_start_us | From en rising, with the reference running and the filter discharged to 0 V, to the end of the first reference period after which the ring's mean frequency over every later period stays within 100 ppm of N x 50 MHz. The run lasts 60 us after en, and a ratio that is outside 100 ppm at its end fails. Worst of the ratio codes run. |
| holdover_drift_pct | Largest abs(f - f_locked) / f_locked of the ring, sampled at every event, from the stop of the reference to 20 us later or 10 us after the last return, whichever is later. f_locked is the mean over the ten periods before the stop. Worst over the five ratio codes and 34 cases each (see below). |
| phase_margin_min_deg | Least margin over every band and ratio code whose target lies within the band's range over 0.4 to 1.4 V. The ring gain is the slope at the lock voltage, the detector gain is a least-squares line through the points of pfd_charge_c within 60 ps of zero error (at least three, on both sides), and the reference sampling is a delay of half a reference period. |
| vlock_v | vctrl half a period after the last reference edge of the step |

Each holdover case starts from a cold start at the ratio, so the band is the one that the search picks. The cases are:

- the reference stopped at eight phases, each 9/8 of a period later than the one before
- outages of 1, 5 and 19 us with the return at eight phases over one period
- an outage of 1 us, a second loss 1 us after the return and a second outage of 5 us, at two return phases

## Closed-loop transfers

The transfer call linearises the loop at the lock voltage of one band, with the open loop G of the margin figure: the charge slope of pfd_charge_c, the filter, the ring gain at VLOCK over N, and half a reference period of delay. For each offset it prints one line:

```
offset 1.000000000e+05 reference 5.854843578e+02 current 6.420554438e+12 ring 6.939186280e-05
```

| Column | Transfer to the output phase | Squared magnitude of |
|---|---|---|
| reference | reference phase, or detector and divider timing as phase at 50 MHz | N G / (1 + G) |
| current | noise current into vctrl, in rad^2 per A^2 | Z(s) 2 pi Kvco / s / (1 + G) |
| ring | free-running ring phase | 1 / (1 + G) |

Z(s) is the filter's impedance at vctrl (C2 beside R in series with C1) and Kvco is in Hz/V. Far below crossover the reference column tends to N^2 and the ring column to zero, and far above it the reference column falls to zero and the ring column tends to one. The jitter bench writes a file with the ring in the locked band alone, three points around the lock voltage, and calls `transfer` at the 1.2 GHz lock.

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

## Limits of the model

- The ring has no noise, and its frequency follows vctrl at once.
- A ratio that changes late in a count takes effect at the next count, where divn can give one count of mixed length instead.
- Below the lowest ring_vctrl_v the ring frequency is extended along the end slope and kept above a quarter of the band's lowest figure, since the floor current keeps the ring running.
- Pump currents are re-read from vctrl at least every 2 ns, and the pump's switching charge enters only through the pfd_charge_c table and the locked-cycle charge.
- The pulse charge follows the measured table point by point, so a scatter of about 1 fC near zero error moves the locked phase by a few picoseconds.
- The transfer call is the linear loop with the reference sampling taken as a delay. That is accurate well below the detector's Nyquist rate of 25 MHz and only a rough guide near it.
