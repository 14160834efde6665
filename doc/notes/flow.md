# Controller flow

The controller (txpll_ctrl) is placed and routed by OpenROAD-flow-scripts as installed in $FLOW_HOME, on the sky130hd platform, with a configuration and constraints of its own. flow/run.py runs the stock flow from synthesis to its final report and prints the bench figures, which it reads from the flow's own reports. The flow bench of signoff/txpll.toml starts the script through `make flow-bench`. The bench has no corners, because the script times the slow and fast library corners itself, and its rows are judged at tt.

| File | Contents |
|---|---|
| flow/config.mk | design, RTL (read with slang), library corners, repair margins, floorplan |
| flow/constraint.sdc | clocks, port timing, derates and exceptions |
| flow/corners.tcl | hook after the final report that writes each corner's worst paths |
| flow/reports.py | report reader, tested by tests/test_flow_reports.py |
| flow/run.py | the script |

## Running the flow

Run the script from the project root:

    python3 flow/run.py

When you run it by hand, it works in build/flow. Under signoff it works in $SIGNOFF_DIR/orfs. The work folder is emptied at every start, and everything the flow writes stays in it, including KLayout's settings, which go to a home folder inside it. Nothing is written into $FLOW_HOME or the PDK. FLOW_THREADS sets the OpenROAD threads (1 by default, 2 at most). To run it as CI does, use

    signoff sim signoff/txpll.toml flow -j 1 --out build/flow_sim

The script prints the flow's stages on stderr and the figures on stdout, and it exits non-zero when the flow stops, a report is missing, or a report cannot be read.

The flow runs to `make finish`. The stock `make lvs` fails as installed, so it is left out, and the KLayout DRC (`make drc`) is not run. The routing violations counted here are the detailed router's own.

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

The setup and recovery checks, and the bounds of the exceptions, all count as setup slack, and hold and removal count as hold slack. The power is OpenSTA's estimate at its default activity. Every data input toggles 0.1 times a clock period with a duty of 0.5, the activity is propagated through the logic and the registers, and each clock runs at its declared period (fb at 52.9 MHz, which reads about 6% high against 50 MHz).

## Results

The figures below come from one run of the bench on a copy of the uncommitted tree with an empty HOME (`signoff sim signoff/txpll.toml flow -j 1 --out /work/scratch/flow/run2`, one thread, rows at tt). They are read from the stock flow's routed and extracted layout. A run in the project tree (run1) gave the same figures, and two runs by hand with two threads gave the same worst slack, size and power.

| Figure | slow | fast | Bench figure |
|---|---|---|---|
| Setup slack (ns) | 0.1343 | 0.7482 | 0.1343 |
| Hold slack (ns) | 0.157 | 0.1121 | 0.1121 |
| Power (mW) | 0.939 | 1.36 | 1.36 |
| Routing violations | | | 0 (0 DRC, 0 antenna) |
| Cells | | | 1108 (275 of them tap cells) |
| Cell area (um2) | | | 10042 |

The die is 22006 um2, with the core sized for 40% utilisation (48% after timing repair). The logic has 178 flip-flops, 508 multi-input gates, 46 inverters, 25 clock buffers and 76 buffers added by timing repair. The bench took 571 s of CPU (524 s in run1). The supply current is 0.59 mA at the slow corner (1.60 V) and 0.70 mA at the fast corner (1.95 V), against 0.5 mA in the architecture's supply budget. About a third of the power is in the clock trees.

## Tightest paths

The tightest setup path is the 1.0 ns bound on dnreq into the loss-of-reference gate flop, through its AND with armed. It leaves 0.134 ns at the slow corner.

Next is the release of the fb reset into the late strobe flop (0.203 ns at the slow corner). reset_n leaves its synchroniser at a rising edge of fb, and late rises 1.667 ns later. The flow upsizes the synchroniser's output flop, which drives the late strobe flop directly and the rest of reset_n through a buffer. The floorplan's wire-load estimate first missed this path by 4.96 ns, and the flow's repair closed it. The path is real but harmless, because the window flops are sampled afresh at every strobe and lock counting starts only after the register snapshot and two reference toggles, several fb cycles after reset. If it fails after a change, it can be given a false path with that reason.

The tightest hold check is the removal of rst_n at the register flops (0.112 ns at the fast corner).

The longest logic path in the fb domain starts at the window flops on the fall of fb and goes through the count of failures in the last 16 samples and the next state into the lock timer, on the rising edge. It has only the 10 ns low time of fb and leaves 0.73 ns at the slow corner. The loop logic therefore does not run with fb much above 54 MHz at the slow view, for example while the ring runs fast during acquisition.
