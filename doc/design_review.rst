Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the requirements and the plan. Each finding below is a failing case worked through with numbers, with its fix and the test or run that covers it. Rows R2-1 to R2-5 come from a second reading of the plan and the specification, done without simulation. Where the covering test belongs to a part that is not built yet, the row says so, and the part is listed in signoff/pending.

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
     - Loop bench at tt (settling of the 1 ns step). The phase_margin row and the model comparison come with the model, which is not built yet.
   * - DR-2
     - With the reference gone, dnreq pumps for half a feedback cycle before the gate acts, which moves the ring by about 10% in a 2 MHz loop.
     - a row cannot be met
     - While limit is high the detector cuts every pump pulse to at most 1 ns at every corner.
     - The pfd bench prints the limited pulse width and the missing-edge charge at every corner. The holdover row needs the model, which is not built yet.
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
     - Loop bench, which holds the warm-start state with supply-referred ties. The WARM case of the logic bench comes with the controller.
   * - DR-6
     - A single latch on the asynchronous enable passes runt pulses at the slow corner.
     - a row at risk
     - oe is retimed by two flip-flops on the falling edge of ck before the latch.
     - Glitch bench (enable_glitch row).
   * - DR-7
     - A late or returning reference is invisible to a controller that only watches dnreq, and the search can end at a rail with cal_fail set wrongly.
     - controller deadlock
     - ref_present from the divided reference holds preset while the reference is absent, and cal_fail needs two failures.
     - Logic bench cases, which come with the controller.
   * - DR-8
     - A lock window of half a reference period declares lock on a ring 0.5% off target.
     - wrong lock flag
     - upreq is sampled on divn's early strobe and dnreq on its late strobe, and lock needs 128 passing samples.
     - The div bench checks the placement of early and late at every ratio. The 0.5% case of the logic bench comes with the controller.
   * - DR-9
     - A ratio written during the search corrupts it, and per-bit synchronisers can pass an illegal ratio.
     - controller fault
     - A toggle handshake loads all three bits at once, restarts the sequence, and refuses values above 4.
     - Logic bench cases, which come with the controller.
   * - DR-10
     - A 1.7 GHz top band at typical falls to about 0.85 GHz at the slow corner.
     - a row at risk
     - Band 0 reaches 2.4 GHz or more at typical and 1.4 V, and band 15 falls to 0.5 GHz or less at 0.4 V.
     - Osc bench at every corner, -40 and 125 C (band_low, band_high, band_overlap).
   * - DR-11
     - The ring's jitter share fits its budget only if its figure of merit is as assumed.
     - a row at risk
     - Measure the ring's phase noise before the filter is frozen.
     - Jitter bench, not built yet.
   * - R2-1
     - The transistor dividers only ever count 12, so a decode slip at another ratio passes every row.
     - a row at risk
     - Run div2 and divn on transistors at every code and corner.
     - Div bench at all five codes, every corner, -40 and 125 C. The model's own check comes with the model.
   * - R2-2
     - Holdover assumed the planned 1 ns limit instead of measuring it, so a limiter of 2 ns at the slow corner, or none, would still pass.
     - a row at risk
     - Measure the limited pulse and its pump charge on transistors at every corner and pass them to the model.
     - Pfd bench with the real pump. The model's use of the figures comes with the model.
   * - R2-3
     - One missing reference edge can leave the controller in holdover for good, because ref_present never falls.
     - controller deadlock
     - Clear the reference detector on entry to holdover and leave after two new toggles.
     - Rule in the controller page. Logic bench cases come with the controller.
   * - R2-4
     - Taking en low freezes the controller with lock asserted and the UP switch on.
     - wrong lock flag
     - Reset the fb-domain logic while en or rst_n is low, release it synchronously, and keep the registers on rst_n alone.
     - Rule in the controller page. Logic bench case comes with the controller.
   * - R2-5
     - A loop that cannot lock at a middle band never retries or reports failure.
     - controller deadlock
     - Apply the 512-cycle timeout at every band and after every loss of lock.
     - Rule in the controller page. Logic bench case comes with the controller.
