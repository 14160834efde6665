# Ring oscillator (vco)

The oscillator is a three-stage current-starved inverter ring. Each stage has a pfet and an nfet starving device, and its output node carries a binary bank of MIM capacitors that the band code switches to ground. The starving devices are mirrors of one bias current, which a voltage-to-current converter makes from vctrl. A native device follows vctrl and its source resistor turns the voltage into a current close to linear in vctrl, and a fixed current is added to it. The stage current is therefore about g (vctrl - V0) with V0 near -0.3 V, and the ring's relative gain Kvco/f is close to 1/(vctrl - V0), which changes slowly with the lock voltage. The fixed current falls with temperature, which makes up for the ring's weaker inverters when hot. A minimum inverter senses one ring node, and two tapered inverters restore it to the full-swing clock ck.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vctrl | in | control voltage, 0.4 to 1.4 V in lock; gates only, no DC current |
| ifloor | in | floor current sourced into the pin by cgmbias (7.2 to 14.8 uA over the corners), taken by a diode-connected nfet; a quarter of it reaches the bias current |
| b0, b1, b2, b3 | in | band code; a high bit adds 1, 2, 4 or 8 capacitor units to each stage, so code 0 is the fastest band |
| ck | out | full-swing clock to div2 and outbuf |
| vdd, vss | supply | |

## Circuit

| Device | Type | W/L (um) | Purpose |
|---|---|---|---|
| mcv | nfet_03v3_nvt | 16/0.8, 4 fingers | control device, gate on vctrl, drain on vbi |
| rc | res_high_po | 0.69 x 7.5 (about 4.1 kohm) | control resistor, about 140 uA at 0.9 V at tt |
| rdt, mvd | res_xhigh_po, nfet_01v8 | 0.69 x 80, 40/1 | about 5 uA into a diode in weak inversion, whose Vgs (vfix, about 0.6 V) falls by about 0.65 mV/K |
| cfx | nfet_01v8 | 40/4, 8 fingers (about 1.2 pF) | MOS capacitor on vfix |
| mfx | nfet_03v3_nvt | 4/0.8 | fixed-current device, gate on vfix, drain on vbi |
| rf | res_generic_nd | 0.5 x 12 (about 2.9 kohm) | fixed-current resistor, n+ diffusion (TC1 1.4e-3/K) |
| mfd, rfl, cfl | nfet_01v8, res_xhigh_po, nfet_01v8 | 2/0.6, 0.69 x 7, 180/4 | floor diode on ifloor and its gate filter (floorgate) |
| mbf | nfet_01v8 | 1/1.2 | floor copy into vbi, a quarter of ifloor |
| mbi, mpc | pfet_01v8_lvt | 32/0.5, 4 fingers | diode on vbi and its copy into vbn, 1 to 1 |
| mbn | nfet_03v3_nvt | 8/0.8, 2 fingers | diode on vbn, a sixth of a stage's nfet starving device |
| mnc | nfet_03v3_nvt | 12/0.8, 2 fingers | copy from vbn into vbp, 1.5 times the diode |
| mbp | pfet_01v8 | 12/0.3, 4 fingers | diode on vbp, a quarter of a stage's pfet starving device |
| mps0..2 | pfet_01v8 | 48/0.3, 16 fingers | pfet starving device, gate on vbp |
| mpi0..2 | pfet_01v8 | 48/0.15, 12 fingers | inverter |
| mni0..2 | nfet_01v8 | 24/0.15, 8 fingers | inverter |
| mns0..2 | nfet_03v3_nvt | 48/0.8, 12 fingers | nfet starving device, gate on vbn |
| msw*_0..3 | nfet_01v8 | 0.6, 1.2, 2.4, 4.8 /0.15 | band switches |
| xc* | cap_mim_m3_1 | 3.1 x 3.1 (about 21 fF) | 15 units a stage, 45 in all |
| mrp/mrn0..2 | pfet/nfet_01v8 | 1/0.15, 0.5/0.15 | restorer input on r1, dummies on r2 and r0 |
| mr2, mr3 | pfet/nfet_01v8 | 2/1, 6/3 | restorer |

The cell holds 44 transistors, two MOS capacitors, four resistors and 45 MIM units. The wire loads are named capacitors (cw_*): 4 fF on each ring node, 1 fF on each starved rail, 0.3 fF per unit on the switched plates, 5 fF on vbp, vbn and ck, and 2 fF on vbi. Junction areas follow a 0.29 um end diffusion and a 0.28 um shared diffusion.

At 0.9 V at tt and 27 C the converter carries about 210 uA (140 uA of control current and 68 uA of fixed current, from an operating point of the cell with the real cgmbias, build/ringwork/opcheck.py). The nfet diode carries the same current and the pfet diode 1.5 times it, so each starving device can carry about 1.3 mA while its stage switches. At vctrl = 0 V the converter still carries about 37% of its current at 0.9 V.

### Why a voltage-to-current converter

The earlier ring had native starving devices with their gates on vctrl (the section Earlier ring below). Their current follows roughly the square of vctrl less the threshold, and the inverters take over the delay towards 1.4 V, so f(vctrl) was strongly concave. Kvco/f fell from 0.87 to 0.62 per volt over 0.76 to 0.88 V at ss_hot and -40 C, and ran from 0.5 per volt (ff_cold, 125 C) to 0.8 per volt (ss_hot, -40 C) at vmid. Because the search locks up to one band step below vmid, the loop saw Kvco/f spread 2.3 times over every ratio and corner, against about 1.3 times that the loop's crossover window allows.

The source resistor of the control device makes the control current nearly linear in vctrl (it rises by about 0.67/R per volt, because the native's body effect raises its Vgs with its source). Starving devices cannot carry that resistor themselves, because the drop across it would come off the ring's swing. The conversion is therefore made once, in a branch with the full supply, and mirrored into the stages. The control device's drain sits on the lvt diode (vbi), which is at 1.05 V at 0.9 V at tt and 27 C and at 0.82 V at ss, 1.71 V and -40 C. The control device therefore stays saturated up to about 1.2 V, and at ss and -40 C up to about 1.1 V, above which the gain falls. A standard pfet diode would sit near 0.5 V.

### Fixed current

The fixed current moves V0 below zero, which flattens Kvco/f, and it keeps a bias current in the ring at vctrl = 0 V without the floor. Its size was set by Kvco/f at the lock voltage, near 0.6 per volt. At the stage currents used here the ring's frequency rises more slowly than its current (about as the power 0.6 to 0.9), and more slowly when hot and in the fast bands, where the inverters' own delay weighs more. With a fixed current made from a resistor alone, Kvco/f at 125 C was about a fifth lower than at -40 C. The fixed current is therefore made to fall with temperature. Its gate voltage is the Vgs of a diode in weak inversion, the native follower takes off a Vgs that hardly moves with temperature, and the remaining 0.2 to 0.3 V sits across an n+ diffusion resistor whose resistance rises by about a quarter from -40 to 125 C. At tt the fixed current falls from 81 to 60 uA from -40 to 125 C, and the ratio of fixed to control current at 0.9 V from 0.58 to 0.42. The control resistor (res_high_po) rises by 8% over the same range, and the diffusion resistor moves by under 2% between the resistor corners. The fixed current does not depend on vdd.

### Floor current

The floor path of the earlier ring is kept (diode, 22 kohm and 5.3 pF filter on floorgate), but its copy into the converter is only a quarter of ifloor, about 2.5 uA or under 2% of the bias current at vmid. cgmbias delivers 7.2 to 14.8 uA over the corners, and a larger share would move V0 with it. The ring no longer needs the floor to start, because the fixed current runs it at vctrl = 0 V.

### Band bank

The unit capacitor is 3.1 x 3.1 um (about 21 fF), against 2.3 x 2.3 um in the earlier ring. The ring's frequency at a given band and vctrl spreads about 1.7 times from ss_hot at -40 C to ff_cold at 125 C (the resistors move by 15% and the MIM capacitors by 11.5%, both in the direction of the corner), so the bank must reach from above 1.26 GHz at vmid at ss_hot to under 0.8 GHz at vmid at ff_cold. The binary bank's steps at vmid are largest between codes 0 and 1 (5 to 13% in frequency over the six points) and smallest between codes 14 and 15 (about 5%).

## Gain at the lock voltage

The loop's gain carries Kvco/f at the lock voltage, so this figure is measured for every ratio at the band that the search picks. At each point every band is timed at 0.45 to 1.35 V in 0.05 V steps through `Blocks.ring` (bench/blocks.py), which has the real cgmbias and cpbias, div2, outbuf and the top's wire loads. ln f(vctrl) is taken through a cubic of the four nearest points, and its slope is Kvco/f. Two band rules are applied for N = 16 to 24:

- search: the largest code whose frequency at vmid (vdd/2) is at least N x 50 MHz, which is the rule of rtl/txpll_seq.sv, so the loop locks at or below vmid,
- nearest: the band whose lock voltage lies nearest vmid.

The runs were made through a scratch configuration, build/ringwork/ringwork.toml, that includes signoff/txpll.toml and adds a command bench (build/ringwork/driver.py, with the rules in build/ringwork/rules.py and their tests in build/ringwork/tests/test_rules.py). The table below was made with `signoff sim build/ringwork/ringwork.toml ringwork --corner CORNER --at temp=TEMP -j 1 --out build/ringwork/n1_CORNER_TEMP` on the ring of commit 216488e (natives in the nfet mirror) with the bias of commit 4647ddb, schematic ring. A point took 429 to 614 s of CPU on the ring before the natives. build/ringwork/summary.py joins the six points.

| Corner | Temp | N | Search: band | lock (V) | Kvco/f (1/V) | Nearest: band | lock (V) | Kvco/f (1/V) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | -40 C | 16 | 7 | 0.759 | 0.502 | 8 | 0.939 | 0.407 |
| tt, 1.8 V | -40 C | 18 | 6 | 0.835 | 0.464 | 6 | 0.835 | 0.464 |
| tt, 1.8 V | -40 C | 20 | 5 | 0.858 | 0.453 | 5 | 0.858 | 0.453 |
| tt, 1.8 V | -40 C | 22 | 4 | 0.862 | 0.462 | 4 | 0.862 | 0.462 |
| tt, 1.8 V | -40 C | 24 | 3 | 0.801 | 0.478 | 3 | 0.801 | 0.478 |
| tt, 1.8 V | 125 C | 16 | 9 | 0.828 | 0.398 | 9 | 0.828 | 0.398 |
| tt, 1.8 V | 125 C | 18 | 7 | 0.728 | 0.463 | 8 | 0.951 | 0.350 |
| tt, 1.8 V | 125 C | 20 | 6 | 0.782 | 0.426 | 7 | 0.995 | 0.337 |
| tt, 1.8 V | 125 C | 22 | 5 | 0.770 | 0.427 | 5 | 0.770 | 0.427 |
| tt, 1.8 V | 125 C | 24 | 4 | 0.767 | 0.426 | 5 | 0.995 | 0.344 |
| ss_hot, 1.71 V | -40 C | 16 | 3 | 0.619 | 0.512 | 4 | 0.879 | 0.382 |
| ss_hot, 1.71 V | -40 C | 18 | 3 | 0.847 | 0.446 | 3 | 0.847 | 0.446 |
| ss_hot, 1.71 V | -40 C | 20 | 2 | 0.815 | 0.443 | 2 | 0.815 | 0.443 |
| ss_hot, 1.71 V | -40 C | 22 | 1 | 0.697 | 0.506 | 1 | 0.697 | 0.506 |
| ss_hot, 1.71 V | -40 C | 24 | 0 | 0.615 | 0.514 | 1 | 0.891 | 0.385 |
| ss_hot, 1.71 V | 125 C | 16 | 5 | 0.630 | 0.505 | 6 | 0.898 | 0.347 |
| ss_hot, 1.71 V | 125 C | 18 | 4 | 0.670 | 0.473 | 5 | 0.899 | 0.369 |
| ss_hot, 1.71 V | 125 C | 20 | 3 | 0.601 | 0.513 | 4 | 0.927 | 0.343 |
| ss_hot, 1.71 V | 125 C | 22 | 3 | 0.810 | 0.389 | 3 | 0.810 | 0.389 |
| ss_hot, 1.71 V | 125 C | 24 | 2 | 0.810 | 0.372 | 2 | 0.810 | 0.372 |
| ff_cold, 1.89 V | -40 C | 16 | 13 | 0.841 | 0.465 | 14 | 0.958 | 0.419 |
| ff_cold, 1.89 V | -40 C | 18 | 11 | 0.852 | 0.470 | 12 | 0.988 | 0.409 |
| ff_cold, 1.89 V | -40 C | 20 | 9 | 0.813 | 0.488 | 10 | 0.957 | 0.409 |
| ff_cold, 1.89 V | -40 C | 22 | 8 | 0.876 | 0.456 | 8 | 0.876 | 0.456 |
| ff_cold, 1.89 V | -40 C | 24 | 7 | 0.902 | 0.449 | 7 | 0.902 | 0.449 |
| ff_cold, 1.89 V | 125 C | 16 | 14 | 0.862 | 0.377 | 15 | 0.996 | 0.330 |
| ff_cold, 1.89 V | 125 C | 18 | 12 | 0.891 | 0.378 | 12 | 0.891 | 0.378 |
| ff_cold, 1.89 V | 125 C | 20 | 10 | 0.850 | 0.401 | 11 | 1.013 | 0.340 |
| ff_cold, 1.89 V | 125 C | 22 | 9 | 0.922 | 0.374 | 9 | 0.922 | 0.374 |
| ff_cold, 1.89 V | 125 C | 24 | 7 | 0.781 | 0.441 | 8 | 0.980 | 0.354 |

With the search rule Kvco/f lies between 0.372 and 0.514 per volt over the 30 pairs, a spread of 1.384 times, and every lock voltage lies between 0.601 and 0.922 V. With the nearest rule it lies between 0.330 and 0.506 per volt, a spread of 1.532 times, so the controller's search was left as it is. The earlier ring spread 2.3 times under the search rule. Before the nfet mirror moved to natives (the failure below) the same runs gave 0.565 to 0.743 per volt (1.315 times) under the search rule. The natives lowered Kvco/f by about a quarter (the cause was not isolated), so the pump's reference was raised to keep the crossover near 2 MHz (bias.md). The model bench, which times the ring at five voltages and runs the controller's own search, gives 0.372 to 0.631 per volt at the searched locks on commit 216488e, and the largest figures belong to fast bands that lock near 0.53 to 0.62 V at ss_hot and -40 C. The slowest band runs at 0.759 and 0.786 GHz at vmid at ff_cold (-40 and 125 C), and band 0 at 1.335 GHz at vmid at ss_hot and -40 C.

### Supply and lag

These figures were measured before the nfet mirror moved to natives. The same runs time the ring at the band nearest vmid for 1.2 GHz, with the ring on a supply of its own, and take the mean current over 20 cycles. This includes the restorer's charge into div2, outbuf and the ck route.

| Corner | Temp | Band | vctrl (V) | Supply at 1.2 GHz (mA) |
|---|---|---|---|---|
| tt, 1.8 V | -40 C | 3 | 0.883 | 2.01 |
| tt, 1.8 V | 125 C | 5 | 0.975 | 2.41 |
| ss_hot, 1.71 V | -40 C | 1 | 0.906 | 1.62 |
| ss_hot, 1.71 V | 125 C | 2 | 0.778 | 1.74 |
| ff_cold, 1.89 V | -40 C | 7 | 1.008 | 2.73 |
| ff_cold, 1.89 V | 125 C | 7 | 0.894 | 2.92 |

This is over the ring's budget of 2 mA at tt and ff_cold, against 1.1 to 1.8 mA for the earlier ring. The inverters are twice as wide as before and the bias branches carry about 0.7 mA at vmid.

The lag from vctrl to frequency was measured with `Blocks.ring_response` at the band whose frequency at 0.9 V lies nearest 1.2 GHz at tt (`RING_POINTS=lock signoff sim build/ringwork/lag.toml ringlag --corner tt -j 1 --out build/ringwork/lag_tt`, 85 s of CPU). Band 4 ran at 1.158 GHz at 0.9 V, and at its lock voltage of 0.965 V the lag is 688 ps (679 to 700 ps over the eight steps), against 259 ps for the earlier ring. Both halves of each stage now follow vctrl through mirrors (vbi and vbn for the nfet half, and vbp after them for the pfet half). A lag of 688 ps costs 0.69 degrees of phase at 2.8 MHz.

## Bench

bench/osc.sp runs the ring as it sits in txpll. ifloor comes from the real cgmbias, enabled, whose iref feeds the real cpbias, with the top level's wire loads on iref, ifloor, vmid, biasp and biasn. ck drives the real div2 and outbuf (both enabled, 7 fF of divn clock input on ck2, 100 fF on outp and outn) and 10 fF of top-level ck route. Each of the 16 bands is timed at vctrl = 0.4 and 1.4 V, the two points that the band rows use, one short transient a point with trap. A run skips two rising edges of ck after start-up and times the next five at vdd/2. Its step is 1/60 of a period that bounds its own (the same control voltage in the next slower band), which gives at least 50 steps a cycle. A rough run of band 15 at 0.4 V with 25 ps steps gives the first bound. The deck writes osc_table.txt with wrdata (band, vctrl and frequency, one row a point), and bench/osc_post.py computes the figures.

| Figure | Definition |
|---|---|
| band_low_ghz | lowest frequency of any band at 0.4 V |
| band_high_ghz | highest frequency of any band at 1.4 V |
| overlap_min_pct | least overlap of the adjacent pairs whose seam touches 0.8 to 1.2 GHz (below) |

For the pair of bands k (faster) and k+1, the seam runs from the lower edge of band k, f_k(0.4 V), to the upper edge of band k+1, f_k+1(1.4 V). The overlap is (f_k+1(1.4 V) - f_k(0.4 V)) / f_k(0.4 V), negative for a gap. A pair counts when its seam touches 0.8 to 1.2 GHz. The figure is then the margin by which a frequency near a seam can still be reached with the control inside 0.4 to 1.4 V in either band. A measure that fails leaves its row at -1 Hz, and the script refuses any table with a missing band, a missing or repeated point, or a frequency that is not positive.

Run it at one corner with

```
signoff sim signoff/txpll.toml osc --corner tt -j 1 --at temp=-40,125
```

Each point takes 33 transients of about 570 steps and one of 2,000. That is 81 to 127 s of CPU a point (below), against about 6 minutes for the earlier form of the bench, which timed ten control voltages a band. The tests of the post script run with `python3 -m unittest tests/test_osc_post.py`, and their tables are written by tests/cases/osc/make_cases.py.

## Results

Schematic ring with junction areas and wire loads, osc bench with the real cgmbias, commit 216488e (`signoff sim signoff/txpll.toml osc --corner CORNER -j 1 --out build/doc2/osc_tt` at tt, and build/lead/o2_CORNER at the other two corners, the same circuits).

| Corner | Temp | band_low (GHz) | band_high (GHz) | overlap_min (%) |
|---|---|---|---|---|
| tt, 1.8 V | -40 C | 0.387 | 2.002 | 35.5 |
| tt, 1.8 V | 125 C | 0.447 | 1.994 | 29.1 |
| ss_hot, 1.71 V | -40 C | 0.265 | 1.490 | 24.3 |
| ss_hot, 1.71 V | 125 C | 0.326 | 1.596 | 20.7 |
| ff_cold, 1.89 V | -40 C | 0.558 | 2.643 | 43.6 |
| ff_cold, 1.89 V | 125 C | 0.607 | 2.457 | 36.0 |

Every band row is met at every point, with at most 0.8 GHz, at least 1.2 GHz and at least 5% as the limits. The top of the range is lower than in the earlier ring (2.348 GHz at ss_hot and 125 C), because the converter leaves saturation above about 1.1 V at ss and -40 C and the gain there is small. The least band_high is at ss_hot and -40 C. Before the nfet mirror moved to natives the same bench gave 1.534 GHz there (build/ringwork/osc_CORNER). `make osc-crossing` gives 1.497 GHz for band 0 at ss_hot, 125 C and 1.4 V with the ring's wire loads doubled, against 1.26 GHz (commit 216488e, schematic), and gave 1.603 GHz before the natives. `make osc-floor` runs every band at vctrl = 0 V with the real floor at the six points, and the slowest runs at 0.201 GHz (ss_hot, -40 C), 0.289 and 0.336 GHz at tt and 0.410 and 0.456 GHz at ff_cold (-40 and 125 C), so the ring starts in every band from a control voltage at ground.

### Earlier ring

The earlier ring (native starving devices on vctrl), schematic with junction areas and wire loads and the filtered floor, osc bench with the real cgmbias, uncommitted tree. Each point was run on its own with the command above and `--at temp=-40` or `--at temp=125`, and its CPU time (children included) is that of the command. The first floor path gave the figures in brackets.

| Corner | Temp | band_low (GHz) | band_high (GHz) | overlap_min (%) | CPU a point (s) |
|---|---|---|---|---|---|
| tt, 1.8 V | -40 C | 0.360 (0.363) | 3.084 (3.025) | 101.8 (109.0) | 127 |
| tt, 1.8 V | 125 C | 0.452 (0.451) | 2.919 (2.749) | 65.2 (63.4) | 109 |
| ss_hot, 1.71 V | -40 C | 0.249 (0.259) | 2.371 (2.353) | 80.3 (85.2) | 109 |
| ss_hot, 1.71 V | 125 C | 0.337 (0.346) | 2.348 (2.253) | 49.5 (54.2) | 81 |
| ff_cold, 1.89 V | -40 C | 0.521 (0.509) | 3.946 (3.821) | 113.9 (124.6) | 124 |
| ff_cold, 1.89 V | 125 C | 0.600 (0.583) | 3.584 (3.315) | 78.8 (81.9) | 93 |

Every band row is met at every point. The specification's limits are at most 0.8 GHz, at least 1.2 GHz and at least 5%. The table was made with the 200 kohm floor filter. The filter carries no DC current, so the band rows do not depend on it. The point at ss_hot and 125 C, run again with the 22 kohm filter, gave 0.3368 GHz, 2.3485 GHz and 49.49% (77 s of CPU), against 0.3370 GHz, 2.3485 GHz and 49.48% before. In CI on commit cdd458d, with the 22 kohm filter, the osc bench gave every figure of the table to the digits shown, except the overlap at ff_cold and 125 C (78.9% against 78.8%).

### Change from the ideal floor (earlier ring)

The earlier bench fed ifloor from an ideal 10 uA source. The real floor moves the figures as follows (new against old, same corners and temperatures).

| Corner | Temp | ifloor (uA, Bias note) | band_low | band_high | overlap_min |
|---|---|---|---|---|---|
| tt | -40 C | not tabled | -5.2% (0.383 to 0.363) | -0.8% | +8.1 points |
| tt | 125 C | not tabled | +7.6% (0.419 to 0.451) | +1.6% | -8.9 points |
| ss_hot | -40 C | 7.2 | -9.9% (0.288 to 0.259) | -1.6% | +9.0 points |
| ss_hot | 125 C | 11.0 | +3.1% (0.335 to 0.346) | +0.7% | -3.5 points |
| ff_cold | -40 C | 10.0 | -0.2% (0.510 to 0.509) | 0.0% | 0.0 points |
| ff_cold | 125 C | 14.8 | +13.1% (0.515 to 0.583) | +2.6% | -15.1 points |

These comparisons were made with the first floor path. The floor sets most of the stage current at 0.4 V, so the low band edge follows ifloor, and the band top at 1.4 V moves by under 3%. The least overlap moves in both directions because a faster low edge of band k shrinks its seam. The smallest margin was then the overlap at ss_hot and 125 C (54.2% against 5%), and it is 49.5% with the filtered floor.

### Gain, from the earlier bench (earlier ring)

The figures below were measured by the earlier form of the bench, with the ideal 10 uA floor and ten control voltages from 0 to 1.4 V. The current bench does not measure them, and the loop takes its ring gain from its own runs with the real bias.

| Corner | Temp | Kvco at 1.2 GHz (GHz/V) | band_1p2 | vctrl_1p2 (V) | supply at 1.2 GHz (mA) | least f at 0 V (GHz) | ck duty (%) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V | -40 C | 0.628 | 8 | 0.958 | 1.47 | 0.159 | 48.5 to 52.7 |
| tt, 1.8 V | 125 C | 0.627 | 7 | 0.925 | 1.40 | 0.174 | 48.6 to 51.9 |
| ss_hot, 1.71 V | -40 C | 0.662 | 4 | 0.869 | 1.12 | 0.143 | 50.0 to 54.4 |
| ss_hot, 1.71 V | 125 C | 0.640 | 4 | 0.836 | 1.11 | 0.161 | 50.4 to 53.7 |
| ff_cold, 1.89 V | -40 C | 0.797 | 13 | 0.926 | 1.79 | 0.169 | 46.5 to 50.8 |
| ff_cold, 1.89 V | 125 C | 0.806 | 10 | 0.879 | 1.65 | 0.185 | 46.4 to 50.3 |
| tt, 1.8 V | 27 C | 0.719 | 7 | 0.887 | 1.37 | 0.164 | 48.6 to 52.3 |

Frequency in GHz at tt, 1.8 V, 27 C, from the same earlier bench:

| Band | 0 V | 0.4 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1 V | 1.1 V | 1.2 V | 1.4 V |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.723 | 1.556 | 2.017 | 2.201 | 2.352 | 2.477 | 2.580 | 2.668 | 2.743 | 2.866 |
| 1 | 0.583 | 1.335 | 1.776 | 1.954 | 2.100 | 2.221 | 2.322 | 2.408 | 2.481 | 2.601 |
| 2 | 0.488 | 1.146 | 1.547 | 1.711 | 1.848 | 1.960 | 2.053 | 2.133 | 2.201 | 2.312 |
| 3 | 0.422 | 1.009 | 1.379 | 1.532 | 1.659 | 1.764 | 1.852 | 1.927 | 1.991 | 2.096 |
| 4 | 0.370 | 0.889 | 1.223 | 1.363 | 1.479 | 1.574 | 1.654 | 1.722 | 1.781 | 1.876 |
| 5 | 0.331 | 0.803 | 1.110 | 1.239 | 1.347 | 1.436 | 1.511 | 1.574 | 1.628 | 1.717 |
| 6 | 0.300 | 0.728 | 1.010 | 1.129 | 1.228 | 1.310 | 1.379 | 1.437 | 1.487 | 1.568 |
| 7 | 0.275 | 0.668 | 0.930 | 1.041 | 1.133 | 1.210 | 1.274 | 1.328 | 1.375 | 1.451 |
| 8 | 0.252 | 0.614 | 0.855 | 0.958 | 1.044 | 1.114 | 1.173 | 1.224 | 1.267 | 1.337 |
| 9 | 0.234 | 0.571 | 0.796 | 0.893 | 0.973 | 1.040 | 1.095 | 1.142 | 1.183 | 1.249 |
| 10 | 0.218 | 0.533 | 0.743 | 0.833 | 0.909 | 0.971 | 1.023 | 1.067 | 1.105 | 1.167 |
| 11 | 0.205 | 0.500 | 0.698 | 0.783 | 0.854 | 0.913 | 0.963 | 1.004 | 1.040 | 1.098 |
| 12 | 0.192 | 0.469 | 0.655 | 0.736 | 0.803 | 0.858 | 0.904 | 0.943 | 0.977 | 1.032 |
| 13 | 0.182 | 0.443 | 0.620 | 0.696 | 0.760 | 0.812 | 0.856 | 0.893 | 0.925 | 0.977 |
| 14 | 0.172 | 0.420 | 0.587 | 0.659 | 0.720 | 0.770 | 0.812 | 0.847 | 0.877 | 0.926 |
| 15 | 0.164 | 0.399 | 0.559 | 0.628 | 0.685 | 0.733 | 0.773 | 0.806 | 0.835 | 0.882 |

At tt and 27 C band 0 reaches 2.87 GHz at 1.4 V and band 15 falls to 0.40 GHz at 0.4 V, against 2.4 and 0.5 GHz. In band 7 at 0.9 V the ck edges take 45 to 57 ps (10 to 90%) at tt and 27 C, and 53 to 60 ps at ss_hot and 125 C.

### Crossing run with doubled wire loads

The ring's wire loads are a floorplan estimate, so band 0 was run once outside CI at the slow corner with every wire load of the ring doubled (each cw_ capacitor of the cell given a twin on the same net, and the 10 fF ck route made 20 fF). The run is at ss, 1.71 V and 125 C, with vctrl at 1.4 V and the real cgmbias, and is made with

```
make osc-crossing
```

The ring with the converter gave 1.603 GHz (schematic, uncommitted tree, build/osc_crossing/run) against the 1.26 GHz that the band plan needs at the slow corner, so the case is met. The same point with the estimated loads gives 1.712 GHz on the osc bench, so doubling the wire loads costs about 6%. The deck doubles vbn and vbi as well. Note that an extracted ring at 0.8 of its schematic would leave band 0 at ss_hot and -40 C at about 1.23 GHz at 1.4 V, under 1.26 GHz. The earlier ring gave 2.095 GHz with the filtered floor (2.348 GHz with the estimated loads, 11 s of CPU) and 2.024 GHz with the first floor path.

### Start at zero control (earlier ring)

The osc bench times only 0.4 and 1.4 V, so the start of every band on the floor current alone is checked by a separate run outside CI. It runs all 16 bands at vctrl = 0 V with the real cgmbias, at each corner at -40 and 125 C, and is made with

```
make osc-floor
```

Every band ran at every point (schematic). The slowest band (15) gave the following frequencies, and band 0 ran at 0.53 GHz or more.

| Corner | Temp | least f at 0 V (GHz) |
|---|---|---|
| tt, 1.8 V | -40 C | 0.136 |
| tt, 1.8 V | 125 C | 0.211 |
| ss_hot, 1.71 V | -40 C | 0.109 |
| ss_hot, 1.71 V | 125 C | 0.173 |
| ff_cold, 1.89 V | -40 C | 0.168 |
| ff_cold, 1.89 V | 125 C | 0.258 |

The least frequency fell from 0.143 GHz with the ideal floor to 0.109 GHz at ss and -40 C, where cgmbias gives 7.2 uA. The six points took 485 s of CPU. These runs were made with the first floor path (1/0.3 diode, 16/0.3 mirrors) and have not been repeated with the filtered floor.

## Floor-current noise (earlier ring)

This section and the next describe the earlier ring, whose floor mirrors carried 160 uA a stage. The floor now reaches the ring only through a 2.5 uA copy into the converter.


A noise current at ifloor is copied into all three stages at once, so it moves every delay in the same direction and is not averaged down by the ring's ISF the way the noise of one node is. In the first floor path the diode (1/0.3) and the gates of the floor mirrors (16/0.3) and of mbf sat directly on ifloor, and this line set the ring's phase noise. At tt and 1 MHz it gave -80.1 dBc/Hz, against -93.7 dBc/Hz for the rest of the ring (Ring phase noise, section First floor path). A `.noise` run of cgmbias into the diode alone (tt, 27 C, deck run by hand) showed where the noise on ifloor comes from at 1 MHz. The diode gave 81% of the noise power, nearly all of it flicker, and cgmbias gave the other 19%, mostly from its core (xmn1, xmpa, xrs) through the ifloor mirror. A larger diode alone can therefore remove at most about 7 dB.

### Options measured

Each option was run at tt, 27 C and 1.8 V through the ring noise stub bench, with a copy of the cell netlist in which only the floor path was replaced (runs made by hand, schematic, uncommitted tree). The ifloor line is read at the mirror gates (Ring phase noise, section Floor line at the mirror gates), and the ring figure is the ring alone at 1 MHz.

| Floor path | Band | vctrl (V) | Gain (GHz/V) | ifloor line (dBc/Hz) | Ring (dBc/Hz) | CPU (s) |
|---|---|---|---|---|---|---|
| 1/0.3 diode, 16/0.3 mirrors on ifloor (first) | 7 | 0.8870 | 0.713 | -80.1 | -79.9 | 81 |
| 4/1.2 diode, 64/1.2 mirrors on ifloor | 8 | 0.8010 | 0.802 | -83.1 | -82.7 | 118 |
| 1/0.3 and 16/0.3, 100 kohm and 5.3 pF filter | 7 | 0.8876 | 0.706 | -91.9 | -89.7 | 132 |
| 2/0.6 and 32/0.6, 100 kohm and 5.3 pF filter | 7 | 0.8578 | 0.758 | -95.4 | -91.9 | 110 |
| 2/0.6 and 32/0.6, 200 kohm and 5.3 pF filter | 7 | 0.8578 | 0.757 | -100.9 | -93.6 | 129 |
| 2/0.6 and 32/0.6, 75 kohm and 1.7 pF filter | 7 | 0.8518 | 0.772 | -87.1 | -86.1 | 129 |
| 2/0.6 and 32/0.6, 22 kohm and 5.3 pF filter (chosen) | 7 | 0.8579 | 0.758 | -86.8 | -86.0 | 120 |

The last two rows were made with the committed bench/ring_noise.py, which reads the ifloor line at the mirror gates itself, through the same kind of stub bench. The first row took its lock voltage from an earlier run of the stub, so its CPU time leaves out the search. Sixteen times the gate area with the gates still on ifloor gained only 3 dB, because cgmbias's noise passes unchanged. It also put about 2 pF of gate capacitance on ifloor behind the diode's 8 kohm, a node with a time constant of about 16 ns. The kicks of the ISF run then disturbed the floor for longer than the 1.25 ns between kicks, and the three nodes' ISFs differed by 28% (against 3% otherwise), so that row is not trustworthy in detail.

A low-pass filter between ifloor and the mirror gates removes the noise of the diode and of cgmbias together above its corner. A larger resistor at the same capacitor is better on both counts at 1 MHz. It lowers the corner, and the resistor's own thermal noise on floorgate falls as 4kT / (R (2 pi f C)^2) above the corner. The resistor carries no DC current, so it adds no flicker. Twice the width and length of the diode and the mirrors cuts the mirrors' own flicker, which reaches the ring nodes and vbp directly, and keeps the 16 to 1 ratio. The 200 kohm filter was the best for noise, but the floor current then starts far too slowly for the band search, so the filter is now sized by its start-up (Start-up of the floor current, below).

### Chosen floor path

The diode is 2/0.6 and the floor mirrors are 32/0.6 (8/0.6 for mbf). Their gates sit on floorgate, which rfl (res_xhigh_po, 0.69 by 7 um) connects to ifloor. rfl is about 22 kohm at tt, 25.3 kohm at the high corner and 18.7 kohm at the low one. The MOS capacitor cfl (nfet_01v8, 180/4 in 36 fingers, about 5.3 pF) holds floorgate to vss, and with the mirror gates the node has about 6 pF. With the diode's 7.2 to 9.7 kohm in series, the time constant is 0.15 to 0.2 us (0.17 us at tt), and the corner lies at 0.81 to 1.07 MHz over the corners (0.93 MHz at tt, from an AC run of cgmbias and the floor path). A MIM capacitor of the same value would need about four times the area. floorgate sits at 0.75 to 0.79 V at the five start-up points below, and the capacitor's threshold is 0.42 V (ff, 125 C) to 0.62 V (ss, -40 C), so it stays in inversion.

The ring figures are given below for the first floor path, the 200 kohm filter and the chosen 22 kohm filter.

| Corner | Floor path | Band | vctrl (V) | Gain (GHz/V) | ISF rms (ps/fC) | Filter at 1 MHz (dB) | ifloor line (dBc/Hz) | Ring (dBc/Hz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | first | 7 | 0.8870 | 0.713 | 0.723 | 0 | -80.1 | -79.9 | 137 |
| tt, 1.8 V, 27 C | 200 kohm | 7 | 0.8578 | 0.757 | 0.760 | -17.5 | -100.9 | -93.6 | 137 |
| tt, 1.8 V, 27 C | 22 kohm | 7 | 0.8579 | 0.758 | 0.762 | -3.4 | -86.8 | -86.0 | 120 |
| ss_hot, 1.71 V, 125 C | first | 4 | 0.8146 | 0.642 | 1.089 | 0 | -78.7 | -78.5 | 137 |
| ss_hot, 1.71 V, 125 C | 200 kohm | 4 | 0.7565 | 0.740 | 1.278 | -18.6 | -99.3 | -91.1 | 150 |
| ss_hot, 1.71 V, 125 C | 22 kohm | 4 | 0.7568 | 0.740 | 1.275 | -4.0 | -84.7 | -84.0 | 118 |
| ff_cold, 1.89 V, -40 C | first | 13 | 0.9252 | 0.795 | 0.512 | 0 | -81.9 | -81.7 | 133 |
| ff_cold, 1.89 V, -40 C | 200 kohm | 13 | 0.9018 | 0.840 | 0.523 | -16.3 | -101.9 | -95.2 | 175 |
| ff_cold, 1.89 V, -40 C | 22 kohm | 13 | 0.9019 | 0.839 | 0.523 | -2.7 | -88.2 | -87.6 | 188 |

All rows are schematic, made through `signoff sim` with the ring noise stub bench at each corner (`-j 1`, uncommitted tree). In the rows of the first floor path, the lock, gain, ISF and CPU come from the runs in the Ring phase noise note, and the two noise figures come from the same stub with the lock voltage given. The filter column is the transfer from ifloor to floorgate at 1 MHz against 1 kHz. The 22 kohm rows come from the committed bench/ring_noise.py, which reads the ifloor line at floorgate.

With the 22 kohm filter the ifloor line is again the largest part of the ring's noise at 1 MHz, 7 to 8 dB above the rest of the ring, and the ring alone is 7.6 dB worse than with 200 kohm at tt. The loop suppresses the ring's noise below its 2 MHz bandwidth, and the cost falls quickly above it. Against the 200 kohm filter, the ring alone at tt is 5.4 dB worse at 2 MHz, 2.1 dB at 5 MHz and 1.0 dB at 10 MHz. At ss_hot the figures are 4.4, 1.3 and 0.3 dB, and at ff_cold 5.5, 2.0 and 0.6 dB.

### Start-up of the floor current

The controller waits 128 fb cycles after en before the band search starts its first count. During power-up fb runs at up to about 100 MHz (ff, -40 C, N = 16, band 8 at vmid), against 69 MHz at tt and 51.6 MHz at ss_hot, so the first count, after 128 power-up and 8 settling cycles, never starts earlier than 1.36 us after en. The floor current must therefore be within 2% of its value 1.3 us after en at every corner. A ring that is 10 to 20% slow while b3 is decided can clear b3 wrongly. The search then cannot reach the right half of the codes, the loop can time out after 512 fb cycles and search again, and cold start can miss its 25 us row. Note that the model and every bench start from an operating point, so none of them shows this.

The mirror current follows the square of the gate overdrive, so it settles several time constants after floorgate starts to rise. With 200 kohm and about 6 pF (1.25 us) it came within 1% only 5.8 to 7.9 us after en. A smaller capacitor with a longer resistor gives the same trade between start-up and noise, because the ifloor line is set by the time constant rather than by the split. At equal settling (2% at 1.12 us at ss and -40 C), a 1.7 pF capacitor with 75 kohm gave the same noise on floorgate at 1 MHz within 0.1 dB. It also let the ring's own switching move floorgate by 5 mV through the mirrors' gate-drain capacitance, against 2 mV with 6 pF (next section), so the 5.3 pF capacitor was kept.

The start-up was measured in a deck of the real cgmbias and cpbias, with the real vco at band 8 and vctrl held at the corner's vmid (0.896 V at tt, 0.854 V at ss and 0.939 V at ff), and with div2, outbuf and the top's wire loads as in the osc bench. en rises in 100 ps at a settled supply, and the ring already runs on vctrl before en. The mean current of the floor mirror xmnf0 and the ring frequency are taken over windows of eight ck cycles and compared with their values at the end of the run. The runs were made by hand at 50 ps steps with trap (schematic, uncommitted tree). The 22 kohm runs last 2.1 us after en and take their final value from the last 0.3 us. The 200 kohm runs last 10 us and take it from the last 0.5 us, which still lies up to 0.3% below the settled value, so their times read slightly short. A deck of cgmbias and the floor path alone, with the mirror drains held at 0.2 V and run to 14 us (200 kohm) or 4 us (22 kohm), gives the times in brackets. The full deck of the 200 kohm filter was run at tt and ss only, because one run of 10 us took 1,060 to 1,480 s of CPU there and would take about 2,400 s at ff.

The times are from en rising, and the last three columns give the error against the final value at 1.3 us.

| Point | 200 kohm, 2% (us) | 200 kohm, 1% (us) | 22 kohm, 2% (us) | 22 kohm, 1% (us) | 22 kohm, at 1.3 us (%) | Ring at 1.3 us, 200 kohm (%) | Ring at 1.3 us, 22 kohm (%) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 6.12 (6.29) | 6.91 (7.11) | 0.92 (0.94) | 1.05 (1.06) | -0.17 | -9.6 | 0.00 |
| ss, 1.71 V, 125 C | 6.66 (6.93) | 7.46 (7.85) | 1.03 (1.06) | 1.16 (1.19) | -0.48 | -14.3 | -0.10 |
| ss, 1.71 V, -40 C | 7.11 (7.41) | 7.90 (8.35) | 1.05 (1.07) | 1.18 (1.21) | -0.38 | -8.3 | -0.04 |
| ff, 1.89 V, -40 C | (5.50) | (6.21) | 0.81 (0.81) | 0.93 (0.91) | -0.12 | not run | -0.10 |
| ff, 1.89 V, 125 C | (5.12) | (5.81) | 0.77 (0.78) | 0.87 (0.88) | -0.06 | not run | 0.02 |

The 22 kohm filter brings the floor mirror current within 2% by 1.05 us at the slowest point (ss, -40 C), where cgmbias gives its least current, and its error at 1.3 us is 0.5% or less. The floor copy mbf, whose drain sits on vbp, comes within 2% up to 0.05 us later (1.08 us at ss and -40 C). The ring frequency is within 2% by 0.69 us at every point, because the floor is only about 11% of the stage current at vmid. With the 200 kohm filter the ring was still 8.3 to 14.3% slow at 1.3 us, and 9.1 to 16.3% slow at 0.7 us, where the search began with the earlier count of 32 cycles. The 22 kohm runs took 240 to 511 s of CPU each.

### Ring start in the benches

Every ring bench starts from an operating point with one ring node held (`.ic`) and times the ring within a few tens of ns. When the ring starts, its switching moves floorgate through the mirrors' gate-drain capacitance, and the charge then leaves only through the filter. In the ring deck at tt, band 7 and 0.852 V, floorgate rose from its operating point of 0.7631 V to 0.7650 V within 2 ns with the chosen filter, and to 0.7681 V with 75 kohm and 1.7 pF. Over 2 to 12 ns the ring then ran 0.24% and 0.62% faster than with floorgate held at 0.7631 V (runs made by hand, 15 ps steps). The 200 kohm filter gave the same 2 mV and 0.25%. The charge decays with the filter's time constant, so a ring that runs for longer than about 1 us does not see it. The 0.24% moves the lock voltage by about 4 mV and the band edges by a similar fraction.

## Response to the control voltage (earlier ring)

The measurement below and its tables were made on the earlier ring, whose nfet starving devices sat on vctrl. The figure for the ring with the converter is under Supply and lag above.

The nfet starving devices sit on vctrl, so their half of the stage current follows it at once. The pfet half follows through the bias branch: vctrl drives mbv into the diode mbp on vbp, and vbp drives the gates of the three 48/0.3 pfet starving devices. The ring therefore reaches a new frequency a little after vctrl moves. The loop model and the fitted ring of the loop bench carry this as a first-order lag (ring_lag_s), the phase that the ring loses against an instant response divided by the frequency step, which is the integral of 1 - (f - f0)/(f1 - f0) from the step on.

### Measurement

`Blocks.ring_response(band, volts, step_v=0.01)` in bench/blocks.py measures it on the ring deck of the same file, which has the real cgmbias floor, the band bits tied, and ck loaded by div2, outbuf and the top's wire loads. vctrl comes from an ideal source. A pilot run of 7 ns with 10 ps steps sizes the time step to 1/120 of the ring's period (trap). The ring then runs at volts for 15 ns, because its bias lines settle from the operating point with about 1.5 ns, and vctrl is stepped up by 10 mV and back down four times with 10 ps edges. Each level is held for a whole number of cycles plus one eighth, so the eight steps fall at phases of the ring spread evenly over one cycle. A single step reads a lag that depends on where in the cycle it falls (231 to 281 ps in band 7 at 0.9 V at tt), and the mean of the eight is the figure.

The per-cycle frequencies from the ck crossings are integrated into phase. One least-squares fit takes the phase as a cubic in time, which takes up the slow drift of frequency that the ring's start leaves, plus a frequency step and a phase offset for each step, counted from 3 cycles (at least 2 ns) after the step. Each step's lag is its phase offset divided by the frequency step, counted from the middle of its edge. The fit is made again from twice that settling time, and the two mean lags must agree within 3%. Too few cycles in a window, a frequency step under 10 times the cycle-to-cycle scatter or under 0.02% of the frequency, and a stopped ring fail the call. The fit, `blocks.response_lags`, is tested without ngspice in tests/test_ring_response.py (a first-order lag of 2 ns, a pure delay, steps that start downwards, unequal up and down lags in either order, a drift, and broken input).

A call took 20 to 43 s of CPU, most of it in one transient of 80 to 370 ns. In band 7 at 0.9 V at tt, where the table below gives 256 ps, moving every step by 1/16, 1/3 or 1/2 of a cycle, or stepping down first, gave 248 to 257 ps, and steps of 5 and 20 mV gave 254 and 247 ps. The figure therefore holds to about 4%, and the ring is linear over these steps.

### Results

The runs went through a scratch configuration, build/ring_response/ring_response.toml, that includes signoff/txpll.toml and adds a command bench with the cells vco, cgmbias, cpbias, div2 and outbuf, whose driver calls the method at the points given (`signoff sim build/ring_response/ring_response.toml ring_response --corner CORNER --at temp=T -j 1 --out build/ring_response/RUN`, uncommitted tree). Every block is its schematic, and the pump is not in this deck. The range column holds the least and the largest of the eight single steps.

At tt and 27 C:

| Band | vctrl (V) | f (GHz) | Gain (GHz/V) | Lag (ps) | Range of single steps (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| 0 | 0.6 | 2.156 | 1.88 | 251 | 237 to 272 | 43.4 |
| 0 | 0.9 | 2.590 | 1.05 | 213 | 188 to 229 | 38.9 |
| 0 | 1.2 | 2.841 | 0.65 | 195 | 168 to 224 | 35.1 |
| 7 | 0.6 | 0.949 | 1.20 | 320 | 275 to 344 | 31.0 |
| 7 | 0.9 | 1.231 | 0.69 | 256 | 231 to 281 | 36.5 |
| 7 | 1.2 | 1.395 | 0.43 | 232 | 202 to 253 | 37.6 |
| 15 | 0.6 | 0.561 | 0.74 | 303 | 264 to 337 | 21.6 |
| 15 | 0.9 | 0.737 | 0.43 | 266 | 235 to 310 | 19.9 |
| 15 | 1.2 | 0.839 | 0.27 | 231 | 189 to 268 | 22.4 |

The lag falls by about a quarter from 0.6 to 1.2 V in every band, where the bias branch carries more current, and changes much less with the band (213 to 266 ps at 0.9 V). Near the bottom of the control range it grows further:

| Corner | Temp | Band | vctrl (V) | f (GHz) | Lag (ps) | Range of single steps (ps) |
|---|---|---|---|---|---|---|
| tt, 1.8 V | 27 C | 0 | 0.45 | 1.839 | 231 | 222 to 251 |
| tt, 1.8 V | 27 C | 7 | 0.45 | 0.752 | 345 | 293 to 373 |
| ss_hot, 1.71 V | 125 C | 5 | 0.45 | 0.802 | 463 | 390 to 531 |
| ss_hot, 1.71 V | 125 C | 15 | 0.45 | 0.363 | 398 | 250 to 568 |

At the band whose frequency at 0.9 V lies nearest 1.2 GHz, and at the voltage where that band runs at 1.2 GHz (from the gain of the 10 mV step):

| Corner | Temp | Band | Lock vctrl (V) | f (GHz) | Lag (ps) | Lag at 0.9 V (ps) |
|---|---|---|---|---|---|---|
| tt, 1.8 V | -40 C | 8 | 0.965 | 1.198 | 211 | 219 |
| tt, 1.8 V | 27 C | 7 | 0.856 | 1.198 | 259 | 256 |
| tt, 1.8 V | 125 C | 8 | 0.980 | 1.198 | 305 | 316 |
| ss_hot, 1.71 V | -40 C | 4 | 0.924 | 1.200 | 249 | 259 |
| ss_hot, 1.71 V | 125 C | 5 | 0.970 | 1.198 | 351 | 361 |
| ff_cold, 1.89 V | -40 C | 13 | 0.902 | 1.199 | 210 | 210 |
| ff_cold, 1.89 V | 125 C | 12 | 0.935 | 1.200 | 283 | 288 |

The ff_cold point at -40 C lies within 5 mV of 0.9 V, so its lag at 0.9 V stands for its lock. The lag at lock lies between 210 and 351 ps, and temperature moves it most.

### Slow part

The steps are fitted over about 10 ns, so a part of the response much slower than that is not in the lag. One run at tt, 27 C, band 7 and 0.9 V compared a single 10 mV step at 100 ns with the same deck without a step, over 600 ns (80 steps a cycle, 302 s of CPU, a second scratch command bench through build/ring_response/ring_slow.toml). The frequency step grew from 6.901 MHz to 6.940 MHz with a time constant of about 170 ns, which is that of the floor filter (xrfl and xcfl). The slow part is therefore 0.57% of the step. Integrated to its end, it would add about 1 ns to the lag, but as a first-order lag that would misstate the ring at the loop's frequencies, where the slow part costs under 0.13 degrees of phase from 2 to 5 MHz (0.16 degrees at most, near 0.9 MHz) and 0.6% of gain. It is left out of ring_lag_s.

### What it means for the loop

A lag L costs the loop 2 pi f_c L of phase at its crossover f_c. The lag at lock (210 to 351 ps) costs 0.15 to 0.25 degrees at 2 MHz and 0.38 to 0.63 degrees at 5 MHz. For scale, a delay of half a reference period (10 ns), the form in which the model once took the sampling, would cost 7.2 and 18 degrees there. Over the bands and voltages measured at tt and 27 C from 0.6 to 1.2 V the lag spans 195 to 320 ps, which is 0.35 to 0.58 degrees at 5 MHz. A band that locks near 0.45 V, where the crossover rises to 5 to 6.4 MHz (doc/notes/model_bench.md), sees up to 463 ps at ss_hot and 125 C, which is 1.07 degrees at 6.4 MHz against 0.81 degrees for the corner's 351 ps. One lag a corner, measured at the band and voltage where the loop locks at 1.2 GHz, therefore describes the ring within 0.3 degrees of phase at crossover at every point measured here. The ring's lag moves the phase margin by about a degree at most, so it cannot by itself make the whole transistor loop ring much more than the loop bench's settling run with the fitted ring.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| No gain below 0.7 V, band 0 spanning 0.91 to 2.2 GHz | nfet_01v8 starving devices, threshold about 0.65 V | native starving devices |
| Gain at 0.9 V from 0.28 to 1.23 per volt over corners | nfet_01v8_lvt starving devices still off below 0.6 V, so the corner shifts the knee across the middle of the range | native starving devices, 0.36 to 0.58 per volt |
| Ring stopped at vctrl = 0 in band 0 at ff and 125 C, settling at 1.05 V on every node | 100 uA of floor a stage against the large source-node capacitance of the starving devices: at that current each stage passes the edge and not the level, and the loop gain falls below one | inverters 1.5 times wider and the floor at 160 uA a stage, after which every band ran at 0 V at every point, on the earlier bench and on `make osc-floor` with the real floor |
| Ring phase noise -80.7 dBc/Hz at 1 MHz at tt, 13 dB above the rest of the ring | the floor diode's flicker (1/0.3) and cgmbias's noise reached all three floor mirrors at once, unfiltered | diode and mirrors at twice the width and length, and a 200 kohm and 6 pF filter on the mirror gates (-93.6 dBc/Hz at tt) |
| Floor current within 1% only 5.8 to 7.9 us after en, while the band search started about 0.7 us after en | the 200 kohm and 6 pF filter (1.25 us) and the square law of the mirrors | filter cut to 22 kohm (0.17 us at tt), floor within 2% by 1.05 us, and a power-up count of 128 fb cycles in the controller. The ring alone rose to -86.0 dBc/Hz at 1 MHz at tt |
| Bench took 6 minutes a point | each point ran 20 periods of the point before, at 50 steps of it, and ten control voltages a band | runs sized from a bounding period, at most 9.5 periods, and only the two control voltages that the band rows use (about 2 minutes a point) |
| Kvco/f at the lock voltage spread 2.3 times over every ratio, corner and temperature | native starving devices on vctrl gave a strongly concave f(vctrl), and the search locks up to a band step below vmid | voltage-to-current converter with a source resistor and a fixed current, mirrored into both starving devices (1.315 times under the search rule) |
| Converter out of saturation above 0.7 to 0.9 V, Kvco/f 0.2 to 0.5 per volt | the control device's drain on a standard pfet diode at 0.4 to 0.45 V | lvt pfet diode (vbi) at 0.8 to 1.3 V, with the standard pfet starving devices on a second diode (vbp) |
| Ring frequency spread 2.1 times at a given band and vctrl | the lvt copy (L = 0.35) and the nfet copy into vbp saw drain voltages up to 0.6 V apart, so their gain moved by 14% and 8% with the corner | lvt pair at L = 0.5 and the fixed current made to fall with temperature (1.7 times) |
| Kvco/f at 125 C a fifth lower than at -40 C | the inverters are weaker when hot, so the frequency follows the stage current less closely | fixed current from a weak-inversion diode's Vgs across an n+ diffusion resistor, falling by a quarter from -40 to 125 C |
| Band 3 switching the stage current instead of capacitors (b3 on an extra vbn diode) | the ring's frequency rises only about as the power 0.6 of its current at light load, so an extra diode of 6 or 9 um against 8 um left band 8 faster than band 7 | dropped, and the binary bank kept with a 3.1 um unit |
| Slowest band at 0.84 to 1.2 GHz at vmid at ff_cold | unit capacitor too small for the 1.7 times spread of the ring over the corners | unit of 3.1 x 3.1 um (0.715 and 0.755 GHz at vmid at ff_cold) |
| Random jitter 21.6 ps at tt, 23.6 ps at ss_hot and 20.2 ps at ff_cold against 10 ps (jitter bench, estimate), ring at -76.5 dBc/Hz at 1 MHz at tt against -86.0 for the earlier ring | the flicker noise of the nfet diode on vbn (8/0.3) and of its copy into vbp (12/0.3), which the mirrors carry six and four times into all three stages at once (-77.1 dBc/Hz from the vbn line alone) | the nfet diode, its copy and the nfet starving devices as natives at L = 0.8 (8/0.8, 12/0.8, 48/0.8), ratios unchanged: 7.24, 8.02 and 6.25 ps at tt, ss_hot and ff_cold (jitter bench, estimate). Longer nfet_01v8 devices at the same ratio gave 13.0 to 16.4 ps, and longer starving devices changed the band spacing (band_high 3.07 GHz at L = 0.9), and halving the mirror gain with twice the converter current gave 18.2 ps |

## Open items

- Under the search rule Kvco/f spreads 1.384 times over the 30 pairs (0.372 to 0.514 per volt, osc runs of the converter ring with natives). The model bench's own search gives 1.14 to 1.43 times within a point and 0.372 to 0.631 per volt over all, and the loop meets its crossover window with it.
- The ring's supply at 1.2 GHz was 1.62 to 2.92 mA before the natives, over its budget of 2 mA at tt and ff_cold, and it has not been measured by itself since. The power row (7.138 mW for the analog blocks at tt) holds it.
- The lag from vctrl to frequency is 0.70 to 1.19 ns at the jitter bench's locks (commit 216488e), against 0.21 to 0.35 ns for the earlier ring, and the model and the loop bench carry it.
- band_high is 1.490 GHz at ss_hot and -40 C. An extracted ring at 0.8 of its schematic would give about 1.19 GHz there, just under 1.2 GHz, so the top of the range must be checked on the extracted layout before the ring is drawn (signoff/pending, band_high_extraction_margin).
- The ring benches see the ring slightly fast, because the ring's start moves floorgate and the runs are much shorter than the filter's time constant (Ring start in the benches). With the floor now under 2% of the bias current this is smaller, but it has not been measured again.
- The start-up was measured on the earlier ring at band 8 with vctrl held at vmid. vfix settles through cfx and the diode, and the controller's own start has not been simulated at transistor level.
