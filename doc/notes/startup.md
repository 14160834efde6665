# Start-up from a ramping supply

The other benches start the PLL's blocks from an operating point at the full supply, and only the glitch bench ramps a supply, the outbuf's alone. The start-up bench ramps the supply of every block from 0 V, and shows that the constant-gm bias starts, that the preset holds vctrl on vmid, and that the outputs stay still while oe is low. It is bench/startup.py, the command bench `startup` of signoff/txpll.toml, started by `make -s startup-bench`. Its decks include the netlists that signoff hands it ($SIGNOFF_HEADER and $SIGNOFF_NETLIST), so the pump is simulated from its extracted layout and every other block from its schematic with junction areas.

## Runs

The supply rises linearly from 0 V, starting 10 ns into the run, to the corner's supply (1.8 V at tt, 1.71 V at ss_hot and 1.89 V at ff_cold). The operating point at time zero is therefore that of an unpowered circuit, and each block has to start by itself.

| Run | Blocks | Ramp | Run to | Largest step | Method |
|---|---|---|---|---|---|
| startup_every | cgmbias, cpbias, cpump, lpf, vco, div2, divn and outbuf, joined as in ip/txpll.spice with its wire loads, and 100 fF on each output | 1 us | 1 us after the ramp | 25 ps | trap |
| startup_fast | cgmbias, cpbias, cpump and lpf, with ifloor into a copy of the ring's floor input | 1 us | 3.2 us after the ramp | 1 ns | gear |
| startup_slow | as startup_fast | 20 us | 3.2 us after the ramp | 5 ns | gear |
| startup_final | as startup_fast, at the full supply | none | operating point | | |

The every-block run is generated from ip/txpll.spice, so it follows the top when the top changes. The bench drops the detector instance and keeps every other instance and wire load. The step of 25 ps leaves 27 or more steps in a ring cycle up to 1.5 GHz, which is enough for the edges of the dividers and the outputs, because no frequency is measured here. The bias runs use gear, because trap makes the current in iref's series source alternate from step to step while the bias settles. At tt and 125 C both methods gave the same settling times to 0.1 ns, but with trap iref changed direction at 538 of 1001 steps in the microsecond after the ramp and with gear at 4 (scratch runs of the startup_fast deck in build/startwork/gear).

### Held inputs

Each held input is a 0 V source to vdd or vss, so that a high input follows the ramp. The controller's outputs are held at their reset values.

| Net | Held at | Note |
|---|---|---|
| en | vdd | enabled with the supply |
| preset, presetb | vdd, vss | preset on |
| pump_en | vss | pump idle |
| up, upb, dn, dnb | vss, vdd, vss, vdd | the detector is left out and its outputs are idle |
| b3 to b0 | 1000 | reset band, every-block run only |
| r2 to r0 | 100 | reset ratio, N = 24, every-block run only |
| oe | vss | every-block run only |

limit and refclk reach only the detector, so they are not in the decks.

In the bias runs, iref and ifloor pass through 0 V sources (viref and vifloor) that measure them. ifloor feeds a copy of the ring's floor input that the bench takes from ip/vco.spice: the floor diode xmfd, the gate filter xrfl and xcfl, and the floor copy xmbf. The copy's drain is held at vdd by vcopy (in the ring it sits on vbi, near 1 V), and its current is the filtered floor current that the ring's stages receive. The nets vctrl, vmid, biasp, biasn, iref and ifloor carry the top's wire loads.

## Figures

| Figure | Meaning |
|---|---|
| bias_settle_us | time after the end of the ramp from which iref and ifloor both stay within 2% of their final values, the later of the two and the worse of startup_fast and startup_slow, zero when both are settled before the ramp ends (row startup_bias, at most 2 us) |
| vmid_error_mv | largest \|vctrl - vmid\| over the 100 ns from 3 us after the end of the ramp, the worse of startup_fast and startup_slow (row startup_vmid, at most 20 mV) |
| output_edges | edges at outp and outn in startup_every, from the moment that the outputs are driven apart to the end of the run (row startup_quiet, 0) |
| bias_settle_fast_us, bias_settle_slow_us | the same settling in each bias run, negative when the bias is settled before the ramp ends |
| vmid_error_fast_mv, vmid_error_slow_mv | \|vctrl - vmid\| of each bias run |
| vctrl_offset_mv | largest \|vctrl - final vmid\| over the same window, the worse of the two runs |
| core_start_fast_us, core_start_slow_us | time from the end of the ramp at which ifloor first reaches half its final value, negative during the ramp |
| core_start_fast_v, core_start_slow_v | the supply at that moment |
| iref_start_fast_us, iref_start_slow_us, iref_start_fast_v, iref_start_slow_v | the same for iref |
| floor_settle_us | settling of ifloor in startup_fast |
| floor_copy_settle_us | settling of the floor copy's current in startup_fast |
| fb_start_us | time from the end of the ramp to the rising fb edge that starts the first whole fb period after it |
| fb_period_ns, fb_cycles | length of that period, and the rising ck edges in it |
| powerup_wait_us | fb_start_us plus 128 times fb_period_ns, where the controller's power-up count of 128 fb cycles ends if it counts from that edge |
| fb_first_us | time of the first rising fb edge of the run, from the end of the ramp |
| powerup_earliest_us | time from the end of the ramp of the 128th rising fb edge counted from the first one, carried on at fb_period_ns beyond the end of the run |
| output_apart_us, output_apart_v | time from the end of the ramp, and supply, at which outp and outn are first driven apart |
| startup_final_cpu_s, startup_fast_cpu_s, startup_slow_cpu_s, startup_every_cpu_s | CPU seconds of each ngspice run |
| bench_cpu_s | CPU seconds of the point, simulations included |

### Final values

The final values of iref, ifloor, the floor copy and vmid come from an operating point of the startup_fast circuit at the full supply, with the same held inputs. A current that is not positive there fails the bench. A bias run whose current ends outside 2% of the final value fails too, so an operating point that found another state, or a bias that never starts, cannot pass.

### Settling

A current's settling time is the last moment at which it is more than 2% from its final value, interpolated to the edge of the band and counted from the end of the ramp. It is negative when the current entered the band for good before the ramp ended. On the 20 us ramp this is normal, because the currents follow the supply and are within 2% of their final values before the supply is.

### Edges

A waveform is read as a share of the supply of the moment, and only while the supply is 0.5 V or more, because below that neither the outbuf nor the serializer's inputs switch. A level is high above 0.7 of the supply and low below 0.3 of it. An edge is a change between high and low, timed where it crosses the far threshold. The first level that a waveform takes is its starting state and not an edge.

Until the outbuf's devices conduct, outp and outn both sit at one common level near a tenth of the supply, which holds no state. The output edges are therefore read from the first moment that one output is high and the other low. The bench fails if that never happens. Every change of either output after that moment counts as one edge. A reading of each output from 0.5 V on, without this rule, counted one edge at tt and -40 C and at both points of ss_hot (build/startwork/round1), because outn rose from the common level to its held high level as the outbuf's devices started to conduct (see Outputs under Results).

The fb period uses the same edges on fb, and fb_cycles counts the rising ck edges in it. The bench fails when fb has fewer than two rising edges after the end of the ramp.

## Results

The figures below come from `signoff sim signoff/txpll.toml startup --corner CORNER -j 1 --out build/startwork/CORNER` for tt, ss_hot and ff_cold, on the bench that was then committed unchanged as 4997c1c, apart from its reading and running moving to bench/benchlib, with the circuits of commit 216488e (extracted pump, every other block schematic). Every row holds at all six points. The CI run on commit 35f1ad5 gave the same worst figures (0.8248 us, 0.0134 mV and 0 edges) and took 414 to 740 s of CPU a point on a fully loaded machine. After the move to bench/benchlib, the bench at tt gave the same figures as below (build/lead/startup_tt).

| Corner | Temp | bias_settle_us (fast, slow) | vmid_error_mv | vctrl_offset_mv | output_edges | floor_copy_settle_us | fb_period_ns | powerup_wait_us | powerup_earliest_us | bench_cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 0.4505 (0.4505, -0.9354) | 0.0004 | 0.0793 | 0 | 1.1553 | 36.968 | 4.7344 | 4.3795 | 492.1 |
| tt | 125 C | 0.2003 (0.2003, -1.3349) | 0.0013 | 0.1700 | 0 | 0.6981 | 31.704 | 4.0713 | 3.6171 | 461.3 |
| ss_hot | -40 C | 0.8248 (0.8248, -0.7214) | 0.0099 | 0.6202 | 0 | 1.6075 | 55.250 | 7.1086 | 6.7615 | 445.4 |
| ss_hot | 125 C | 0.3514 (0.3514, -1.3305) | 0.0134 | 1.0049 | 0 | 0.8611 | 44.011 | 5.6724 | 5.2136 | 431.2 |
| ff_cold | -40 C | 0.2713 (0.2713, -0.9343) | 0.0000 | 0.0043 | 0 | 0.8861 | 24.228 | 3.1234 | 2.7587 | 564.1 |
| ff_cold | 125 C | 0.0897 (0.0897, -1.3204) | 0.0001 | 0.0129 | 0 | 0.5477 | 22.825 | 2.9359 | 2.4816 | 475.6 |

The worst figures are 0.8248 us for startup_bias (ss_hot, -40 C, against 2 us), 0.0134 mV for startup_vmid (ss_hot, 125 C, against 20 mV) and 0 edges for startup_quiet. The fast ramp sets the bias figure at every point. fb_cycles was 24 at every point, and the first whole fb period began 2.5 to 39.1 ns after the end of the ramp, because fb already runs during the ramp (fb_first_us -0.1702 to -0.5735 us).

### Start-up of the bias

| Corner | Temp | core_start_fast_v (us) | core_start_slow_v | iref_start_fast_v (us) | iref peak / final | vmid at the end of the fast ramp | output_apart_v |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 1.8 (+0.2287) | 1.6132 | 1.8 (+0.3032) | 1.361 | 0.532 V of 0.8951 V | 0.9064 |
| tt | 125 C | 1.5454 (-0.1414) | 1.0695 | 1.8 (+0.0155) | 1.523 | 0.559 V of 0.8985 V | 0.5168 |
| ss_hot | -40 C | 1.71 (+0.5427) | 1.6196 | 1.71 (+0.6318) | 1.180 | 0.419 V of 0.8499 V | 0.9614 |
| ss_hot | 125 C | 1.5472 (-0.0952) | 1.0679 | 1.71 (+0.1271) | 1.431 | 0.461 V of 0.8536 V | 0.5706 |
| ff_cold | -40 C | 1.89 (+0.0965) | 1.6140 | 1.89 (+0.1534) | 1.489 | 0.654 V of 0.9394 V | 0.8460 |
| ff_cold | 125 C | 1.5586 (-0.1754) | 1.0743 | 1.779 (-0.0588) | 1.571 | 0.663 V of 0.9437 V | 0.5000 |

The iref peak and vmid at the end of the ramp are read from startup_fast.dat of the same runs, and the final vmid from startup_final.log.

On the 1 us ramp the constant-gm core starts late. ifloor reaches half its final value only at 1.55 to 1.56 V at 125 C, and 0.10 to 0.54 us after the ramp has ended at -40 C. On the 20 us ramp the core starts at 1.07 V at 125 C and at 1.61 to 1.62 V at -40 C, so the start-up needs most of the supply when cold, and the fast ramp outruns it. iref follows the core and overshoots its final value by 18 to 57% before it settles. The bias still settles within 0.83 us of the end of the ramp, against the row's 2 us.

vmid lags the supply, because its divider (a 5 kohm source) charges C1 through the preset switch. At the end of the fast ramp vmid is at 0.42 to 0.66 V, 49 to 70% of its final value, and it is within 1% of the final value 0.91 to 1.89 us later. The preset holds vctrl on vmid throughout, within 0.0134 mV at 3 us, so the row startup_vmid sees none of the lag. vctrl_offset_mv gives the distance from the final vmid at the same moment, at most 1.0049 mV (ss_hot, 125 C).

### The power-up count

The filtered floor current, the floor copy's current, settles 0.55 to 1.61 us after the end of the fast ramp. ifloor itself settles within 0.57 us. The controller's power-up count of 128 fb cycles at the reset ratio (N = 24) and band 1000 ends 2.94 to 7.11 us after the ramp when it counts from the first whole fb period after the ramp (powerup_wait_us), and 2.48 to 6.76 us after the ramp when it counts from the first fb edge of all, during the ramp (powerup_earliest_us). The count therefore outlasts the floor copy's settling by at least 1.87 us (ff_cold, -40 C, counted from the first fb edge), so a WARM start that waits for the power-up count closes the loop on a settled floor current at all six points.

### Outputs

With oe low the outputs make no edge at any point. outp and outn both sit at about a tenth of the supply until the outbuf's devices conduct, and are then driven apart to their held levels (outp low, outn high) at 0.50 to 0.57 V at 125 C and 0.85 to 0.96 V at -40 C, all during the ramp.

### CPU

The every-block run takes nearly all of each point's CPU, 420.9 to 553.0 s, against 4.1 to 5.2 s for each bias run and under 1 s for the operating point. The three corners ran at once on a loaded machine. An earlier round of the bench at a lighter load took 307.3 to 463.5 s for the same every-block deck at five points (build/startwork/round1, whose ff_cold run at -40 C was stopped). Its bias runs used trap, and its outputs were read without the rule for the pair. A largest step of 40 ps in place of 25 ps gave the same output edges, and fb periods within 0.06%, at tt and -40 C, where it took 302 s (at another load than the bench's 480.8 s). At ff_cold and -40 C, where the ring is fastest and the point costs most, the two steps run at once by hand from that point's deck took 480 and 443 s, a saving of 8%, and the 40 ps run's fb period was 0.23% longer (build/startwork/step). The 25 ps run by hand repeated the bench's figures exactly. The step stays at 25 ps, which keeps about 40 steps in a ring cycle there (1.01 ns at band 1000) against 25.

## Limits of the bench

- The detector is left out, and the controller is replaced by ideal sources at its reset values. The controller's own power-up (its reset, and the registers as the supply rises) is not simulated.
- The supply is an ideal source on every block, with no resistance, inductance or decoupling.
- en rises with the supply. An en raised after the supply has settled is covered by the bias note (doc/notes/bias.md, Start-up).
- The floor copy's drain is held at vdd and not at vbi, so its current is somewhat larger than in the ring. Its settling is taken against its own final value at the same drain voltage, and is set by the gate filter.
- The ring's control input loads vctrl in the every-block run only. In the bias runs vctrl carries the filter, the pump and the top's 12 fF of wire.

## Running the bench

You run one corner with

```
signoff sim signoff/txpll.toml startup --corner tt -j 1 --out build/startwork/tt
```

which runs both temperatures, one after the other. The pump's layout must exist (`make layout` writes build/gds/cpump.gds). tests/test_startup.py tests the measurements on the tables in tests/cases/startup, which tests/cases/startup/make_cases.py writes.
