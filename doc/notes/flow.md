# Controller flow

The controller (txpll_ctrl) is placed and routed by OpenROAD-flow-scripts as installed in $FLOW_HOME, on the sky130hd platform, with a configuration and constraints of its own. flow/run.py runs the stock flow from synthesis to its final report and prints the bench figures, which it reads from the flow's own reports. The flow bench of signoff/txpll.toml starts the script through `make flow-bench`. The bench has no corners, because the script times the slow and fast library corners itself, and its rows are judged at tt.

| File | Contents |
|---|---|
| flow/config.mk | design, RTL (read with slang), library corners, repair margins, floorplan |
| flow/constraint.sdc | clocks at the lock or the search rate, port timing, derates and exceptions |
| flow/corners.tcl | hook after the final report that writes each corner's worst paths |
| flow/search.tcl | OpenROAD session that times the routed design with one library view at a given fb rate |
| flow/reports.py | report reader, tested by tests/test_flow_reports.py |
| flow/run.py | the script |

## Running the flow

Run the script from the project root:

    python3 flow/run.py

When you run it by hand, it works in build/flow. Under signoff it works in $SIGNOFF_DIR/orfs. The work folder is emptied at every start, and everything the flow writes stays in it, including KLayout's settings, which go to a home folder inside it. Nothing is written into $FLOW_HOME or the PDK. FLOW_THREADS sets the OpenROAD threads (1 by default, 2 at most). To run it as CI does, use

    signoff sim signoff/txpll.toml flow -j 1 --out build/flow_sim

The script prints the flow's stages on stderr and the figures on stdout, and it exits non-zero when the flow stops, a report is missing, or a report cannot be read.

The flow runs to `make finish`, and the script then times the routed design at the search rate (see Search rate). The stock `make lvs` fails as installed, so it is left out, and the KLayout DRC (`make drc`) is not run. The routing violations counted here are the detailed router's own.

## Corners

| Corner | Liberty | Parasitics |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | OpenRCX, the platform's single rule set |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | OpenRCX, the platform's single rule set |

The library has no ss view at 125 C. The slow view at 1.60 V and 100 C is the one that signoff also uses for sky130hd, and the fast view at 1.95 V and -40 C lies outside the IP's 1.89 V. The flow repairs both corners in one session (CORNERS = slow fast) with 0.1 ns of setup and hold margin. Both corners use the same extracted parasitics, because the flow's final report extracts once.

## Constraints

The loop logic runs on fb, on both edges. The strobes early and late come from the same counter as fb, so they are declared as clocks that are synchronous to fb. refclk clocks the register port and is asynchronous to all three.

| Clock | Port | Period (ns) | Rise (ns) | Fall (ns) |
|---|---|---|---|---|
| fb | fb | 18.889 | 0 | 8.889 |
| early | early | 18.889 | 17.222 | 26.111 |
| late | late | 18.889 | 1.667 | 10.556 |
| refclk | refclk | 20.0 | 0 | 10.0 |

In lock, fb runs at 50 MHz and is high for the first half of a count of 8 to 12 ck2 cycles. Its shortest high time is 8.889 ns (4 of 9 cycles at N = 18), and its shortest low time is 10 ns (N = 16 and 24). fb is declared with both, so that no half cycle is longer here than in lock at any ratio, and its period is 18.889 ns rather than 20 ns. early and late are placed one ck2 cycle at N = 24 (1.667 ns) before and after fb. The sample on late reaches the fall of fb in as little as 6.667 ns at N = 18, so the path from late to fb carries 0.556 ns of setup uncertainty.

| Ports | Timing | Reason |
|---|---|---|
| upreq, dnreq | at most 1.0 ns from the port to every flop, no hold check | the requests move with the phase error, so every sampler takes them asynchronously, and the bound keeps the lock window's sampling point within 1 ns of its strobe |
| host_write, host_addr, host_wdata | refclk input, 4.0 ns max, 0 min | host logic on the same reference |
| rst_n | refclk input, 4.0 ns max, 0 min | the register block has no reset synchroniser |
| en | refclk input, 4.0 ns max, 0 min | reaches only the fb reset synchroniser, under the crossing bound |
| host_rdata | refclk output, 4.0 ns max, 0 min | host logic on the same reference |
| band, ratio, preset, pump_en, limit, lock, lor, cal_fail | fb output, 2.5 ns max, 0 min | a reference edge can lead fb by one ck2 cycle in lock (2.5 ns at N = 16), and the analog blocks must see their controls settled by then |

Every path between fb and refclk goes through a two-flop synchroniser or a bus that the snapshot handshake holds still. These paths are bounded to one fb period (18.889 ns) with the clock tree left out, and have no hold check. Cell and net delays are derated by 5% both ways (0.95 early, 1.05 late). Inputs are driven by sky130_fd_sc_hd__buf_2 (clocks by buf_4), and every output carries 30 fF.

Note that rst_n is timed as a refclk input. The host must release rst_n on refclk, because txpll_regs and the reference divider take it as their asynchronous reset with no synchroniser.

## Figures

| Figure | Source |
|---|---|
| route_violations | violations in the router's 5_route_drc.rpt plus nets that fail the router's last check_antennas (5_2_route.log), each checked against 5_2_route.json |
| setup_slack_ns, hold_slack_ns | worst of both corners in 6_corners.rpt, checked against the flow's own worst slack in 6_report.json |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | each corner's worst in 6_corners.rpt |
| cell_count, area_um2 | finish__design__instance__count__stdcell and __area__stdcell in 6_report.json, tap cells included and fillers left out |
| power_mw | the larger corner total of report_power in 6_finish.rpt |
| power_CORNER_mw | each corner's total |
| search_setup_slack_ns, search_hold_slack_ns | worst of the typical and fast views in 6_search.rpt (see Search rate) |
| search_setup_slack_VIEW_ns, search_hold_slack_VIEW_ns | each view's worst in 6_search.rpt, slow included |
| search_fb_VIEW_mhz | the fb rate that each view was timed at |

The setup and recovery checks, and the bounds of the exceptions, all count as setup slack, and hold and removal count as hold slack. The power is OpenSTA's estimate at its default activity. Every data input toggles 0.1 times a clock period with a duty of 0.5, the activity is propagated through the logic and the registers, and each clock runs at its declared period (fb at 52.9 MHz, which reads about 6% high against 50 MHz).

## Results

The figures below come from `signoff sim signoff/txpll.toml flow -j 1 --out /work/scratch/rtl/flow2` on the uncommitted tree whose RTL was then committed as 359e4ab, with the lock decisions on the rise of fb (see the controller's design failure 4), one thread, rows at tt. They are read from the stock flow's routed and extracted layout.

| Figure | slow | fast | Bench figure |
|---|---|---|---|
| Setup slack (ns) | 0.112 | 0.7383 | 0.112 |
| Hold slack (ns) | 0.3237 | 0.1673 | 0.1673 |
| Power (mW) | 0.938 | 1.36 | 1.36 |
| Routing violations | | | 0 (0 DRC, 0 antenna) |
| Cells | | | 1136 (tap cells included, fillers left out) |
| Cell area (um2) | | | 10236 |

The bench took 554.6 s of CPU, of which the four search sessions take about 7 s. In CI on commit cdd458d, with the power-up count of 128 and the search rates of the filtered ring, the bench gave 0 routing violations, 0.1363 ns of setup slack (slow view), 0.1258 ns of hold slack (fast view), 1152 cells, 10391 um2 and 1.36 mW (0.938 mW at the slow view), and at the search rates 0.5848 ns of setup and 0.1315 ns of hold slack at the typical and fast views and 0.1363 ns of setup slack at the slow view, in 481.4 s of CPU. The supply current is 0.59 mA at the slow corner (1.60 V) and 0.70 mA at the fast corner (1.95 V), against 0.5 mA in the architecture's supply budget. About a third of the power is in the clock trees.

Before that change, with the window flops on the fall of fb, the same bench gave 0.1343 ns of setup and 0.1121 ns of hold slack, 1108 cells and 10042 um2 (`--out /work/scratch/flow/run2`, a copy of the tree at 33f9058 with the flow files, empty HOME, 571 s of CPU). The die was 22006 um2, with the core sized for 40% utilisation (48% after timing repair), and the logic had 178 flip-flops, 508 multi-input gates, 46 inverters, 25 clock buffers and 76 buffers added by timing repair.

## Tightest paths

The tightest setup path is the 1.0 ns bound on dnreq into the loss-of-reference gate flop, through its AND with armed. It leaves 0.112 ns at the slow corner, and it does not depend on the clock rate.

Next is the release of the fb reset into the late strobe flop (0.203 ns at the slow corner). reset_n leaves its synchroniser at a rising edge of fb, and late rises 1.667 ns later. The flow upsizes the synchroniser's output flop, which drives the late strobe flop directly and the rest of reset_n through a buffer. The floorplan's wire-load estimate first missed this path by 4.96 ns, and the flow's repair closed it. The path is real but harmless, because the window flops are sampled afresh at every strobe and lock counting starts only after the register snapshot and two reference toggles, several fb cycles after reset. If it fails after a change, it can be given a false path with that reason.

The tightest hold check is the removal of rst_n at the register flops (0.112 ns at the fast corner).

The window flops that take the lock samples on the fall of fb now only feed copies on the next rise, so the count of failures, the next state and the lock timer have a whole fb period. With the window flops feeding them directly, that half-cycle path left 0.73 ns of the 10 ns low time at the slow corner and limited the logic to about 54 MHz there (search rate, below).

## Search rate

The controller runs on fb in every state, and fb is faster than its lock rate while the sequencer powers up and runs the band search. The search starts at band 8 (code 1000) with vctrl at vmid, and at N = 16 fb is the ring rate divided by 16. Later trials move the ring toward its target, so this is the fastest fb of a normal start. The ring rates below come from the ring tables of the model bench (`signoff sim signoff/txpll.toml model --corner CORNER --at temp=T -j 1` on commit 0babadb, schematic ring with the filtered floor path). The first rates, from the ring before its floor filter, were 69.4, 100.7 and 51.6 MHz, and the results below the table up to the search-rate change were timed at those rates plus 10%. Each library view is timed 10% above the rate of the matching corner.

| View | Liberty | Ring corner | Ring at band 8, vmid | fb at N = 16 | Timed at |
|---|---|---|---|---|---|
| typical | sky130_fd_sc_hd__tt_025C_1v80 | tt, 27 C, 1.80 V | 1.126 GHz at 0.896 V | 70.4 MHz | 77.44 MHz |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | ff_cold, -40 C, 1.89 V | 1.648 GHz at 0.939 V | 103.0 MHz | 113.3 MHz |
| slow | sky130_fd_sc_hd__ss_100C_1v60 | ss_hot, 125 C, 1.71 V | 0.834 GHz at 0.854 V | 52.1 MHz | 57.31 MHz |

### Constraints at the search rate

While the search runs, the ring holds its rate and the count can be anything from 8 to 12, so every ck2 cycle lasts 1/(8 fb) at the fastest fb. A count of 8 then gives both the shortest high and the shortest low time, 4 ck2 cycles each, and fb is declared with a 50% duty cycle at the timed rate. early and late stay one ck2 cycle from fb. late reaches the fall of fb after exactly 3 ck2 cycles at every count, so the late-to-fb uncertainty of the lock constraints is dropped. The fb outputs get one ck2 cycle, and the crossings between fb and refclk are bounded to one fb period, as in lock. The 1 ns bound on upreq and dnreq does not depend on the clock and is kept. The lock waveform is not simply scaled, because its mix of half cycles from different ratios only holds with fb at 50 MHz.

flow/constraint.sdc switches to these clocks when the Tcl global search_fb_mhz is set before it is read. The flow itself never sets it.

### Sessions

After `make finish`, flow/run.py starts one OpenROAD session per view (flow/search.tcl). Each session reads that view's library alone, 6_final.odb, flow/constraint.sdc and 6_final.spef, propagates the clocks and appends the worst paths of each check to 6_search.rpt, followed by the session's own worst slack. A fourth session (lock_slow) times the slow view at the lock rate and must give the flow's own slow-corner slack within 0.5 ps. This shows that the sessions read the design, parasitics and constraints as the flow does. The reader fails when a view, a check or a worst line is missing, when a view ran at another rate, when a path belongs to another corner, or when a slack cannot be read.

Note that the flow's fast corner drives its inputs with the buf_2 and buf_4 of the slow library, because with two corners in one session set_driving_cell takes the first corner's cells. The single-view sessions use each view's own cells. At the lock rate the fast view gives 0.7480 ns setup and 0.1242 ns hold in its own session, against 0.7482 ns and 0.1121 ns in the flow's fast corner. A session of two corners with the fast corner defined first gave the same 0.1242 ns.

### Results

The figures come from `signoff sim signoff/txpll.toml flow -j 1 --out /work/scratch/rtl/flow2` (the RTL of commit 359e4ab, uncommitted when run, one thread, routed and extracted layout).

| View | fb (MHz) | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|
| typical | 76.34 | 0.5701 | 0.21 |
| fast | 110.77 | 0.6522 | 0.1794 |
| slow | 56.76 | 0.112 | 0.3237 |

search_setup_slack_ns (0.5701 ns) and search_hold_slack_ns (0.1794 ns) are the worst of the typical and fast views, and search_setup_slack_slow_ns (0.112 ns) is the slow view, each held by its own row. The slow view's tightest path is now the 1 ns bound on dnreq into the loss-of-reference gate.

With the window flops feeding the lock logic on the fall of fb, the slow view missed by 0.4595 ns (`--out /work/scratch/flow2/run1`). A session by hand on that layout listed 46 failing setup endpoints with a total of -8.41 ns, every one starting at lockdet.window_dn on the fall of fb (seq.timer -0.4595, seq.lor -0.2938, seq.band -0.2493, seq.up_count -0.1984, refdet.gap -0.1742, seq.search_count -0.0973 ns). At 51.6 MHz, the ss_hot rate without margin, it left 0.42 ns. The typical and fast views met then too (0.5844 and 0.5914 ns of setup). The lock samples are now copied on the rise of fb before they reach that logic, which is design failure 4 of the controller's notes.
