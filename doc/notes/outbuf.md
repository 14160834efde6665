# outbuf

outbuf turns the ring's clock ck into the differential serializer clock outp and outn, and lets the serializer's own enable oe start and stop it without a runt. oe is asynchronous to ck. It is retimed by two flip-flops on the falling edge of ck, then held by a latch that is open while the clock is low, and the held enable gates the clock in a NAND. Two matched chains then drive 100 fF per side. With oe low, outp is low and outn is high. While the top-level enable en is low, the flip-flops and the latch are held in the state that oe low gives, so the outputs stay still from power-up until oe rises.

## Pins

| Pin | Direction | Description |
|---|---|---|
| ck | input | full-swing clock from the ring's level restorer, shared with div2 |
| en | input | top-level enable, low at power-up and in power-down, asynchronous |
| oe | input | output enable, asynchronous, high to run |
| outp | output | gated clock, in phase with ck |
| outn | output | complement of outp |
| vdd, vss | supply | 1.71 to 1.89 V |

## Circuit

The block contains 84 transistors and nine estimated wire loads.

ck enters through one small inverter (0.64/1.28 um), so the restorer sees about 2.4 fF (charge over swing at tt, schematic). Two inverters then make the internal clock cki and its complement ckib for the five latches. The gate clock ckg is one inverter after ckib.

The flip-flops and the hold latch are static transmission-gate latches with a clocked feedback inverter. The feedback inverter is as strong as the output stage, because a closed latch must regenerate from a metastable level quickly at the slow corner. Each flip-flop samples on the falling edge of cki. The hold latch is open while cki is low, so its output hold can only move in the low phase.

### Power-down and power-up

en is inverted twice into clear (high while en is low) and run (its complement). Each latch has a gate in place of its output inverter:

| Latch | Output gate | Held at while en is low |
|---|---|---|
| master of each flip-flop | NOR with clear | low |
| slave of each flip-flop | NAND with run | high (sync1 and sync2 read oe low) |
| hold latch | NOR with clear | low (hold low, clock gated off) |

These are exactly the levels that a settled oe low gives, so releasing en at any phase of ck changes no node, and no edge reaches outp or outn. A latch that powers up in the wrong state is overwritten while en is low, whether ck runs or not. If oe is already high when en rises, the flip-flops retime it as they retime any oe edge. The stacked devices of the NOR and NAND are widened (2.2 and 4.4 um pfets, 1.1 and 2.2 um nfets), so each output edge stays within about 15% of the inverter it replaces. The clock path from ck to the outputs is unchanged.

The NAND takes ckg rather than cki. ckg rises one stage after the hold latch closes, and falls one stage after it opens, while hold moves only two latch delays after the opening. hold is therefore stable across the high phase of ckg. The window that this leaves for hold is the low phase of ckg. At 1.2 GHz hold lands at least 120 ps from either edge of that window at tt, ss and ff, both temperatures (scratch runs of the glitch deck, schematic, before en was added). At the ring's fastest band (2.4 GHz at tt) it lands at least 50 ps from either edge.

The true side is three inverters tapered by about four, ending in 8/20 um. The complement side replaces the first inverter with an always-on transmission gate of matched delay. A cross-coupled inverter pair ties the two sides before the last stage. The first inverter of the true side has equal n and p widths, because its falling edge alone sets when outp falls against outn.

## Results

All figures below are from the schematic, with junction areas and estimated wire loads, on the glitch bench (1.2 GHz, 16 enable phases, 100 fF per output), run with `signoff sim signoff/txpll.toml glitch --corner CORNER -j 1` at each corner. Each point took about 63 s of CPU.

| Corner | Temperature | min_pulse_pct | outbuf_ma | ck_to_out_ps | out_skew_ps | edge_ps | powerup_edges |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 49.55 | 0.98 | 421 | -1.7 | 51 | 0 |
| tt | 125 C | 49.30 | 1.04 | 452 | -2.5 | 54 | 0 |
| ss_hot | -40 C | 49.44 | 0.93 | 543 | -0.8 | 65 | 0 |
| ss_hot | 125 C | 48.99 | 0.97 | 561 | -1.3 | 62 | 0 |
| ff_cold | -40 C | 49.53 | 1.05 | 344 | -4.4 | 43 | 0 |
| ff_cold | 125 C | 49.61 | 1.14 | 375 | -3.7 | 49 | 0 |

The specification's limit on min_pulse_pct is 40. The project row enable_powerup holds powerup_edges to 0 at every corner, at -40 and 125 C. The figures are defined as follows:

| Figure | Meaning |
|---|---|
| min_pulse_pct | shortest high or low pulse on outp or outn after the first oe edge, at half supply, as a share of the ck period; an excursion past a quarter of the supply that turns back before half counts as zero |
| outbuf_ma | mean supply current over whole ck cycles with the gate open |
| ck_to_out_ps | largest delay from the first ck rise let through to the outp rise that answers it |
| out_skew_ps | outn crossing minus outp crossing at the worst edge |
| edge_ps | slowest 20 to 80% edge on either output |
| powerup_edges | crossings of half the outbuf's own supply on outp and outn, from the time that supply is within 5% of vdd until the first oe rise |

The post script exits non-zero, and prints no figure, when its input is missing or garbled, when fewer than 16 oe pulses are found, when an output does not toggle with oe high, when outp is not low or outn not high with oe low, or when outn never crosses opposite outp. It also fails when en or oe is already high once the outbuf supply is up, or when en does not rise at least four periods before the first oe pulse.

### Power-up case

The glitch bench starts with the outbuf supply at 0 V, en low, oe low and ck held high. The outbuf supply ramps to vdd over 5 ns, en rises at 7 ns, and ck starts toggling 0.7 ns later, as the ring would once en has enabled the bias. The first oe pulse follows about 7.5 periods after en. Holding ck still until en rises leaves the closed latches in whatever state they powered up in, which is the case that en must clear.

### Checks outside the bench

These were run once on the schematic, outside CI.

| Check | Conditions | Result |
|---|---|---|
| Fastest band | copy of the glitch deck at 2.4 GHz, tt, 27 C, 2 ps steps, ck held until just after en, oe held 8 periods, settling allowance of 6 periods | min_pulse_pct 44.8, powerup_edges 0, no runt (45.4 before en was added, in a deck that ran ck from the start) |
| First flop regeneration | before en was added, ss, 1.71 V, 125 C, oe edge found by bisection to within 1e-17 s of the decision point, then moved 1e-14 to 1e-11 s away | time constant about 38 ps, so the first flop has up to one period, about 20 time constants, before the second samples it |
| First flop regeneration with en | ss, 1.71 V, 125 C, oe edge bisected to within 2e-21 s of the decision point, then moved 1e-16 to 1e-11 s away, time constant from the resolution time of the master output over the last decade | about 34 ps resolving high and 57 ps resolving low, against 58 and 51 ps for the previous outbuf by the same method. Below 1e-12 s the master is still undecided when it reopens half a period later, and the second flop then has a whole period |
| Enable sweep | glitch_sweep deck (`make glitch-sweep`), ss, 1.71 V, 125 C, 61 oe pulses in 2 ps steps | min_pulse_pct 48.94, outbuf_ma 0.97, powerup_edges 0 |
| Bad power-up state | copy of the glitch deck at tt, -40 C, ended at 14 ns, with 5 fF from the hold latch output to the outbuf supply so that hold powers up high | previous outbuf (no en): outp and outn each cross once when ck starts, 2 edges; this outbuf: no edge |
| Good power-up state | the same copy without the added 5 fF | previous outbuf: no edge, so the bench case alone does not show the fault; this outbuf: no edge |

The sweep is centred on the point where the first flop decides for a rising oe, not on the ck edge itself, because that point lies well ahead of the falling ck edge at the pin. Measured from the oe crossing at half supply to the falling ck crossing at the pin, the latency of hold steps by one period between 71.6 and 69.6 ps ahead for a rising oe, and between 36.5 and 34.5 ps ahead for a falling oe. Both decision points lie inside the sweep. No pulse in the sweep is shorter than 48.9% of the period, so neither decision point lets a runt through. Before en was added, the same sweep gave the same min_pulse_pct. The sweep takes about 4 minutes of CPU.

## Running the benches

Run the glitch bench at one corner:

```
signoff sim signoff/txpll.toml glitch --corner ss_hot -j 1 --out build/signoff/outbuf
```

The sweep deck loads the kit and the cell itself and is not part of CI. Run it from the project root and measure it with the same script:

```
mkdir -p build/glitch_sweep
(cd build/glitch_sweep && ngspice -b ../../bench/glitch_sweep.sp)
python3 bench/glitch_post.py --dir build/glitch_sweep --phases 61
```

The deck uses the kit's ss section, which carries nominal resistor and capacitor models. outbuf contains neither, so this matches ss_hot.

To check another clock rate, change period in a copy of the glitch deck, lengthen the oe pulses if the enable needs more than four periods to pass, and give the script `--settle-cycles`.

## Design failures

### Output skew of 13 to 19 ps

The first driver (final stage 6/12 um, no cross-coupling) put outn 13 to 19 ps ahead of outp at -40 C (glitch bench, tt and ss_hot, schematic). The rising pfet was too weak for the p to n ratio of 2, and the transmission gate and the inverter it replaces track differently with temperature. The final stage was raised to 8/20 um, a cross-coupled pair was added before it, and the gate was set to 0.7/1.4 um. The skew is now within 5 ps at every corner.

### outp fell 20 ps late

After that fix the falling edge of outp still came 20 ps after the rising edge of outn, and min_pulse_pct fell to 46.6 (glitch bench, tt, 125 C, schematic). The first inverter of the true side pulled down through 0.5 um. Widening its nfet to 1 um brought both edges within 3 ps at tt.

### Runt at 2.4 GHz

The first retiming chain used minimum latches (0.42 um transmission gates and inverters, minimum stacked feedback) and fed cki straight to the NAND. In a scratch run of the glitch deck at 2.4 GHz and tt (schematic), the held enable (then named en, now hold) arrived about 260 ps after cki fell, during the next high phase, and the first gated pulse was a runt of 0.97 V that min_pulse_pct read as 0. At 1.2 GHz and ss_hot, 125 C, it settled only 53 ps before cki rose. The minimum pfets could not charge the latch nodes quickly at the slow corner. The latch transmission gates and output inverters were doubled, the clock drivers were raised to 2/4 um, and the NAND was moved to ckg.

### Slow regeneration in the flip-flops

With minimum feedback inverters, a bisection of the oe edge at ss, 1.71 V and 125 C found a case where the first flop's slave closed on a level of 0.85 V and held it for a whole high phase, and the second flop then sampled 0.9 V. The outputs stayed clean, but the time constant was about 60 to 90 ps. The feedback inverters were made as strong as the output inverters, which brought it to about 38 ps.

### ckg three stages late

A ckg taken three stages after ckib put the falling edge of hold on the falling edge of ckg at 2.4 GHz and tt, and the last pulse of each burst shrank to 42.3% (scratch run of the glitch deck at 2.4 GHz, tt, schematic). ckg was returned to one stage after ckib, which leaves hold at least 50 ps from either edge of ckg there.

### Outputs behind a 1 ns supply ramp

The first version of the power-up case ramped the outbuf supply over 1 ns, with ck already running, and counted from half supply. powerup_edges read 1 at tt and -40 C (glitch bench, schematic). outn stayed near 0.1 V until the supply passed 1.4 V and then rose once, because the latch outputs, hold among them, were coupled up to about 0.6 V through their junctions before the clear inverter could turn on at low supply. The outputs never toggled once they had settled. The circuit was not changed. The bench now ramps over 5 ns and counts from 95% of the supply. An on-chip supply ramps over microseconds, so the 5 ns ramp is still the harder case.

## Open items

- The final stage is drawn as single fingers of 8 and 20 um. A layout would split them into fingers, which changes the junction areas.
- The wire loads are estimates. ck's own wire to outbuf belongs to the ring's estimate.
