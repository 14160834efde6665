Pulse limit margin over a locked cycle

* supplies, the detector on its own
vpfd vdd_pfd 0 {vdd}
vsup vdd 0 {vdd}
vss vss 0 0

* Reference and feedback sources. A source's falling edge is a rising edge
* after its driver. Edges come every 10 ns from 5 ns, and bench/limit_post.py
* reads the pulses back by this schedule, so change both together. The short
* period still leaves the timers over 9 ns to recover after each pulse.
*   cycle 0    no error
*   cycle 1    fb 150 ps late, longest locked up pulse
*   cycle 2    fb 150 ps early, longest locked dn pulse
*   cycle 3    no ref edge, limited dn pulse
*   cycle 5    no fb edge, limited up pulse
vref ref_src 0 pwl(0 {vdd}
+ 4.975n {vdd} 5.025n 0 9.975n 0 10.025n {vdd}
+ 14.975n {vdd} 15.025n 0 19.975n 0 20.025n {vdd}
+ 24.975n {vdd} 25.025n 0 29.975n 0 30.025n {vdd}
+ 44.975n {vdd} 45.025n 0 49.975n 0 50.025n {vdd}
+ 54.975n {vdd} 55.025n 0 59.975n 0 60.025n {vdd})
vfb fb_src 0 pwl(0 {vdd}
+ 4.975n {vdd} 5.025n 0 9.975n 0 10.025n {vdd}
+ 15.125n {vdd} 15.175n 0 20.125n 0 20.175n {vdd}
+ 24.825n {vdd} 24.875n 0 29.825n 0 29.875n {vdd}
+ 34.975n {vdd} 35.025n 0 39.975n 0 40.025n {vdd}
+ 44.975n {vdd} 45.025n 0 49.975n 0 50.025n {vdd})

* drive ref, fb and limit through 1 kohm and a bench inverter each, limit high throughout
rref ref_src ref_in 1k
xrefp ref ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn ref ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
rfb fb_src fb_in 1k
xfbp fb fb_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn fb fb_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vlim limit_src 0 0
rlim limit_src limit_in 1k
xlimp limit limit_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlimn limit limit_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detector under test
xdut ref fb limit upreq dnreq up upb dn dnb vdd_pfd vss pfd

* controller wire and flop inputs on the raw requests
cupreq upreq vss 10f
cdnreq dnreq vss 10f

* pump load with its bias chain, enabled, preset off, the filter left out under the held vctrl
ven en 0 {vdd}
vpen pump_en 0 {vdd}
vpre preset 0 0
vpreb presetb 0 {vdd}
xbias en iref ifloor vmid vdd vss cgmbias
xrep en iref biasp biasn vdd vss cpbias
xpump up upb dn dnb pump_en preset presetb biasp biasn vmid vctrl vdd vss cpump

* Load ifloor with a diode-connected nfet like the ring's floor input.
xfloor ifloor ifloor vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold vctrl at mid-range
vhold vctrl 0 0.9

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
echo limit bench transient of 6 reference cycles
* Stop at 62 ns. A stop at 59 or 59.5 ns ends in a timestep too small at the
* final point (tt, schematic, 10 ps step limit), which voids the run.
tran 2p 62n 0 20p
wrdata limit.dat v(vdd) v(up) v(dn)
echo limit bench waveforms written
.endc

.end
