Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the requirements and the plan. Each finding below is a failing case worked through with numbers, with its fix and the test or run that covers it. Rows R2-1 to R2-5 come from a second reading of the plan and the specification, done without simulation. Rows DR-12 to DR-17 come from the review of the plan for the controller, the model and the corners, rows R3-1 to R3-6 from a reading of the first landing's benches and figures, rows R4-1 to R4-5 from the drawn pump and its extraction, rows R5-1 to R5-4 from the jitter estimate and the controller's flow, rows R6-1 to R6-15 from the review of the built specification, and rows DR-18 to DR-22 from the review of the plan for the work beyond it. The R6 and DR-18 to DR-22 rows are entered as their work is done. Where the covering test belongs to a part that is not built yet, the row says so, and the part is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The first-cut loop was sized in rad/s as if it were Hz, so it crossed at 0.45 MHz with 39 degrees and suppressed the ring's noise 5 to 18 times less than a 2 MHz loop.
     - a row cannot be met
     - The crossover is Icp R (Kvco/N) / 2 pi. The filter is sized from the ring's measured gain (see the loop filter entry in the design notes).
     - Loop bench at every corner (settling of the 1 ns step and the model comparison, model_agreement) and the phase_margin row of the model bench (stretch, not met: 4.2 to 13.7 degrees in CI on cdd458d, 4.8 to 13.5 degrees in CI on 947783e before the ring's floor filter, 27.7 to 31.0 degrees before the drawn pump, at bands that lock near 0.4 V).
   * - DR-2
     - With the reference gone, dnreq pumps for half a feedback cycle before the gate acts, which moves the ring by about 10% in a 2 MHz loop.
     - a row cannot be met
     - While limit is high the detector cuts every pump pulse to at most 1 ns at every corner.
     - The pfd bench prints the limited pulse width and the missing-edge charge at every corner, and the model bench carries both into the holdover row.
   * - DR-3
     - The dump follower's offset of 0.1 to 0.3 V turns the switch-node charge into a static phase error of 110 to 230 ps at 10 uA.
     - rows at risk
     - The follower sinks at least 2 Icp, Icp is 60 uA, and the switch-node capacitance is sized for less than 40 ps.
     - Pump bench (vdump offset and locked-cycle charge against vctrl) and the loop bench's static_phase_ps.
   * - DR-4
     - In holdover dnreq stays high and the DN bypass was held off, so the main DN switch leaked at full drain-source voltage.
     - a row at risk, bench gap
     - Each bypass switch is driven from the complement of its gated main switch.
     - Second sweep of the pump bench (dn high, pump_en low) inside the pump_leakage row.
   * - DR-5
     - From reset the loop spends 320 fb cycles in preset and search, which erases the phase step the transistor run is meant to show.
     - bench gap
     - A warm start enters the closed loop at the stored band with the filter at the locked voltage.
     - Loop bench, which holds the warm-start state with supply-referred ties, and the WARM cases of the logic bench.
   * - DR-6
     - A single latch on the asynchronous enable passes runt pulses at the slow corner.
     - a row at risk
     - oe is retimed by two flip-flops on the falling edge of ck before the latch.
     - Glitch bench (enable_glitch row).
   * - DR-7
     - A late or returning reference is invisible to a controller that only watches dnreq, and the search can end at a rail with cal_fail set wrongly.
     - controller deadlock
     - ref_present from the divided reference holds preset while the reference is absent, and cal_fail needs two failures.
     - Logic bench cases.
   * - DR-8
     - A lock window of half a reference period declares lock on a ring 0.5% off target.
     - wrong lock flag
     - upreq is sampled on divn's early strobe and dnreq on its late strobe, and lock needs 128 passing samples.
     - The div bench checks the placement of early and late at every ratio, and the logic bench has cases 0.5% fast and slow that must never declare lock.
   * - DR-9
     - A ratio written during the search corrupts it, and per-bit synchronisers can pass an illegal ratio.
     - controller fault
     - A toggle handshake loads all three bits at once, restarts the sequence, and refuses values above 4.
     - Logic bench cases.
   * - DR-10
     - A 1.7 GHz top band at typical falls to about 0.85 GHz at the slow corner.
     - a row at risk
     - Band 0 reaches 2.4 GHz or more at typical and 1.4 V, and band 15 falls to 0.5 GHz or less at 0.4 V.
     - Osc bench at every corner, -40 and 125 C (band_low, band_high, band_overlap).
   * - DR-11
     - The ring's jitter share fits its budget only if its figure of merit is as assumed.
     - a row at risk
     - Measure the ring's phase noise before the filter is frozen.
     - Jitter bench at tt, ss_hot and ff_cold, which prints the ring's share (ring_ps and ring_share_pct) beside rj_rms_ps. It found the floor-current noise of R5-1.
   * - R2-1
     - The transistor dividers only ever count 12, so a decode slip at another ratio passes every row.
     - a row at risk
     - Run div2 and divn on transistors at every code and corner.
     - Div bench at all five codes, every corner, -40 and 125 C, and the model's check, which fails unless every fb period of the measured dividers is N ring cycles with early and late in place.
   * - R2-2
     - Holdover assumed the planned 1 ns limit instead of measuring it, so a limiter of 2 ns at the slow corner, or none, would still pass.
     - a row at risk
     - Measure the limited pulse and its pump charge on transistors at every corner and pass them to the model.
     - Pfd bench with the real pump, and the model, which refuses to run holdover without the measured limited pulse and its charge (model tests), and the circuit fault that breaks the limit and fails the holdover row.
   * - R2-3
     - One missing reference edge can leave the controller in holdover for good, because ref_present never falls.
     - controller deadlock
     - Clear the reference detector on entry to holdover and leave after two new toggles.
     - Logic bench cases for one missing edge and short dropouts.
   * - R2-4
     - Taking en low freezes the controller with lock asserted and the UP switch on.
     - wrong lock flag
     - Reset the fb-domain logic while en or rst_n is low, release it synchronously, and keep the registers on rst_n alone.
     - Logic bench case with en low and back while locked.
   * - R2-5
     - A loop that cannot lock at a middle band never retries or reports failure.
     - controller deadlock
     - Apply the 512-cycle timeout at every band and after every loss of lock.
     - Logic bench cases with a WARM start at band 14 at N = 24 and with a ring whose range misses the target (cal_fail after the second search).
   * - DR-12
     - Holdover set preset whenever ref_present was low, so preset pulled the ring towards vmid in every outage (+3.7% at tt and N = 20).
     - a row fails
     - Preset follows ref_present only until the loop first closes. In holdover pump_en and preset are both low.
     - Logic bench outage cases, which check that preset stays low for 20 us, and the holdover row at every ratio with the band that the search picks.
   * - DR-13
     - The returning reference lands anywhere in the fb period, and its first unlimited dn pulse moved the ring by up to 17%.
     - a row fails, false pass
     - The controller aligns fb to within one ck2 cycle of the reference by single-period count changes before the pump is enabled, then lets single limited pulses through and coasts until the error changes sign before it closes the loop on every cycle, and holds limit high until lock returns.
     - Holdover row (model: outages of 1, 5 and 19 us with the return phase swept over a period, and a second loss 1 us after a return) and the logic bench return cases. Logic bench cases reacquire_pacing_phase0.30 and 0.70 hold the pacing.
   * - DR-14
     - At ss_hot and ff_cold the model would have been compared with a settling run whose ring is fitted to the model's own data, and the osc bench's ideal floor moved the ring by up to 11%.
     - false pass
     - The ring is measured with the real cgmbias, ten transistor cycles start at the locked band and voltage with the same step, and model_error_pct is the larger of the two comparisons. Each run starts at its own locked voltage.
     - Loop bench at every corner (model_agreement, loop.vlock_diff_mv, loop_counts, loop_signs).
   * - DR-15
     - The loop bench re-measured every block for the model and ran the whole transistor loop, over its time budget, and CI summed about 500 CPU minutes.
     - CI over its time
     - The loop bench measures only what its step needs, the model bench keeps the full measurements, and every command bench prints its CPU seconds against a budget a point.
     - bench_cpu_s of every command bench, and the wall time and summed CPU that .ci/run prints.
   * - DR-16
     - WARM closed the loop at once while ref_present was still low, against the preset rule, and a model that closed later than the transistor sources read a 90% disagreement.
     - a row fails
     - WARM waits for ref_present before it closes, and the model's step holds the controller's outputs exactly as the transistor bench's sources do.
     - Logic bench WARM cases (a stored band, and a reference arriving late) and the model_agreement row.
   * - DR-17
     - A continuous-time phase margin overstates the margin by 6 to 11 degrees, because it leaves out the reference sampling and the measured charge against phase error.
     - false pass
     - The margin is taken with the measured charge against phase error and a delay of half a reference period.
     - phase_margin row (stretch, model bench), not met (27.7 to 31.0 degrees).
   * - R3-1
     - The osc bench fed ifloor from an ideal 10 uA, while the real cgmbias gives 7.2 to 14.8 uA and moves the ring by up to 11% at a given voltage.
     - bench gap
     - The osc bench takes ifloor from the real cgmbias, as the top does.
     - Osc bench (band rows), met at all six points (band_low moved by -9.9% to +13.1%).
   * - R3-2
     - outbuf had no reset, so after power-up it could pass up to three ck cycles, runts among them, while oe was low.
     - a row at risk
     - en is added to outbuf, and while it is low every retiming flop and the latch are held at their oe-low state.
     - Glitch bench power-up case (project row enable_powerup, 0 edges at all six points).
   * - R3-3
     - The limited pulse was only 0.12 ns longer than the longest reset pulse at ff_cold and -40 C, with no mismatch run, so a limit that cut a locked pulse would change the loop gain unseen.
     - a row at risk
     - A mismatch row on the margin between the limited pulse and the longest locked pulse (reset pulse and 150 ps of phase error), at least 100 ps in each of 10 fixed-seed samples at tt, which keeps the loss to mismatch below the nominal margin of 103 ps at ff_cold and -40 C.
     - Limit bench (project row limit_margin, worst sample 161.2 ps).
   * - R3-4
     - CI took 49 minutes against the aim of 30, all of it the tt loop bench.
     - CI over its time
     - The two-run form serves at every corner, the block benches were trimmed, and every command bench has a CPU budget.
     - Wall time and summed CPU printed by .ci/run.
   * - R3-5
     - The ring's wire loads are an estimate, and an extracted ring runs at 0.45 to 0.8 of its schematic.
     - a row at risk
     - A recorded crossing run of band 0 at ss, 125 C and 1.4 V with the ring's wire loads doubled, against the 1.26 GHz that the band plan needs.
     - `make osc-crossing`: 2.024 GHz, met (recorded run, schematic).
   * - R3-6
     - The five post scripts each carried their own reader of ngspice's wrdata tables.
     - maintenance
     - One reader, bench/wrdata.py, serves every post script and the loop bench's phase measurements.
     - tests/test_wrdata.py.
   * - R4-1
     - The single native follower let vctrl - vdump reach -266 mV (ff_cold, 125 C, 1.89 V) through its body effect and its PTAT sink, so each switch-on shared charge across that step.
     - a row at risk
     - A matched level shift of three equal natives (follower, diode and cascode) holds vdump at vctrl with no loop, so body effect, process and temperature cancel.
     - Pump bench (vdump_offset_mv within 58.4 mV at all twelve points, schematic) and the extracted pump in every bench.
   * - R4-2
     - With its wiring drawn, the pump's minimum-size switch logic (12 to 20 fF a net) no longer switched 250 ps requests, so a locked cycle delivered no charge.
     - a row cannot be met
     - Every logic width tripled, and the series pfets of the UP path six times a minimum gate, so that the UP switch keeps pace with the DN switch.
     - Model bench detector sweep and loop bench on the extracted pump (lock_typical, lock_corners, model_agreement). The detector's gain near zero error stays about twice Icp, which the phase_margin stretch row shows.
   * - R4-3
     - The exact DR-4 slip (MN6 gated from dnb, so MN2 and MN6 are both off in holdover) reads 0.53 nA at ff_cold, 125 C, 1.89 V on the extracted pump, under the 2 nA limit, so the leakage row cannot tell it from the design.
     - bench gap
     - None in the design, which drives each bypass from its gated main switch. The circuit fault plants the slip that the row can see (MN2 gated from the raw request).
     - tests/faults/fault_circuit.patch in signoff/cpump.toml (spec:pump_leakage fails at every point).
   * - R4-4
     - The dividers' state at the operating point moves with the start voltage, so the open loop's count predicted the closed run's first whole count 5 ns wrong once the drawn pump changed the netlist.
     - bench gap
     - The loop and power benches find the first whole count again in a short run at the corrected voltage, and the closed run is realigned once if it still misses.
     - tests/test_loop.py (Realign) and the loop bench's start check (50 ps).
   * - R4-5
     - With the dump offset near zero, the pump's static phase estimate is set by about -5 fC of switch-edge charge a cycle and by Iup falling below Idn at vctrl 1.4 V and 1.71 V, not by the offset.
     - stretch row at risk
     - None yet. The offset part of the plan's 40 ps target is met (at most 28 ps).
     - Pump bench static_phase_est_ps (listed as missed, 236.5 ps at worst on the extracted pump in CI) and the loop bench's static_phase_ps (stretch, met in CI: 23 to 49 ps).
   * - R5-1
     - The ring's floor current reached all three stages through one 1/0.3 diode and 16:1 mirrors. Its flicker set the ring's phase noise (-80.7 dBc/Hz at 1 MHz at tt, ring alone), which gave 11.96 ps at tt and 14.22 ps at ss_hot against the 10 ps row.
     - a row fails
     - The diode and mirrors have four times their gate area at the same ratio, and the mirror gates sit behind a 22 kohm and 5.3 pF low-pass (doc/notes/vco.md).
     - Jitter bench (random_jitter at every corner, with the ring's share printed beside the total) and the osc bench for the band rows.
   * - R5-2
     - The filtered floor current settles after en. With 200 kohm it took 6 to 8 us to come within 2%, while the search decides its first bit from about 0.4 us, so a ring reading 8 to 14% slow could clear b3 wrongly and the loop could time out.
     - a row at risk
     - The filter was cut to 22 kohm (within 2% 0.77 to 1.05 us after en), and the power-up count was raised from 32 to 128 fb cycles.
     - Recorded start-up runs of cgmbias and the ring at five points (doc/notes/vco.md). The benches and the model start from an operating point and do not show the start-up.
   * - R5-3
     - The controller was timed at its lock rate, but fb runs at up to 100 MHz while the search tries band 8 at vmid (N = 16, fast corner). At the slow view with fb at 56.76 MHz the half-cycle path from the lock sample on the fall of fb into the lock timer missed by 0.46 ns.
     - controller fault
     - The lock samples taken on the fall of fb are copied on the next rise before any logic uses them (doc/controller.md, design failure 4).
     - Flow bench at the search rate of each library view, rows flow_search_setup, flow_search_hold and flow_search_setup_slow.
   * - R5-4
     - Some logic bench cases depend on where their events fall in time. With the lock decisions on the fall of fb, second_loss_after_return failed at power-up counts other than 32 and 160, and three other cases fail at counts of 96, 160 and 256 because they place their writes at fixed times.
     - bench gap
     - Every case now places its events from the controller's state as the bench observes it (R6-11).
     - Recorded logic bench runs at power-up counts of 64, 128 and 256, and 32, 96 and 160, each with no unlisted failure (doc/controller.md).
   * - R6-1
     - The drawn pump's switches do not switch completely within a 265 ps request, so the detector's charge slope near lock is about twice Icp and the crossover at the band the search picks lies near 3.5 MHz at tt and up to 6 MHz at ff_cold, against a bandwidth near 2 MHz. The model took the slope at zero error, while the loop locks 18 to 43 ps away from it.
     - a row cannot be met
     - Measurement (this row's first half): the model bench runs the detector again at each voltage where the search locks, on five errors spread over -50 to +50 ps about the static phase, and the model takes its gain from that slope. The model bench prints detector_gain_ratio, margin_searched_deg, crossover_low_mhz, crossover_high_mhz, kvco_over_f_spread and icp_r_v at the searched bands.
     - Rows detector_gain, margin_searched, crossover_low, crossover_high and model_small_step, met on the design entered as R6-1 (design).
   * - R6-1 (design)
     - The same finding, second half: with the detector's slope about twice Icp, Icp R spreading 1.79 times and Kvco/f at the searched lock spreading 2.3 times, the crossover ran from 2.8 to 6.1 MHz and the margin fell to 36.7 degrees at the band the search picks.
     - a row cannot be met
     - Each switch gate of the pump has one gate of its own, sized to switch completely well inside the reset pulse with the drawn wiring, and the detector's requests reach its reset through two inverters, with the pulse timer started after them so that it tracks the longer reset (doc/notes/cpump.md, pfd.md). The pump was redrawn and signoff/cpump.toml passes. The ring's stage current comes from a degenerated voltage-to-current converter with a fixed current that falls with temperature, mirrored through natives, and a larger band unit (doc/notes/vco.md). The slope about the locked static phase is 0.993 to 1.023 times the mean pump current, and the sampled loop crosses over at 1.646 to 2.571 MHz with at least 59.69 degrees at the searched bands over every ratio and the six points (model bench on commit 216488e, extracted pump, model).
     - Rows detector_gain, margin_searched, crossover_low, crossover_high and model_small_step, with the factors printed by the model bench (detector_gain_ratio, icp_r_v, kvco_over_f_spread).
   * - R6-2
     - C2 at 4.9 pF for the missing-edge pulse put b = 1 + C1/C2 at 10.2, which caps the filter's margin at 55.4 degrees before any sampling lag.
     - a row cannot be met
     - C1 64.8 pF, C2 3.0 pF and R 7.3 kohm (b near 22). The detector's gain near Icp and the ring's lower Kvco/f cut the missing-edge step and the outage's first comparisons, so holdover stays at 1.01% at worst with the smaller C2 (model bench on commit 216488e, model).
     - margin_searched and holdover, with limit_margin and pulse_limit still met.
   * - R6-3
     - Icp R ran from 0.32 V at ss_hot and -40 C to 0.57 V at ff_cold and 125 C, because the pump's reference was the PTAT current of the constant-gm core and R is poly.
     - a row cannot be met
     - The pump's reference current is Vbe / (19 Ru) + Vt ln(8) / (2 Ru) from a bandgap-style loop with the kit's pnp, with every Ru a res_high_po of the filter resistor's width (doc/notes/bias.md). Icp R is 0.568 to 0.595 V over the six points (model bench on commit 216488e).
     - icp_r_v printed by the model bench at every point, and the crossover rows.
   * - R6-4
     - The model counted the reference sampling as a delay of half a period, e^(-sT/2), which understated the margin by 9 to 21 degrees at the points checked, and the jitter bench's transfers inherited it.
     - figures wrong
     - The open loop, the margin and the closed-loop transfers come from the alias sum of the loop gain over the reference's harmonics, in closed form (model/README.md).
     - The model's unit tests (the sum against the impulse-invariant z-transform within 1e-9 and a 100,000-term sum within 1e-5 at six offsets, with and without the ring's lag, the half-period delay lying outside that tolerance, and a margin computed independently), margin_searched and the stretch row phase_margin.
   * - R6-5
     - The shared kit notes lacked the SPICE_USERINIT_DIR trap for decks rerun by hand, and the plan review's DR-4 claimed that pump_leakage covers its slip.
     - documents
     - Both shared files were corrected outside the project.
     - The rows shared_known_here_spiceinit and shared_design_review_dr4 are off the pending list.
   * - R6-6
     - The jitter estimate used the half-period delay and the detector's slope at zero error.
     - figure at risk
     - The jitter bench takes the sampled transfers, the detector's slope about the locked static phase and the ring's measured lag from vctrl.
     - random_jitter at every corner (estimate), the phase noise plot and the datasheet's jitter budget.
   * - R6-15
     - A 1 ns step on the whole transistor top at ss_hot peaked at 381 ps and read 238 ps after 20 cycles, while the two-run form's settling run peaked at 294 ps and the model at 264 ps, so both described a better-damped loop than the transistors ran.
     - figures wrong
     - The ring's lag from vctrl was measured at every corner (0.21 to 0.35 ns at the 1.2 GHz lock, doc/notes/vco.md) and is carried in the model and the fitted ring, but it costs under 1 degree and does not explain the difference. The cause was the ring's floor gate filter: every run starts from a stopped ring, whose first edges kick floorgate 1.7 to 2.4 mV up, after which the ring slows by 0.12 to 0.14% over about 0.5 us. The loop bench now runs the ring for 0.8 us first and starts the floor gate of every later run where it settles (doc/notes/loop.md, The floor gate started unsettled). With it the whole loop peaks at 261 ps at ss_hot and 272 ps at ff_cold, and follows the settling run and the model.
     - Recorded whole runs at ss_hot and ff_cold beside the settling run and the model (doc/notes/loop.md), model_agreement, and model_small_step on the settling run (also checked on the whole top at tt and ss_hot). The model bench's ring tables still start unsettled and are listed in signoff/pending.
   * - R6-7
     - The lock window is one ck2 cycle either side of the reference and 128 passing samples bounded the frequency error near 0.2% at N = 16, not 0.07%. With every band 0.10% slow at the high rail, lock rose briefly nine times and cal_fail came only at 316 us, because any entry to lock cleared the retry count.
     - controller fault
     - The lock count depends on the ratio (384 at N = 16 to 256 at N = 24), which bounds the frequency error at lock to 4 / (N (K - 1)), under 0.066% at every ratio. The lock timeout is 1024 fb cycles, and only a lock held for a whole timeout clears the retry count (doc/controller.md, Lock and Timeouts).
     - Logic bench cases lock_bound (ring at a rail 1.2 and 0.8 times the bound off at each ratio, cal_fail within 250 us) and lock_window (ring running free 0.85 and 1.15 times the bound off, lock only under the bound), row logic_bench.
   * - R6-8
     - A loss of reference while the loop acquired went to holdover with vctrl already run toward a rail, so two 2 us dropouts during a cold start latched cal_fail with a sound calibration.
     - controller fault
     - A loss of reference before the first lock returns to waiting for the reference with preset high and searches again on its return, and no loss of reference counts as a retry.
     - Logic bench cases start_dropouts_r2 (two 2 us dropouts 0.3 us after each of the first two closings, lock with no cal_fail) and loss_during_acquire.
   * - R6-9
     - An enable cleared for 1, 2 or 4 refclk cycles was never seen, because the register block sampled the level once a handshake round.
     - controller fault
     - Every write of enable = 0 leaves a restart request that stays until a snapshot carries it to the fb domain.
     - Logic bench cases enable_low_1_refclk, 2, 4 and 16, each restarting at a new band.
   * - R6-10
     - STATUS read locked with the reference present through a whole outage, and lor was seen in 18 of 200 reads after the return.
     - controller fault
     - STATUS bits 12 (reference lost) and 13 (lock lost) are kept in the fb domain, carried by the handshake and cleared by a write of 1. The datasheet says what STATUS shows while refclk is absent.
     - Logic bench case status_outage (both bits set in 200 of 200 reads after a 10 us outage, each cleared by its own write).
   * - R6-11
     - The logic bench placed its writes for a power-up count of 32 while the design counts 128, so the DR-9 cases wrote in other search steps than they named, and three cases failed at counts of 96, 160 and 256.
     - bench gap
     - The power-up count is the controller's parameter PowerUpCycles (128 in the product), and every case places its events from the state seen at the controller's outputs and in STATUS. At count 256 this found that the count restarted when it ended before the first register snapshot (doc/controller.md, design failure 6), now fixed.
     - Recorded logic bench runs at counts of 64, 128 and 256 on the RTL and bench committed as 0ab6476, 66 cases each, no unlisted failure, one listed miss (override_band15_n16).
   * - R6-12
     - No bench started from a ramping supply, and a WARM start closed the loop about 0.2 us after en, before the filtered floor current settled.
     - bench gap
     - WARM runs the power-up count before it closes the loop. The start-up bench (bench/startup.py, doc/notes/startup.md) ramps the supply from 0 V on transistors, in 1 us with every block but the detector and the controller's outputs held at their reset values, and in 1 us and 20 us with the bias blocks, pump and filter alone. At the six points the bias settles within 0.8248 us of the end of the ramp, vctrl lies within 0.0134 mV of vmid 3 us after it, the outputs give no edge with oe low, and the power-up count of 128 fb cycles ends at least 1.87 us after the ring's filtered floor current has settled (startup bench in the CI run on commit 35f1ad5, schematic blocks with the extracted pump).
     - Logic bench case warm_start (closed after the power-up count), and the rows startup_bias, startup_vmid and startup_quiet.
   * - R6-13
     - The bench code carried copies of its readers and runners, and the two ngspice runners checked failures differently.
     - maintenance
     - bench/benchlib/ holds what the benches share: wrdata tables, crossings and pulses, the ngspice runner with one failure check (exit status, missing or empty output files, error and fatal lines, timestep too small, singular matrix, aborted or interrupted runs, iteration limit), the parameter file and the model program with one reader of its output. blocks.py keeps the decks and their figures. The crossing rule of the old copies (> against >=) was settled as a sample on the level belonging to neither side, which gave the same edges on every table of the CI run on commit 644fb96. Every bench it touched was run again at tt with the same figures, apart from one model holdover figure that moved with the controller (doc/notes/model_bench.md).
     - The library's unit tests and the benches that use it.
   * - R6-14
     - The README and the datasheet each carried the results table by hand, and both read partly as a log of runs.
     - documents
     - doc/results_table.py writes the table of both from a sign-off run's report.json and spec/values.csv, taking each row's verdict and worst figure from the report as the sign-off command wrote them (make results-table). The README keeps to the IP, its diagram, the table and the commands, the datasheet is the user guide, and the run history moved to doc/notes/runs.md.
     - The generator's unit tests (a hand-written case, the CI run of commit 644fb96, and missing, garbled or mismatched input that must fail), and .ci/run, which prints the table of its own run.
   * - DR-18
     - The plan allowed the detector 1.56 times, Icp R about 1.3 times and Kvco/f at the lock 1.4 to 1.6 times, about 3.4 times in all, while the crossover window and 55 degrees hold about 2.1 times.
     - plan
     - The factors were built to multiply to under 2: the detector 0.993 to 1.023 times Icp, Icp R within 0.568 to 0.595 V, and Kvco/f at the searched lock 0.372 to 0.631 per volt, 1.14 to 1.43 times within a point (model bench on commit 216488e). The search itself was left as it is, ending on the slowest band still fast enough at vmid, because the ring's flatter gain serves without it (the nearest-band rule gave 1.53 times over the same ring tables, osc runs in doc/notes/vco.md).
     - crossover_low, crossover_high, margin_searched and the printed factors.
   * - DR-19
     - C1 near 100 pF through 7 kohm and the preset path gives (Rp + R) C1 of about 1.24 us, which leaves vctrl 53 mV from vmid 3 us after a 1 us ramp at ss_hot and 125 C against 20 mV, and a shorter limited pulse has almost no room.
     - plan
     - C1 is 64.8 pF and the filter has its own preset gate on C1's node, so C1 settles with Rp C1 (about 0.55 us at ss and -40 C) and not through R. The gate copies the pump's preset gate, and the pump bench holds the filter on its held vctrl so that its leakage counts in the sweeps (0.0914 nA at worst against 2 nA). The limited pulse was not shortened. Its timer now starts after the reset buffers, and limit_margin rose (171.6 ps at worst over ten samples at tt).
     - startup_vmid, not built yet and listed in signoff/pending; pump_leakage, holdover, limit_margin and pulse_limit.
   * - DR-20
     - A start-up run of every block to 3 us after a 1 us ramp costs 8 to 17 CPU-minutes a point, and the plan's 300 summed CPU-minutes could not finish in 30 minutes on 8 cores.
     - plan
     - The every-block ramp stops 1 us after the ramp, the bias, pump and filter alone run on through both ramps (about 5 s of CPU each), and the start-up bench runs second in signoff/txpll.toml so that its points start early. The every-block run still takes 421 to 564 s a point against 5 minutes, which is listed in signoff/pending (startup_bench_cpu).
     - The CPU seconds each bench prints and the CI time, listed in signoff/pending (ci_wall_time).
   * - DR-22
     - With detector slopes of 0.79 and 1.24 over the searched bands, the one furthest from 1 by difference is 1.24, which passes, while 0.79 lies under the row's 0.8.
     - figure wrong
     - The model takes the worst by abs(ln ratio), which fails exactly at either limit.
     - The model's unit tests (0.79 and 1.24, and 1.3 and 0.85, each in both orders, with NaN and an empty list failing) and the detector_gain row.

