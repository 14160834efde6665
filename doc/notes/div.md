# Feedback dividers

The feedback divider is two blocks in series. div2 (ip/div2.spice) halves the ring clock ck with a true single-phase clock (TSPC) flip-flop, and divn (ip/divn.spice) counts M = 8 + r cycles of the halved clock ck2. The ring therefore runs at N = 2 M times fb, which is 16 to 24 times the 50 MHz reference. div2 contains 18 transistors and divn 184, both with junction areas and estimated wire loads.

## Pins

| Block | Pin | Direction | Function |
|---|---|---|---|
| div2 | ck | in | ring clock from the ring's level restorer, 2.7 fF of gate at tt |
| div2 | en | in | low holds ck2 low, high releases it |
| div2 | ck2 | out | ck divided by 2, rising on a rising edge of ck |
| divn | ck2 | in | clock from div2, about 6 fF of gate |
| divn | en | in | low clears the counter asynchronously, high releases it |
| divn | r0, r1, r2 | in | ratio code r, M = 8 + r |
| divn | fb | out | feedback clock, high for the first half of the count |
| divn | early | out | fb one ck2 cycle earlier |
| divn | late | out | fb one ck2 cycle later |
| both | vdd, vss | supply | 1.71 to 1.89 V |

## Ratios

| r2 r1 r0 | M | N = 2 M | fb high (ck2 cycles) | fb low (ck2 cycles) |
|---|---|---|---|---|
| 000 | 8 | 16 | 4 | 4 |
| 001 | 9 | 18 | 4 | 5 |
| 010 | 10 | 20 | 5 | 5 |
| 011 | 11 | 22 | 5 | 6 |
| 100 | 12 | 24 | 6 | 6 |
| 101, 110, 111 | 12 | 24 | 6 | 6 |

The unused codes divide by 12. The controller refuses them, so they only matter if a register is corrupted, and then the loop still runs.

## div2

A NAND of ck and en, followed by an inverter, gives the gated clock ckg. The NAND's 1 um devices are the only load that div2 puts on the ring. The flip-flop is the usual three-stage TSPC cell with its output fed back as data, so each rising edge of ckg inverts the output. An inverter buffers the output into ck2.

While en is low, ckg is low, the second stage sits precharged and the output stage has no path to ground. A minimum pfet on en then holds the output node high, so ck2 stays low with no dynamic node left floating. The first rising edge of ck after en rises drives ck2 high.

## divn

The counter is a twisted ring (Johnson counter) of six static flip-flops q1 to q6. Each flip-flop is a master-slave pair of transmission-gate latches. The master has a NAND with en and the slave a NOR with its complement, so en low clears every stage to zero however long it stays low. The feedback gate returns the complement of a tap chosen by the ratio code:

| M | d1 | stages in the loop |
|---|---|---|
| 8 | not q4 | 4 |
| 9 | not (q4 or q5) | 5 |
| 10 | not q5 | 5 |
| 11 | not (q5 or q6) | 6 |
| 12 | not q6 | 6 |

One and-or-invert gate with three legs does this. Each leg is a tap and a decoded select, and the decoder uses minimum gates because r is static during a count.

fb is q2, early is q1 and late is q3. All three are flip-flop outputs driven by two inverter stages, so each follows the one before by one ck2 cycle, within the strobe skew in the results. The fb driver is four times the size of the others because it carries the detector's clock input and 20 fF of wire and gates, against 10 fF on early and late.

### Self-correction

A plain twisted ring has illegal state cycles, and a change of ratio can leave it in one. Two stages are therefore given a small AND-OR in place of a plain shift: d4 = q3 (q4 + not q6) and d5 = q4 (q3 + q5). Every one of the 64 states reaches the legal cycle within 11 ck2 cycles, at every code including the unused ones, and the legal cycles are unchanged. This was checked by enumerating all states of a logic model of the counter for all eight codes.

A new code that arrives within two ck2 cycles after a rising edge of fb already sets the count in progress. One that arrives later can give one fb period of a mixed length, after which the new ratio holds. A code loaded on either edge of fb therefore takes effect at the next count at the latest and never locks the counter up.

### Release

From the cleared state, the first rising edge of ck2 after en rises sets q1, so early rises first, then fb one ck2 cycle later and late one cycle after that. The first fb period is already of the full length. en is asynchronous to ck, so the first ck2 edge follows en rather than ck when en rises while ck is high. early can then lead fb by about 100 ps less than one ck2 cycle, on the first count only.

## Testbench

The div testbench (bench/div.sp with bench/div_post.py) stands in for the ring with a pulse source of T/8 edges through 500 ohm and two inverters, the second one the size of the ring's restorer, plus 10 fF of wire and outbuf gates on ck. en and r0 to r2 come from PWL sources with 50 ps edges, each through 1 kohm and two minimum inverters. div2 drives divn through 5 fF of wire. fb drives the real detector (pfd, its ref and limit held low) and 20 fF, while early and late carry 10 fF each.

One run applies the five codes in turn at the top frequency of the corner, chosen from the supply: 2.4 GHz at tt (1.80 V), 1.6 GHz at ss_hot (1.71 V) and 3.5 GHz at ff_cold (1.89 V). The ring's top band needs to reach only 1.26 GHz at the slow corner, so 1.6 GHz covers it with margin. For each code en is low for about 6 ring cycles, with r changing halfway, and then high for at least 4 M + 7 cycles, which gives two whole fb periods after the first fb edge. en rises at a different phase of ck for each code. The run is 277 ring cycles at 50 steps a cycle.

The post script finds edges at vdd/2 after a swing from below 30% to above 70% of vdd, so a runt is never an edge. It counts edges between edges rather than dividing times, so that a delay that grows with the corner cannot move a count.

| Figure | Meaning |
|---|---|
| ratio_errors | wrong counts over every code: ck2 cycles that are not two ck cycles, fb periods that are not 2 M ck cycles (counted between the ck2 edges that launched fb), fb high times that are not the table's, early not one ck2 cycle before fb, late not one after, more or less than one early or late a period, and each whole fb period short of two in a window |
| checked_periods | whole fb periods checked |
| hold_errors | ck2, fb, early or late above 30% of vdd while en is low, from two ring cycles after en falls |
| top_freq_ghz | ring frequency of the run |
| div_delay_ps | rising edge of ck to rising edge of fb at the top frequency and r = 4, mean over the whole periods |
| strobe_skew_ps | largest difference between one ck2 cycle and the time from early to fb or from fb to late, leaving out the first count after en rises |

div_delay_ps and strobe_skew_ps are left out, with a note on stderr, when no fb edge or strobe can be placed. Such a divider has already been charged in ratio_errors.

Run it at one corner with

```
signoff sim signoff/txpll.toml div --corner tt -j 1 --at temp=-40,125
```

A temperature point takes 80 to 125 s of one core, depending on the load of the machine (see Run time below). The tests of the post script run with `python3 -m unittest tests/test_div_post.py`, and their tables are written by tests/cases/div/make_cases.py.

## Results

Schematic, bench div, each corner at -40 and 125 C, made with the command above at its corner. The CPU time a point is half that of the command, which ran both temperature points, children included.

| Corner | Temp (C) | top_freq (GHz) | ratio_errors | checked_periods | hold_errors | div_delay_ps | strobe_skew_ps | CPU a point (s) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.4 | 0 | 10 | 0 | 486.0 | 10.0 | 123 |
| tt | 125 | 2.4 | 0 | 10 | 0 | 513.6 | 13.1 | 123 |
| ss_hot | -40 | 1.6 | 0 | 10 | 0 | 642.7 | 6.6 | 82 |
| ss_hot | 125 | 1.6 | 0 | 10 | 0 | 652.0 | 6.7 | 82 |
| ff_cold | -40 | 3.5 | 0 | 10 | 0 | 383.6 | 9.0 | 82 |
| ff_cold | 125 | 3.5 | 0 | 10 | 0 | 418.2 | 14.2 | 82 |

The divider_ratios row (no ratio error) is met at every point.

### Run time

The testbench was shortened to keep the CPU time of CI within its budget. Each code used to have en high for at least 6 M + 8 ring cycles, which gave three whole fb periods, and en low for 8 cycles, so the run was 391 ring cycles long. Two whole periods are the fewest that still give each code a strobe skew, because the skew leaves out the first count after en rises, and 6 cycles with en low still leave 4 cycles for the hold check. The run now has 277 ring cycles and about 17,300 time points instead of 24,274.

A form with one whole period a code was also tried at ss_hot. It took the skew of the first count against the ck2 edges that launched each strobe, and it took 58 s a point. Its strobe_skew_ps read 10.4 and 22.1 ps at -40 and 125 C, against 6.6 and 6.7 ps, because early comes up to 22 ps late on the first count when en rises while ck is high. It was not kept, so that strobe_skew_ps keeps its meaning.

The two forms gave the same div_delay_ps and strobe_skew_ps at every point to the digits shown, with 15 checked periods a point in the longer form. Both were run twice at ss_hot with `signoff sim signoff/txpll.toml div --corner ss_hot -j 1` (schematic), on a machine shared with other jobs.

| Form | Ring cycles | Time points | CPU a point (s) |
|---|---|---|---|
| three periods a code | 391 | 24,274 | 158 and 158 |
| two periods a code | 277 | 17,206 | 82 and 92 |

The CPU time of one run moves by up to half with the load of the machine. The tt runs above took 123 s a point and the ss_hot and ff_cold runs 82 s, although all three have nearly the same number of time points. Compare forms only on runs made close together. Before the trim the six points had taken 193 to 196 s each.

### Earlier form with two runs

The testbench first made two runs a point, one at 1.2 GHz and one at the top frequency, and printed the supply currents of div2 and divn and the delay at 1.2 GHz. It took 6 to 7 minutes of one core a point. The 1.2 GHz run was dropped because the divider_ratios row is decided by the top-frequency run, where the counter has the least time. Its figures, from the same schematic, were:

| Corner | Temp (C) | ratio_errors | checked_periods | hold_errors | div_delay_ps (1.2 GHz) | strobe_skew_ps | div2 (uA) | divn (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0 | 30 | 0 | 487.7 | 10.0 | 78.9 | 71.8 |
| tt | 125 | 0 | 30 | 0 | 516.7 | 13.1 | 85.3 | 78.1 |
| ss_hot | -40 | 0 | 30 | 0 | 643.9 | 6.6 | 74.5 | 67.3 |
| ss_hot | 125 | 0 | 30 | 0 | 653.8 | 6.7 | 79.7 | 71.7 |
| ff_cold | -40 | 0 | 30 | 0 | 390.6 | 9.0 | 83.2 | 76.5 |
| ff_cold | 125 | 0 | 30 | 0 | 423.6 | 14.2 | 93.2 | 89.2 |

The currents are far inside the budgets of 0.5 mA for div2 and 1 mA for divn.

### Top frequency

The highest ring frequency was found once outside the testbench, with the testbench's ring stand-in, divn at r = 4 with 30 fF on fb, and 100 ring cycles a point, bisected to about 0.15 GHz (schematic). div2 passes when every ck2 cycle holds two ck cycles, and divn when every fb period holds 24.

| Process | Supply (V) | Temp (C) | div2 passes (GHz) | div2 fails (GHz) | divn passes (GHz of ck) | divn fails (GHz of ck) |
|---|---|---|---|---|---|---|
| tt | 1.80 | -40 | 4.75 | 4.88 | 4.66 | 4.81 |
| tt | 1.80 | 27 | 5.00 | 5.13 | 4.81 | 4.97 |
| tt | 1.80 | 125 | 5.50 | 5.63 | 5.13 | 5.28 |
| ss | 1.71 | -40 | 3.63 | 3.75 | 3.41 | 3.56 |
| ss | 1.71 | 125 | 4.38 | 4.50 | 3.72 | 3.88 |
| ff | 1.89 | -40 | 5.38 | 5.50 | 5.28 | 5.44 |
| ff | 1.89 | 125 | 6.38 | 6.50 | 6.22 | 6.38 |

Both blocks are slowest cold, because at these supplies the threshold rises faster than the mobility improves. divn sets the limit everywhere. It runs at 1.5 times the ring's top at ff and -40 C (3.5 GHz) and at more than twice the 1.6 GHz top of the slow corner. The same check at 0.5 and 0.3 GHz passes at 125 C at tt, ss and ff, so the dynamic nodes of div2 hold long enough at the low end.

### Checks outside the testbench

Two transient runs at tt and 27 C (schematic) confirm the counter's recovery on transistors. With en held high from the start and the flip-flops forced to the illegal states 010100 and 110011 at r = 4, and 101101 at r = 0, the first whole fb period is already of the right length. With r changed while counting, from 4 to 0 right after a rising edge of fb, from 0 to 3 three ck2 cycles into a count, and from 3 to 1 late in a count, the fb periods were 24, 24, 16, 16, 16, 20, 22, 22, 18, 18 and so on. Only the count that was under way at the mid-count change had a mixed length.

### Crossing run

The earlier form of the testbench was run once outside CI at ff, 1.71 V and 125 C (schematic), the fast and hot crossing at low supply, with the top run forced to 3.5 GHz because the deck would otherwise pick 1.6 GHz from the supply. It gave ratio_errors 0 over 30 checked periods, hold_errors 0, div_delay_ps 484.9, strobe_skew_ps 17.4, and 82.4 uA in div2 and 78.1 uA in divn. It took 6 minutes 52 seconds. The slow and cold crossing is the ss_hot corner at -40 C in the table above.

## Design failures

1. fb lagged the strobes. In the first div run (tt, 27 C, schematic) fb rose 25 ps more than one ck2 cycle after early, and late rose 32 ps less than one ck2 cycle after fb. The flip-flop's output NOR was 0.84 um, so the fb driver on q2 slowed q2 by about 11 ps, and the detector's fb input with 20 fF was more than twice the load on early and late. The NOR was made 1.68 um and the fb driver 1.68 and 3.36 um nfets in its two stages, and strobe_skew_ps fell to 6.6 to 14.2 ps over the six points.
2. A single correcting gate was not enough. The first counter corrected only q2, with d2 = q1 (q2 + d1), which cleared every illegal state for M = 8 to 11 but left a four-cycle loop (110011) at M = 12 and at the unused codes. It was found by enumerating the states of the logic model before any transistor run, and was replaced by the two gates on d4 and d5 above, which also keep the early, fb and late flip-flops plain shifts.
3. The post script refused a table. In the crossing run above (ff, 1.71 V, 125 C, schematic) the 3.5 GHz table held repeated time points, because the simulator steps less than a femtosecond apart at PWL corners and wrdata prints eight digits there. The script took them for time running backwards and failed. It now keeps the last of repeated points and still fails on time that decreases, and both cases have a test. The shared reader of wrdata tables (benchlib.wrdata in bench/benchlib/) does the same for every post script.
