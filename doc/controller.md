# Controller

The controller (txpll_ctrl, rtl/) starts the loop, picks the oscillator band, watches lock and holds the loop when the reference disappears. It is synthesisable SystemVerilog for sky130hd. The loop logic runs on the feedback clock fb and on the divider's early and late strobes, and the register port runs on the reference clock refclk. The controller never drives en, because en starts the dividers that clock it.

| File | Module | Contents |
|---|---|---|
| rtl/txpll_ctrl.sv | txpll_ctrl | top, fb reset, register snapshot handshake, ratio output |
| rtl/txpll_regs.sv | txpll_regs | host registers and STATUS on refclk |
| rtl/txpll_refdet.sv | txpll_refdet | reference divided by 8 and ref_present |
| rtl/txpll_lockdet.sv | txpll_lockdet | early and late samplers, lock and loss of lock |
| rtl/txpll_seq.sv | txpll_seq | states, band search, alignment, timeouts, loss-of-reference gate |
| rtl/txpll_sync.sv | txpll_sync | two-flop synchroniser |
| rtl/txpll_reset_sync.sv | txpll_reset_sync | reset asserted at once and released on the second fb edge |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| refclk | in | 1 | 50 MHz reference, clocks the registers and the reference divider |
| rst_n | in | 1 | low resets everything, asynchronously |
| en | in | 1 | top-level enable, low resets the fb domain asynchronously |
| fb | in | 1 | feedback clock from divn, both edges used |
| early, late | in | 1 | divn strobes one ck2 cycle before and after the rising edge of fb |
| upreq, dnreq | in | 1 | raw detector requests |
| host_write | in | 1 | register write at a rising refclk edge |
| host_addr | in | 2 | register address |
| host_wdata | in | 16 | write data |
| host_rdata | out | 16 | the register at host_addr |
| band | out | 4 | oscillator band code, 0 is the fastest band |
| ratio | out | 3 | divn ratio code, M = 8 + code |
| preset | out | 1 | ties vctrl to vmid |
| pump_en | out | 1 | enables the charge pump |
| limit | out | 1 | cuts every pump pulse to the detector's limit |
| lock | out | 1 | lock declared |
| lor | out | 1 | loss of reference |
| cal_fail | out | 1 | calibration failed, held until reset |

In reset the outputs are in the safe analog state: preset high, pump_en, limit, lock, lor and cal_fail low, band 1000, and ratio equal to the CTRL register's ratio field.

The top has one parameter, PowerUpCycles, the power-up count in fb cycles (128, see Start-up). Other values are for the logic bench only.

## Registers

The registers are on refclk and are reset by rst_n alone, so they keep their values while en is low. Reads are combinational. Bits outside the fields read as 0 and are ignored on write.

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

A CTRL write whose ratio field is above 4 is refused whole and changes nothing. A write to STATUS clears those of bits 12 and 13 that it writes as 1 and changes nothing else. Writes to address 3 change nothing.

The fb domain fetches a snapshot of CTRL and BAND with a four-phase request and acknowledge handshake, which takes a few fb and refclk cycles and delivers all fields at once. A new ratio restarts the sequence from power-up and runs a search. Clearing enable idles the loop with preset high and the pump off, and setting it again starts from power-up. Because a snapshot samples enable only once a round, every accepted CTRL write with enable = 0 also leaves a restart request in the register block. The request stays until a snapshot carries it, and the fb domain then restarts from power-up with the settings of that snapshot, so an enable pulse of a single refclk cycle is never missed. WARM and the band override act at the next start, never on a running loop. The same handshake returns state, band and bits 12 and 13 to STATUS, while lock, lor, cal_fail and ref_present each pass a two-flop synchroniser. STATUS therefore lags the outputs by a few cycles. While en is low its flags read their reset values, and state, band and bits 12 and 13 keep the last values fetched.

Bits 12 and 13 are kept in the fb domain, which runs whenever en is high, with or without the reference. Bit 12 is set whenever ref_present falls, which includes every entry to holdover. Bit 13 is set when the locked state is left for acquire or holdover, that is on a loss of lock or a loss of reference in lock. A ratio change or an enable write sets neither. A host write of 1 travels to the fb domain with the next snapshot, and the bit reads 0 from the write on until a status fetched after the clear arrives, so a loss that recurs after the clear shows again within a handshake round.

The register block runs on refclk, so STATUS cannot change while the reference is absent. Through an outage it reads the last word fetched before the reference stopped, usually lock and ref_present high with bits 12 and 13 clear, and host writes wait for the next refclk edge. Within a microsecond of the return the handshake brings bits 12 and 13 set, and they then read set until you clear them. Read STATUS after the reference returns and look at bits 12 and 13, not at lock and lor, to learn whether an outage happened.

## States

STATUS[7:4] reads the state code.

| Code | State | preset | pump_en | limit | lock | lor |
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
| 9 | failed (cal_fail high) | 1 | 0 | 0 | 0 | 0 |

The outputs are registered from the next state, so they change together on a rising edge of fb. The exceptions are the loss-of-reference gate and the pump pacing of the reacquire state, which change pump_en on a falling edge.

## Start-up

After reset the controller counts 128 fb cycles with preset high, so that the bias, the ring's floor current and the loop filter settle. The floor current comes within 2% of its value 0.8 to 1.05 us after en, and fb can run at up to about 100 MHz before the search (band 8 at vmid, N = 16, fast corner), so 128 cycles (1.28 us or more) cover it. The count is the top-level parameter PowerUpCycles, which the logic bench can build with other values; the product uses 128. The controller also waits for the first register snapshot, which needs the reference, and holds the finished count until the snapshot arrives. It then waits for ref_present and runs the band search.

The search sets the band bits from b3 down, starting at 1000. For each bit it waits 8 fb cycles and then samples upreq and dnreq at every falling edge of fb for 64 cycles. These samples are counted at the next rising edge, half a cycle later, because the count logic is short enough for the low half of fb at every search rate. With the pump idle the detector still runs, so a slow ring raises upreq more often and a fast ring raises dnreq. When upreq was high more often than dnreq the bit is cleared, and the next bit is set for its trial. The search takes 4 x 72 fb cycles, about 5.8 us. The loop is then closed at the chosen band: preset falls, pump_en rises and lock counting starts.

A reference that stops during the search, or while the loop acquires before its first lock, sends the controller back to wait for it with preset high and the pump off, and the search starts again from 1000 when it returns. Until the loop first closes, preset stays high and lor is high while ref_present is low, so a late reference cannot drive the search to a rail.

## Lock

Lock is judged in a window of one ck2 cycle either side of the reference. upreq is sampled on the rising edge of early and dnreq on the rising edge of late, and both samples of one fb edge are paired at the next falling edge of fb. The pair is copied at the following rising edge, and lock, loss of lock and the alignment steps are decided from that copy. Each sample therefore acts one full fb cycle after its mid-count, because at the band search's fastest fb the logic behind it does not fit in the low half of fb (design failure 4). A sample passes when neither request was high. Lock is declared after K consecutive passing samples, where K depends on the ratio, and lost when 4 of the last 16 samples fail. A ring that runs a fraction e off its target moves the phase error by e T_ref each reference period (T_ref = 20 ns), and the window is two ck2 cycles, 4 T_ref / N, wide. K passes in a row therefore need e < 4 / (N (K - 1)), and K is chosen so that this bound is at most 0.0654% at every ratio:

| Ratio code | N | Window | K | Bound on the frequency error at lock | K at 50 MHz |
|---|---|---|---|---|---|
| 0 | 16 | +-2.50 ns | 384 | 0.0653% | 7.68 us |
| 1 | 18 | +-2.22 ns | 342 | 0.0652% | 6.84 us |
| 2 | 20 | +-2.00 ns | 308 | 0.0651% | 6.16 us |
| 3 | 22 | +-1.82 ns | 280 | 0.0652% | 5.60 us |
| 4 | 24 | +-1.67 ns | 256 | 0.0654% | 5.12 us |

The detector's reset pulse keeps dnreq high a little past the reference edge, which narrows the window on the late side, so the true bound lies a few percent below these figures. In the logic bench a ring held 0.85 times the bound off locks and one held 1.15 times the bound off never does, at every ratio (lock_window cases). limit follows lock, and it also stays high through holdover and the return described below. After a loss of lock the loop keeps running in the acquire state with limit low, and the lock timeout starts again.

## WARM start and band override

With warm set, the start after a reset, or after enable is set, skips the search. It still runs the power-up count, because the ring's filtered floor current settles only about 1 us after en (see Start-up). The controller then holds preset until ref_present rises, and closes the loop at the BAND code with preset low, pump_en high and lock counting at once. A restart after a timeout or a ratio change always searches. You can use WARM to relock at a stored band, and the transistor loop bench starts the loop this way.

With the band override set, the power-up count runs as usual but the search is skipped, and the loop closes at the BAND code. A retry after a timeout also closes at the BAND code, so a band that cannot lock ends in cal_fail.

## Reference detection and holdover

The reference is divided by 8 on refclk and the divided clock is synchronised into the fb domain. ref_present rises after two of its toggles and falls when no toggle has come for 64 fb cycles, which is well over the 80 ns between toggles at any fb frequency the ring can reach.

The loss-of-reference gate is armed in the locked and reacquire states, where fb is known to be close to the reference. It is a single flop that samples dnreq at the falling edge of fb, the divider's mid-count. When dnreq is still high there, the reference edge is missing, and the gate clears pump_en half a feedback cycle after the missing edge. On the next rising edge the controller enters holdover, clears the reference detector and freezes the band. A loss of ref_present in any closed state also enters holdover. Note that a reference lost while the loop acquires, before the gate is armed, is only seen when ref_present falls, so the pump runs for up to 64 fb cycles first and can drive vctrl towards a rail. Before the first lock the controller therefore goes back to waiting for the reference with preset high and searches again on its return. After a lock it enters holdover, as from the locked state.

In holdover pump_en and preset are both low, so vctrl floats on C1 and C2 with only the pump's idle current and the ring keeps its frequency. Holdover ends after two new toggles of the divided reference, which is about 8 reference cycles after the reference returns.

The returning reference can land anywhere in the fb period, so the pump is not enabled at once. In the align state the controller changes the count for single fb periods through the ratio output, one ck2 cycle at a time, until both lock samples pass twice in a row. It lengthens the count when fb is early and shortens it when fb is late. At ratio code 0 only lengthening is possible and at code 4 only shortening, and the detector then wraps the error through a whole period, so alignment still ends within one count of steps. After each step the next three samples are skipped, because they predate the step whether divn takes a new code for the count in progress or for the next one. Two would be enough without the extra cycle of the lock sample. The loop is then closed in the reacquire state with limit high and the gate armed, until lock is declared again. A single missing edge therefore returns to a first pump window within about 12 reference cycles, and a real outage keeps the pump idle until the reference is back.

Alignment leaves an error of up to one ck2 cycle (2.5 ns at N = 16 and 0.8 GHz), and every pulse is cut to the limited width, so each one carries the same charge whatever the error. Pumped on every cycle, about ten such pulses are needed, and their charge builds up on C1. At ff_cold the ring was 2.4% off by the time the error had closed. The reacquire state therefore paces the pump. It lets one window through, from one mid-count to the next, so that the window holds exactly one reference edge. The pump then coasts while the charge already on C1 moves the phase. The controller samples upreq at every rising edge of fb, which is high only when the reference came first, and uses each sample one cycle later to give a metastable flop a whole cycle. Near zero error the sample can go either way, which at worst closes the loop a little early. When the sign differs from the one at the last window, the error has passed zero and the pump is enabled on every cycle from the next mid-count on. After 32 cycles of coasting with no change of sign another single window is let through. An error can grow while the pump coasts, because the charge of the missing-edge pulse or leakage in a long outage leaves the ring off frequency, so the loop is also closed on every cycle as soon as a lock sample fails. The gate stays armed throughout, and a pump that coasts counts towards lock. Lock is declared only with the loop closed, though. A ring that coasts through 128 passing samples without a change of sign is closed on every cycle there while the count goes on, so at least the last K - 128 samples (128 to 256) of the lock count are taken with the loop closed.

## Timeouts and calibration failure

A lock timeout of 1024 fb cycles starts whenever the loop closes (entry to acquire, including after a loss of lock) and whenever the reference returns (entry to align, running on through reacquire). It applies at every band, and it leaves at least 640 cycles to settle before the longest lock count. The first timeout of a closed loop restarts the sequence from power-up with preset high and a fresh search. A second one, with no lock in between that held for a whole timeout (1024 fb cycles), enters the failed state: cal_fail is set, preset is held and the pump stays idle until rst_n or en is taken low, or enable is cleared. A brief lock of a ring just outside the lock bound therefore cannot postpone cal_fail.

A loss of reference never counts as a retry. Before the first lock it sends the controller back to wait for the reference, and a timeout in the align or reacquire states, which follow a loss, restarts from power-up and leaves the count as it was.

## Clocks and reset

The fb domain is reset asynchronously while rst_n or en is low and released on the second rising edge of fb. Taking en low therefore clears lock at once, sets pump_en low and preset high, and a later rise of en runs the whole power-up sequence again, while the registers keep their values. While the fb domain is held in reset, and for the few cycles until its first register snapshot arrives, the ratio output is taken directly from the CTRL register. That register is static there, because rst_n holds it at its reset value or en holds the dividers.

| Clock | Logic |
|---|---|
| refclk, rising | registers, STATUS capture, reference divider |
| fb, rising | states, search, timeouts, lock sample copy, lock count, outputs, sign of the phase error |
| fb, falling | mid-count samples, loss-of-reference gate, lock sample pairing, pump windows |
| early, rising | upreq sample |
| late, rising | dnreq sample |

| Crossing | From, to | Scheme |
|---|---|---|
| CTRL and BAND snapshot, restart request, clears of STATUS bits 12 and 13 | refclk to fb | four-phase handshake, data held while the request is high, requests held until a snapshot carries them |
| state, band and STATUS bits 12 and 13 | fb to refclk | the same handshake |
| lock, lor, cal_fail, ref_present | fb to refclk | two-flop synchronisers |
| divided reference | refclk to fb | two-flop synchroniser and toggle detection |
| upreq, dnreq | detector to fb | sampled by single flops at strobes, at mid-count and at the rising edge of fb |
| ratio in reset | refclk register to output | static while it is selected |

The handshake is four-phase rather than a toggle, because the fb side is reset by en alone and a toggle would lose its parity across that reset.

## Rules

These rules come from failing cases found on the plan (the design review table lists each row) and are checked by the logic bench.

- A single missing reference edge must lead back to a closed loop within a few reference cycles, never to a holdover that waits for a fall of ref_present (R2-3).
- Taking en low must clear lock at once and give the reset state, a rise of en must run the power-up sequence again, and the registers must keep their values (R2-4).
- The lock timeout must act at every band and after every loss of lock while the reference is present, including a WARM start at a band that cannot reach the target, such as band 14 at N = 24 (R2-5).
- Preset must stay low through holdover (DR-12), the returning reference must never reach an unaligned, unlimited pump (DR-13), and WARM must wait for ref_present before it closes (DR-16).
- Lock must bound the frequency error to the figure given under Lock at every ratio, and only a lock that has held for a whole timeout may clear the retry count (R6-7).
- A loss of reference before the first lock must return to waiting for the reference with preset high and search again, and no loss of reference may count as a retry (R6-8).
- Every enable-low write must restart the loop from power-up with the settings present at the restart (R6-9).
- STATUS must keep a loss of reference and a loss of lock until the host clears them (R6-10).
- WARM must wait for the power-up count (R6-12).

Two rules bind the loop model that wraps this controller. The model must check at every divide ratio that each fb period is exactly N ring cycles and that early and late are one ck2 cycle either side of fb, from the divider bench's figures at that corner, and fail otherwise (R2-1). It must take the limited pump pulse width and the charge of the missing-edge pulse from the pfd bench at the same corner, and fail when either figure is absent (R2-2).

## Logic bench

The logic bench (bench/logic/logic_bench.cpp) runs the Verilated controller inside the event-driven loop model of model/, with the typical corner's parameters from model/params/tt.txt. Each case starts a fresh controller and loop, prints its name with pass or FAIL and a short reason, and the bench then prints `cases` and `failures`. The same command runs the reset test and prints `reset_unknowns` and `bench_cpu_s`. Run it with

```
signoff sim signoff/txpll.toml logic --corner tt
```

or directly with `make -s logic-bench`. `LOGIC_PARAMS=FILE` runs the cases on another parameter file, and `LOGIC_TRACE=CASE` prints the outputs, phase error and vctrl of that case at every rising edge of fb. `LOGIC_POWER_UP=COUNT python3 bench/logic/run.py` builds the controller with another power-up count (Verilator's -GPowerUpCycles) in build/logic/powerupCOUNT and runs the same cases on it.

The model's filter has no rails, so the bench stands in for the pump's headroom. Once a pump pulse has pushed vctrl above 1.5 V, or below 0.3 V, the bench cuts pump_en towards the model for the rest of that pulse and its reset, because the model delivers a pulse's remaining charge during the reset. Without this a stopped reference would drive vctrl below zero, where the model's ring stops and fb with it. Every case counts and checks the controller's own outputs, before that cut. A case that needs a band that cannot reach the target, or one that can, first checks this in the ring's figures between the rails, and fails when the parameters do not give it. Durations that the controller sets are checked in fb cycles, since fb runs at the ring's frequency over N until the loop locks. Each case places its events from the controller's state as the bench sees it at the outputs and in STATUS, or from a lock or a closing it has seen, never at a fixed time after en, and the bench takes the power-up count, timeout and lock counts of its build. Every case therefore tests the step it names at any power-up count.

| Case | Checks |
|---|---|
| cold_start_r0 to r4 | from vctrl = 0 at each ratio, lock within 40 us, one closing, lor never after the reference is seen, no cal_fail, lock held 5 us, fb within 100 ppm over 100 cycles, vctrl within 0.4 to 1.4 V |
| warm_start | WARM at the band and voltage that cold_start_r4 locked at, closed at that band after the power-up count and within 64 fb cycles of it (R6-12), with no search, lock within 10 us |
| warm_late_reference | as warm_start with the reference starting 10 us after en, with preset, lor and an idle pump held meanwhile, closed within 2 us of the reference |
| late_reference | reference 10 us after en (DR-7), preset, lor and band 1000 held meanwhile, then lock and no cal_fail |
| outage_20us_n24_phase0.10 to 0.85, outage_20us_n16_phase0.25 and 0.75 | reference stopped for 20 us in lock and restarted at a phase of the fb period, pump idle and lor high after 1 us, preset low throughout (DR-12), ring within 2% of its locked frequency through the outage and the return (DR-13), band unchanged, relock within 7.5 us plus K reference periods (12.6 to 15.2 us) |
| missing_edge, dropout_3_edges, dropout_25_edges, outage_1us_n22 | one, 3 and 25 reference edges left out, and a 1 us stop (R2-3), with the gate acting and the same checks |
| second_loss_after_return | a second stop 1 us after a return, while the loop reacquires with limit high and the pump has had a window, then no window over the second microsecond of the second loss |
| reacquire_pacing_phase0.30 and 0.70 | a 5 us outage at N = 16 and a return at two phases, one to four single-cycle windows exactly 33 fb cycles apart, then the pump held on from at most 33 cycles after the last window until lock, lock within 15.2 us, ring within 2% |
| loss_during_acquire | reference stopped 0.3 us after the first closing, before the gate is armed, then back to waiting for the reference with preset high and the pump idle (R6-8), a new search after the return and lock with no cal_fail |
| start_dropouts_r2 | cold start at N = 20 with the reference stopped for 2 us, 0.3 us after each of the first two closings, preset, lor and an idle pump at the end of each dropout, a new search after each return, then lock with no cal_fail (R6-8) |
| en_low_in_lock | en low in lock gives the reset state at once, registers unchanged, ratio output from the register, then power-up, search and relock (R2-4) |
| enable_low_1_refclk to enable_low_16_refclk | in lock at N = 20, BAND set to another band that reaches the target, then CTRL written with the band override and enable low for 1, 2, 4 and 16 refclk cycles, a restart within 2 us, the loop closed at the new band after the power-up count with no search, and lock (R6-9) |
| status_outage | a 10 us outage in lock at N = 24, STATUS unchanged while refclk is stopped, bits 12 and 13 set in all of 200 reads from 1 us after the return, STATUS after the relock, each bit cleared by its own write and both clear for 2 us (R6-10) |
| warm_band14_n24 | WARM at band 14 at N = 24, which cannot lock, closed there after the power-up count, then the timeout, a search and lock at another band with no cal_fail (R2-5) |
| cal_fail_slow_ring, cal_fail_fast_ring | ring scaled to 0.3 and 3.0 times, so no band reaches the target, cal_fail within 250 us after two closings and two searches, with preset held and the pump idle for 10 us more |
| offset_minus_0.5pct, offset_plus_0.5pct | ring held at a rail exactly 0.5% below or above the target, lock never declared (DR-8), cal_fail within 250 us |
| lock_bound_r0_slow_x1.2 to lock_bound_r4_slow_x0.8 | ring held at a rail 1.2 and 0.8 times the lock bound off the target at each ratio, slow at even codes and fast at odd ones, no lock over the bound and at most two under it, none held for a whole timeout, cal_fail within 250 us (R6-7) |
| lock_window_r0_slow_x0.85 to lock_window_r4_slow_x1.15 | pump held idle by the bench at the band override's closing, ring running free 0.85 and 1.15 times the lock bound off the target, reference placed 0.1 ns outside the window on the side that the phase drifts in from, lock in that closing under the bound and none before the timeout over it (R6-7) |
| ratio_during_search_b3 to b0 | ratio 4 written 24 fb cycles after STATUS and the band output show the named bit on trial in an N = 16 start, the band at the ratio output's change in that step, a full restart from preset, lock at N = 24 (DR-9) |
| ratio_while_locked | ratio 3 written in lock at N = 16, lock drops, preset rises, relock at N = 22 |
| refused_ratio_5 to 7 | CTRL writes with ratio 5 to 7 and every other field changed are refused whole, lock and ratio unchanged |
| register_limits | BAND at 0 and 15 and with its upper bits set, CTRL with its upper bits set, writes to STATUS and address 3, the STATUS word in lock, WARM and override set in lock, enable cleared and set again |
| override_band15_n16, override_band0_n24 | band override at a band that locks and at one that cannot, closed after the power-up count with no search, and cal_fail within 250 us after two closings |
| override_slowest_n16 | band override at the slowest band that reaches N = 16 in the parameters (band 10 in model/params/tt.txt of this release), which must lock with no search |

The cold start and ratio cases look for a search by its band steps under preset, so they do not depend on STATUS. The ring's frequency in the outage cases is the model's span, sampled at every event and at least once a nanosecond, so it includes the proportional step of each pump pulse.

### Results

bench/logic/listed_misses.txt lists cases that fail and stay in the bench, each with its reason. The runner prints them, leaves them out of the failures figure, and stops with an error if a listed case passes or is no longer run. override_band15_n16 is listed, because band 15 no longer reaches 0.8 GHz at tt after the band bank was widened for ff_cold (it runs at 0.607 GHz at 1.4 V in model/params/tt.txt). It is the only listed miss.

The controller of this release was run on model/params/tt.txt at three power-up counts, each a build of its own (logs in build/ctrlwork, run on the RTL and bench that were then committed unchanged as 0ab6476). Every count gives 66 cases, 1 failed, which is the listed miss, failures 0 and reset_unknowns 0. The reset test always runs the product's count of 128.

| Power-up count | Command | Build folder | Cases | Failed | failures | bench_cpu_s with the build, without it |
|---|---|---|---|---|---|---|
| 64 | `LOGIC_POWER_UP=64 python3 bench/logic/run.py` | build/logic/powerup64 | 66 | 1 (override_band15_n16) | 0 | 14.7, 3.2 |
| 128 | `python3 bench/logic/run.py` | build/logic | 66 | 1 (override_band15_n16) | 0 | 14.7, 3.0 |
| 256 | `LOGIC_POWER_UP=256 python3 bench/logic/run.py` | build/logic/powerup256 | 66 | 1 (override_band15_n16) | 0 | 16.1, 3.2 |

Counts of 32, 96 and 160, where the earlier bench failed cases that it had placed at fixed times, give the same result. At a count of 64 the search runs before the ring's floor current has settled, and cold_start_r0 and r1 lock one band faster (bands 7 and 6, at 0.664 and 0.737 V), which is why the product counts 128. The same bench with the controller of commit 1a79d0b (a copy of the tree with the old rtl/) fails 15 cases besides the listed miss: warm_start and warm_band14_n24 (closed before the power-up count), loss_during_acquire and start_dropouts_r2 (holdover in place of a new search), lock_bound_r0, r2 and r4 at 1.2 times the bound and all five lock_window cases at 1.15 times it (lock declared), enable_low_1_refclk and enable_low_2_refclk (no restart) and status_outage (no loss bit in any of 200 reads).

Results at the power-up count of 128 (logic bench run in build/ctrlwork on the RTL and bench committed as 0ab6476, model, model/params/tt.txt):

| Case group | Result |
|---|---|
| cold starts | lock 15.5 to 17.5 us after en, bands 8, 7, 5, 4 and 3 for N = 16 to 24, vctrl 0.700 to 0.924 V |
| WARM starts | closed 131 fb cycles (3.85 us) after en with the reference running, lock 9.84 us after en; with the reference 10 us late, closed 0.21 us after it and lock 16.3 us after en |
| late reference | lock 12.8 us after the reference at band 5 |
| 20 us outages | relock 5.46 to 8.38 us after the return, ring within -0.701% and +0.323% |
| missing edges, dropouts and the 1 us stop | relock 6.19 to 7.02 us after the return, ring within -0.681% and +0.321% |
| second loss after a return | ring within -0.701% and +0.055% |
| pump pacing after a return | 4 windows each, closed 128 and 156 fb cycles after the return, ring within -0.610% and +0.041% |
| loss during acquisition | back to preset, a second search, lock 12.7 us after the return with no timeout |
| two dropouts during the first acquisition | lock 33.0 us into the case at band 5 after three searches, no cal_fail |
| enable low for 1, 2, 4 and 16 refclk cycles | each restarted and closed at the new band 7 (from band 5) with no search |
| STATUS through a 10 us outage | unchanged while refclk was stopped, bits 12 and 13 set in 200 of 200 reads after the return, relock 6.03 us after the return, both cleared |
| band 14 WARM start at N = 24 | lock at band 3 after 59.0 us |
| calibration failures | cal_fail at 139.1 us (slow ring) and 36.2 us (fast ring) |
| 0.5% offsets | no lock, cal_fail at 70.8 us (slow) and 51.4 us (fast) |
| ring at a rail 1.2 and 0.8 times the lock bound off | no lock over the bound, cal_fail at 70.5 us (slow) and 51.7 us (fast) at every ratio; under it one lock of 14 fb cycles at N = 24, with cal_fail at 87.8 us, and none at the other ratios |
| free-running ring 0.85 and 1.15 times the lock bound off | lock 351 to 419 fb cycles after the placing under the bound, no lock and the timeout 1019 to 1021 cycles after the placing over it |
| ratio written during the search | the write landed in the step named, lock at band 3, 15.9 to 17.0 us after the write |

The bench builds its own Verilated controller and model objects in build/logic, apart from build/model, because signoff runs it beside the model and loop benches.

## Reset test

The reset test (bench/logic/reset_test.sv, Icarus with -g2012) starts two controllers from an all-unknown state. Their inputs are unknown until 10 ns, when rst_n is driven low with every other input known. rst_n rises at 310 ns, the registers are written, en is taken low from 3.81 to 4.31 us with the divider strobes stopped, and the run ends at 20 us. One controller sees fb, early and late running whenever en is high, and the other never sees them. Every output bit, host_rdata included with host_addr stepping through all four addresses, is sampled every 0.5 ns from the reset on, and `reset_unknowns` counts the bits that were ever X or Z. A copy with two resets removed counted 10 bits, so the test does see a missing reset.

## Lint and synthesis

`make lint` runs `verilator --lint-only -Wall` and a Yosys read with `read_slang` and `synth`. Neither has a waiver. The bits of host_wdata outside CTRL's fields and STATUS's clear bits go to a signal named unused_wdata, which Verilator's default pattern accepts as unused on purpose. Synthesis is not part of `make test`.

With the lock counts per ratio, the restart request and the loss bits, the flow bench (`signoff sim signoff/txpll.toml flow -j 1 --out build/ctrlwork/flow`, routed and extracted layout of the RTL that was then committed unchanged as 0ab6476, 210 s of CPU) gives 0 route, DRC and antenna violations, setup slack 0.1386 ns (slow view) and hold slack 0.1843 ns (fast view) in lock, 0.5866, 0.1903 and 0.1386 ns for the search rate's setup, hold and slow setup, 1307 cells on 11657 um2, and a power of 0.809 mW at the slow view and 1.18 mW at the fast view. The flow bench of the CI run on commit 35f1ad5 gave the same slacks, cells and power.

## Fault

tests/faults/fault_logic.patch arms the loss-of-reference gate in the acquire state as well. A reference edge that lags fb by more than half a period during acquisition is then taken for a missing edge, and the loop drops into holdover. Applied to a copy of the project and run with `make -s logic-bench` on model/params/tt.txt, it failed 15 of 39 cases, among them cold_start_r0, r1, r2 and r4, offset_plus_0.5pct and override_band0_n24 (run with the paced reacquire state). With the retimed lock sample it fails 14 of 39 (`signoff sim signoff/txpll.toml logic -j 1` on a patched copy of the uncommitted tree), with the same six among them. With the power-up count of 128 it fails 4 of 39 (cold_start_r1, cold_start_r4, offset_plus_0.5pct and override_band0_n24; logic bench built on a patched copy of the tree at commit 359e4ab with the count changed, model/params/tt.txt). With model/params/tt.txt regenerated for the sampled model it fails 6 of 39 (cold_start_r0, cold_start_r1, cold_start_r4, offset_plus_0.5pct, override_band15_n16 and override_band0_n24; the fault run of the CI run on commit 4088ab8).

In the controller of this release a loss of reference before the first lock leads back to preset, so the patch sends the acquire state to holdover on the gate alone. It then fails 27 of 66 cases besides the listed miss, among them cold_start_r2, loss_during_acquire, start_dropouts_r2, offset_plus_0.5pct, cal_fail_fast_ring and override_band0_n24 (the patch applied with `patch -p1` to a copy of rtl/, bench/logic, model/ and the Makefile in build/ctrlwork/faultcopy, `python3 bench/logic/run.py` there, 16.1 s of CPU with the build).

## Design failures

1. The return after an outage did not settle at N = 24. In the first logic bench run (model, parameters tests/cases/model/typical.txt) every 20 us outage at N = 24 failed to relock within 10 us, and the ratio output alternated between 3 and 4 every period. The controller skipped only one lock sample after each count step, which suits divn, where a new code within two ck2 cycles of the rising edge of fb sets the count in progress. The model of that run loaded the code at the next count, so the sample after the skipped one still predated the step and the controller stepped again. The controller now skips two samples after each step, which holds for either divider behaviour, and the outages relock within 3.5 us. The model has since been changed to read the code two ck2 cycles into the count, as divn does, and the two skipped samples still hold there.
2. The holdover row missed at the fast corner. With the pump enabled on every cycle after alignment, a return at ff_cold moved the ring by up to 2.41% at -40 C and 2.44% at 125 C (model, holdover call on the model bench's parameter files), because about ten limited pulses of fixed charge built up on C1 while the error of up to one ck2 cycle closed. The reacquire state now paces the pump as described under Reference detection and holdover, which gives 1.76% and 1.85%. The loop model's notes record the three attempts.
3. A longer power-up wait failed the second-loss case. The ring's floor current now settles through a filter after en (doc/notes/vco.md), so a power-up count of 128 fb cycles was tried in place of 32. The logic bench then failed second_loss_after_return: 2 us after the relock the mean fb frequency over 100 cycles was 662.5 ppm off, against the case's 100 ppm (model/params/tt.txt, model). A sweep of the count (each a build of the logic bench on a copy of the tree) gave:

   | Power-up count | Failed cases |
   |---|---|
   | 32 | none |
   | 64 | second_loss_after_return (631.4 ppm) |
   | 96 | second_loss_after_return (631.4 ppm), ratio_during_search_b3 (the write landed after the b3 trial, so the search did not restart) |
   | 128 | second_loss_after_return (662.5 ppm) |
   | 160 | none |
   | 256 | second_loss_after_return (662.5 ppm) |

   The count only moves where in the reference period the case's second loss and return fall. The lock window passes samples within one ck2 cycle of phase, so lock can be declared with up to 1.67 ns of phase still to close, and with limit high the loop closes it over the next microseconds. That pull-in reads as about 650 ppm over the 2 us window, within what the lock detector bounds (stated as 0.07% then, but about 0.2% at N = 16 with its 128 samples, R6-7) but not within the case's 100 ppm. The count was left at 32 at first. Once the lock decisions moved to the rise of fb (design failure 4), the same sweep on that controller gave no failure of second_loss_after_return at any count, and the count is now 128:

   | Power-up count | Failed cases, lock decisions on the rise of fb |
   |---|---|
   | 32, 64, 128 | none |
   | 96 | ratio_during_search_b3 (closed 308 fb cycles after the write, so the search did not restart) |
   | 160 | ratio_during_search_b2 (closed 305 fb cycles after the write) |
   | 256 | override_band0_n24 (did not close at band 0) |

   The remaining failures came from cases that placed their register writes and checks at fixed times, which suited some power-up counts and not others. The cases now place their events from the controller's state as the bench sees it (see Logic bench), and every case passes at counts of 32, 64, 96, 128, 160 and 256.

4. The band search missed timing at the slow view. The lock sample pair was taken on the falling edge of fb and used directly by the lock count, the loss-of-lock count, the alignment steps and the next state, all on the rising edge. At the search rate of the slow view (sky130_fd_sc_hd__ss_100C_1v60, fb at 56.76 MHz, 10% above the ss_hot ring at band 8 and N = 16) this left the low half of fb, 8.81 ns, and the routed controller missed by 0.4595 ns at seq.timer[2]. 46 endpoints failed with a total of -8.41 ns, every one starting at lockdet.window_dn and reaching the timer, lor, band, the search counts and refdet.gap through the next state. The pair is now kept by the falling-edge flops pair_up and pair_dn and copied into window_up and window_dn on the next rising edge, so the logic after it has a whole fb period. Lock, loss of lock and each alignment step are decided one fb cycle later, and the align state skips three samples after a step instead of two. The loss-of-reference gate and the mid-count samples of the search are unchanged. The flow bench (`signoff sim signoff/txpll.toml flow -j 1`, uncommitted tree, routed and extracted layout) then gave the figures below. The figures before the change are those recorded in Controller flow, section Search rate.

   | Figure | Before | After |
   |---|---|---|
   | search_setup_slack_slow_ns | -0.4595 | 0.112 |
   | search_setup_slack_ns (typical, fast) | 0.5844 | 0.5701 |
   | search_hold_slack_ns | 0.1242 | 0.1794 |
   | setup_slack_ns (lock) | 0.1343 | 0.112 |
   | hold_slack_ns (lock) | 0.1121 | 0.1673 |
   | route_violations | 0 | 0 |
   | cell_count, area_um2 | 1108, 10042 | 1136, 10236 |

   The slow view's worst setup path at the search rate is now the 1 ns bound on dnreq into the gate, which does not depend on the clock rate. The same path sets the setup slack in lock, and its small change comes from the new placement. The tightest path from the falling to the rising edge of fb is seq.mid_dn into band[3], with 2.53 ns. The logic bench still passes all 39 cases. The model's holdover figure (`txpll_model holdover`) moved as follows, and the cold start times did not change (9.24 us, 7.78 us and 7.76 us):

   | Parameters | Before (%) | After (%) |
   |---|---|---|
   | ss_hot, -40 C (model bench, base) | 0.678 | 0.953 |
   | model/params/tt.txt | 1.127 | 1.127 |
   | tests/cases/model/typical.txt | 0.997 | 1.005 |
5. Lock was declared with the pump coasting. With the loop of this release (a linear detector and a ring that drifts about 0.1% in a 5 us outage at tt), the ring stayed inside the lock window through four single-cycle windows, and the controller declared lock 156 fb cycles after the return without ever closing the loop. The case reacquire_pacing_phase0.70 failed (pump not held on from the closing to lock, logic bench on the parameters of commit 216488e). Requiring only the closed loop for the move to the locked state left the closing one cycle ahead of lock. The reacquire state now closes the loop when a coasting ring reaches the lock count and starts the count again, and the case passes with 4 windows and the loop closed 156 cycles after the return. Since the lock count grew to 256 to 384 samples (R6-7), the loop is closed after 128 passing samples of a coasting ring and the count runs on to K, so the pacing keeps its 4 windows and the same closing.
6. The power-up count wrapped while the controller waited for its first snapshot. With the logic bench built for a power-up count of 256, warm_late_reference failed: the loop did not close within 2 us of a reference that started 10 us after en. The count restarted from zero whenever it ended before the first register snapshot, which needs the reference, so the start waited for the next whole count, up to 256 fb cycles (5.9 us at band 8 and vmid) after the reference came. At 128 the same case closed 47 fb cycles (1.36 us) after the reference, and passed by chance. The count now holds at its end until the snapshot arrives, and the case closes 8 fb cycles (0.21 us) after the reference at 64, 128 and 256 (model/params/tt.txt).
