Phase detector pulses, reset and limit

* supplies, the detector on its own
vpfd vdd_pfd 0 {vdd}
vsup vdd 0 {vdd}
vss vss 0 0

* Reference and feedback sources. A source's falling edge is a rising edge
* after its driver. bench/pfd_post.py reads the pulses back by this schedule,
* so change both together. A cycle starts every 20 ns from 5 ns, and fb lags
* ref by the cycle's phase error.
*   cycles 0 to 2    no error, net width read in cycle 1, reset pulse in cycle 2
*   cycles 3 to 6    -50, -10, +10 and +50 ps
*   cycle 7          no ref edge, limit high
*   cycle 9          no ref edge, limit low (limit falls at 175 ns)
vref ref_src 0 pwl(0 {vdd}
+ 4.975n {vdd} 5.025n 0 14.975n 0 15.025n {vdd}
+ 24.975n {vdd} 25.025n 0 34.975n 0 35.025n {vdd}
+ 44.975n {vdd} 45.025n 0 54.975n 0 55.025n {vdd}
+ 64.975n {vdd} 65.025n 0 74.975n 0 75.025n {vdd}
+ 84.975n {vdd} 85.025n 0 94.975n 0 95.025n {vdd}
+ 104.975n {vdd} 105.025n 0 114.975n 0 115.025n {vdd}
+ 124.975n {vdd} 125.025n 0 134.975n 0 135.025n {vdd}
+ 164.975n {vdd} 165.025n 0 174.975n 0 175.025n {vdd}
+ 204.975n {vdd} 205.025n 0 214.975n 0 215.025n {vdd})
vfb fb_src 0 pwl(0 {vdd}
+ 4.975n {vdd} 5.025n 0 14.975n 0 15.025n {vdd}
+ 24.975n {vdd} 25.025n 0 34.975n 0 35.025n {vdd}
+ 44.975n {vdd} 45.025n 0 54.975n 0 55.025n {vdd}
+ 64.925n {vdd} 64.975n 0 74.925n 0 74.975n {vdd}
+ 84.965n {vdd} 85.015n 0 94.965n 0 95.015n {vdd}
+ 104.985n {vdd} 105.035n 0 114.985n 0 115.035n {vdd}
+ 125.025n {vdd} 125.075n 0 135.025n 0 135.075n {vdd}
+ 144.975n {vdd} 145.025n 0 154.975n 0 155.025n {vdd}
+ 164.975n {vdd} 165.025n 0 174.975n 0 175.025n {vdd}
+ 184.975n {vdd} 185.025n 0 194.975n 0 195.025n {vdd}
+ 204.975n {vdd} 205.025n 0 214.975n 0 215.025n {vdd})

* limit source, inverted by its driver
vlim limit_src 0 pwl(0 0 174.975n 0 175.025n {vdd})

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
xfilter vctrl vdd vss lpf

* Load ifloor with a diode-connected nfet like the ring's floor input.
xfloor ifloor ifloor vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold vctrl at mid-range. i(vhold) is positive when the pump charges vctrl.
vhold vctrl 0 0.9

.options method=trap

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
echo pfd bench transient of 11 reference cycles
tran 2p 214n 0 5p
wrdata pfd.dat v(vdd) v(ref) v(fb) v(limit) v(up) v(upb) v(dn) v(dnb) v(upreq) v(dnreq) i(vhold) i(vpfd)
echo pfd bench waveforms written
.endc

.end
