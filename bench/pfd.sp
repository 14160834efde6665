Phase detector pulses, reset and limit

* supplies, the detector on its own
vpfd vdd_pfd 0 {vdd}
vsup vdd 0 {vdd}
vss vss 0 0

* Reference and feedback sources. A source's falling edge is a rising edge
* after its driver. bench/pfd_post.py reads the pulses back by this schedule,
* so change both together. fb lags ref by the cycle's phase error. Cycles 1
* and 2 run at the 50 MHz reference for the supply current and cycle 9 lasts
* one reference period. Cycles 3 to 7 are 7.5 to 10 ns long, which still
* leaves the timers over 6 ns to recover after each pulse. ref and fb fall at
* 10 ns in cycle 0, because the supply window opens at 15 ns and a falling
* edge inside it adds about 5% to the supply current.
*   cycle    edge (ns)
*   0        5              no error
*   1, 2     20, 40         no error, net width read in cycle 1, reset pulse in cycle 2
*   3 to 6   60 to 82.5     -50, -10, +10 and +50 ps
*   7        90             no ref edge, limit high
*   8        100            no error, limit falls at 102.5 ns
*   9        105            no ref edge, limit low
*   10       125            no error
vref ref_src 0 pwl(0 {vdd}
+ 4.975n {vdd} 5.025n 0 9.975n 0 10.025n {vdd}
+ 19.975n {vdd} 20.025n 0 29.975n 0 30.025n {vdd}
+ 39.975n {vdd} 40.025n 0 49.975n 0 50.025n {vdd}
+ 59.975n {vdd} 60.025n 0 64.975n 0 65.025n {vdd}
+ 67.475n {vdd} 67.525n 0 72.475n 0 72.525n {vdd}
+ 74.975n {vdd} 75.025n 0 79.975n 0 80.025n {vdd}
+ 82.475n {vdd} 82.525n 0 87.475n 0 87.525n {vdd}
+ 99.975n {vdd} 100.025n 0 102.475n 0 102.525n {vdd}
+ 124.975n {vdd} 125.025n 0 129.975n 0 130.025n {vdd})
vfb fb_src 0 pwl(0 {vdd}
+ 4.975n {vdd} 5.025n 0 9.975n 0 10.025n {vdd}
+ 19.975n {vdd} 20.025n 0 29.975n 0 30.025n {vdd}
+ 39.975n {vdd} 40.025n 0 49.975n 0 50.025n {vdd}
+ 59.925n {vdd} 59.975n 0 64.925n 0 64.975n {vdd}
+ 67.465n {vdd} 67.515n 0 72.465n 0 72.515n {vdd}
+ 74.985n {vdd} 75.035n 0 79.985n 0 80.035n {vdd}
+ 82.525n {vdd} 82.575n 0 87.525n 0 87.575n {vdd}
+ 89.975n {vdd} 90.025n 0 94.975n 0 95.025n {vdd}
+ 99.975n {vdd} 100.025n 0 102.475n 0 102.525n {vdd}
+ 104.975n {vdd} 105.025n 0 114.975n 0 115.025n {vdd}
+ 124.975n {vdd} 125.025n 0 129.975n 0 130.025n {vdd})

* limit source, inverted by its driver
vlim limit_src 0 pwl(0 0 102.475n 0 102.525n {vdd})

* drive ref, fb and limit through 1 kohm and a bench inverter each
rref ref_src ref_in 1k
xrefp ref ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn ref ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
rfb fb_src fb_in 1k
xfbp fb fb_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn fb fb_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
rlim limit_src limit_in 1k
xlimp limit limit_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlimn limit limit_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detector under test
xdut ref fb limit upreq dnreq up upb dn dnb vdd_pfd vss pfd

* controller wire and flop inputs on the raw requests
cupreq upreq vss 10f
cdnreq dnreq vss 10f

* pump load with its bias chain, enabled, preset off
ven en 0 {vdd}
vpen pump_en 0 {vdd}
vpre preset 0 0
vpreb presetb 0 {vdd}
xbias en iref ifloor vmid vdd vss cgmbias
xrep en iref biasp biasn vdd vss cpbias
xpump up upb dn dnb pump_en preset presetb biasp biasn vmid vctrl vdd vss cpump
xfilter vctrl preset presetb vmid vdd vss lpf

* Load ifloor with a diode-connected nfet like the ring's floor input.
xfloor ifloor ifloor vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold vctrl at mid-range. i(vhold) is positive when the pump charges vctrl.
vhold vctrl 0 0.9

.options method=trap

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
echo pfd bench transient of 11 cycles
tran 2p 131n 0 5p
wrdata pfd.dat v(vdd) v(ref) v(fb) v(limit) v(up) v(upb) v(dn) v(dnb) v(upreq) v(dnreq) i(vhold) i(vpfd)
echo pfd bench waveforms written
.endc

.end
