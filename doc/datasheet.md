# kawbypass-txpll datasheet

kawbypass-txpll is the transmit clock PLL for serializers on SKY130 1.8 V link chips. It is an integer-N charge-pump loop that multiplies a 50 MHz reference by N = 16 to 24 in steps of 2 and delivers a differential 0.8 to 1.2 GHz clock for half-rate lanes of 1.6 to 2.4 Gb/s. The loop bandwidth is near 2 MHz.

The charge pump uses the current-bypass technique (Moon, "A Low-Jitter Phase-Locked Loop Based on a Charge Pump Using a Current-Bypass Technique", Section III). Bypass switches, sized equal to the main switches, keep the idle switch nodes at the control voltage, so the off switches leak almost nothing and the pump needs no feedback amplifier. The bypass currents return into a dump node that a matched native level shift holds at vctrl, and that level shift draws no current from vctrl. The pump therefore cannot pin vctrl at a rail during start-up.

Every analog block is a transistor-level subcircuit on the PDK's devices. A synthesisable controller (txpll_ctrl) starts the loop, calibrates its band, watches lock and holds the loop when the reference disappears. It runs on the feedback clock, and its register port runs on the reference clock.

```
            +-----+ up,upb +-------+ vctrl  +-----+ ck  +--------+ outp,outn
 refclk --->| pfd |------->| cpump |---+--->| vco |--+->| outbuf |---------->
        +-->|     |------->|       |   |    +--^--+  |  +---^----+ 100 fF each
        |   +-----+ dn,dnb +---^---+ +-+-+     |band |      | oe (serializer)
        |                      |bias |lpf|     |     v
        |   +---------+iref+---+--+  +---+     |  +------+ ck2 +------+
        |   | cgmbias |--->|cpbias|            |  | div2 |---->| divn |--+
        |   +---------+    +------+            |  +------+     +--^---+  |
        |                  +------------+      |          ratio   |      |
        | upreq,dnreq ---->| txpll_ctrl |------+------------------+      |
        |   refclk, host ->|            | preset, pump_en, limit         |
        |                  +-----^------+                                |
        +----------------- fb ---+---------------------------------------+
```

The ring runs at N x 50 MHz. div2 halves it, and divn counts M = N/2 = 8 to 12 to give the feedback clock fb. The rising edge of fb is compared with the reference, and the falling edge marks the divider's mid-count, where the controller samples the detector's raw requests.

| Block | Function |
|---|---|
| pfd | tri-state NAND detector with a reset delay, raw requests, and pump pulses cut to at most 1 ns while limit is high |
| cpump | current-bypass pump, matched level-shift dump follower on vctrl, preset switch to vmid, drawn in layout |
| cpbias | replica current bias with no op-amp |
| lpf | second-order passive filter of res_high_po and cap_mim_m3_1, with a preset gate on C1's node |
| vco | three-stage current-starved ring whose stage current comes from a degenerated voltage-to-current converter, with a 4-bit MIM band bank and a level restorer |
| div2 | TSPC divide-by-2 |
| divn | programmable counter of 8 to 12 with early and late strobes |
| cgmbias | constant-gm bias with start-up, floor current and vmid, and the pump's reference current from a bandgap-style sum across res_high_po |
| outbuf | retimed, latch-based glitch-free enable and differential driver, cleared while en is low |
| txpll_ctrl | power-up sequencer, band search, lock detector, loss-of-reference gate, holdover, registers |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.71 to 1.89 V |
| Temperature | -40 to 125 C |
| Reference refclk | 50 MHz |
| Divide ratio N | 16, 18, 20, 22, 24 |
| Output frequency | 0.8 to 1.2 GHz |
| Output load | 100 fF on each of outp and outn |
| Loop bandwidth | near 2 MHz by design (see Loop parameters) |

## Pins

### Analog macro (txpll)

| Pin | Direction | Function |
|---|---|---|
| refclk | in | 50 MHz reference |
| en | in | top-level enable, powers the bias and releases the dividers. Low stops them and the outputs, but not the ring. |
| oe | in | serializer output enable, asynchronous to the clock |
| b3, b2, b1, b0 | in | band code from the controller, code 0 is the fastest band |
| r2, r1, r0 | in | ratio code from the controller, N = 2 (8 + code) |
| pump_en | in | high lets detector requests reach the pump |
| preset | in | high ties vctrl and the filter's C1 node to vmid |
| presetb | in | complement of preset |
| limit | in | high cuts every pump pulse to about 1 ns |
| upreq, dnreq | out | raw detector requests to the controller |
| fb | out | feedback clock to the controller |
| early, late | out | fb one ck2 cycle earlier and later, for the lock window |
| outp, outn | out | differential output clock, outp low and outn high while stopped |
| vdd, vss | supply | 1.8 V and ground |

en must come from the chip, never from the controller, because en starts the dividers that clock the controller. The controller has no presetb output, so you must drive presetb from preset through a PDK inverter placed beside the controller.

### Controller (txpll_ctrl)

| Port | Direction | Width | Function |
|---|---|---|---|
| refclk | in | 1 | reference, clocks the registers and the reference divider |
| rst_n | in | 1 | low resets everything at once; release it on a rising edge of refclk (4 ns after the edge at most), because the register block takes it with no synchroniser |
| en | in | 1 | the same enable as the macro, low resets the fb domain |
| fb, early, late | in | 1 each | from the macro |
| upreq, dnreq | in | 1 each | from the macro |
| host_write | in | 1 | register write at a rising refclk edge |
| host_addr | in | 2 | register address |
| host_wdata | in | 16 | write data |
| host_rdata | out | 16 | the register at host_addr, combinational |
| band | out | 4 | to b3..b0 |
| ratio | out | 3 | to r2..r0 |
| preset, pump_en, limit | out | 1 each | to the macro |
| lock | out | 1 | lock declared |
| lor | out | 1 | loss of reference |
| cal_fail | out | 1 | calibration failed, held until reset |

In reset the outputs are in the safe analog state: preset high, pump_en, limit, lock, lor and cal_fail low, band 1000 and ratio equal to the CTRL register's ratio field.

## Registers

The registers are on refclk and are reset by rst_n alone, so they keep their values while en is low. Bits outside the fields read as 0 and are ignored on write.

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | [0] enable | 1 | read, write |
| 0 | CTRL | [3:1] ratio code 0 to 4, N = 2 (8 + code) | 4 | read, write |
| 0 | CTRL | [4] warm | 0 | read, write |
| 0 | CTRL | [5] band override | 0 | read, write |
| 1 | BAND | [3:0] band code | 8 | read, write |
| 2 | STATUS | [0] lock, [1] lor, [2] cal_fail, [3] ref_present, [7:4] state, [11:8] band | 0, 0, 0, 0, 0, 8 | read only |
| 2 | STATUS | [12] reference lost, [13] lock lost | 0, 0 | read, write 1 to clear |
| 3 | none | reads 0 | | |

A CTRL write whose ratio field is above 4 is refused whole and changes nothing. A new ratio restarts the sequence from power-up and runs a band search. Clearing enable idles the loop with preset high and the pump off, and setting it again starts from power-up. Every write of enable = 0 is kept as a restart request until the fb domain takes it, so even an enable pulse of one refclk cycle restarts the loop with the settings present at the restart. WARM and the band override act at the next start, never on a running loop. STATUS lags the outputs by a few cycles, because its fields cross from the fb domain through a handshake and synchronisers.

Bits 12 and 13 of STATUS are sticky. Bit 12 is set whenever the reference is lost, and bit 13 whenever the locked state is left for acquire or holdover. Both are kept in the fb domain, which runs while en is high, and a write of 1 to a bit clears it. The register block runs on refclk, so while the reference is absent STATUS keeps the last word it fetched, usually lock and ref_present high with bits 12 and 13 clear, and your writes wait for the next refclk edge. Within about 1 us of the return bits 12 and 13 read set and stay so until you clear them. To learn whether an outage happened, read bits 12 and 13 after the reference returns, not lock and lor.

| State code | State | preset | pump_en | limit | lock | lor |
|---|---|---|---|---|---|---|
| 0 | idle (enable low) | 1 | 0 | 0 | 0 | 0 |
| 1 | power-up | 1 | 0 | 0 | 0 | while no reference |
| 2 | wait for reference | 1 | 0 | 0 | 0 | while no reference |
| 3 | band search | 1 | 0 | 0 | 0 | while no reference |
| 4 | acquire | 0 | 1 | 0 | 0 | 0 |
| 5 | locked | 0 | 1 | 1 | 1 | 0 |
| 6 | holdover | 0 | 0 | 1 | 0 | 1 |
| 7 | align | 0 | 0 | 1 | 0 | 0 |
| 8 | reacquire | 0 | paced, then 1 | 1 | 0 | 0 |
| 9 | failed | 1 | 0 | 0 | 0 | 0 |

## Starting and using the IP

A typical start needs no register write. With CTRL at its reset values (enable set, ratio code 4, N = 24), the controller powers up, searches the band and closes the loop once you release rst_n and raise en, as described under Power-up. To use another N, you write its ratio code to CTRL, and the controller starts again from power-up with a new search. When lock rises (STATUS bit 0 also reads it), the loop has locked and you can raise oe to pass the clock to the serializer. Clearing enable or taking en low idles the loop.

### Power-up

You must hold rst_n low until the supply is up, then release it synchronously to refclk and raise en. en turns on the bias, and the ring starts on its floor current with vctrl tied to vmid. The dividers then run, fb clocks the controller, and its fb domain leaves reset on the second rising edge of fb. The controller counts 128 fb cycles with preset high so that the bias, the ring's floor current and the loop filter settle, and it waits for its first register snapshot and for ref_present. Until the loop first closes, preset stays high and lor is high while no reference is seen, so a reference that starts late cannot drive the search to a rail.

The IP starts from a supply that ramps from 0 V with en tied to it. With the supply ramped in 1 us, iref and ifloor come within 2% of their final values at most 0.83 us after the end of the ramp, vctrl lies within 0.02 mV of vmid 3 us after it, and outp and outn give no edge while oe is low (startup bench at the six points in the CI run on commit 35f1ad5, schematic blocks with the extracted pump, doc/notes/startup.md). The power-up count of 128 fb cycles ends at least 1.87 us after the ring's filtered floor current has settled, also when WARM is set.

### Band search

The search starts at band 1000 and sets the bits from b3 down. For each bit it waits 8 fb cycles and then samples upreq and dnreq at the falling edge of fb for 64 cycles. With the pump idle the detector still runs, so a slow ring raises upreq more often and a fast ring raises dnreq. When upreq wins, the bit is cleared, and the next bit is set for its trial. The search takes 4 x 72 fb cycles, about 5.8 us. The loop is then closed at the chosen band: preset falls, pump_en rises and lock counting starts.

### Lock

upreq is sampled on early and dnreq on late, so a sample passes only when the phase error is within one ck2 cycle, a window 4 T_ref / N wide. Lock is declared after K consecutive passing samples and lost when 4 of the last 16 samples fail. K depends on the ratio so that the frequency error at lock is at most 4 / (N (K - 1)), under 0.066% at every ratio.

| N | 16 | 18 | 20 | 22 | 24 |
|---|---|---|---|---|---|
| K | 384 | 342 | 308 | 280 | 256 |
| Bound on the frequency error at lock | 0.0653% | 0.0652% | 0.0651% | 0.0652% | 0.0654% |

 limit follows lock. In the model the cold start reaches within 100 ppm of the target in 17.28 us at worst (row cold_start, ss_hot at -40 C, CI run on commit 35f1ad5).

### WARM start and band override

With warm set, the start after a reset, or after enable is set, skips the search. It still runs the power-up count, because the ring's filtered floor current settles only about 1 us after en. The controller holds preset until ref_present rises, then closes the loop at the BAND code. You can use it to relock at a band that you stored from STATUS after an earlier search. With the band override set, the power-up count runs but the search is skipped, and the loop closes at the BAND code. A band that cannot reach the target then ends in cal_fail.

### Loss and return of the reference

The loss-of-reference gate is armed in the locked and reacquire states. It samples dnreq at the falling edge of fb. When dnreq is still high there, the reference edge is missing, and the gate clears pump_en half a feedback cycle after that edge. While limit is high the detector cuts the pulse of the missing edge to about 1 ns. The controller then enters holdover, raises lor and freezes the band. In holdover pump_en and preset are both low, so vctrl floats on C1 and C2 with only the pump's idle current, and the ring stays within 2% of its locked frequency for 20 us (row holdover).

Holdover ends about 8 reference cycles after the reference returns. The controller first aligns fb to the reference by changing the count for single fb periods, one ck2 cycle at a time. It then lets single pump windows through until the sign of the phase error changes, and enables the pump on every cycle from there, with limit high until lock is declared again. Lock is declared only with the pump enabled on every cycle, so a ring that stays within the lock window while single windows pass has its loop closed and its lock count started again. A single missing edge returns to a first pump window within about 12 reference cycles. A reference lost during acquisition before the first lock is seen when ref_present falls after 64 fb cycles. The controller then goes back to waiting for the reference with preset high and the pump off, and searches again when it returns.

### Calibration failure

A lock timeout of 1024 fb cycles starts whenever the loop closes and whenever the reference returns. It applies at every band. The first timeout of a closed loop restarts the sequence from power-up with a fresh search. A second timeout, with no lock in between that held for a whole timeout, sets cal_fail, holds preset and keeps the pump idle until rst_n or en is taken low, or enable is cleared. A loss of reference is never counted as a retry, so an intermittent reference restarts the loop without setting cal_fail, and STATUS bit 12 reports it.

### Output enable

oe is the serializer's own enable and can change at any time. The output buffer retimes it by two flip-flops on the falling edge of the clock and holds it in a latch that only moves while the clock is low, so outp and outn start and stop on whole pulses. No pulse is shorter than 40% of a period at any of 16 enable phases (row enable_glitch). While en is low the retiming flip-flops and the latch are held in the state that oe low gives, so the outputs stay still from power-up until oe rises. While stopped, outp is low and outn is high.

### Power-down

Taking en low stops the bias and the dividers and resets the controller's fb domain at once. lock clears, pump_en falls and preset rises. The registers keep their values, and a later rise of en runs the whole power-up sequence again.

The ring has no enable, so it keeps running on its fixed current while en is low, and the macro still draws supply current.

Take oe low before en, because en low stops the output at once and can cut its last pulse short.

## Performance

The table below is generated from the report of a sign-off run and is the same as in README.md. Every row is judged at tt, ss_hot and ff_cold at -40 and 125 C unless it names fewer points, and the figure is the worst that the sign-off command found. How each figure is made is described under Verification.

<!-- results table, generated by doc/results_table.py from CI on commit 35f1ad5, edit the generator and not the table -->

Generated by doc/results_table.py from the report.json and spec/values.csv of CI on commit 35f1ad5, whose verdict is OPEN. Worst and At are the figure and point that the sign-off command reported for each row. Points counts the row's values in spec/values.csv, and Netlist gives their kind there: schematic where the bench simulated some block from its SPICE netlist (the pump is always simulated from its extraction), and configured for the controller's benches. Rows whose description ends in model come from the loop model. A stretch row gates nothing, and pending marks a row that the run found on the pending list, signoff/pending.

| Row | Limit | Worst | At | Points | Netlist | Verdict | Measures |
|---|---|---|---|---|---|---|---|
| band_low | at most 0.8 GHz | 0.607243 GHz | ff_cold temp=125 | 6 | schematic | pass | Lowest band edge, control at 0.4 V |
| band_high | at least 1.2 GHz | 1.48977 GHz | ss_hot temp=-40 | 6 | schematic | pass | Highest band edge, control at 1.4 V |
| band_overlap | at least 5% | 20.7022% | ss_hot temp=125 | 6 | schematic | pass | Least overlap of adjacent bands serving 0.8 to 1.2 GHz |
| pump_leakage | at most 2 nA | 0.0914211 nA | ss_hot temp=125 vdd=1.71 | 12 | schematic | pass | Largest net idle pump current into the filter, control 0.4 to 1.4 V, nominal devices, no trim |
| reference_spur | at most -32 dBc | -85.65 dBc | ss_hot temp=-40 | 6 | schematic | pass | Reference spur from the locked pump ripple and the oscillator gain |
| cold_start | at most 25 us | 17.28 us | ss_hot temp=-40 | 6 | schematic | pass | Power-up to within 100 ppm, worst divide ratio, model |
| holdover | at most 2% | 0.9714% | ss_hot temp=-40 | 6 | schematic | pass | Largest output frequency error in the 20 us after the reference stops, model |
| random_jitter | at most 10 ps | 7.021 ps | ss_hot | 3 | schematic | pass | Integrated random jitter, 100 kHz to 25 MHz at 1.2 GHz, estimate from device noise and the ring's sensitivity |
| phase_margin (stretch) | at least 55 deg | 53.52 deg | ss_hot temp=-40 | 6 | schematic | missed | Least phase margin over every band and divide ratio, model |
| enable_glitch | at least 40% | 48.99% | ss_hot temp=125 | 6 | schematic | pass | Shortest output pulse as a share of the period, enable toggled at 16 phases, transistors |
| power | at most 20 mW | 7.1381 mW | tt | 1 | schematic | pass | Supply power of the whole IP at 1.2 GHz, transistors |
| lock_typical | at most 150 ps | 70.87 ps | tt | 1 | schematic | pass | Largest phase error over the last 20 reference cycles, whole loop on transistors |
| lock_corners | at most 150 ps | 70.87 ps | tt | 3 | schematic | pass | Largest phase error over the last 20 reference cycles, whole loop on transistors, every corner |
| model_agreement | at most 20% | 3.81% | ss_hot | 3 | schematic | pass | Largest difference between model and transistors in the phase-step response, share of the step |
| static_phase_error (stretch) | at most 60 ps | 33.66 ps | tt | 3 | schematic | met | Static phase error with no trim, transistors |
| logic_bench | at most 0 | 0 | tt | 1 | configured | pass | Failed checks of the self-checking controller bench, closed around the loop model |
| logic_reset | at most 0 | 0 | tt | 1 | configured | pass | Outputs unknown after reset in the Icarus reset test |
| flow_violations | at most 0 | 0 | tt | 1 | configured | pass | Routing and design-rule violations after the stock flow |
| flow_setup_slack | at least 0 ns | 0.1386 ns | tt | 1 | configured | pass | Worst setup slack at the slow and fast corners with a 5% derate |
| flow_hold_slack | at least 0 ns | 0.1843 ns | tt | 1 | configured | pass | Worst hold slack at the slow and fast corners with a 5% derate |
| detector_gain | 0.8 to 1.25 | 0.9931 | ff_cold temp=-40 | 6 | schematic | pass | Detector charge slope over -50 to +50 ps about the locked static phase, over the mean pump current at the locked voltage, furthest from 1 over the searched bands, extracted pump |
| margin_searched | at least 55 deg | 59.69 deg | ss_hot temp=-40 | 6 | schematic | pass | Least phase margin of the sampled loop at the band the search picks, every divide ratio, model |
| crossover_low | at least 1.4 MHz | 1.646 MHz | ss_hot temp=125 | 6 | schematic | pass | Least open-loop crossover of the sampled loop at the band the search picks, every divide ratio, model |
| crossover_high | at most 2.8 MHz | 2.571 MHz | ss_hot temp=-40 | 6 | schematic | pass | Greatest open-loop crossover of the sampled loop at the band the search picks, every divide ratio, model |
| model_small_step | at most 20% | 2.69% | ss_hot | 3 | schematic | pass | Largest difference between model and transistors after a 50 ps phase step, each about its own settled mean, share of the step |
| startup_bias | at most 2 us | 0.8248 us | ss_hot temp=-40 | 6 | schematic | pass | Bias currents within 2% of their final values after the supply ramp ends, 1 and 20 us ramps, transistors |
| startup_vmid | at most 20 mV | 0.0134 mV | ss_hot temp=125 | 6 | schematic | pass | Largest \|vctrl - vmid\| 3 us after the supply ramp ends, preset held, transistors |
| startup_quiet | at most 0 | 0 | tt temp=-40 | 6 | schematic | pass | Output edges during and after a 1 us supply ramp with the output enable low, transistors |
| quad_phase | at most 2 deg | not built (no bench quad) |  | 0 |  | fail, pending | Largest deviation of the I-to-Q and Q-to-I intervals from a quarter period, 0.4 and 0.6 GHz, transistors |
| quad_phase_mismatch | at most 3 deg | not built (no bench quad) |  | 0 |  | fail, pending | Quadrature error in every fixed-seed mismatch sample, transistors |
| quad_duty | at most 2% | not built (no bench quad) |  | 0 |  | fail, pending | Largest duty-cycle error of the quarter-rate outputs, transistors |
| quad_glitch | at least 40% | not built (no bench quadglitch) |  | 0 |  | fail, pending | Shortest quarter-rate output pulse as a share of its period, enable toggled at 16 phases, transistors |
| quad_order | at most 0 | not built (no bench quadglitch) |  | 0 |  | fail, pending | First or last quarter-rate edges after an enable change that are out of the order I then Q, or not whole periods, transistors |
| quad_powerup | at most 0 | not built (no bench quadglitch) |  | 0 |  | fail, pending | Quarter-rate output edges from power-up with en rising and the enable low, transistors |
| divider_ratios (project row) | at most 0 | 0 | tt temp=-40 | 6 | schematic | pass | Wrong fb periods, duties and strobe placements over the five divide ratios, transistors |
| pulse_limit (project row) | at most 1 ns | 0.834899 ns | ss_hot temp=125 | 6 | schematic | pass | Pump pulse with limit high and one reference edge missing, transistors |
| enable_powerup (project row) | at most 0 | 0 | tt temp=-40 | 6 | schematic | pass | Output edges from power-up with en low through the release of en, oe low, transistors |
| limit_margin (project row) | at least 100 ps | 171.553 ps | tt sample 6 | 10 | schematic | pass | Limited pump pulse minus the longest locked pulse (reset pulse and 150 ps of phase error), every mismatch sample, transistors |
| loop_counts (project row) | at most 0 | 0 | tt | 3 | schematic | pass | Feedback periods that are not N ring cycles after the first whole count, whole transistor top |
| loop_signs (project row) | at most 0 | 0 | tt | 3 | schematic | pass | Reference cycles whose vctrl change opposes a phase error over 100 ps, whole transistor top |
| flow_search_setup (project row) | at least 0 ns | 0.5866 ns | tt | 1 | configured | pass | Worst setup slack of the routed controller with fb at the band search's fastest rate plus 10%, typical and fast views, 5% derate |
| flow_search_hold (project row) | at least 0 ns | 0.1903 ns | tt | 1 | configured | pass | Worst hold slack of the routed controller with fb at the band search's fastest rate plus 10%, typical and fast views, 5% derate |
| flow_search_setup_slow (project row) | at least 0 ns | 0.1386 ns | tt | 1 | configured | pass | Setup slack of the routed controller with fb at the band search's fastest rate plus 10%, slow view, 5% derate |

<!-- end of results table -->

### Closed loop

At N = 24 the loop settles within 100 ps in 0.42 to 0.44 us after a 1 ns phase step at the three corners, and overshoots a 50 ps step of the reference by 14 to 17%. The figures below come from `signoff sim signoff/txpll.toml loop --corner CORNER -j 1` on commit 216488e (extracted pump, other blocks from their schematics). At tt they come from the whole transistor top. At ss_hot and ff_cold the lock figures come from the settling run, whose ring and dividers are fitted behavioural blocks, and the model is compared with it and with ten cycles of the whole transistor top.

| Corner | lock_phase_ps | static_phase_ps | settle_us | model_error_pct | small_step_error_pct | small_step_overshoot_pct |
|---|---|---|---|---|---|---|
| tt, whole top | 70.87 | 33.66 | 0.42 | 3.07 | 2.35 | 14.42 |
| ss_hot | 11.68 | 4.06 | 0.44 | 3.81 | 2.69 | 17.14 |
| ff_cold | 10.54 | 8.63 | 0.42 | 2.51 | 2.25 | 15.97 |

The whole transistor top, run for 80 cycles outside CI, settles to a larger static phase than the settling run (28.46 against 4.06 ps at ss_hot, and 11.15 against 8.63 ps at ff_cold, doc/notes/runs.md).

## Loop parameters

| Quantity | Design value |
|---|---|
| Pump current Icp, up and down | about 79 uA at typical, 67 to 95 uA at the searched locks over the six points, set by a reference current across res_high_po |
| R | 7.3 kohm, res_high_po |
| C1 | 64.8 pF, cap_mim_m3_1 (zero near 0.34 MHz), with a preset gate to vmid |
| C2 | 3.0 pF, cap_mim_m3_1 |
| Icp R | 0.568 to 0.595 V over the six points |
| Detector slope about the locked static phase | 0.993 to 1.023 times Icp |
| Ring gain Kvco/f at the searched lock | 0.372 to 0.631 per volt |
| Control range | 0.4 to 1.4 V |
| Preset voltage vmid | about vdd/2 |
| Pulse limit while limit is high | at most 1 ns at every corner |

The loop gain is the product of the detector's slope over Icp, Icp R and the ring's Kvco/f at the lock voltage, and the sampled crossover is close to 7.5 MHz times that product with this filter. Each factor is held by design: the pump's switches switch completely within the reset pulse, the pump's reference is a temperature-flat voltage across a resistor of the filter resistor's kind, and the ring's stage current is close to linear in vctrl. The detector compares the phases once a reference period, so the crossover and the margin are those of the sampled loop. At the band the search picks, over every ratio and the six points, the loop crosses over at 1.646 to 2.571 MHz with at least 59.69 degrees of margin (model bench runs on commit 216488e, extracted pump, model). doc/notes/loop.md (Loop filter) derives the filter.

The first comparisons after the reference returns from an outage land on C2, which is why C2 is not made smaller for margin. The preset ties both vctrl and C1's node to vmid, so the filter settles in about 0.55 us at ss and -40 C instead of about 1 us through R (time constants Rp C1 and (Rp + R) C1 from the schematic's values).

## Jitter budget

Random jitter is integrated from 100 kHz to 25 MHz at 1.2 GHz and given at the worst corner. ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is an estimate. The noise of each block's devices comes from `.noise` at their bias points, with flicker noise included. The ring's impulse sensitivity function comes from 36 small charge kicks in one transient at the locked band and voltage, and it turns the ring's device noise into phase noise. The model's loop transfer functions, with the parameters measured at the same corner, shape each source at the output, and each is integrated over the band. The jitter of a noiseless transient is never given as random jitter.

| Source | Budget (ps rms) | Estimate (ps rms) | Bench figure |
|---|---|---|---|
| ring | 6 | 6.54 | jitter.ring_ps |
| pump and bias | 4 | 2.34 | jitter.pump_bias_ps |
| filter resistor | 2 | 0.76 | jitter.filter_ps |
| detector and dividers | 2 | 0.62 | jitter.detector_dividers_ps |
| output buffer | 1 | 0.22 | jitter.outbuf_ps |
| total, root sum of squares | 7.8 | 7.02 | jitter.rj_rms_ps |

The estimates are those of the worst corner, ss_hot (125 C, 1.71 V), from `signoff sim signoff/txpll.toml jitter --corner ss_hot -j 1` on commit 216488e (schematic blocks, extracted pump). At tt the total is 6.29 ps. The ring's share is over its budget of 6 ps, and the total is within its budget and the limit of 10 ps rms. The transfers are those of the sampled loop, with the detector's charge slope about the locked static phase (68.8 uA at ss_hot, within 2% of Icp) and the ring's lag from vctrl (1.19 ns). The loop crosses over at 1.61 MHz with 64.2 degrees of margin at the jitter bench's lock at ss_hot. The ring's share of the variance is 86.9% there. The free-running ring reaches -89.6 dBc/Hz at 1 MHz offset. Most of it enters on vbn, the line that carries the converter's current into the three stages (-94.7 dBc/Hz thermal and -94.3 dBc/Hz flicker from that line alone). The detector, dividers and output buffer are bounded by 2 sqrt(kT/C)/slew with C = 1 fF on every net that moves their edges, so their shares are upper bounds. The reference clock's own noise and supply noise are not included. The phase noise of each source is plotted under Plots, and doc/notes/jitter.md and doc/notes/jitter_ring.md describe the method.

The same bench gives these estimates at each corner (`signoff sim signoff/txpll.toml jitter --corner CORNER -j 1` on commit 216488e, schematic blocks and the extracted pump).

| Corner | Ring | Pump and bias | Filter resistor | Detector and dividers | Output buffer | Total | Ring's share of the variance | Crossover and margin at N = 24 |
|---|---|---|---|---|---|---|---|---|
| tt | 5.85 ps | 2.15 ps | 0.71 ps | 0.45 ps | 0.15 ps | 6.29 ps | 86.4% | 2.12 MHz, 63.8 degrees |
| ss_hot | 6.54 ps | 2.34 ps | 0.76 ps | 0.62 ps | 0.22 ps | 7.02 ps | 86.9% | 1.61 MHz, 64.2 degrees |
| ff_cold | 4.98 ps | 1.78 ps | 0.55 ps | 0.31 ps | 0.11 ps | 5.33 ps | 87.4% | 2.01 MHz, 64.6 degrees |

## Controller implementation

The controller goes through the PDK's stock OpenROAD flow (OpenROAD-flow-scripts as installed, run by flow/run.py and described in doc/notes/flow.md) on sky130hd, routed and timed at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) library views with a 5% derate (flow bench of the CI run on commit 35f1ad5, routed and extracted layout of the controller). fb and refclk are asynchronous clocks. fb is timed with the shortest half cycles that it has in lock (18.889 ns), and again at the fastest rate it reaches in the band search (band 8 at vmid, N = 16) plus 10% at the typical, fast and slow views. The lock samples are copied on the rising edge of fb before any logic uses them, which the check at the search rate required (doc/controller.md, design failure 4). The flow's own `make lvs` fails as installed and is not run, and neither is its KLayout DRC. You must release rst_n on a rising edge of refclk, because the register block takes it with no synchroniser.

| Figure | Limit | Result |
|---|---|---|
| route_violations | 0 | 0 (0 DRC, 0 antenna) |
| setup_slack_ns | at least 0 | 0.1386 (slow view) |
| hold_slack_ns | at least 0 | 0.1843 (fast view) |
| search_setup_slack_ns, typical and fast views at the search rate | at least 0 | 0.5866 (typical view) |
| search_hold_slack_ns | at least 0 | 0.1903 |
| search_setup_slack_slow_ns, slow view at the search rate | at least 0 | 0.1386 |
| cell_count | | 1307 (tap cells included, fillers left out) |
| area_um2 | | 11657 |
| power_mw | | 1.18 at the fast view, 0.809 at the slow view, OpenSTA's default activity |

## Verification

Every row is judged by the sign-off command in one configuration, signoff/txpll.toml, which includes the specification's locked limits. The pump is simulated from its extracted layout in every bench, and every other block from its schematic with junction areas and estimated wire loads. Rows whose description ends in model come from the loop model, on parameters that the model bench measured in the same run. Random jitter is an estimate. The flow rows come from the controller's routed and extracted layout. The results table names the run that it was generated from. Other figures in this datasheet name their own runs, most of them `signoff sim` runs on commit 216488e (whose circuits this release carries unchanged) and, for the controller, on commit e320cf4, which changed the reacquire state. doc/notes/runs.md keeps those runs, the sources of the rows as they were collected by hand, and the CPU of each bench. signoff/pending lists each open item with its reason.

### Closed loop on transistors

At tt the loop bench runs the whole transistor top for 46 reference cycles after a 1 ns phase step, which covers its settling and the window of 20 cycles. It takes lock_typical, the count and sign checks and the model's first comparison from that run. At ss_hot and ff_cold the bench keeps the specification's two-run form, as the plan sets it for the CI time, with ten reference cycles of the whole transistor top for the count and sign checks. At every corner a settling run with the transistor pfd, cpump, cpbias, cgmbias and lpf, and with a ring and dividers fitted to that corner's runs (including the ring's measured lag from vctrl), gives the lock figures at ss_hot and ff_cold. The settling run goes on to a 50 ps step of the reference at cycle 80, after 60 cycles of lock, for model_small_step. Every ring run of the bench starts the ring's floor gate where it settles (doc/notes/loop.md, The floor gate started unsettled).

### Drawn pump and planted faults

The drawn pump (signoff/cpump.toml) is DRC clean in KLayout and Magic, matches its schematic in LVS (78 devices, 13 ports), covers 10035 um2 (72 by 139.4 um) with 611 fF of extracted wiring, and holds pump_leakage at 0.0657 nA on its extraction. These figures come from the pump runs on the tree committed as 4647ddb, and the verdict from the CI run on commit 3852dd0. Its layout fault (a bypass switch drawn at half width) fails LVS, and its circuit fault (the gn2 inverter fed from dnb, so that the DN main switch follows the raw request) fails pump_leakage at every point. doc/notes/cpump.md compares every row that the pump touches on the schematic and on the extraction.

signoff/txpll.toml plants two faults, and both were caught in the CI run on commit 35f1ad5. The logic fault fails 27 of the 66 logic cases, besides the listed miss. The circuit fault in the detector's limit moves holdover over its 2% at all six points (9.05 to 13.626%, worst at ff_cold and -40 C, model).

## Plots

Each plot is made by a committed script from the output of a named run, and its caption names both.

### Tuning curves

![Tuning curves of every band at the three corners](tuning_curves.png)

Every band's ring frequency against vctrl at tt (27 C), ss_hot (125 C) and ff_cold (-40 C), from the model bench's ring runs (schematic ring, real bias). The orange band is the 0.8 to 1.2 GHz output range, and the grey band is the 0.4 to 1.4 V control range.

### Lock transient

![Model cold start and transistor settling](lock_transient.png)

On the left, the model's cold start at N = 24 from en, with the band steps of the search and the closing of the loop. On the right, the phase error at each reference cycle after a 1 ns phase step at tt, from the whole transistor top, from the loop bench's settling run (transistor pfd, cpump, cpbias, cgmbias and lpf with a fitted ring and dividers) and from the model on the same step. The settling run and the model go on to a 50 ps step of the reference at cycle 80. The grey band is the 100 ps settling window.

### Phase noise by source

![Output phase noise by source](phase_noise.png)

Output phase noise L(f) of each source and their total at 1.2 GHz, from the jitter bench at ss_hot (125 C, 1.71 V) on commit 216488e, with the sampled loop's transfers. It is an estimate, made as described under Jitter budget.

### Charge pump layout

![Charge pump layout](cpump_layout.png)

The drawn pump, 72 by 139.4 um, with its devices in seven rows and the three MIM capacitors along the top.

## Known limitations

- The phase margin over every band that can lock at every ratio, a stretch row, is 53.5 degrees at ss_hot and -40 C, at fast bands that lock near 0.5 V. At the band the search picks the margin is at least 59.7 degrees (model bench runs on commit 216488e, model).
- Only the charge pump is drawn. The ring's figures are from its schematic with estimated wire loads, and an extracted ring is expected to run at 0.45 to 0.8 of its schematic. The highest band edge at 1.4 V is 1.490 GHz at ss_hot and -40 C (osc bench on commit 216488e), so at 0.8 of its schematic the ring would fall just under the 1.2 GHz needed there. The ring's converter leaves saturation above about 1.1 V at ss and -40 C, which limits the top of the range.
- The power figure holds the analog blocks only. The routed controller adds 0.809 mW at the slow view and 1.18 mW at the fast view at OpenSTA's default activity (flow bench), 0.51 to 0.61 mA against its budget of 0.5 mA, so the whole IP stays under about 8.5 mW.
- cgmbias drew 132 to 187 uA against its budget of 40 uA with its reference's output at 6.5 units (pump, bias and osc bench runs on the tree committed as 4647ddb, schematic), and the 8.5 units of this release add about 3 uA more. The vmid divider alone draws 90 uA, and the pump's reference adds an amplifier and two resistor chains. The pump, at Icp near 79 uA, and the ring, at 1.6 to 2.9 mA, also draw more than their budgets of 250 uA and 2 mA. The power row is met.
- The output is a single 0.8 to 1.2 GHz clock. Quadrature outputs of 0.4 to 0.6 GHz for quarter-rate lanes are planned and not built.
- The controller has no presetb output, and the analog macro takes presetb as a pin. You must drive it from preset through an inverter.
- Some cases of the controller's bench place their events at fixed times, and three of them fail when the power-up count is changed to 96, 160 or 256 cycles. The design's count of 128 passes every case.
