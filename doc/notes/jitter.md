# Random jitter

The random jitter at 1.2 GHz is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so each source is taken from a small-signal noise figure or a bound, shaped by the closed loop and integrated from 100 kHz to 25 MHz. The ring's own phase noise comes from its impulse sensitivity function and the `.noise` of its devices (bench/ring_noise.py). The pump with its bias and the filter resistor come from `.noise` at their locked operating point. The detector, dividers and output buffer come from a kT/C bound on the nets that set their edges. The loop's transfer functions come from the loop model, with the parameters measured at the same corner in the same run.

The bench is bench/jitter.py, run by signoff as the command bench `jitter` of signoff/txpll.toml at tt, ss_hot and ff_cold. It simulates the netlists that signoff hands it ($SIGNOFF_HEADER and $SIGNOFF_NETLIST), so the pump is its extraction. You run one corner with

```
signoff sim signoff/txpll.toml jitter --corner tt -j 1 --out build/signoff/jitter-tt
```

and find jitter_sources.csv (phase noise of each source in dBc/Hz) and jitter_params.txt (the model's parameters) in the bench's run folder.

## Method

### Locked point and loop

The band and lock voltage come from `ring_noise.locked_point`, which searches the bands as rtl/txpll_seq.sv does at vmid and finds the voltage for 1.2 GHz (N = 24) within 2 mV, with the ring gain there. The loop's other blocks are measured at that voltage:

- the filter's R, C1 and C2 from its admittance (`Blocks.lpf`)
- the pump's UP and DN currents (`Blocks.pump`)
- the detector and pump charge at phase errors of -80 to +80 ps, the locked cycle and the reset pulse (`Blocks.detector`, vctrl held at the lock voltage)
- the detector's charge slope over -50 to +50 ps about the locked static phase, from a second run on five errors about it (`Blocks.detector_gain`)
- the ring's lag from vctrl to frequency in the locked band (`Blocks.ring_response`)

These go into jitter_params.txt in the model's format, with the locked band given as three points 20 mV apart on a line of the measured gain, so that the model's slope at the lock voltage is that gain. The model's `transfer` call then gives the continuous open loop

    L(s) = Kq Z(s) Kvco / (N s) / (1 + s lag)

and the sampled loop Ld, the sum of L over the reference's harmonics (model/README.md). Kq is the charge slope about the locked static phase (C per s of error), Z(s) the filter impedance at vctrl, Kvco in Hz/V, N = 24 and lag the ring's lag. The transfers to the output phase, for sources whose aliases are not folded, are:

| Source | Transfer | Unit of the source |
|---|---|---|
| ring | 1 - L / (1 + Ld) | rad of ring phase |
| current into vctrl | Z(s) 2 pi Kvco / (s (1 + s lag)) (1 - L / (1 + Ld)) | A |
| detector and divider timing | N L / (1 + Ld) | rad of reference phase, 2 pi fref t |
| output buffer | 1 | rad of output phase |

### Ring

S_ring(f) is the one-sided spectrum of the free-running ring's excess phase at its output, thermal and flicker parts combined cyclostationarily by ring_noise. Its contribution is S_ring |1 - L / (1 + Ld)|^2.

### Pump and its bias

The pump deck of the model bench (real cpump, cpbias and cgmbias, vctrl held by vhold) gets a CCVS of 1 ohm on the current of vhold, and `.noise` reads that node. The result is the noise current that the pump pushes into a held vctrl, in A^2/Hz. It is run in two states at the lock voltage:

- on: UP and DN both on, as during the reset overlap of a locked cycle
- idle: both off, with the pump enabled

In lock the sources reach vctrl for the reset pulse t_r of each period, so the spectrum is weighted by the duty d = t_r / T:

    S_i = d S_on + (1 - d) S_idle

The white part of a switched source follows d. The flicker of sources that stay biased through the bypass would follow d^2, and d is kept for it as well because it gives the larger figure. Gating also folds the pump's noise from around each multiple of 50 MHz into the band. Because S_on falls with frequency, that folded noise is lower than S_on in the band, and d S_on bounds the sum. A third state with UP alone reads the probe's operating current, which must agree with the pump sweep's UP current within 2%, so that the probe is known to work on the extracted pump.

### Filter resistor

`.noise` of lpf with vctrl held gives the Norton current of the filter into vctrl. The kit's res_high_po does carry thermal noise. The bench compares the result with 4kT R / (R^2 + 1/(omega C1)^2) from the fitted R and C1 and stops when the median ratio is off by more than 10%. The ratio was 1.0000 at every corner run. Both the pump's and the filter's current go through the vctrl transfer.

### Detector, dividers and output buffer

The logic's edges get a bound. Each path is simulated once with its internal nets written out:

| Path | Run | Edge |
|---|---|---|
| ref to up, fb to dn | detector deck of the model bench, fb 3 ns behind ref so the two sides switch apart | up and dn rising |
| ck to ck2 (div2) | ring deck at the locked band and voltage, 50 steps a cycle | ck2 rising |
| ck to outp (outbuf) | same run | outp rising |
| ck2 to fb (divn) | divider deck of the model bench at N = 24, 50 steps a ring cycle | second fb rising edge after en |

From the output's crossing at mid-rail the bench traces back through the flattened netlist. A net joins when a fet's gate or channel links it to a net already found and it crossed mid-rail earlier in the window (two ring cycles, four for divn, or from the input edge in the detector). Each net found is taken as a node of C = 1 fF switching at its own measured slew S, and

    sigma = 2 sqrt(sum over nets of kT / (C S^2))

The factor 2 covers the channel noise of a switching gate beside kT/C. For a measured slew a smaller C gives the larger figure, and 1 fF is below the gate load of a minimum inverter in this kit (about 1.6 fF for 0.42 and 0.84 um at 0.15 um). The four path figures add in variance to one timing error of each reference cycle, and the output buffer's to one timing error of each output edge. Independent errors sigma at a rate f_e have the one-sided spectrum 2 sigma^2 / f_e, so

    S_det = (2 pi fref)^2 2 sigma_ref^2 / fref |N L / (1 + Ld)|^2
    S_out = (2 pi f0)^2 2 sigma_out^2 / f0

### Integration

Every spectrum is read onto 61 offsets spaced evenly on a log scale from 100 kHz to 25 MHz and integrated as a power law between points:

    sigma_t = sqrt(integral of S_phi df) / (2 pi f0),   f0 = 1.2 GHz

The sources are independent, so rj_rms_ps is the root sum of squares of the shares. ring_share_pct is the ring's share of the total variance, the figure that DR-11 of the design review asks for. A spectrum that holds NaN, zero or a negative value anywhere fails the bench, as does a model call that fails or prints a line that cannot be read.

## Figures

| Figure | Meaning |
|---|---|
| locked_band, vctrl_lock_v, kvco_ghz_per_v | locked point at 1.2 GHz |
| pump_up_ua, pump_dn_ua | pump currents at the lock voltage |
| reset_pulse_ps, pump_duty_pct | reset overlap and the duty d |
| crossover_mhz, phase_margin_deg | loop figures of the model's transfer call |
| filter_noise_ratio | filter `.noise` over 4kT/R through C1 |
| detector_dividers_edge_ps, outbuf_edge_ps | rms bound of one reference-cycle edge and of one output edge |
| ring_ps, pump_bias_ps, filter_ps, detector_dividers_ps, outbuf_ps | each source integrated over 100 kHz to 25 MHz |
| ring_share_pct | ring's share of the total variance |
| rj_rms_ps | total (the random_jitter row, at most 10 ps) |
| bench_cpu_s | CPU seconds of the point, simulations included |

The bench also prints the ring's own diagnostics from ring_noise (isf_rms_ps_per_fc, ring_pn_1mhz_dbc and the others) as it returns them.

## Results

On commit 216488e (`signoff sim signoff/txpll.toml jitter --corner CORNER -j 1 --out build/doc2/jitter_CORNER`, estimates, 175 to 195 s of CPU a corner) the totals are 6.29 ps at tt, 7.02 ps at ss_hot and 5.33 ps at ff_cold. The ring gives 5.85, 6.54 and 4.98 ps and 86 to 87% of the variance, the pump and bias 2.15, 2.34 and 1.78 ps, and the filter resistor 0.71, 0.76 and 0.55 ps. The loop crosses over at 2.12, 1.61 and 2.01 MHz with 63.8 to 64.6 degrees at the bench's lock, the detector's slope is within 0.4% of Icp there, and the ring's lag is 0.70 to 1.19 ns. Most of the ring's noise now enters on vbn, the line that carries the converter's current into the three stages (doc/notes/vco.md). The figures below belong to the earlier design.

The figures below come from `signoff sim signoff/txpll.toml jitter --corner CORNER -j 1 --out build/doc/jitter_CORNER`, the three corners run side by side on one thread each, on commit 06dadcc, with the sampled loop. The blocks are schematics with junction areas and wire loads, except the pump, which is its capacitance-only extraction. Every figure is an estimate from device noise, the ring's ISF, kT/C bounds and the model's transfers.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked band, lock voltage | 7, 0.858 V | 4, 0.757 V | 13, 0.902 V |
| ring gain (GHz/V), ring lag (ns) | 0.758, 0.26 | 0.740, 0.38 | 0.840, 0.22 |
| static phase (ps), detector slope (uA) | 31.0, 123.2 | 42.6, 151.7 | 23.7, 103.1 |
| crossover (MHz), margin (deg), sampled | 3.36, 46.7 | 3.97, 37.1 | 2.94, 52.4 |
| free-running ring at 1 MHz (dBc/Hz) | -86.0 | -84.0 | -87.6 |
| ring_ps | 4.13 | 4.65 | 3.72 |
| pump_bias_ps | 1.34 | 1.35 | 1.41 |
| filter_ps | 0.65 | 0.66 | 0.65 |
| detector_dividers_ps | 0.64 | 1.17 | 0.39 |
| outbuf_ps | 0.15 | 0.22 | 0.11 |
| rj_rms_ps | 4.44 | 5.03 | 4.05 |
| ring_share_pct (of the variance) | 86.6 | 85.5 | 84.3 |
| bench_cpu_s | 132.3 | 129.8 | 157.5 |

The random_jitter row (at most 10 ps at the worst corner) is met at every corner, with 5.03 ps at ss_hot the worst. Every source is within its budget. The same bench with the half-period delay and the slope within 60 ps of zero error gave 5.08, 6.05 and 4.52 ps (CI on cdd458d), because the delay understated the margin (24.2 against 37.1 degrees at ss_hot) and so overstated the ring's peaking near the crossover.

The first runs, on the vco's first floor path (commit 3a9e4dc's tree, uncommitted bench), gave 11.96 ps at tt, 14.22 ps at ss_hot and 9.68 ps at ff_cold, with the ring at -80.7, -79.3 and -82.8 dBc/Hz at 1 MHz and 97% of the variance. The next section says why.

## What the estimate leaves out

- The reference clock's own noise, which the user supplies, and supply and substrate noise.
- The reset path of the detector, which ends UP and DN together and so moves no net charge to first order.
- Folding of the sources by the detector's sampling. The loop's own transfers are those of the sampled loop, but ring and divider noise above 25 MHz is also folded into the loop's input, and the transfers leave that folding out.

## Design failures and findings

### The ring's noise missed the row

On the vco's first floor path the ring's free-running phase noise was -80.7 dBc/Hz at 1 MHz at tt, and 97% of the integrated variance came from the ring. At 1 MHz the flicker noise of the floor current (ifloor from cgmbias through a 1/0.3 diode and 16:1 mirrors into all three stages) made -81.2 dBc/Hz of that at tt, -79.9 of -79.3 at ss_hot and -83.3 of -82.8 at ff_cold, while the flicker of each of the ring's own stages was about -101 dBc/Hz. The loop's margin of 24 to 44 degrees, as the half-period delay gave it then, lifted the ring's noise near crossover, where the squared ring transfer peaked near 4 MHz at 3.7 at tt, 6.0 at ss_hot and 2.7 at ff_cold.

The floor path now has four times the gate area at the same ratio and a 22 kohm and 5.3 pF low-pass on the mirror gates, whose time constant is set by start-up (doc/notes/vco.md). The ring at 1 MHz moved to -86.0, -84.0 and -87.6 dBc/Hz, and its share to 4.1 to 5.6 ps. The floor line still sets most of the ring's noise (at tt its flicker is -88.8 of the ring's -87.9 dBc/Hz of flicker at 1 MHz), so a longer power-up wait with a slower filter is the next step if the margin must grow. A 200 kohm filter gave -93.6 dBc/Hz at tt but took 6 to 8 us to settle.

### The charge slope is twice the pump current

The least-squares charge slope within 60 ps of zero error is 122 uA at tt and 156 uA at ss_hot, while UP and DN are about 60 to 66 uA. The detector's netlist notes that a late request still rising at the clear clears early, which steepens the gain near zero error, and the measured slope shows how much. It moves the crossover to 2.8 to 3.6 MHz and the margin down to 27.5 degrees at ss_hot, which causes the peaking above. A lower margin raises the ring's share directly, so the charge slope near zero is worth bringing back towards the pump current. The model's margin figure used the same fit then. Both now take the slope about the locked static phase, which is 2.0 to 2.3 times the pump current at the lock (2.05 at tt, 2.34 at ss_hot).

### Bench faults met while writing it

- `.noise` with vdd as the input source stopped with "Noise input source vdd has no AC value". The input source must carry an AC value, so the holding source vhold gets `ac 1`. Only the output noise is read.
- With several `.noise` analyses in one deck, the k-th spectrum is the plot noise(2k - 1) and the current plot after each is the integrated noise. The bench selects the plot by name before each wrdata.
- The first logic bound counted every net of each block at half its slowest output slew. That gave 3.4 ps at tt and 6.4 ps at ss_hot, up to 17% of the variance, from nets that never set the edge. The bench now traces the nets that move each edge back through the netlist (about 5 to 12 a path) and takes each one's own slew.
- The first divn path used the first fb edge after en, which the count's start sets. The trace then reached the enable inverter at 4.2 V/ns. The bench now takes the next fb edge.
