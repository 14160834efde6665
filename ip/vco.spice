* Current-starved ring oscillator

.subckt vco vctrl ifloor b0 b1 b2 b3 ck vdd vss

* Control current. The native device follows vctrl and its source resistor
* sets a current close to linear in vctrl, so Kvco/f = 1/(vctrl - V0) changes
* slowly with the lock voltage.
* native on vctrl, 16/0.8: conducts from 0.1 V up, and its models are binned only to 0.9 um
xmcv vbi vctrl nc vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.8 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72
* degeneration, 0.69 x 7.5 (about 4.1 kohm), about 140 uA at 0.9 V
xrc nc vss vss sky130_fd_pr__res_high_po w=0.69 l=7.5

* Fixed current, which puts V0 near -0.3 V. Its gate follows the Vgs of a
* diode in weak inversion and its resistor is n+ diffusion, so the current falls
* by about a quarter from -40 to 125 C. That makes up for the ring's weaker inverters
* when hot, which would otherwise lower Kvco/f by about a fifth.
* diode bias, 0.69 x 80 (about 230 kohm), about 5 uA
xrdt vdd vfix vss sky130_fd_pr__res_xhigh_po w=0.69 l=80
* diode, 40/1: weak inversion for a Vgs falling about 0.65 mV/K
xmvd vfix vfix vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.6 as=8.6 pd=41.12 ps=61.72
* MOS capacitor on vfix, 40/4 (about 1.2 pF)
xcfx vss vfix vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=8 ad=5.6 as=6.72 pd=46.24 ps=51.86
* native, 4/0.8: a higher Vgs than the control device, so vfix less Vgs is small and moves most with temperature
xmfx vbi vfix nx vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* n+ diffusion, 0.5 x 12 (about 2.9 kohm): TC1 1.4e-3/K against about zero for the control resistor
xrf nx vss vss sky130_fd_pr__res_generic_nd w=0.5 l=12

* floor diode, 2/0.6, kept on ifloor so that cgmbias sees the same load
xmfd ifloor ifloor vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Floor gate filter. It keeps the noise of the diode and of cgmbias off the
* floor copy, above a corner near 0.9 MHz.
* filter resistor, 0.69 x 7 (about 22 kohm), and MOS capacitor, 180/4 (about 5.3 pF), kept from the earlier ring
xrfl ifloor floorgate vss sky130_fd_pr__res_xhigh_po w=0.69 l=7
xcfl vss floorgate vss vss sky130_fd_pr__nfet_01v8 w=180 l=4 nf=36 ad=25.2 as=26.7 pd=190.1 ps=200.7
* floor copy, 1/1.2: a quarter of the diode (2.5 uA), under 2% of the current at vmid, because ifloor
* spreads 2 to 1 over the corners
xmbf vbi floorgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Starving lines
* lvt diode, 32/0.5: keeps vbi at 1 V or more, so the control device stays saturated up to about 1.2 V
xmbi vbi vbi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.48 as=6.88 pd=33.12 ps=49.72
* lvt copy into vbn, 1 to 1
xmpc vbn vbi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.48 as=6.88 pd=33.12 ps=49.72
* native diode, 8/0.8: a sixth of one stage's nfet starving device. A native at
* L=0.8 has far less flicker noise than an 8/0.3 nfet, whose noise the mirror
* carried six times into every stage.
xmbn vbn vbn vss vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.8 nf=2 ad=1.12 as=2.32 pd=8.56 ps=17.16
* native copy into vbp, 12/0.8: 1.5 times the diode, so both halves of a stage carry the same current
xmnc vbp vbn vss vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.8 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
* pfet diode, 12/0.3: a quarter of one stage's pfet starving device
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=4 ad=1.68 as=2.58 pd=13.12 ps=19.72

* stage 0, r0 to r1
* pfet starving device, 48/0.3: twice the minimum length for flicker noise
xmps0 sp0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.3 nf=16 ad=6.72 as=7.62 pd=52.48 ps=59.08
* inverter pfet, 48/0.15: twice the nfet for a symmetric swing, and strong against the starving
* current, so the frequency follows the current closely
xmpi0 r1 r0 sp0 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.72 as=7.92 pd=51.36 ps=59.96
* inverter nfet, 24/0.15: half the pfet, strong against the starving current like it
xmni0 r1 r0 sn0 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.36 as=4.26 pd=26.24 ps=32.84
* native starving device, 48/0.8: the diode's device, for an exact ratio
xmns0 sn0 vbn vss vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.8 nf=12 ad=6.72 as=8.52 pd=50.24 ps=62.84

* band capacitors on r1, 1, 2, 4 and 8 units of 3.1 x 3.1 um (about 21 fF), so the
* slowest band lies under 0.8 GHz at vmid at ff_cold
xc0_0_0 r1 c0_0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
* band switches scale with their units (0.6, 1.2, 2.4, 4.8 um) so each branch has the same time constant
xmsw0_0 c0_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xc0_1_0 r1 c0_1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc0_1_1 r1 c0_1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xmsw0_1 c0_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc0_2_0 r1 c0_2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc0_2_1 r1 c0_2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc0_2_2 r1 c0_2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc0_2_3 r1 c0_2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xmsw0_2 c0_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.336 as=0.696 pd=2.96 ps=5.96
xc0_3_0 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc0_3_1 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc0_3_2 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc0_3_3 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc0_3_4 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc0_3_5 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc0_3_6 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc0_3_7 r1 c0_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xmsw0_3 c0_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=4 ad=0.672 as=1.032 pd=5.92 ps=8.92

* restorer input on r1
xmrp0 q0 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn0 q0 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stage 1, r1 to r2, sized as stage 0
xmps1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.3 nf=16 ad=6.72 as=7.62 pd=52.48 ps=59.08
xmpi1 r2 r1 sp1 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.72 as=7.92 pd=51.36 ps=59.96
xmni1 r2 r1 sn1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.36 as=4.26 pd=26.24 ps=32.84
xmns1 sn1 vbn vss vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.8 nf=12 ad=6.72 as=8.52 pd=50.24 ps=62.84

* band capacitors on r2, 1, 2, 4 and 8 units
xc1_0_0 r2 c1_0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xmsw1_0 c1_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xc1_1_0 r2 c1_1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc1_1_1 r2 c1_1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xmsw1_1 c1_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc1_2_0 r2 c1_2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc1_2_1 r2 c1_2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc1_2_2 r2 c1_2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc1_2_3 r2 c1_2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xmsw1_2 c1_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.336 as=0.696 pd=2.96 ps=5.96
xc1_3_0 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc1_3_1 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc1_3_2 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc1_3_3 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc1_3_4 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc1_3_5 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc1_3_6 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc1_3_7 r2 c1_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xmsw1_3 c1_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=4 ad=0.672 as=1.032 pd=5.92 ps=8.92

* dummy restorer input on r2, so that every stage sees the same load
xmrp1 q1 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn1 q1 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stage 2, r2 to r0, sized as stage 0
xmps2 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.3 nf=16 ad=6.72 as=7.62 pd=52.48 ps=59.08
xmpi2 r0 r2 sp2 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.72 as=7.92 pd=51.36 ps=59.96
xmni2 r0 r2 sn2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.36 as=4.26 pd=26.24 ps=32.84
xmns2 sn2 vbn vss vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.8 nf=12 ad=6.72 as=8.52 pd=50.24 ps=62.84

* band capacitors on r0, 1, 2, 4 and 8 units
xc2_0_0 r0 c2_0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xmsw2_0 c2_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xc2_1_0 r0 c2_1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc2_1_1 r0 c2_1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xmsw2_1 c2_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc2_2_0 r0 c2_2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc2_2_1 r0 c2_2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc2_2_2 r0 c2_2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc2_2_3 r0 c2_2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xmsw2_2 c2_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.336 as=0.696 pd=2.96 ps=5.96
xc2_3_0 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc2_3_1 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc2_3_2 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc2_3_3 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc2_3_4 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc2_3_5 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc2_3_6 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xc2_3_7 r0 c2_3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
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
cw_vbn vbn vss 5f
cw_vbi vbi vss 2f
cw_q0 q0 vss 1f
cw_q q vss 1f
cw_ck ck vss 5f

.ends vco
