* Current-starved ring oscillator

.subckt vco vctrl ifloor b0 b1 b2 b3 ck vdd vss

* floor diode, 2/0.6: four times the gate area of 1/0.3 for flicker, at the mirrors' W/L
xmfd ifloor ifloor vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Floor gate filter. It keeps the noise of the diode and of cgmbias off all
* three floor mirrors at once, above a corner near 0.9 MHz. The corner is set
* by start-up rather than by noise, because the band search needs the floor
* current within 2% of its value 1.3 us after en.
* filter resistor, 0.69 x 7 (about 22 kohm): with the diode's 8.5 kohm and about 6 pF it gives 0.17 us at tt
xrfl ifloor floorgate vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
* MOS capacitor, 180/4 in 36 fingers (about 5.3 pF): a quarter of the MIM area, inverted with its gate 0.17 V or more above threshold, and large enough that the ring's switching barely moves floorgate
xcfl vss floorgate vss vss sky130_fd_pr__nfet_01v8 w=180 l=4 nf=36 ad=25.2 as=26.7 pd=190.1 ps=200.7

* Pfet bias branch, a quarter of one stage's nfet side. The native device
* keeps the control gain even from 0.4 to 1.4 V, where an lvt device is still
* off below 0.6 V.
xmbv vbp vctrl vss vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* floor copy, 8/0.6: a quarter of one floor mirror
xmbf vbp floorgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=4 ad=1.68 as=2.58 pd=13.12 ps=19.72

* stage 0, r0 to r1
* pfet starving device, 48/0.3: twice the minimum length for flicker noise, set from the bias branch
xmps0 sp0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.3 nf=16 ad=6.72 as=7.62 pd=52.48 ps=59.08
* inverter pfet, 24/0.15: twice the nfet for a symmetric swing, minimum length for band 0 speed
xmpi0 r1 r0 sp0 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.36 as=4.56 pd=25.68 ps=34.28
* inverter nfet, 12/0.15: wide enough that the ring still starts at vctrl 0 V at ff and 125 C
xmni0 r1 r0 sn0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.68 as=2.58 pd=13.12 ps=19.72
* native starving device on vctrl, 16/0.8: conducts over 0.4 to 1.4 V, and its models are binned only to 0.9 um
xmns0 sn0 vctrl vss vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.8 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72
* floor mirror, 32/0.6: 16 times the diode (160 uA) keeps every band running at vctrl 0 V, and twice the length of 16/0.3 cuts its own flicker
xmnf0 sn0 floorgate vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.6 nf=4 ad=4.48 as=6.88 pd=33.12 ps=49.72

* band capacitors on r1, 1, 2, 4 and 8 units
xc0_0_0 r1 c0_0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
* band switches scale with their units (0.6, 1.2, 2.4, 4.8 um) so each branch has the same time constant
xmsw0_0 c0_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xc0_1_0 r1 c0_1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc0_1_1 r1 c0_1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xmsw0_1 c0_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc0_2_0 r1 c0_2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc0_2_1 r1 c0_2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc0_2_2 r1 c0_2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc0_2_3 r1 c0_2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xmsw0_2 c0_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.336 as=0.696 pd=2.96 ps=5.96
xc0_3_0 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc0_3_1 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc0_3_2 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc0_3_3 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc0_3_4 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc0_3_5 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc0_3_6 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc0_3_7 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xmsw0_3 c0_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=4 ad=0.672 as=1.032 pd=5.92 ps=8.92

* restorer input on r1
xmrp0 q0 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn0 q0 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stage 1, r1 to r2, sized as stage 0
xmps1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.3 nf=16 ad=6.72 as=7.62 pd=52.48 ps=59.08
xmpi1 r2 r1 sp1 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.36 as=4.56 pd=25.68 ps=34.28
xmni1 r2 r1 sn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.68 as=2.58 pd=13.12 ps=19.72
xmns1 sn1 vctrl vss vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.8 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72
xmnf1 sn1 floorgate vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.6 nf=4 ad=4.48 as=6.88 pd=33.12 ps=49.72

* band capacitors on r2, 1, 2, 4 and 8 units
xc1_0_0 r2 c1_0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xmsw1_0 c1_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xc1_1_0 r2 c1_1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc1_1_1 r2 c1_1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xmsw1_1 c1_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc1_2_0 r2 c1_2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc1_2_1 r2 c1_2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc1_2_2 r2 c1_2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc1_2_3 r2 c1_2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xmsw1_2 c1_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.336 as=0.696 pd=2.96 ps=5.96
xc1_3_0 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc1_3_1 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc1_3_2 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc1_3_3 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc1_3_4 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc1_3_5 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc1_3_6 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc1_3_7 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xmsw1_3 c1_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=4 ad=0.672 as=1.032 pd=5.92 ps=8.92

* dummy restorer input on r2, so that every stage sees the same load
xmrp1 q1 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn1 q1 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stage 2, r2 to r0, sized as stage 0
xmps2 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.3 nf=16 ad=6.72 as=7.62 pd=52.48 ps=59.08
xmpi2 r0 r2 sp2 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.36 as=4.56 pd=25.68 ps=34.28
xmni2 r0 r2 sn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.68 as=2.58 pd=13.12 ps=19.72
xmns2 sn2 vctrl vss vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.8 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72
xmnf2 sn2 floorgate vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.6 nf=4 ad=4.48 as=6.88 pd=33.12 ps=49.72

* band capacitors on r0, 1, 2, 4 and 8 units
xc2_0_0 r0 c2_0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xmsw2_0 c2_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xc2_1_0 r0 c2_1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2_1_1 r0 c2_1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xmsw2_1 c2_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc2_2_0 r0 c2_2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2_2_1 r0 c2_2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2_2_2 r0 c2_2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2_2_3 r0 c2_2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xmsw2_2 c2_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.336 as=0.696 pd=2.96 ps=5.96
xc2_3_0 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2_3_1 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2_3_2 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2_3_3 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2_3_4 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2_3_5 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2_3_6 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xc2_3_7 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xmsw2_3 c2_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=4 ad=0.672 as=1.032 pd=5.92 ps=8.92

* dummy restorer input on r0, so that every stage sees the same load
xmrp2 q2 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn2 q2 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* restorer, tapered by three to drive div2, outbuf and the ck route
xmr2p q q0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2n q q0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3p ck q vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.84 as=1.74 pd=6.56 ps=13.16
xmr3n ck q vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.42 as=0.87 pd=3.56 ps=7.16

* wire loads
cw_r0 r0 vss 4f
cw_r1 r1 vss 4f
cw_r2 r2 vss 4f
cw_sp0 sp0 vss 1f
cw_sn0 sn0 vss 1f
cw_sp1 sp1 vss 1f
cw_sn1 sn1 vss 1f
cw_sp2 sp2 vss 1f
cw_sn2 sn2 vss 1f
cw_c0_0 c0_0 vss 0.3f
cw_c0_1 c0_1 vss 0.6f
cw_c0_2 c0_2 vss 1.2f
cw_c0_3 c0_3 vss 2.4f
cw_c1_0 c1_0 vss 0.3f
cw_c1_1 c1_1 vss 0.6f
cw_c1_2 c1_2 vss 1.2f
cw_c1_3 c1_3 vss 2.4f
cw_c2_0 c2_0 vss 0.3f
cw_c2_1 c2_1 vss 0.6f
cw_c2_2 c2_2 vss 1.2f
cw_c2_3 c2_3 vss 2.4f
cw_vbp vbp vss 5f
cw_q0 q0 vss 1f
cw_q q vss 1f
cw_ck ck vss 5f

.ends vco
