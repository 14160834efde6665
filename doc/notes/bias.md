# Bias (cgmbias and cpbias)

cgmbias is a beta-multiplier (constant-gm) reference with a res_high_po source resistor. It sources two 10 uA currents, iref into cpbias and ifloor into the oscillator's floor input, and it provides vmid = vdd/2 for the preset switch in cpump. cpbias turns iref into the pump's gate voltages biasp and biasn through a one-sixth replica of the pump branch, with no amplifier.

## cgmbias

| Pin | Direction | Function |
|---|---|---|
| en | in | high turns the bias on, low turns every current off |
| iref | out | 10 uA sourced into cpbias |
| ifloor | out | 10 uA sourced into the vco floor pin |
| vmid | out | vdd/2, about 5 kohm source resistance |
| vdd, vss | supply | |

The nfet pair (K = 4, units of 40 um by 0.5 um) runs in weak inversion, where the core current is n Vt ln(K) / R. That makes the current independent of the process corner to first order, and it leaves a PTAT rise over temperature and the spread of the 4.9 kohm resistor. An earlier strong-inversion core spread twice as far (see the design notes). The pfet mirror and the two output copies are pfet_01v8 8/1, so each output sees the same drain voltage as the core within about 0.3 V.

The start-up detector is a pfet_01v8 (4/0.5) with its source on pb and its gate on bn. A dead core leaves pb near vdd and bn near ground, which turns the detector on. It raises node dead, and an nfet then pulls pb to ground until the core runs. In operation pb - bn stays under 0.3 V, well below the detector threshold, so the start-up path carries only leakage. A weak nfet copy of bn holds dead low once the core runs. The pull-down is in series with an en switch, so en low draws no start-up current.

en low clamps pb to vdd and bn to ground and opens both ends of the vmid divider, so the cell then draws leakage only. vmid is a 2 x 10 kohm res_high_po divider between a pfet and an nfet switch of about equal on-resistance. With the preset gate in cpump (0.4 kohm at typical, 3.1 kohm at ss, -40 C, 1.71 V) and the 7 kohm filter resistor, the filter's 45 pF presets with a time constant of 0.56 us at typical and about 0.8 us at that slow point. Note that the divider alone draws about 90 uA, so the power bench (tt, in lock) reads 129 uA for cgmbias against the architecture's budget of 40 uA. The whole IP stays far under the specification's power (doc/notes/power.md), and the divider is left as it is.

Start-up deck (scratch, en tied to vdd during the supply ramp, outputs into nfet diodes, schematic):

| Corner | Temp | vdd | iref (uA) | ifloor (uA) | cell supply (uA) | vmid (V) | start on a 10 us ramp | en low (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 C | 1.71 V | 9.91 | 9.90 | 123 | 0.851 | 8.6 us | 1.0 |
| tt | 27 C | 1.8 V | 10.11 | 10.10 | 128 | 0.896 | 8.2 us | 1.5 |
| ss | -40 C | 1.71 V | 7.20 | 7.19 | 106 | 0.850 | 10.0 us | 3.4 |
| ss | -40 C | 1.89 V | 7.55 | 7.54 | 115 | 0.940 | 9.1 us | 0.5 |
| ss | 125 C | 1.71 V | 11.03 | 11.01 | 114 | 0.854 | 6.5 us | 4.3 |
| ff | -40 C | 1.89 V | 9.99 | 9.98 | 150 | 0.939 | 9.0 us | 0.1 |
| ff | 125 C | 1.71 V | 14.38 | 14.35 | 148 | 0.854 | 6.7 us | 6.8 |
| ff | 125 C | 1.89 V | 14.84 | 14.82 | 160 | 0.944 | 6.1 us | 8.1 |

The ss rows use high resistor and capacitor corners and the ff rows low ones, as the signoff corners do. The start time is measured from the start of the ramp to iref reaching 5 uA. The core starts on supply ramps of 1 us, 10 us and 1 ms at every point of this table, and again after en has been low for 20 us.

## cpbias

| Pin | Direction | Function |
|---|---|---|
| en | in | low pulls biasp to vdd and biasn to ground |
| iref | in | 10 uA from cgmbias, onto a diode-connected DN source unit |
| biasp, biasn | out | gate voltages of MP1 and MN1 in cpump |
| vdd, vss | supply | |

iref lands on one DN source unit (nfet_01v8 3/1), so MN1 in the pump (six units) carries 6 iref. The replica branch stacks one DN unit, a copy of MN2 held on, a copy of MP2 held on and one UP unit (pfet_01v8 6/0.5) whose gate is tied below its switch copy. The replica's own current flows in MP1r, so the pump's UP and DN currents are equal where vctrl equals the replica's middle node (prep, about 0.69 V at tt, 27 C, 1.8 V). Above that node the UP current falls and the DN current rises by a few percent through channel-length modulation. The cpump bench figures iup_ua and idn_ua show the spread over 0.4 to 1.4 V.

biasp and biasn reach the pump through 19 kohm res_high_po resistors. No dc current flows in them, and with the 1 pF decoupling in cpump they filter bias noise above about 8 MHz. The replica branch draws 10 uA from the cell's own supply at typical, and iref is drawn from the supply of cgmbias.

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

## Open items

The bias current still rises with temperature (about 1.5 times from -40 to 125 C at a fixed corner), and the pump current with it. The loop gain therefore moves by a factor of about 2.1 over the corners from this block alone.
