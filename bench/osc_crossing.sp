Oscillator band 0 with the ring's wire loads doubled

* supplies
vsup vdd 0 {vdd}
vss vss 0 0

* band 0 at the top of the control range
vctrl vctrl 0 1.4
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* bias, enabled, with iref into cpbias as in txpll
ven en 0 {vdd}
xbias en iref ifloor vmid vdd vss cgmbias
xcpbias en iref biasp biasn vdd vss cpbias

xvco vctrl ifloor b0 b1 b2 b3 ck vdd vss vco

* ck loads, the next stages enabled
voe oe 0 {vdd}
xdiv ck en ck2 vdd vss div2
xbuf ck en oe outp outn vdd vss outbuf

* their loads, divn's clock input and the serializer
cdivn ck2 vss 7f
coutp outp vss 100f
coutn outn vss 100f

* top-level routes as in txpll, the ck route doubled
cw_ck ck vss 20f
cw_iref iref vss 8f
cw_ifloor ifloor vss 8f
cw_vmid vmid vss 8f
cw_biasp biasp vss 5f
cw_biasn biasn vss 5f

* A second copy of every wire load of the ring, placed on its inner nets by
* their hierarchical names, doubles the floorplan estimate and leaves the cell
* as it is. cw_ck of the cell sits on the ck pin.
cx_r0 xvco.r0 vss 4f
cx_r1 xvco.r1 vss 4f
cx_r2 xvco.r2 vss 4f
cx_sp0 xvco.sp0 vss 1f
cx_sn0 xvco.sn0 vss 1f
cx_sp1 xvco.sp1 vss 1f
cx_sn1 xvco.sn1 vss 1f
cx_sp2 xvco.sp2 vss 1f
cx_sn2 xvco.sn2 vss 1f
cx_c0_0 xvco.c0_0 vss 0.3f
cx_c0_1 xvco.c0_1 vss 0.6f
cx_c0_2 xvco.c0_2 vss 1.2f
cx_c0_3 xvco.c0_3 vss 2.4f
cx_c1_0 xvco.c1_0 vss 0.3f
cx_c1_1 xvco.c1_1 vss 0.6f
cx_c1_2 xvco.c1_2 vss 1.2f
cx_c1_3 xvco.c1_3 vss 2.4f
cx_c2_0 xvco.c2_0 vss 0.3f
cx_c2_1 xvco.c2_1 vss 0.6f
cx_c2_2 xvco.c2_2 vss 1.2f
cx_c2_3 xvco.c2_3 vss 2.4f
cx_vbp xvco.vbp vss 5f
cx_vbn xvco.vbn vss 5f
cx_vbi xvco.vbi vss 2f
cx_q0 xvco.q0 vss 1f
cx_q xvco.q vss 1f
cx_ck ck vss 5f

* Hold one ring node low for the operating point, so that the ring starts at once.
.ic v(xvco.r0)=0
.options method=trap

.control
op
let half = v(vdd) / 2
set half = "$&half"

* time five periods after two of start-up, at 5 ps or about 90 steps a cycle
tran 5p 10n 0 5p
meas tran tfirst when v(ck)=$half rise=3
meas tran tlast when v(ck)=$half rise=8
let band0_ghz = 5e-9 / (tlast - tfirst)
print band0_ghz
.endc

.end
