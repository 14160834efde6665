# Reference spur

The reference spur is estimated from the ripple that the locked detector and pump leave on vctrl in every reference cycle, and from the ring's gain where the loop locks at 1.2 GHz. The ripple at k times 50 MHz frequency-modulates the ring, and each harmonic gives a pair of sidebands at plus and minus k times 50 MHz from the carrier. The bench is bench/spur.py, run by signoff as the command bench `spur` of signoff/txpll.toml. It simulates the netlists that signoff hands it ($SIGNOFF_HEADER and $SIGNOFF_NETLIST), so the extracted pump is simulated once the pump has its layout key.

## Method

### Ring gain at the locked band

The ring runs in the ring deck of the model bench (bench/blocks.py), with the real cgmbias and cpbias, div2, outbuf, the divn clock load and the top's wire loads. The band is searched as the controller searches it. At 0.9 V, near vmid, each bit from b3 down stays set while the ring still reaches 1.2 GHz. A second point 0.15 V towards the target gives a first estimate of the locked voltage. Two points 25 mV either side of that estimate then give the locked voltage by linear interpolation and the gain as the slope between them. The pair must bracket 1.2 GHz. It is centred again once when it does not, and the bench fails when a second pair still misses or when the voltage falls outside 0.4 to 1.4 V.

### Locked pattern

The pattern runs use the detector deck of the model bench. The real pfd is driven by ref and fb from PWL sources with 50 ps edges, each through 1 kohm and a bench inverter, and its outputs drive the real cpump with cpbias and cgmbias. pump_en is high, preset is low, and limit is high, as the controller holds them in lock. vctrl carries the real lpf, the top's 12 fF of wire and the ring's control input, and both filter nodes start at the locked voltage. The time step follows the detector deck's grid, 5 ps over the pulses.

The vco instance in these runs has its vdd pin on vss, so the ring does not run while its native starving devices still load vctrl with their gate capacitance. The detector's two requests are set low for the operating point (see the design failures below).

In lock the net charge of a cycle is zero, so fb must trail the reference by the static offset that makes it zero. The charge of each cycle is read as the change of C1 v(nz) + C2 v(vctrl) between points 2 ns before successive reference edges, with C1 and C2 fitted from the filter's admittance at the corner. That sum follows the pump's charge at once, where the mean of vctrl lags it by the filter's own time constant of about one reference period. One settling cycle is therefore enough in a search run. The search runs as follows:

1. A run with fb on the reference (one settling cycle and two measured cycles).
2. A run with fb moved by twice the offset at which 60 uA would cancel the first charge, so that the two runs bracket zero. A third run extends the secant through the first two when they do not, and the bench fails when three runs do not bracket zero.
3. The ripple run at the offset interpolated between the closest bracketing pair, with two settling cycles and three measured periods.

### Ripple and spur

The complex Fourier amplitude of vctrl at k times 50 MHz, for k = 1 to 5, is taken over the whole measured periods after a linear drift is removed. The drift is fitted through the means of whole periods, because a line through the samples would also take up the pattern's own slope. The last two periods of the ripple run must agree within 10% of its peak to peak, or the bench fails.

The ripple run still carries a small net charge (0.2 to 0.9 fC a cycle), and that residue matters. At tt and 125 C, 1 fC a cycle adds about 90 uV to the first harmonic, several times the ripple of the balanced pattern. The bench therefore takes the complex amplitudes and the offset linearly to zero charge, between the ripple run and the nearest run whose charge has the other sign. Check runs at the interpolated offset, made outside signoff with the same decks, confirm this. At tt and 125 C such a run left 0.035 fC a cycle and gave 14.26 uV at the first harmonic, where the bench interpolates 13.88 uV (0.2 dB apart). At ss_hot and -40 C it left 0.008 fC and gave 14.03 uV (-76.44 dBc) against 13.97 uV (-76.47 dBc).

Each harmonic gives the narrowband FM sideband

    spur_dbc_k = 20 log10(Kvco V_k / (2 k fref))

where V_k is the peak amplitude of the harmonic and Kvco is in Hz/V. The figure ref_spur_dbc is the largest of the five, because the row names no harmonic and every one of them is a spur at a multiple of the reference offset. In every run so far the first harmonic gave the largest.

### What the bench leaves out

- The ring does not run in the pattern runs, so its own kickback onto vctrl through the starving devices (about 1.5 mV peak to peak in the whole loop) is missing. That ripple is at the ring's frequency and not at a multiple of the reference offset.
- The dividers do not run and the supplies are ideal sources, so no supply or substrate coupling from the ring and dividers reaches vctrl.
- The unpowered ring's control input is in inversion, which puts roughly its full gate capacitance on vctrl. In the running ring the starving devices are partly saturated and load vctrl a little less.
- The charge sum leaves out the ring's gate and the wire loads on vctrl, about 0.2 pF beside 48 pF.

## Figures

| Figure | Meaning |
|---|---|
| locked_band | band that the search leaves at 0.9 V |
| vlock_v | control voltage for 1.2 GHz in that band |
| kvco_ghz_per_v | ring gain there |
| static_offset_ps | fb delay behind the reference at the detector's inputs for zero cycle charge |
| ripple_charge_fc | net charge a cycle left in the ripple run |
| ripple_uv_1 to ripple_uv_5 | peak ripple of vctrl at 1 to 5 times 50 MHz, at zero charge |
| spur_dbc_1 to spur_dbc_5 | sideband of each harmonic |
| ref_spur_dbc | largest sideband (the reference_spur row, at most -32 dBc) |
| bench_cpu_s | CPU seconds of the point, simulations included |

Run one corner with

```
signoff sim signoff/txpll.toml spur --corner tt -j 2 --out build/signoff/spur-tt
```

and the measurement tests with `python3 -m unittest tests/test_spur.py`. Their vctrl tables are written by tests/cases/spur/make_cases.py.

## Results

On commit 216488e (`signoff sim signoff/txpll.toml spur --corner CORNER -j 1 --out build/doc2/spur_CORNER`, 52 to 57 s of CPU a point) the first harmonic lies at -89.66 dBc at worst at tt (-40 C), -85.65 dBc at ss_hot (-40 C) and -90.85 dBc at ff_cold (125 C), against -32 dBc. The worst point is about 12 dB lower than in the CI run on commit 4088ab8 (-73.24 dBc at ss_hot, 125 C). The figures below belong to the earlier design.

All figures are schematic, from `signoff sim signoff/txpll.toml spur --corner CORNER -j 2` on the pump with the cascoded dump follower (commit 7df756e), one corner after the other with both temperatures at once. The spectrum of the balanced pattern is nearly flat from 50 to 250 MHz, as for a short spike of charge at the reference edge, so the first harmonic gives the largest sideband at every point.

| Corner | Temp | Vdd | Band | vlock | Kvco | Static offset | Ripple charge | V1 | ref_spur_dbc | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 1.80 V | 7 | 0.852 V | 0.847 GHz/V | 50.1 ps | 0.24 fC | 8.3 uV | -83.09 dBc | 96.8 s |
| tt | 125 C | 1.80 V | 7 | 0.873 V | 0.653 GHz/V | 49.9 ps | 0.61 fC | 13.9 uV | -80.85 dBc | 87.2 s |
| ss_hot | -40 C | 1.71 V | 3 | 0.737 V | 1.075 GHz/V | 64.6 ps | 0.24 fC | 14.0 uV | -76.47 dBc | 85.6 s |
| ss_hot | 125 C | 1.71 V | 4 | 0.816 V | 0.641 GHz/V | 70.6 ps | 0.85 fC | 20.0 uV | -77.83 dBc | 85.1 s |
| ff_cold | -40 C | 1.89 V | 12 | 0.856 V | 0.942 GHz/V | 40.8 ps | 0.27 fC | 5.9 uV | -85.09 dBc | 94.3 s |
| ff_cold | 125 C | 1.89 V | 11 | 0.893 V | 0.698 GHz/V | 38.3 ps | 0.54 fC | 10.5 uV | -82.72 dBc | 89.7 s |

The worst point is ss_hot at -40 C with -76.5 dBc, 44 dB inside the specification's -32 dBc. An earlier set of the same runs, made while more simulations shared the machine, took 118 to 123 s a point.

The static offset is the fb delay that the pump's locked-cycle charge asks for, so it bears on the static phase error. With the pump before the cascoded follower (commit b43f319), tt at 125 C gave a static offset of 23.3 ps and -80.90 dBc, against 49.9 ps and -80.85 dBc now. The ripple hardly moved, and the offset doubled because the locked cycle at zero offset now carries -4.7 fC in place of -2.2 fC. That run used the same header outside signoff, with the old pump subcircuit swapped into the netlist.

## Crossing run

The fast, hot and low-supply crossing (ff, 125 C and 1.71 V) is the make target `make spur-crossing`, which writes its log to build/spur_crossing/run.log. On the pump of commit 7df756e it gave band 9 at 0.817 V with 0.634 GHz/V, a static offset of 42.2 ps, 13.3 uV at the first harmonic and -81.46 dBc, in 80.5 s of CPU.

## Design failures

### Metastable detector at ff and -40 C

The first runs at ff_cold and -40 C gave +10.6 fC in the first cycle of every pattern run, against -2.9 fC later, and the ripple run's last two periods differed by 9.8%. The detector's DC operating point there is a metastable state of the request latches and the reset NAND, with both requests at 0.92 V and clrb at 1.0 V. The transient resolves it into a state in which the first fb edge does not set the dn request, so the first cycle pumps up alone for about 0.2 ns, and its charge was still spreading into C1 in the measured periods. The pattern runs now set the two internal requests low for the operating point with .ic, and the bench fails when the first cycle's charge differs from the settled one by more than 2 fC. A real power-up starts from the supply ramp and not from a DC operating point, and the controller runs many reference cycles before lock. Note that an .ic on the request ports (upreq and dnreq) does not move this state, because the port inverters then fight the latch. That was seen in a scratch run of the same deck at ff_cold and -40 C.

## CPU

The budget is 150 s of CPU a point. The ring runs take about 25 s, each search run 20 to 30 s and the ripple run 30 to 40 s.

In CI on commit 947783e, with the extracted pump and C2 of 4.9 pF, the bench gave -79.22 to -74.39 dBc over the six points, the worst at ss_hot and 125 C, at 113 to 132 s of CPU a point. In CI on commit cdd458d, with the ring's filtered floor path, it gave -78.86 to -73.24 dBc, the worst again at ss_hot and 125 C, at 95 to 116 s of CPU a point.
