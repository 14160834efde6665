# Bias (cgmbias and cpbias)

cgmbias holds two references and the preset voltage. A beta-multiplier (constant-gm) core with a res_high_po source resistor sources ifloor into the oscillator's floor input and biases the amplifier of the second reference. The second is a bandgap-type current reference that sources iref into cpbias. It sets iref from a voltage that is flat in temperature, across res_high_po units as wide as the filter resistor, so that the pump current times the filter resistance (Icp R) holds over process, temperature and supply. cgmbias also provides vmid = vdd/2 for the preset switches. cpbias turns iref into the pump's gate voltages biasp and biasn through a one-sixth replica of the pump branch, with no amplifier.

## cgmbias

| Pin | Direction | Function |
|---|---|---|
| en | in | high turns the bias on, low turns every current off |
| iref | out | 13.5 uA at tt, 27 C, sourced into cpbias, inversely with the res_high_po corner |
| ifloor | out | 10 uA at tt, 27 C, sourced into the vco floor pin, rising with temperature |
| vmid | out | vdd/2, about 5 kohm source resistance |
| vdd, vss | supply | |

### Constant-gm core

The nfet pair (K = 4, units of 40 um by 0.5 um) runs in weak inversion, where the core current is n Vt ln(K) / R. That makes the current independent of the process corner to first order, and it leaves a PTAT rise over temperature and the spread of the 4.9 kohm resistor. An earlier strong-inversion core spread twice as far (see the design notes). The pfet mirror and the ifloor copy are pfet_01v8 8/1, so ifloor sees the same drain voltage as the core within about 0.3 V. The core also feeds the reference's amplifier tail, its start current and its kick release through small pfet copies of pb, none of which changes ifloor.

The start-up detector is a pfet_01v8 (4/0.5) with its source on pb and its gate on bn. A dead core leaves pb near vdd and bn near ground, which turns the detector on. It raises node dead, and an nfet then pulls pb to ground until the core runs. In operation pb - bn stays under 0.3 V, well below the detector threshold, so the start-up path carries only leakage. A weak nfet copy of bn holds dead low once the core runs. The pull-down is in series with an en switch, so en low draws no start-up current.

### Reference current

The reference is a current-mode bandgap. Two equal pfet mirror branches feed the emitters of a pnp pair, one sky130_fd_pr__pnp_05v5_W3p40L3p40 against eight, and an amplifier drives the mirror so that the two branch nodes va and vb sit at the same voltage. The eight pnps have two resistor units in series with their emitters, so they carry Vt ln(8) / (2 Ru), and each branch has a chain of 19 units to ground, which carries Vbe / (19 Ru). The branch current is therefore

    I = Vbe / (19 Ru) + Vt ln(8) / (2 Ru)

where Ru is one unit. Vbe falls by about 1.8 mV/K at 4 to 5 uA, and with 19 units against 2 the rise of the ln(8) Vt term cancels it over -40 to 125 C. Every unit is sky130_fd_pr__res_high_po, w=0.69 l=13.8, as wide as the filter resistor (w=0.69 l=14.4 in ip/lpf.spice). iref times R is then a voltage times the ratio of two resistors of the same kind, and the kit gives that ratio as 1.0401 to 1.0404 at the six points. The output copy is 8.5 mirror units against 6 in a branch, for about 13.5 uA at tt, 27 C and about 79 uA of Icp. It was 6.5 units (10.3 uA) until the ring's Kvco/f at the lock fell to about 0.44 per volt (vco.md), and the pump's current was raised to keep the crossover near 2 MHz.

| Device | Type | Size | Reason |
|---|---|---|---|
| xmra1-6, xmrb1-6 | pfet_01v8 | 6 x 4/2 a branch | 9.5 uA a branch at tt, 27 C. L=2 for matching and flicker, and W/L of 12 keeps pg at 0.46 V or more at ss, -40 C, 1.71 V, so the driver below it stays saturated. |
| xmro1-9 | pfet_01v8 | 8 x 4/2 and 2/2 | 8.5/6 of a branch into cpbias, whose diode holds the drain at 0.6 to 0.9 V, close to va |
| xmrd1-3 | pfet_01v8 | 3 x 4/2 | mirror diode at half a branch current, so the pole of pg and its 24 gates stays near 10 MHz |
| xq1, xq2_1-8 | pnp_05v5_W3p40L3p40 | 1 and 8 | the larger pnp, whose knee current (0.39 mA) and emitter resistance stay out of the ln(8) Vt at 4 uA |
| xrp1-2 | res_high_po | 2 units | ptat term |
| xra1-19, xrb1-19 | res_high_po | 19 units a branch | Vbe term, 19 to 2 for a flat sum |
| xmtail | pfet_01v8 | 1.6/1 | amplifier tail, 1.9 to 4.1 uA from the constant-gm mirror (2.9 uA at tt, 27 C) |
| xmia1-2, xmib1-2 | pfet_01v8_lvt | 2 x 10/2 a side | lvt so that the tail keeps 0.15 V with va at 0.83 V (ss, -40 C, 1.71 V). 40 um2 a side for flicker and offset. |
| xmla, xmlb | nfet_01v8 | 2/4 | amplifier load mirror |
| xmdrv | nfet_01v8 | 9/4 | drives the mirror diode at the load's current density, so the amplifier output rests near its balance |
| xcc | cap_mim_m3_1 | 31.6 x 31.6 (2 pF) | dominant pole on amp |
| xmrst | pfet_01v8 | 0.42/4 | start current, 0.25 to 0.36 uA into va |
| xmrsrc, xmrsw | pfet_01v8, nfet_01v8 | 0.42/1, 1/0.15 | kick source (gate on enb) and its switch into amp |
| xmrpu, xmrdet | pfet_01v8, nfet_01v8 | 0.42/4, 2/4 | kick release, a 2/9 copy of the driver against a weak pfet |
| xoffpg, xoffamp | pfet_01v8, nfet_01v8 | 0.84/0.15 | en low pulls pg to vdd and amp to ground |

With no core current, va and vb both sit at ground through their chains and the amplifier has nothing to act on. xmrst feeds 0.25 to 0.36 uA from the constant-gm mirror into va alone, which holds va above vb until the pnps conduct and so steers the amplifier towards more current. Its error is a fixed share of the ptat current, which the 19 to 2 ratio absorbs. The tail would take about 0.5 us to charge the 2 pF to the driver threshold, so a kick does it first. While amp is below that threshold, xmrdet cannot hold refkick against xmrpu, and xmrsw passes the current of xmrsrc into amp. Once amp passes it, xmrdet pulls refkick to 24 to 37 mV (every corner, temperature and supply) and the kick ends. The kick source takes nothing from pb, so the constant-gm start-up is as fast as before.

The amplifier loop was broken at the driver gate in a scratch AC deck (schematic, with cpbias, six points). Its gain is 40 to 45 dB at low frequency, and it crosses over at 1.9 to 3.9 MHz with 64.5 to 71.5 degrees of margin (least at ff, -40 C, 1.89 V, where the phase reaches -180 degrees at 17 MHz with the gain 20 dB below unity). vb sits 0.17 to 1.02 mV above va over the 18 points, and the 19 to 2 ratio includes that offset.

### vmid and disable

en low clamps pb to vdd and bn to ground, pg to vdd and amp to ground, and opens both ends of the vmid divider, so the cell then draws leakage only (0.07 to 8.7 nA over the 18 points). vmid is a 2 x 10 kohm res_high_po divider between a pfet and an nfet switch of about equal on-resistance, and it feeds the preset switches of cpump and of the filter's C1 node. It sits 1.3 to 6.1 mV below vdd/2 over the 18 points, as before. Note that the divider alone draws about 90 uA. With the reference, cgmbias draws 154 to 157 uA at tt, 1.8 V (124 to 134 uA before) and 132 to 187 uA over every corner, temperature and supply, against the architecture's budget of 40 uA. The reference adds two 9.5 uA branches, 4.7 uA in the mirror diode, 2.9 uA of tail and 0.6 uA of start current and kick release (tt, 27 C), and iref no longer falls to 8.4 uA at -40 C. The whole IP stays far under the specification's power (doc/notes/power.md), and the divider is left as it is.

## cpbias

| Pin | Direction | Function |
|---|---|---|
| en | in | low pulls biasp to vdd and biasn to ground |
| iref | in | 13.5 uA at tt from cgmbias, onto a diode-connected DN source unit |
| biasp, biasn | out | gate voltages of MP1 and MN1 in cpump |
| vdd, vss | supply | |

iref lands on one DN source unit (nfet_01v8 3/1), so MN1 in the pump (six units) carries 6 iref. The replica branch stacks one DN unit, a copy of MN2 held on, a copy of MP2 held on and one UP unit (pfet_01v8 6/0.5) whose gate is tied below its switch copy. The replica's own current flows in MP1r, so the pump's UP and DN currents are equal where vctrl equals the replica's middle node (prep, about 0.69 V at tt, 27 C, 1.8 V). Above that node the UP current falls and the DN current rises by a few percent through channel-length modulation. The cpump bench figures iup_ua and idn_ua show the spread over 0.4 to 1.4 V.

biasp and biasn reach the pump through 19 kohm res_high_po resistors. No dc current flows in them, and with the 1 pF decoupling in cpump they filter bias noise above about 8 MHz. The replica branch draws 10 uA from the cell's own supply at typical, and iref is drawn from the supply of cgmbias.

## Figures

The tables below were measured with the output at 6.5 units. At 8.5 units Icp R is 0.568 to 0.595 V over the six points (mean about 0.583 V, within -2.6% and +2.0% of it) and the pump carries 67 to 95 uA at the searched locks (model bench runs on commit 216488e, extracted pump). The ratio of the figures at 8.5 units to those below is 1.29 to 1.31, so the shape of the spread is unchanged.

The pump is simulated from its extracted layout and every other block from its schematic. The pump rows come from `signoff sim signoff/txpll.toml pump --corner CORNER -j 1 --at temp=-40,125` at tt, ss_hot and ff_cold, and from the same command at tt with `--at vdd=1.8` added. R is the filter resistor (w=0.69 l=14.4) at the same point from the kit's model, in a scratch deck run through a scratch configuration that includes signoff/txpll.toml, and it equals the model bench's filter_r_kohm at every corner. Icp is (Iup + Idn) / 2 at vctrl 0.9 V. The tree was commit 8cbf3fd with this cgmbias.

| Corner | Temp | vdd | iref (uA) | Iup (uA) | Idn (uA) | R (kohm) | Icp R (V) | From the mean | cgmbias (uA) | cpbias (uA) | pump (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 1.80 V | 10.710 | 62.33 | 64.23 | 7.1110 | 0.4500 | -0.58% | 153.8 | 10.44 | 233.4 |
| tt | 125 C | 1.80 V | 9.833 | 58.66 | 59.39 | 7.7318 | 0.4564 | +0.84% | 157.2 | 9.88 | 217.6 |
| ss_hot | -40 C | 1.71 V | 9.559 | 54.88 | 56.73 | 7.9643 | 0.4445 | -1.80% | 132.1 | 9.17 | 207.2 |
| ss_hot | 125 C | 1.71 V | 8.766 | 51.68 | 52.60 | 8.6599 | 0.4515 | -0.23% | 135.7 | 8.68 | 193.1 |
| ff_cold | -40 C | 1.89 V | 12.343 | 72.62 | 74.48 | 6.1675 | 0.4536 | +0.23% | 183.7 | 12.18 | 270.0 |
| ff_cold | 125 C | 1.89 V | 11.361 | 68.23 | 68.85 | 6.7051 | 0.4596 | +1.54% | 187.2 | 11.62 | 253.6 |

The mean of the six points is 0.4526 V, and Icp R spans 1.034 times from ss_hot, -40 C to ff_cold, 125 C. With the constant-gm current it spanned 1.79 times. The other supply of each corner keeps every point within -1.79% and +1.55% of the same mean:

| Corner | Temp | vdd | iref (uA) | Iup (uA) | Idn (uA) | Icp R (V) | From the mean |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 1.71 V | 10.706 | 61.48 | 63.78 | 0.4453 | -1.59% |
| tt | -40 C | 1.89 V | 10.714 | 63.06 | 64.54 | 0.4537 | +0.25% |
| tt | 125 C | 1.71 V | 9.830 | 58.01 | 59.13 | 0.4528 | +0.06% |
| tt | 125 C | 1.89 V | 9.837 | 59.30 | 59.56 | 0.4595 | +1.54% |
| ss_hot | -40 C | 1.89 V | 9.569 | 56.30 | 57.51 | 0.4532 | +0.15% |
| ss_hot | 125 C | 1.89 V | 8.773 | 52.78 | 53.05 | 0.4582 | +1.26% |
| ff_cold | -40 C | 1.71 V | 12.335 | 70.78 | 73.73 | 0.4456 | -1.53% |
| ff_cold | 125 C | 1.71 V | 11.358 | 66.66 | 68.44 | 0.4529 | +0.08% |

iref itself moves by less than 0.1% between 1.71 and 1.89 V. The supply and temperature terms that remain are the pump's own. Iup rises about 2.6% from 1.71 to 1.89 V because the source-drain voltage of MP1 follows vdd while that of the replica's MP1r does not, and Icp / iref rises about 1.5% from -40 to 125 C. The pump leakage row is unchanged by the bias, at most 0.0914 nA (tt and ss_hot, 125 C, 1.71 V, with the filter's C1 preset switch in the bench), and signoff/cpump.toml's cpleak bench gives at most 0.0657 nA at its twelve points. The pump bench took 192 to 208 s of CPU a corner (four points).

The model bench (`signoff sim signoff/txpll.toml model --corner CORNER -j 1`, 278 to 396 s of bench CPU a point) gives icp_r_v at the lock of N = 24 of 0.4499 and 0.4558 V at tt, 0.4430 and 0.4503 V at ss_hot and 0.4535 and 0.4595 V at ff_cold (-40 and 125 C), so -2.0% to +1.7% about their mean. The ss_hot run was on the same tree as the pump bench. The tt and ff_cold runs took in pump and detector changes that were in the working tree at the time, so their loop figures do not belong to this block, but their pump currents at 0.9 V equal the pump bench's to the digits shown.

### Start-up

The start-up deck ramps vdd from 0 with en tied to vdd, loads iref with cpbias and ifloor with an nfet diode like the ring's floor input, and integrates with gear, because trap made the current in iref's series source alternate by about 2% from step to step. Settling is the last time a current is more than 2% from its final value, counted from the end of the ramp (scratch deck with the signoff header, schematic).

| Corner | Temp | vdd | iref, 1 us ramp | ifloor, 1 us ramp | iref peak / final | iref, 20 us ramp |
|---|---|---|---|---|---|---|
| tt | -40 C | 1.8 V | 0.41 us | 0.25 us | 1.30 | before the end |
| tt | 125 C | 1.8 V | 0.17 us | 0.00 us | 1.52 | before the end |
| ss | -40 C | 1.71 V | 0.79 us | 0.61 us | 1.13 | before the end |
| ss | 125 C | 1.71 V | 0.33 us | 0.00 us | 1.39 | before the end |
| ff | -40 C | 1.89 V | 0.34 us | 0.14 us | 1.39 | before the end |
| ff | 125 C | 1.89 V | 0.07 us | 0.00 us | 1.42 | before the end |

The old cgmbias gave 0.31, 0.00, 0.65, 0.01, 0.16 and 0.00 us for ifloor in the same deck, so the constant-gm start-up is unchanged. At the other supply of each corner the 1 us ramp settles iref within 0.70 us. Ramps of 10 us and 1 ms settle iref at most 0.22 us after their end, and en raised after 20 us low settles iref within 0.33 to 0.51 us at the six points.

### Noise

A scratch .noise deck (schematic, with cpbias and 1 pF on biasn as in cpump) reads the current noise of one DN unit copied from biasn. Over 100 kHz to 25 MHz it gives 22.3 nA rms at tt, 27 C (19.6 nA with the constant-gm iref), 19.7 nA at ss, 125 C (19.6), 20.7 nA at ss, -40 C (16.6) and 25.3 nA at ff, -40 C (20.6). At 1 MHz the density is 8.9 pA/rtHz at tt against 7.6. The jitter bench's pump noise deck at tt, rerun by hand with the old cgmbias in its cells, gives 87.4 nA rms into vctrl with both switches on, against 81.8 nA, so the reference adds about 7% to the pump and bias share. The jitter bench (`signoff sim signoff/txpll.toml jitter --corner CORNER -j 1`, estimate, same tree as the pump bench) gives 1.36 ps for the pump and bias at tt and 1.44 ps at ss_hot, with 3.98 and 5.01 ps in total (160 and 177 s of CPU). cpbias keeps its 19 kohm filters.

### Mismatch

Twenty mismatch samples of iref at tt, 27 C, 1.8 V (scratch deck, schematic) gave a standard deviation of 2.7% of the mean, against 6.0% with the constant-gm iref. No row covers it.

## Design notes

### Start-up latch held off by leakage
The first start-up used a latch that a copy of the core current was meant to flip. On a 10 us supply ramp at tt, 27 C, 1.8 V (scratch start-up deck, schematic) the latch powered up in its off state, because four 8 um pfet copies leaked more into the sense node than its lvt pull-down removed, and the core never started. A leakage race cannot set a power-up state, so the latch was replaced by the pb - bn detector.

### Clear device too strong
With the detector in place but a clear device as strong as a core unit, the core stayed at 1.7 nA at tt, 27 C, 1.8 V (same deck). The clear device pulled dead low as soon as bn rose, before the core could regenerate. It is now 0.42/4, so dead stays high until the core is well started.

### Strong-inversion core did not fit at -40 C
The first core used pfet_01v8 2 um long. At ss, -40 C it needs 1.38 V of source-gate voltage at 10 uA, and with the nfet gate voltage the core branch did not fit under 1.71 V, so it never started (same deck, ss and ff at -40 C and 1.8 V). The core moved to lvt pfets, and later to the weak-inversion pair below, where the nfet gate voltage is small enough for pfet_01v8 1 um long.

### Pump current spread with the strong-inversion core
With a strong-inversion core, Icp ran from 34 uA (pump bench, ss_hot, -40 C, 1.71 V, schematic) to 123 uA (ff_cold, 125 C, 1.89 V), a ratio of 3.6, and the pump drew 372 uA against its 250 uA budget at the latter point. The current of a strong-inversion beta multiplier goes as 1 / (mobility R^2), which moves with process and doubles from -40 to 125 C. The weak-inversion core brought the ratio to about 2.1.

### Kick into bn stalled at ss and -40 C
The first weak-inversion cut pulled pb into bn at start-up. At ss, -40 C, 1.71 V on a 10 us ramp (scratch start-up deck, schematic) the 80 um diode nfet swallowed the kick at 0.29 V on bn while pb sat at 0.86 V, too high for the pfets to conduct. The core started only after en was toggled. The kick now pulls pb to ground, which turns the pfets fully on.

### Icp R followed n Vt with the constant-gm iref
With iref from the weak-inversion core, Icp R ran from 0.32 V at ss_hot, -40 C to 0.57 V at ff_cold, 125 C (model bench, review R6-3). The core current is n Vt ln(K) / Rs, and R is the same poly, so Icp R followed n Vt. iref now comes from the reference current above, and ifloor stays on the constant-gm core.

### Amplifier on resistor taps added noise
The first reference put a regular pfet pair on taps 7 units up the 20-unit chains, because the pair could not take va at 0.83 V at ss, -40 C, 1.71 V. The biasn noise of the scratch .noise deck rose to 42.0 nA rms at tt, 27 C against 19.6 nA. Each tap adds the thermal noise of its 32 kohm Thevenin resistance, and the tap ratio of 0.35 divides the signal that it is compared with. The pair is now pfet_01v8_lvt on va and vb, which left its tail 0.15 V at that point and brought the noise to 22.3 nA.

### lvt pair on the taps left saturation when hot
An lvt pair on taps 8 units up spread 6 iref times one unit by -7.9% to +26% over the 27 points of the scratch DC sweep, worst at ff, 125 C. With its gates at 0.22 V, the pair's drains at the load mirror (0.63 V) were above gate plus threshold, so the pair ran in triode. The lvt pair works on va and vb, whose 0.54 V at 125 C keeps it saturated.

### Reference stayed off without a start current
With no start path, iref was 0 after a 1 us ramp at all six points (scratch start-up deck). With no core current va and vb sit equal, and the amplifier's own offset sent it to the off side. xmrst now feeds 0.25 to 0.36 uA into va.

### Start current alone was slow
With xmrst only and 1 pF of compensation, iref settled 1.3 to 3.1 us after a 1 us ramp and peaked at 2.5 times its final value. The partly switched amplifier charged the compensation at about 0.35 V/us. The kick charges it first.

### Kick released from va overshot
A kick that ran until va passed an nfet threshold peaked iref at 2.6 to 6.1 times its final value (1 us ramp). va reaches 0.4 to 0.6 V only after amp is well past the driver threshold. The kick is now released from amp by a 2/9 copy of the driver, and the peak is 1.13 to 1.52 times.

### Kick source on pb slowed the constant-gm start-up
An 8/1 kick source on pb delayed the constant-gm core, and ifloor settled 0.85 us after a 1 us ramp at ss, -40 C against 0.60 us. The source is now 0.42/1 with its gate on enb and takes nothing from pb.

### Kick release too weak in operation
With a 1/9 copy of the driver against xmrpu, refkick sat at 1.08 V in operation at ss, -40 C, 1.89 V (scratch DC sweep), because the narrow copy carried only the 0.29 uA of xmrpu. The kick switch was then 0.3 V from conducting into amp. The copy is 2/9, and refkick stays at 37 mV or less at every point.

### Kick node shared a name
The kick's node was first named kick, which the constant-gm start-up already uses. The kick current went to ground through xmkicken, and the reference found its zero state in the DC sweep at every corner. The nodes are now refsrc and refkick.

### 20 units against 2 left a ptat slope
The first chains had 20 units, and 6 iref times one unit rose about 1.5% from -40 to 125 C at every corner (scratch DC sweep). 19 units flatten it to within 0.25% of the mean over the 27 points of tt, ss and ff at -40 to 125 C and 1.71 to 1.89 V.

## Open items

The spread of Icp R that remains comes from the pump, whose Icp / iref rises about 1.5% from -40 to 125 C and whose Iup rises about 2.6% from 1.71 to 1.89 V. An 18.5-unit chain would cancel the temperature part, but the pump is being changed, so the reference is left flat on its own.

Icp follows 1 / R by design, so the pump draws 270 uA at ff_cold, -40 C, 1.89 V against its 250 uA budget.

cgmbias draws 132 to 187 uA against its 40 uA budget, most of it in the vmid divider.

The reference adds 36 transistors, 40 resistors, 9 pnps and a MIM capacitor to every deck that holds cgmbias. The pump bench at tt took 192 s of CPU for its four points against 136 s with the constant-gm iref.

ifloor, which the ring's floor and band edge follow, is still the constant-gm current and rises about 1.5 times from -40 to 125 C.
