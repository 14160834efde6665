# Ring phase noise

The free-running phase noise of the ring is estimated at the point where the loop locks, from an impulse sensitivity function (ISF) measured with small charge kicks and from the device noise that `.noise` gives at the bias points of the cycle. bench/ring_noise.py finds the locked point and computes the noise there. Both parts run in the ring deck of bench/blocks.py, which holds the ring with the real cgmbias and cpbias, div2, outbuf, the divn clock load and the top's wire loads. vctrl is held by the deck's own ideal source, so the pump and filter add nothing here. Their noise is a separate share of bench/jitter.py.

The module gives two functions, which bench/jitter.py calls.

| Function | Returns |
|---|---|
| `locked_point(bench, target_hz=1.2e9)` | band, vctrl, gain_hz_per_v, frequency_hz and vmid of the locked point, the search trials and the CPU seconds |
| `ring_phase_noise(bench, band, vctrl, offsets_hz)` | offsets_hz, s_phi and its thermal and flicker parts (one-sided, rad^2/Hz), the parts of each node and bias line, the ISF, the ring frequency, scalar figures and the CPU seconds |

## Locked point

vmid is read from an operating point of the real cgmbias. The band is then searched as rtl/txpll_seq.sv searches it. The search starts at code 1000 with vctrl at vmid. For each bit from b3 down, the bit under trial is cleared when the ring runs slower than 1.2 GHz, because the detector then asks up more often, and the next lower bit is set for the next trial. Each trial is one ring run of 55 steps over 1.4 target periods. The search always ends on a band that it has timed.

In that band, two runs 20 mV either side of a first estimate give the crossing of 1.2 GHz and the gain. A third run at the crossing must land within 2 mV of the target (the miss is the frequency error divided by the gain), or the pair is moved and run again, at most three times. The lock runs take 100 steps a cycle. At about 43 steps a cycle the ring reads 0.16% slow, which moves the lock voltage by 2.7 mV.

## Impulse sensitivity

Every ring node (r0, r1 and r2) takes 12 kicks, so that the run holds 36. A kick is a triangular current pulse of 2 fC with a 20 ps base, injected from ground into the node. The nodes take turns, one kick every 1.5 cycles, and each node steps through the cycle in twelfths. A clean run of the same deck, with the kick sources at zero amplitude, gives the reference edges. Because both runs have the same breakpoints they agree exactly up to the first kick, and the bench fails when they differ there by more than 0.02 ps. Both runs take 200 steps a cycle with trap.

The delay of every crossing of vdd/2 (both directions on r0, r1, r2 and ck) is the kicked time minus the clean time. After each kick the delay is averaged from 0.85 cycle after it to one eighth of a cycle before the next kick, and the shift of the kick is the change of that mean. The ISF of node j is

    h_j(phi) = shift / q   (s/C, positive for later edges)

where phi is the kick's phase after the last rising edge of r0 in the clean run. The kick plan uses a period measured beforehand at 100 steps a cycle, and every phase is measured afterwards, so a small error in that period only moves the phases.

The bench prints the largest spread of the delays within one window (isf_window_spread_ps) and the symmetry of the three nodes (isf_symmetry_pct), which is the rms difference between each node's h and that of r0 moved by a third of a cycle, as a share of the rms of r0's h.

### Linearity and settling

The kick size was checked once at tt, band 7, 0.8874 V, with six kicks on r0 across the cycle and eight cycles between kicks (runs made by hand in the ring deck, uncommitted tree). The shift per fC at three kick sizes:

| Phase (cycles) | 1 fC (ps/fC) | 2 fC (ps/fC) | 4 fC (ps/fC) |
|---|---|---|---|
| 0.05 | -0.160 | -0.160 | -0.160 |
| 0.20 | -1.119 | -1.120 | -1.123 |
| 0.35 | -0.873 | -0.850 | -0.799 |
| 0.50 | 0.142 | 0.150 | 0.173 |
| 0.65 | 0.810 | 0.821 | 0.839 |
| 0.80 | 0.974 | 0.970 | 0.965 |

At 2 fC the shift differs from the 1 fC shift by at most 2.7% where |h| is above 0.4 ps/fC, and by 0.008 ps/fC where the ISF crosses zero. The rms difference over the six phases is 1.6% of the ISF's rms. At 4 fC the difference grows to 8.5%, so the bench uses 2 fC.

In the same runs the delay came within 0.5% of its final value by 0.85 cycle after the kick. A slow tail of up to 0.03 ps follows over the next seven cycles while the bias lines recover. At ss_hot the first edge of a window can still lag by up to 0.13 ps of a 4.1 ps delay, which moves a window's mean by about 1%.

## Device noise

For each kick a `.noise` run holds r0, r1, r2, vbp and ifloor with DC sources at the voltages of the clean run at the kick's time. The output is the current into the hold of the kicked node, read through a 1 ohm CCVS, so the run gives the noise current that the devices push into that node at that bias point. The starved rails (sp, sn) and the band capacitor plates find their own DC levels. ngspice writes each transistor's flicker part (its `1overf` vector) when the noise command is given a summary count. The white part of a node is the total less all flicker parts at 200 MHz. The sweep runs at 4 points a decade from two thirds of the lowest offset to 300 MHz, and the PSDs are interpolated on log scales. The default sparse solver is kept, because KLU breaks `.noise`.

vbp and ifloor are held because their noise reaches all three stages at once. Two more `.noise` runs read the noise current into each of these holds, and four ring runs give the frequency change per ampere pushed into each line (K_b, from plus and minus 2 uA into vbp and 0.5 uA into ifloor). The ifloor line carries the noise of the vco's floor diode (xmfd) and of cgmbias through its ifloor mirror. It is counted here as part of the ring's supply of floor current, and it is left out of the pump and bias share of bench/jitter.py. cgmbias's core also feeds iref and so the pump, and that correlation is ignored. At tt cgmbias gives 6% of the ifloor flicker current.

The method was checked once in a unit-level deck at tt and 27 C. A 10 kohm resistor held at both ends gives 1.2875e-12 A/rtHz, which is 4kT/R. An nfet_01v8 of 4/0.3 at Vgs 0.8 V and Vds 0.9 V gives 4.04e-12 A/rtHz of channel thermal noise with gm = 0.509 mS, which is 4kT gamma gm with gamma = 1.93 (the kit's tnoimod 1 model at this length). Its flicker falls by 8.4 dB a decade, not 10.

## Combination

With h_j(phi) the ISF of node j, S_j,w(phi) the white noise current into node j and S_d(phi, f) the flicker current of transistor d into its node j(d), the excess-time PSD of the free-running ring is

    S_tau(f) = [ sum_j <h_j^2 S_j,w> + sum_d ( <h_j(d) sqrt(S_d(f))> )^2 ] / (2 pi f)^2

where <> is the mean over one cycle, taken by the trapezoid rule over the measured phases. The bias lines add their noise currents S_b through their gains. The one-sided phase PSD at the ring output is then

    s_phi(f) = (2 pi f0)^2 S_tau(f) + sum_b K_b^2 S_b(f) / f^2

with f0 the ring frequency of the clean run. The flicker term is summed over transistors rather than over nodes. The pull-up and pull-down devices of a node are independent sources that conduct in opposite halves of the cycle, where h has opposite signs. If their flicker were summed into one node PSD before the mean, each would cancel the other's upconversion. A transistor of one stage pushes noise into its own output node only, because every ring node is held. The white term gives the same result either way. In this ring the pfets' flicker is small and the nfets of a stage conduct in the same half of the cycle, so the two forms differ by only 0.3 dB at tt and 0.4 dB at ss_hot (1 MHz, ring nodes only, from the runs below).

Offsets of 100 kHz to 25 MHz are 48 or more times below f0, so the flicker of the bias lines is treated as quasi-static. The fold-down of white noise from the ring's harmonics is counted for the ring nodes through <h^2>, but not for the bias lines, whose own poles lie at a few hundred MHz.

### Floor line at the mirror gates

The floor mirrors take their gates from floorgate, which a filter of about 22 kohm and 6 pF separates from ifloor (Ring oscillator note, section Floor-current noise). Held at the pin, the ifloor line would miss both the filter and the filter resistor's own noise. When the vco has a floorgate node, ring_noise.py therefore replaces its ifloor part by a reading at floorgate. One more `.noise` run, with r0, r1 and r2 held at 0.9 V and neither ifloor nor floorgate held, gives the noise voltage on floorgate. An AC run with a current into ifloor gives the transfer resistance from ifloor to floorgate, and its value at 1 kHz (Z0) turns K_b into a gain per volt at floorgate:

    s_phi,ifloor(f) = (K_b / Z0)^2 S_v,floorgate(f) / f^2

The flicker part is the sum of the transistors' `1overf` parts at each offset, and the thermal part is the rest. The reading takes about 1 s of CPU.

On the first floor path (gates on ifloor) at tt this reading gave -80.1 dBc/Hz at 1 MHz, against -80.7 dBc/Hz from ring_noise.py. The flicker parts agree within 0.2 dB. The thermal part reads -87.6 against -93.3 dBc/Hz, because ring_noise.py takes a bias line's white part at 200 MHz, where the noise of cgmbias's core has already rolled off.

## Figures

| Figure | Meaning |
|---|---|
| ring_f0_ghz | ring frequency of the clean ISF run |
| isf_rms_ps_per_fc, isf_dc_ps_per_fc | rms and mean of h over the cycle, mean of the three nodes |
| isf_window_spread_ps | largest spread of the delays within one kick's window |
| isf_symmetry_pct | largest rms difference of a node's h from r0's moved by a third of a cycle |
| ring_pn_1mhz_dbc | free-running phase noise at 1 MHz, 10 log10(s_phi / 2) |
| ring_thermal_1mhz_dbc, ring_flicker_1mhz_dbc | its white and flicker parts |
| ring_r0_thermal_1mhz_dbc and so on | part of each ring node (r0, r1, r2) and bias line (vbp, ifloor) |
| gain_vbp_mhz_per_ua, gain_ifloor_mhz_per_ua | ring frequency change per uA into each bias line |

## Results

Schematic with junction areas and wire loads and the 22 kohm floor filter, made with a stub command bench that calls the two functions of the committed bench/ring_noise.py (`signoff sim` on a configuration in the run folder that includes signoff/txpll.toml, `-j 1`), on the uncommitted tree. The jitter bench in CI on commit cdd458d printed the same lock voltages, ISF figures and L(1 MHz) at all three corners. Random jitter is an estimate, and these are the free-running figures that feed it.

| Corner | Band | vctrl (V) | Gain (GHz/V) | f0 (GHz) | ISF rms (ps/fC) | ISF dc (ps/fC) | Symmetry (%) | L(1 MHz) (dBc/Hz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 7 | 0.8579 | 0.758 | 1.2002 | 0.762 | -0.026 | 1.1 | -86.0 | 120 |
| ss_hot, 1.71 V, 125 C | 4 | 0.7568 | 0.740 | 1.1997 | 1.275 | -0.050 | 6.4 | -84.0 | 118 |
| ff_cold, 1.89 V, -40 C | 13 | 0.9019 | 0.839 | 1.2003 | 0.523 | -0.010 | 1.0 | -87.6 | 188 |

The CPU column holds the whole ring part, locked point included (25 s for the locked point at tt, 23 s at ss_hot and 34 s at ff_cold). vmid was 0.8964 V at tt, 0.8536 V at ss_hot and 0.9394 V at ff_cold. The largest window spread was 0.049 ps at tt, 0.210 ps at ss_hot and 0.024 ps at ff_cold.

Parts at 1 MHz in dBc/Hz:

| Corner | Part | r0 | r1 | r2 | vbp | ifloor | All |
|---|---|---|---|---|---|---|---|
| tt | thermal | -107.0 | -107.0 | -107.0 | -103.8 | -91.0 | -90.5 |
| tt | flicker | -102.9 | -103.0 | -102.8 | -98.0 | -88.8 | -87.9 |
| ss_hot | thermal | -102.1 | -102.1 | -102.0 | -102.3 | -88.1 | -87.5 |
| ss_hot | flicker | -100.0 | -100.6 | -101.6 | -98.0 | -87.4 | -86.5 |
| ff_cold | thermal | -110.2 | -110.2 | -110.2 | -108.4 | -93.4 | -93.0 |
| ff_cold | flicker | -104.1 | -104.2 | -104.5 | -101.2 | -89.7 | -89.0 |

The filter takes only 2.7 to 4.0 dB off the ifloor line at 1 MHz, because its corner (0.8 to 1.1 MHz) is set by the start-up of the floor current (Ring oscillator note, section Start-up of the floor current). The ifloor line is therefore the largest part again, 7.0 to 8.2 dB above the rest of the ring, which lies at -93.8 dBc/Hz at tt, -91.8 at ss_hot and -96.4 at ff_cold. Its thermal part is mostly the filter resistor and the core of cgmbias.

Phase noise of the ring alone in dBc/Hz, against the 200 kohm filter (below):

| Corner | Filter | 100 kHz | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 25 MHz |
|---|---|---|---|---|---|---|---|
| tt | 22 kohm | -56.1 | -86.0 | -96.7 | -109.9 | -118.0 | -127.1 |
| tt | 200 kohm | -57.9 | -93.6 | -102.1 | -112.0 | -119.0 | -127.8 |
| ss_hot | 22 kohm | -54.1 | -84.0 | -94.6 | -107.2 | -114.8 | -123.6 |
| ss_hot | 200 kohm | -56.1 | -91.1 | -99.0 | -108.5 | -115.1 | -123.6 |
| ff_cold | 22 kohm | -57.8 | -87.6 | -98.4 | -112.3 | -120.9 | -130.5 |
| ff_cold | 200 kohm | -59.3 | -95.2 | -103.9 | -114.3 | -121.5 | -130.5 |

Above the loop's 2 MHz bandwidth the two filters differ by 2.1 dB or less from 5 MHz up.

At ss_hot the symmetry figure was 6.4%, against 3.3% with the 200 kohm filter and 12.4% with a 75 kohm and 1.7 pF filter at the same corner. The cause has not been found. The window spread was the same in all three runs (0.20 to 0.21 ps).

### 200 kohm filter

The first filter had about 200 kohm and 6 pF (corner 0.13 MHz). Its floor current settled far too slowly for the band search, but its figures show what the rest of the ring gives. They were made with the same stub bench, whose driver then read the ifloor line at floorgate in the way that ring_noise.py now does. The L(1 MHz) column is the ring alone with that reading, and the figure that ring_noise.py printed then, with the line held at the pin, is given in brackets.

| Corner | Band | vctrl (V) | Gain (GHz/V) | f0 (GHz) | ISF rms (ps/fC) | ISF dc (ps/fC) | Symmetry (%) | L(1 MHz) (dBc/Hz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 7 | 0.8578 | 0.757 | 1.2005 | 0.760 | -0.025 | 2.9 | -93.6 (-84.2) | 137 |
| ss_hot, 1.71 V, 125 C | 4 | 0.7565 | 0.740 | 1.2000 | 1.278 | -0.051 | 3.3 | -91.1 (-81.9) | 150 |
| ff_cold, 1.89 V, -40 C | 13 | 0.9018 | 0.840 | 1.2005 | 0.523 | -0.009 | 2.4 | -95.2 (-86.1) | 175 |

Parts at 1 MHz in dBc/Hz, with the ifloor line read at floorgate:

| Corner | Part | r0 | r1 | r2 | vbp | ifloor | All |
|---|---|---|---|---|---|---|---|
| tt | thermal | -107.1 | -107.1 | -107.0 | -105.4 | -105.2 | -99.3 |
| tt | flicker | -102.7 | -102.8 | -103.0 | -99.6 | -102.9 | -95.0 |
| ss_hot | thermal | -102.0 | -102.1 | -102.0 | -102.2 | -102.7 | -95.2 |
| ss_hot | flicker | -100.4 | -100.7 | -101.1 | -97.9 | -102.0 | -93.2 |
| ff_cold | thermal | -110.1 | -110.1 | -110.1 | -108.4 | -107.1 | -102.0 |
| ff_cold | flicker | -103.7 | -103.6 | -104.6 | -101.2 | -103.4 | -96.2 |

This filter took 16.3 to 18.6 dB off the ifloor line at 1 MHz, and the line lay 5.7 to 7.5 dB below the rest of the ring. No single part dominated.

### First floor path

Before the filter, the floor diode (1/0.3) and the gates of the floor mirrors (16/0.3) sat on ifloor. The stub bench without the floorgate reading gave the following (uncommitted tree).

| Corner | Band | vctrl (V) | Gain (GHz/V) | f0 (GHz) | ISF rms (ps/fC) | ISF dc (ps/fC) | Symmetry (%) | L(1 MHz) (dBc/Hz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 7 | 0.8870 | 0.713 | 1.2005 | 0.723 | -0.015 | 2.6 | -80.7 | 137 |
| ss_hot, 1.71 V, 125 C | 4 | 0.8146 | 0.642 | 1.2003 | 1.089 | -0.026 | 1.7 | -79.3 | 137 |
| ff_cold, 1.89 V, -40 C | 13 | 0.9252 | 0.795 | 1.2006 | 0.512 | -0.009 | 3.6 | -82.8 | 133 |

Parts at 1 MHz in dBc/Hz, as ring_noise.py reads them:

| Corner | Part | r0 | r1 | r2 | vbp | ifloor | All |
|---|---|---|---|---|---|---|---|
| tt | thermal | -107.2 | -107.1 | -107.1 | -108.1 | -93.3 | -92.6 |
| tt | flicker | -101.1 | -101.0 | -101.5 | -99.0 | -81.2 | -81.0 |
| ss_hot | thermal | -103.4 | -103.4 | -103.4 | -104.1 | -90.4 | -89.6 |
| ss_hot | flicker | -100.1 | -100.2 | -100.2 | -96.1 | -79.9 | -79.7 |
| ff_cold | thermal | -110.2 | -110.1 | -110.2 | -109.4 | -96.9 | -96.1 |
| ff_cold | flicker | -102.0 | -102.0 | -102.5 | -99.4 | -83.3 | -83.0 |

The ifloor line set the ring's noise. At tt the vco's floor diode xmfd (1/0.3 um at 10 uA) gave 94% of the ifloor flicker current, and the 16 to 1 floor mirrors carried it into all three stages at once. Read at the mirror gates with the lock voltage given, the ring was at -79.9 dBc/Hz at 1 MHz at tt, -78.5 dBc/Hz at ss_hot and -81.7 dBc/Hz at ff_cold, and -93.7, -91.5 and -94.8 dBc/Hz without the ifloor line. In the vbp line the floor copy xmbf gave 83% of the flicker current at tt. Into the ring nodes, summed over the cycle at 1 MHz, the inverter nfets (xmni) pushed 64% of the flicker current and the floor mirrors (xmnf) 34%.

## Running it

bench/jitter.py calls both functions at every corner, so you run them at one corner with

```
signoff sim signoff/txpll.toml jitter --corner tt -j 1
```

The ring part took 118 to 188 s of CPU a corner with the 22 kohm filter, and 137 to 175 s with the 200 kohm filter. Repeated runs of one deck on this shared machine differed by up to 16%. You run the tests with `python3 -m unittest tests/test_ring_noise.py`, and tests/cases/ring_noise/make_cases.py writes their noise tables and netlist.

## Design failures met

- The first kick plan took its period from a run at about 40 steps a cycle, 0.2% slow against the 200-step runs. Over 90 cycles the phases drifted by 0.18 cycle, and two kicks of one node landed 0.002 cycle apart. The plan now uses a 100-step run, and the kick phases are measured from the clean run in any case.
- A `.noise` run leaves the integrated noise as the current plot, so wrdata found no spectrum. Each wrdata now follows `setplot noise<2k+1>`.
- Without a summary count the noise command writes no per-device vectors, and the flicker of each transistor could not be read. The sweep now ends with a count of 1.
- The floor line set the ring's noise at -80.7 dBc/Hz at 1 MHz at tt. A filter on the floor mirrors' gates fixed it (Ring oscillator note, section Floor-current noise), and ring_noise.py now reads the line behind that filter.
- With the 200 kohm filter the floor current had barely started when the band search began, about 0.7 us after en. Its time constant was cut to 0.17 us at tt, and the controller's power-up count was raised from 32 to 128 fb cycles, so that the floor is within 2% before the first count. The ring alone went from -93.6 to -86.0 dBc/Hz at 1 MHz at tt.
