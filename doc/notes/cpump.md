# Charge pump (cpump)

The pump is the current-bypass pump of Moon, "A Low-Jitter Phase-Locked Loop Based on a Charge Pump Using a Current-Bypass Technique" (Section III, sizing of Eq. 4), with one change: the bypass currents return into a dump node (vdump) and not into vctrl. The sources MP1 (biasp) and MN1 (biasn) stay on. While a request is active its main switch (MP2 or MN2) steers the source current into vctrl, and otherwise the equal bypass switch (MP6 or MN6) steers it into vdump. A matched level shift of three equal native nfet_03v3_nvt devices holds vdump at vctrl with no loop: a follower with its gate on vctrl drops one gate-source voltage to a common source node, and a diode-connected twin fed from biasp lifts vdump back by the same voltage. The follower takes no current from vctrl, so it cannot pull the filter to a rail at power-up.

Icp is about 79 uA at tt and 27 C (67 to 95 uA at the searched locks over the six points), set by cpbias from the 13.5 uA iref of cgmbias (see bias.md). The pump was sized and its detector gain measured at 60 uA, with iref at 10 uA, and the model bench repeats the gain at the higher current.

## Pins

| Pin | Direction | Function |
|---|---|---|
| up, upb | in | UP request from pfd and its complement |
| dn, dnb | in | DN request from pfd and its complement |
| pump_en | in | high lets requests reach the main switches |
| preset, presetb | in | preset high connects vctrl to vmid |
| biasp, biasn | in | source gate voltages from cpbias |
| vmid | in | preset voltage, vdd/2 from cgmbias |
| vctrl | out | filter node |
| vdd, vss | supply | |

## Switch control

The main UP switch is on only while up and pump_en are both high, and the main DN switch only while dn and pump_en are both high. Each bypass switch is driven from the complement of its own gated main switch. A bypass is therefore on whenever its main switch is off, which includes holdover, where the detector holds dnreq high and the controller has dropped pump_en.

Each switch gate is driven by one gate, and no switch edge waits for another switch's gate. On the UP side, ua and ub are inverted copies of upb and up, a NAND of ua and pump_en drives gp2, and a NOR of ub and penb drives gp6. gp2 falls through the NAND's nfet stack and rises through a single pfet, while gp6 rises through the NOR's pfet stack and falls through a single nfet. MP2 therefore turns on before MP6 turns off, and MP6 turns on before MP2 turns off. On the DN side, a NAND of dn and pump_en (dgb) and a NOR of dnb and penb (dg) drive gn2 and gn6 through inverters with strong pfets, because an nfet switch must be driven high fast. gn2 rises through the NAND's fast fall and gn6 falls through the NOR's slower rise, and the two cross within 5 ps at typical, so nc dips by about 120 mV while MN6 hands over to MN2 (extracted pump, tt, vctrl 0.9 V). In each NAND and NOR the pump_en or penb device is twice as wide as the signal device. Its gate is static, so the width costs the detector no load. With equal widths, gp6 and dg rose slowly enough that the end of a pulse depended on its width.

| up | dn | pump_en | MP2 | MP6 | MN2 | MN6 | Net current into vctrl |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 1 | off | on | off | on | leakage only |
| 1 | 0 | 1 | on | off | off | on | +Iup |
| 0 | 1 | 1 | off | on | on | off | -Idn |
| 1 | 1 | 1 | on | off | on | off | Iup - Idn |
| x | x | 0 | off | on | off | on | leakage only |

preset drives a transmission gate from vmid to vctrl. Its off devices see a negative gate-source voltage, and their leakage is part of the measured idle current.

## Sizing

| Device | Type | Size | Reason |
|---|---|---|---|
| MP1 | pfet_01v8 | 6 x 6/0.5 | Vdsat near 0.16 V, saturated at vctrl 1.4 V and vdd 1.71 V |
| MN1 | nfet_01v8 | 6 x 3/1 | Vdsat near 0.15 V, saturated at vctrl 0.4 V |
| MP2, MP6 | pfet_01v8 | 4/0.2 | L=0.2 keeps the off switch dark at ff and 125 C |
| MN2, MN6 | nfet_01v8 | 2.52/0.15 | six times the replica copy |
| follower xmf, diode xmb, cascode xmc | nfet_03v3_nvt | 60/0.9 each | equal devices at equal current, near weak inversion; L=0.9 is the longest the kit's model covers |
| level-shift source xmi | pfet_01v8 | 7 x 6/0.5 | 70 uA into vdump, keeps xmb on while MN6 draws Icp during an UP-only pulse |
| cascode gate source xmr, resistor xrc | pfet_01v8, res_high_po | 6/0.5, 0.69/24 | 10 uA through 12 kohm, gate of xmc about 0.12 V above vdump |
| sink xms | nfet_01v8 | 16 x 3/1 | twice the eight source units, so xmf and xmb carry equal currents |
| preset gate | nfet_01v8_lvt and pfet_01v8 | 8/0.15 and 8/0.2 | 0.4 kohm at vmid at typical, 3.1 kohm at ss, -40 C, 1.71 V |
| decoupling | cap_mim_m3_1 | 2 x 1 pF, 0.45 pF | biasp, biasn and vdump |
| ua, ub inverters | pfet_01v8 and nfet_01v8 | 5.04 and 2.52, L=0.15 | drive the UP gates and 12 fF of wiring each within 50 ps at typical, with the same 7.6 um of gate on up and upb as the DN gates put on dn and dnb |
| gp2 NAND | pfet_01v8 and nfet_01v8 | pfets 2.52, nfets 5.04 (ua) and 2 x 5.04 (pump_en) | fast fall turns MP2 on, slower rise turns it off after MP6 is on |
| gp6 NOR | pfet_01v8 and nfet_01v8 | pfets 5.04 (ub) and 2 x 5.04 (penb), nfets 2.52 | fast fall turns MP6 on, slower rise turns it off after MP2 is on |
| dgb NAND | pfet_01v8 and nfet_01v8 | pfets 5.04 (dn) and 2.52, nfets 2.52 (dn) and 5.04 | 8 fF of gate on dn, like ub on up |
| dg NOR | pfet_01v8 and nfet_01v8 | pfets 5.04 (dnb) and 2 x 5.04 (penb), nfets 2.52 and 1.26 | rises within 75 ps at typical into the gn6 inverter and 14 fF of wiring |
| gn2, gn6 inverters | pfet_01v8 and nfet_01v8 | 5.04 and 2.52 | strong rise turns MN2 on fast and MN6 on as MN2 turns off |
| pump enable inverter | pfet_01v8 and nfet_01v8 | 2.52 and 1.26 | static |

Note that in this kit the threshold of pfet_01v8 rises steeply with length. At ff and 125 C, 60 uA in 4 um needs a source-gate voltage of about 0.48 V at L=0.15 and 0.68 V at L=0.2. The length of MP2, MP6 and the preset pfet trades the off leakage at vctrl 1.4 V against the on drop at vctrl 0.4 V.

## Testbench

bench/pump.sp holds vctrl with a voltage source in place of the filter and drives every logic pin through 1 kohm and two bench inverters. cgmbias and cpbias are the real cells. The ifloor output is loaded with a diode-connected nfet like the oscillator's floor input, so that the ring does not run during the sweeps. Current into the filter node is positive. bench/pump_post.py reads the sweeps and transients that the deck writes and prints the figures below. It exits non-zero when a file is missing or unreadable, when a sweep does not cover 0.4 to 1.4 V, or when the pump carries under 5 uA, because a dead bias would otherwise report zero leakage.

| Figure | Meaning |
|---|---|
| idle_leak_na | largest net current into vctrl over 0.4 to 1.4 V in both sweeps, magnitude |
| idle_leak_idle_na, idle_leak_holdover_na | the same for the idle sweep (up = dn = 0, pump_en = 1) and the holdover sweep (dn = 1, up = 0, pump_en = 0) |
| idle_leak_idle_signed_na, idle_leak_holdover_signed_na | the worst point of each sweep with its sign |
| vdump_offset_mv, vdump_offset_mv_04/09/14 | largest vctrl - vdump over the range, and its signed value at 0.4, 0.9 and 1.4 V |
| iup_ua_04/09/14, idn_ua_04/09/14 | pump currents with one request held, both reported positive |
| qlock_fc_04/09/14 | net charge into vctrl in one 20 ns cycle with up and dn pulsed together for 250 ps, after four settling cycles |
| static_phase_est_ps | largest abs(qlock) / Icp over the three control voltages |
| supply_pump_ua, supply_cpbias_ua, supply_cgmbias_ua | supply current of each cell, idle at vctrl 0.9 V |

Run one corner with `signoff sim signoff/txpll.toml pump --corner tt -j 2 --out build/signoff/pump`, and the script's tests with `python3 -m unittest tests/test_pump_post.py`.

## Results

The figures below come from `signoff sim signoff/txpll.toml pump --corner X -j 1 --out build/pumpwork/final/pump_X` at tt, ss_hot and ff_cold on the extracted pump, with the filter on the held vctrl and the bias cells of the working tree during the switch-drive change. All values are worst over 0.4 to 1.4 V.

Idle leakage, worst of the idle and holdover sweeps, in nA against the specification's 2 nA. Both sweeps give the same figure at every point, because the switch states in holdover equal those at idle. The values at -40 C are at the level of the simulator's minimum conductance (gmin) and only bound the true leakage from above. At 125 C the filter's preset switch adds about 0.026 nA to the pump's own 0.066 nA, which the cpleak bench measures alone (Layout section).

| Corner | -40 C, 1.71 V | -40 C, 1.89 V | 125 C, 1.71 V | 125 C, 1.89 V |
|---|---|---|---|---|
| tt | 0.0033 | 0.0033 | 0.0914 | 0.0907 |
| ss_hot | 0.0033 | 0.0033 | 0.0914 | 0.0907 |
| ff_cold | 0.0033 | 0.0034 | 0.0914 | 0.0907 |

Largest offset vctrl - vdump, in mV, against the design's 60 mV:

| Corner | -40 C, 1.71 V | -40 C, 1.89 V | 125 C, 1.71 V | 125 C, 1.89 V |
|---|---|---|---|---|
| tt | 34.2 | 26.1 | 48.6 | 48.1 |
| ss_hot | 32.9 | 25.5 | 46.1 | 40.4 |
| ff_cold | 36.5 | 27.2 | 55.0 | 56.2 |

The offset is negative (vdump high) at vctrl 0.4 V, where the sink runs with 0.2 to 0.35 V across it, and positive at 1.4 V, where the level-shift source has only 0.31 V of headroom at 1.71 V. Near 0.9 V it stays within 12 mV.

Static phase estimate (largest abs(qlock) / Icp over 0.4, 0.9 and 1.4 V), in ps:

| Corner | -40 C, 1.71 V | -40 C, 1.89 V | 125 C, 1.71 V | 125 C, 1.89 V |
|---|---|---|---|---|
| tt | 103.8 | 78.0 | 111.8 | 77.0 |
| ss_hot | 113.7 | 87.4 | 121.5 | 87.5 |
| ff_cold | 95.1 | 69.6 | 106.4 | 70.3 |

The estimate drives up and dn with the bench's 50 ps edges, not the detector's, and comes from a 250 ps overlap. Every worst point lies at vctrl 1.4 V, where Iup falls 3 to 7 uA below Idn because MP1 runs short of headroom. Near 0.9 V the locked-cycle charge is -3.3 to -5.3 fC. The detector's own static phase is in Detector gain below.

Icp follows the bias current over the corners, from 52 uA (ss_hot, 125 C, 1.71 V) to 74 uA (ff_cold, -40 C, 1.89 V) at vctrl 0.9 V. The pump draws 193 to 270 uA over the twelve points.

## Detector gain

The table of this section was measured with Icp near 60 uA. At about 79 uA (commit 216488e) the model bench gives 0.993 to 1.023 times the mean pump current about the locked static phase at every searched lock over the six points (extracted pump).

The detector's charge slope about its locked static phase sets the loop gain, so it must follow the pump current. It is measured by `Blocks.detector_gain` of bench/blocks.py, the model bench's measurement, with the transistor detector, the extracted pump and the real bias, and with vctrl held. The slope is a straight line through five cycles at -50 to +50 ps about the static phase, and the ratio divides it by the mean of Iup and Idn from `Blocks.pump` at the same voltage. The design target is 0.92 to 1.08, inside the detector_gain row's 0.8 to 1.25.

The driver build/pumpwork/gain.py runs both measurements as a command bench of a scratch configuration, build/pumpwork/gain.toml, that includes signoff/txpll.toml, so that the kit, the corner, the extraction and the netlist come from signoff. It first finds the static phase on a coarse grid of -200 to +200 ps. The table gives the ratio and, in parentheses, the static phase in ps, from `signoff sim build/pumpwork/gain.toml gain --corner X --at temp=T -j 1 --out build/pumpwork/final/g1_X_T` (0.7, 0.9 and 1.1 V) and the same with GAIN_VOLTS="0.6 1.2" into build/pumpwork/final/g1ends_X_T. The CPU column is the first run's.

| Corner | 0.6 V | 0.7 V | 0.9 V | 1.1 V | 1.2 V | CPU |
|---|---|---|---|---|---|---|
| tt, 27 C | 1.000 (-19.5) | 1.003 (-14.3) | 1.005 (-9.2) | 1.007 (-6.2) | 1.007 (-1.6) | 128 s |
| tt, -40 C | 0.990 (-14.2) | 0.995 (-9.9) | 1.009 (-7.5) | 1.000 (-8.3) | 0.999 (-3.3) | 117 s |
| ss_hot, 125 C | 1.003 (-28.5) | 1.013 (-20.4) | 1.023 (-12.3) | 1.020 (-3.8) | 1.019 (+4.0) | 157 s |
| ss_hot, -40 C | 1.004 (-15.5) | 1.006 (-11.6) | 1.009 (-14.8) | 1.013 (-12.0) | 1.014 (-6.2) | 114 s |
| ff_cold, -40 C | 0.984 (-16.4) | 0.989 (-12.4) | 0.996 (-6.8) | 1.001 (-6.9) | 1.002 (-4.2) | 147 s |
| ff_cold, 125 C | 0.982 (-36.3) | 0.993 (-29.1) | 1.007 (-17.9) | 1.012 (-9.2) | 1.011 (-5.0) | 158 s |

The ratio stays within 0.982 to 1.023 at all 30 points. The earlier drive gave 2.01 to 2.05 at tt (`signoff sim build/pumpwork/gain.toml gain --corner tt`, build/pumpwork/base_tt, 51 s of CPU), and 1.73 to 2.42 over the six points in the model bench. The detector's own net width grows 1.01 to 1.02 ps per ps of phase error (doc/notes/pfd.md), and the pump's switch-over charge changes a little with the width of a pulse. The static phase is negative, so fb leads, and it grows toward low vctrl and 125 C. It stays within 37 ps at every point, against the stretch row's 60 ps.

## Static phase

Each switch-on moves its switch node from its idle voltage to its on voltage, and the charge comes from the filter. The loop cancels that charge with a static phase error. The design target is (C_pc + C_nc) |vctrl - vdump| / Icp under 40 ps. With about 33 fF on the two switch nodes and the offsets above, that term is at most 28 ps (ss_hot, -40 C, 1.71 V), so the offset part of the target is met.

The switch nodes do not sit at vctrl. Idle, pc sits at vdump plus the drop of MP6 at Icp, and nc at vdump less the drop of MN6. A main switch is the same device at the same current, so when it takes over, its node moves only by the vdump offset, and the drop itself never reaches the filter. The table gives the idle voltages and the step at a switch-over, from a DC sweep with the pump idle and with one request held (build/pumpwork/nodes.py as a command bench of build/pumpwork/nodes.toml, `signoff sim build/pumpwork/nodes.toml nodes --corner X`, runs in build/pumpwork/final/nodes_X, extracted pump, 27 to 54 s of CPU).

| Corner | vctrl | pc - vctrl, idle | pc step, idle to UP | nc - vctrl, idle | nc step, idle to DN |
|---|---|---|---|---|---|
| tt | 0.6 V | +658 mV | -0.6 mV | -29 mV | -10.1 mV |
| tt | 0.9 V | +375 mV | +0.4 mV | -123 mV | +1.7 mV |
| tt | 1.2 V | +154 mV | +10.5 mV | -380 mV | +1.5 mV |
| ss_hot | 0.6 V | +550 mV | -0.9 mV | -42 mV | -13.9 mV |
| ss_hot | 0.9 V | +277 mV | +0.8 mV | -180 mV | +0.8 mV |
| ss_hot | 1.2 V | +112 mV | +17.1 mV | -452 mV | +1.5 mV |
| ff_cold | 0.6 V | +721 mV | -0.5 mV | -19 mV | -8.8 mV |
| ff_cold | 0.9 V | +439 mV | +0.4 mV | -74 mV | +3.2 mV |
| ff_cold | 1.2 V | +189 mV | +7.2 mV | -295 mV | +1.8 mV |

The drop is large where its switch has little gate drive: MP6 at low vctrl and MN6 at high vctrl. It costs headroom only, and pc stays about 0.4 V or more below vdd over the lock range of 0.6 to 1.2 V (0.40 V at ss_hot, 1.71 V, vctrl 1.2 V). The steps follow the vdump offset, at most 17 mV, which moves about 0.6 fC with about 35 fF on the node. The larger share of the static phase is the charge of the switch edges themselves, which the detector gain runs above include.

## Design notes

### lvt switches leaked at the fast corner
The first cut used pfet_01v8_lvt (L=0.35) for MP2 and MP6. A scratch DC deck at ff, 125 C, 1.71 V (schematic) measured 36 nA into vctrl at vctrl 1.4 V. Idle, pc sits at vdump plus the MP6 drop, about 1.56 V, so the off MP2 has its gate only 0.15 V above its source. The switches were changed to pfet_01v8 (L=0.15), which brought the same point to 52 pA.

### Raising vdump brought the leakage back
Widening the follower to 30 um (to centre the charge error, below) raised vdump by about 60 mV. The pump bench at ff_cold, 125 C, 1.71 V then read 0.66 nA (schematic), again through MP2 at vctrl 1.4 V. MP2 and MP6 moved to L=0.2, whose threshold is 0.2 V higher, and the same point read 0.135 nA. The rest came from the preset pfet (8/0.15, 0.31 V of reverse gate drive and 0.55 V across it), which also moved to L=0.2. The final figure there is 0.0215 nA.

### Preset gate nearly off at ss and -40 C
With a regular nfet_01v8 in the preset gate, a scratch DC deck at ss, -40 C, 1.71 V (schematic) measured 26 kohm through the gate with vctrl at vmid. Both devices then have little more than their threshold of gate drive. The nfet is now nfet_01v8_lvt, which gives 3.1 kohm at that point and 0.4 kohm at tt, 27 C, 1.8 V. Off, its gate sits at least 0.4 V below its source, and the idle leakage at ff, 125 C stayed near 20 pA.

### A coarser step stopped the locked-cycle runs
To cut the pump bench's CPU, its three locked-cycle transients were tried with a largest step of 20 ps in place of 5 ps, on a copy of bench/pump.sp through a scratch configuration that includes signoff/txpll.toml (`signoff sim ... --corner tt --at temp=27 -j 1`, extracted pump, commit f71e0d1's tree). ngspice stopped with "Timestep too small" on vhold at 90 ns, where the switches of the extracted pump turn, so the bench keeps 5 ps. The unchanged deck at the same point gave static_phase_est_ps = 142.8 and an idle leakage of 0.0020 nA.

### Static phase over the corners
Three sizings were run on a scratch copy of the pump bench (locked cycle at 0.4, 0.9 and 1.4 V, schematic) at tt 27 C 1.8 V, ss -40 C 1.71 V, ss 125 C 1.71 V, ff -40 C 1.89 V, ff 125 C 1.71 V and tt 125 C 1.89 V.

| Attempt | Change | Worst estimate | Where |
|---|---|---|---|
| 1 | 15 um follower, 6 um switches | 213 ps | ss, -40 C, 1.71 V, vctrl 1.4 V |
| 2 | sources and switches shrunk (C_pc + C_nc down about 25%) | 157 ps | same point |
| 3 | 30 um follower, 4 um switches, sources kept | 141 ps | same point |

Attempt 2 was dropped because its shorter sources raised the UP and DN mismatch at the ends of the range by about half and would raise the pump's flicker noise. Attempt 3 is the design. With its pfet switches later moved to L=0.2 (above), the pump bench gives 130 ps at ss_hot, -40 C, 1.71 V (schematic). The remaining error is set by the follower's temperature shift, which no sizing of the switch nodes removes. The follower was then redesigned (below).

### Single follower offset over the corners
The single native follower (30/0.5 with a 12-unit biasn sink) gave vctrl - vdump from -266 mV (ff_cold, 125 C, 1.89 V, vctrl 0.4 V) to +110 mV (ss_hot, -40 C, 1.71 V, vctrl 1.4 V) in CI's pump bench. Its body effect moves it by about 0.14 V over the control range and its threshold's temperature shift by about 0.17 V, because its sink follows the PTAT pump current. Four follower designs were run on scratch copies of the pump bench at all twelve points (schematic), and the fourth is the design.

| Attempt | Follower | Largest offset | Where |
|---|---|---|---|
| 1 | matched level shift, follower and diode 15/0.9 (nfet_03v3_nvt), 6 source and 12 sink units | 138 mV | ff, 125 C, 1.89 V, vctrl 0.4 V |
| 2 | as 1 with 20/2 nfet_05v0_nvt natives | 187 mV | same point |
| 3 | as 1 with a cascode on the follower's drain (gate one unit through 15 kohm above vdump), 40/0.9, 7 + 1 source and 16 sink units | 63.6 mV | same point |
| 4 | as 3 with 60/0.9 natives and 12 kohm | 58.4 mV | same point |

Attempt 1 cancels body effect and temperature, because the follower and the diode share a source node and a current, but the follower's drain sits near vdd while the diode's sits one gate-source voltage above the source. A 0.9 um native loses 70 to 100 mV of gate-source voltage over 1.35 V of drain voltage, so vdump rose above vctrl at low vctrl. Attempt 2 cut that drain effect at -40 C, but the 5 V native needs 0.3 to 0.55 V of gate-source voltage, so the sink ran out of headroom at vctrl 0.4 V. The cascode of attempt 3 holds the follower's drain near its source, which removed most of the drain effect, and the wider natives of attempt 4 leave the sink more headroom at vctrl 0.4 V.

## Layout

The pump is drawn by layout/cpump.py, a klayout.db script that writes build/gds/cpump.gds when you run `make layout`. `make layout-png` draws doc/cpump_layout.png from that file. The unit counts and device sizes sit in a table at the top of the script and in the device lists below it. They must follow ip/cpump.spice, because LVS compares them.

![Charge pump layout](../cpump_layout.png)

### Floorplan

The devices stand in seven rows, each on its own tap strip, with every gate vertical. From the bottom they are the 16 sink units, the three natives in one thick-oxide row, the eight level-shift and cascode source units, the analog n row (preset nfet, MN2, MN6, six MN1 units and the cascode resistor), the analog p row (preset pfet, six MP1 units, MP2, MP6), and the n and p rows of the switch logic. In the logic rows the DN drivers stand at the left, above MN2 and MN6, and the UP drivers in the middle, above MP2 and MP6, so each switch gate wire runs a few micrometres. Each logic nfet stands below the pfet of the same column. Each device terminal is taken on a short met2 stub to a met3 track of its net in the channel beside its row, and met4 risers join the tracks of one net in different channels. The three MIM capacitors lie along the top, each on the risers of its two nets. The cell measures 72 by 139.4 um, which `signoff run signoff/cpump.toml` reports as cpump.area_um2 = 10035.

### Matched devices

| Devices | Placement |
|---|---|
| MP2, MP6 | side by side in the analog p row, one finger each |
| MN2, MN6 | side by side in the analog n row, at its left end |
| MP1, level-shift and cascode source units | 6/0.5 fingers like the cpbias copy, in pairs that share a drain |
| MN1 and sink units | 3/1 fingers like the cpbias copy, in pairs that share a drain |
| xmc, xmf, xmb | adjacent in one row, six 10 um fingers each |

Every unit and switch keeps the schematic's finger width, because the kit's models give two 3 um pfet fingers 17% more current than one 6 um device (scratch DC deck, tt, 27 C, 9 uA a unit). The natives are the exception. Six 10 um fingers carry within 0.2% of one 60 um device in the same deck, and the extracted pump keeps the schematic's dump offset (below).

### Switch nodes

pc and nc each lie at the edge of the switch channel next to their own row, between two empty tracks. A grounded shield track separates each of them from the gate wires gp2, gp6, gn2 and gn6, which meet pc and nc only where a stub crosses a track. vctrl runs on a single met4 riser from the follower channel to the switch channel. Complementary nets (gp2 and gp6, gn2 and gn6, ua and ub) never take neighbouring tracks or risers, because they swing in opposite directions and their coupling counts twice. In the logic channel the UP nets and the DN nets each keep to their own tracks, with pump_en, penb or a stack node between the groups. An UP edge next to a DN edge that moves the same way is fast while the two coincide, at zero phase error, and slow when they come apart, so coupling between the groups bends the detector's charge near lock (see the layout failures below).

### Extracted loads

The table gives the wiring capacitance of each net in build/signoff/cpump/netlists/cpump.spice (`signoff run signoff/cpump.toml`, capacitance only), summed over all its coupling capacitors. Junction capacitance is not included, since it stays in the device parameters.

| Net | Schematic estimate (fF) | Extracted (fF) | Of which to vss (fF) |
|---|---|---|---|
| pc | 2 | 15.9 | 1.5 |
| nc | 2 | 12.0 | 6.1 |
| vdump | 5 | 71.8 | 44.2 |
| vctrl | 5 | 32.6 | 6.1 |
| gp2, gp6 | | 14.7, 15.7 | |
| gn2, gn6 | | 14.2, 12.5 | |
| ua, ub, dgb, dg | | 12.7, 12.1, 13.5, 14.0 | |

The switch gate wires carry 12.5 to 15.7 fF against 20 to 22 fF in the earlier floorplan. Most of pc lies toward vdd (7.6 fF), in the drain strips of the MP1 units over their n-well and beside their source strips, and most of nc toward vss (6.1 fF) in the same way. The source and sink units are drawn in pairs that share a drain. Against single units this took pc from 24.6 to 16.6 fF and nc from 17.5 to 12.0 fF, and it keeps the drain junction on pc at 13.0 um² against the schematic's 12.76 um². The wiring on pc and nc together is still about 25 fF more than the schematic's estimates. Note that this adds to the switch-node charge of the static-phase estimate above.

### Leakage on the extracted pump

The cpleak bench (bench/cpleak.sp, configuration signoff/cpump.toml) runs the idle, holdover, UP and DN sweeps of the pump bench from 0.4 to 1.4 V on the extracted pump. cgmbias and cpbias are the real cells, taken in through `[spice] include` so that they are not cells of the configuration. `python3 bench/pump_post.py --sweeps` prints the sweep figures, and it refuses a run whose UP or DN current is under 5 uA. Each point takes about 15 s of CPU. After `make layout`, you can run one corner with `signoff sim signoff/cpump.toml cpleak --corner ff_cold`.

| Corner | -40 C, 1.71 V | -40 C, 1.89 V | 125 C, 1.71 V | 125 C, 1.89 V |
|---|---|---|---|---|
| tt | 0.0022 | 0.0022 | 0.0657 | 0.0652 |
| ss_hot | 0.0022 | 0.0022 | 0.0657 | 0.0652 |
| ff_cold | 0.0022 | 0.0023 | 0.0657 | 0.0652 |

All values are in nA against the specification's 2 nA (`signoff run signoff/cpump.toml -j 3` on the final layout, extracted, SIGNOFF PASS with both faults caught, 78 devices and 13 ports matched in LVS, log in build/pumpwork/cpump_run2.log). The switch drive does not reach these figures, since the idle states of the switches are the same as before.

The holdover sweep catches a main switch that stays on in holdover, as planted by tests/faults/fault_circuit.patch, where the gn2 inverter takes dnb in place of dgb (26,328 to 37,237 nA at the twelve points). It does not catch a DN bypass switch that is merely off in holdover. With MN6's gate on dnb, MN2 and MN6 are both off and nc falls to ground, and a scratch copy read 0.53 nA at ff_cold, 125 C, 1.89 V (extracted), under the 2 nA limit.

### Layout failures

**Switch logic too slow with its wiring.** On the extracted pump the locked-cycle charge of the pump bench fell to zero (0.010, 0.0006 and 0.0007 fC at 0.4, 0.9 and 1.4 V, tt), against -1.41 fC at 0.9 V on the schematic. The 250 ps requests no longer switch the pump, so the static phase estimate of 0.18 ps that the bench prints there means nothing. The logic gates are of minimum size, and the extraction puts 14 to 20 fF of wiring on each logic net (ug 14.1, gp2 16.2, gn2 19.6 fF). In a scratch transient of the pump bench's drive at tt and vctrl 0.9 V, gp2 fell only to 1.37 V, so MP2 stayed off, and gp2 reached ground only for pulses of 0.6 ns and longer. In the same transient the charge of one cycle was -1.27 fC on the schematic. Adding 3 fF to each logic net of the schematic moved it to -6.0 fC, and 6 fF kept MP2 from switching, so no layout of the present gates keeps the schematic's behaviour. Tripling the widths of the logic devices in the extracted netlist restored full switching at 250 ps (+0.44 fC). Every logic width is now three times its old value in both ip/cpump.spice and layout/cpump.py, with 16 to 22 fF of wiring on each logic net (gn2 21.6 fF). A scratch copy with that change in both stayed DRC clean and matched in LVS, and its extracted pump gave 1.77, -0.35 and -1.75 fC of locked-cycle charge at 0.4, 0.9 and 1.4 V and a static phase estimate of 30 ps (pump bench, tt), against 51 ps on the present schematic. Placing the switch drivers next to the switches and keeping the wires of complementary nets apart took gp2 from 21 to 16 fF and gn2 from 27 to 20 fF, which is not enough.

**Source units in two fingers.** The first layout drew each 6 um source unit as two 3 um fingers. On the extracted pump Iup at 0.9 V read 68.8 uA against 59.6 uA on the schematic, and vctrl - vdump read -34.5 mV against +4.6 mV (pump bench, tt). The kit's models give narrow pfet fingers more current, so the mirror ratio to the cpbias copy moved. Every unit and switch now keeps the schematic's finger width, and the two agree.

**DRC on the first layout.** KLayout and Magic reported the following, each fixed in the script:

| Rule | Cause | Fix |
|---|---|---|
| rpm.1a | RPM around the resistor 1.09 um wide, under 1.27 um | RPM grown 0.3 um around the resistor |
| li.5, licon.7 | 0.35 um taps left the tap contacts without enclosure | 0.41 um taps with 0.33 um li |
| ct.4 | mcons of the 10 um native fingers ran past the li strip | mcons placed inside the li strip |
| met1.4 | mcons at the diffusion edge ran past the met1 strips | mcons kept 0.03 um inside the diffusion |
| m2.2, via2.2 | stubs of one net from the rows on both sides of a channel landed 0.05 um apart | nearby stubs of one net share a via |
| capm.11 | MIMs 1.26 um apart, under 1.34 um | MIMs moved 1 um apart |

**Ideal wire loads in the schematic.** The lvs check of `signoff run signoff/cpump.toml` refuses the schematic while it holds the ideal wire loads cw_pc, cw_nc, cw_vdump and cw_vctrl. `signoff extract` ignores them and matches. The loads are now gone from ip/cpump.spice, because the extraction replaces them, and the whole run passes, with fault_layout caught by LVS (MN6 1.26 um in the layout against 2.52 um in the schematic).

**UP switch late behind the DN switch.** With every logic width tripled, the model bench's detector sweep on the extracted pump (tt, -40 C) still gave -8.8 fC a cycle at zero phase error against -1.9 fC on the schematic, and its charge rose 0.14 fC/ps near zero against 0.05 fC/ps. A scratch copy of that deck that also saved the switch gates showed why. gp2 began to fall about 200 ps after up rose and reached ground only as the 265 ps request ended, so MP2 conducted late and MP6 never fully turned off, while gn2 rose within about 100 ps. ug rises through two series pfets and gp2 through the NOR's parallel nfets, but dgb falls through two series nfets, so the UP path was the slower one with its wiring. Doubling the cross-coupled gates alone gave -8.1 fC. Doubling instead the series pfets of ug and of the NOR pair (7.56 um) gave -2.9 fC at zero error and 0.12 fC/ps near zero (scratch runs of the model bench's detector deck, extracted, tt, -40 C). The gain near zero was still about twice Icp, because a 265 ps request did not yet switch the pump completely once its wiring was drawn.

**Cross-coupled drivers too slow for a 265 ps request.** With that sizing the gain driver read 2.01 to 2.05 at tt (build/pumpwork/base_tt). Its switch gates, saved in the same detector deck, showed gp2 falling 240 ps after up rose, because gp2 drove the 7.56 um series pfet of the other NOR besides MP2 and 20 fF of wiring, so gp6 reached only 1.08 V before the request ended and MP6 never turned off. Each switch gate now has a gate of its own, and the make-before-break order comes from which stack each edge passes through (Switch control).

**Two stages after a slow NOR.** A first redraw gated both sides with a NAND and a NOR and drove all four switches through inverters. On the schematic, with the extracted wiring as capacitors to ground, it switched fully within 90 ps at tt but gave 1.16 to 1.18 at tt and at ss_hot, -40 C. The detector's net width grew 1.12 ps per ps of error (doc/notes/pfd.md), and the pump's own 3.5% came from the UP NOR, whose output rose through two 5 um pfets in 94 ps and began its fall short of the rail, so the end of each pulse moved 1.6 ps later for 50 ps more width. Doubling the enable device of every stack and driving the UP switches straight from the NAND and the NOR removed it.

**Both UP switches straight from the detector.** Driving the UP NAND and NOR from up and upb, with no inverters in front, put 7.6 um of gate on each detector output, which the detector's output stages of the time (2 and 1 um) drove slowly. Its net width then grew 1.05 ps per ps, and the ratio read 1.04 to 1.075 over the six points (schematic with wiring capacitors). Inverters ua and ub of 2.52 and 1.26 um in front of the UP gates brought the net width's slope to 1.023. Once the detector's output stages were 1.5 times wider (doc/notes/pfd.md), ua and ub were widened to 5.04 and 2.52 um to drive their drawn wiring.

**UP and DN wires side by side.** The first extraction of the new drive read 0.908 at tt and 0.9 V (scratch copy of the detector deck), so the gain had fallen below Icp. dg rose in 138 ps, and widening the DN gates and ua and ub gave 0.927. The switch gate pulses showed why the gain stayed low: gp6 and gn2 widened only 0.46 and 0.47 ps per ps of error against the detector's 0.52. UP and DN nets took neighbouring tracks, and an UP edge and a DN edge that rise together at zero error come apart at 50 ps. Grouping the logic channel by side gave 0.983. gp6 and gn2 still shared 1.6 fF through neighbouring columns and risers, and moving MP2, MP6 and the UP drivers away from the DN drivers, each with its risers over its own drivers, gave 1.009. That floorplan is the design.

## Rows on the drawn pump

Each bench simulates the extracted pump once cpump has its layout key. The rows that the switch drive and the detector's reset path reach were run again on the redrawn pump and the changed detector, each with `signoff sim signoff/txpll.toml BENCH --corner X -j 1 --out build/pumpwork/final/BENCH_X` at tt, ss_hot and ff_cold, with the bias and ring cells of the working tree during the change. The loop, model, power and jitter benches were not run again.

| Row | Limit | Worst figure | Bench |
|---|---|---|---|
| pump_leakage | at most 2 nA | 0.0914 nA (125 C, 1.71 V, every corner) | pump, 12 points, 0.0657 nA in cpleak without the filter |
| pulse_limit | at most 1.0 ns | 0.835 ns (ss_hot, 125 C) | pfd |
| limit_margin | at least 100 ps | 171.6 ps (worst of 10 samples, tt) | limit |
| enable_glitch | at least 40% | 48.99% (ss_hot, 125 C) | glitch |
| enable_powerup | 0 edges | 0 | glitch |
| divider_ratios | 0 errors | 0 | div |
| reference_spur | at most -32 dBc | -83.9 dBc (tt, -40 C) over five points, -78.7 dBc at ss_hot, -40 C | spur, first harmonic |
| detector_gain, design target 0.92 to 1.08 | 0.8 to 1.25 | 0.982 to 1.023 over 30 points | the gain driver above, not the model bench |

The spur bench stopped at ss_hot and -40 C with only 6 ring edges after 2 ns, in the ring of the working tree, which was being changed at the time. A scratch configuration with the committed ring and bias, build/pumpwork/var.toml, gave -78.7 dBc there (`signoff sim build/pumpwork/var.toml spur --corner ss_hot --at temp=-40 -j 1`, build/pumpwork/final/spur_var_ss40).

