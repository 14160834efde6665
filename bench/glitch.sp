outbuf enable glitch bench

.param period=833.333p
.param oe_pitch={12.0625*period}

* Supplies, the outbuf on its own source for the current figure. The outbuf
* supply ramps up over 5 ns with en low. A faster ramp couples the latch nodes
* up through their junctions before the clear inverter can turn on.
vsup vdd 0 {vdd}
vdut vdd_dut 0 pwl(0 0 0.1n 0 5.1n {vdd})

* Clock from the ring's restorer, modelled by an inverter driven through 1 kohm.
* ck stays high until just after en rises, because the ring starts only once en
* has enabled the bias, so the closed latches keep their power-up state till then.
vck ck_src 0 pulse(0 {vdd} {0.2n+9*period} 60p 60p {period/2-60p} {period})
rck ck_src ck_in 1k
xckn ck ck_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckp ck ck_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* div2 clock input and the shared clock wire
cck_load ck 0 5f

* Top-level enable, released with oe low about 7.5 periods before the first oe pulse
ven en_src 0 pwl(0 0 7n 0 7.05n {vdd})
ren en_src en_a 1k
xen1n en_b en_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1p en_b en_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen2n en en_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2p en en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Enable from the serializer. Each oe pulse lasts six clock periods and the
* next one starts 12 and 1/16 periods later, so the 16 pulses rise and fall
* at 16 phases spread over one period.
voe oe_src 0 pulse(0 {vdd} {16*period+7p} 50p 50p {6*period-50p} {oe_pitch})
roe oe_src oe_a 1k
xoe1n oe_b oe_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoe1p oe_b oe_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoe2n oe oe_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoe2p oe oe_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* device under test with the serializer's 100 fF per side
xdut ck en oe outp outn vdd_dut 0 outbuf
cloadp outp 0 100f
cloadn outn 0 100f

* 213 periods: 16 for power-up, 16 oe pulses and four after the last
.tran 4p 177.5n 0 4p
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata glitch.txt v(ck) v(oe) v(outp) v(outn) v(xdut.hold) i(vdut) v(vdd) v(en) v(vdd_dut)
.endc

.end
