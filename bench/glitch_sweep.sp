outbuf enable sweep across the sampling edge

* This deck runs on its own, outside signoff, so it loads the kit and the cell.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../ip/outbuf.spice
.param vdd=1.71
.temp 125

.param period=833.333p
.param step=2p
.param oe_pitch={12*period+step}

* supplies
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* clock as in the glitch bench, but running from the start
vck ck_src 0 pulse(0 {vdd} 0.2n 60p 60p {period/2-60p} {period})
rck ck_src ck_in 1k
xckn ck ck_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckp ck ck_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cck_load ck 0 5f

* top-level enable, released with oe low about five periods before the first oe pulse
ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_src en_a 1k
xen1n en_b en_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1p en_b en_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen2n en en_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2p en en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Move oe by one step a pulse over 61 pulses. The first flop decides when
* oe_src starts about 81 ps before ck_src rises (ss, 1.71 V, 125 C), and the
* pulses are spread 60 ps either side of that point.
voe oe_src 0 pulse(0 {vdd} {0.2n+6*period-81p-30*step} 50p 50p {6*period-50p} {oe_pitch})
roe oe_src oe_a 1k
xoe1n oe_b oe_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoe1p oe_b oe_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoe2n oe oe_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoe2p oe oe_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* device under test and serializer load
xdut ck en oe outp outn vdd_dut 0 outbuf
cloadp outp 0 100f
cloadn outn 0 100f

* 738 periods, ending before a 62nd oe pulse starts
.tran 4p 615n 0 4p
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata glitch.txt v(ck) v(oe) v(outp) v(outn) v(xdut.hold) i(vdut) v(vdd) v(en) v(vdd_dut)
.endc

.end
