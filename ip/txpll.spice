* Transmit clock PLL

.subckt txpll refclk en oe b0 b1 b2 b3 r0 r1 r2 pump_en preset presetb limit
+ upreq dnreq fb early late outp outn vdd vss

* detector and pump
xpfd refclk fb limit upreq dnreq up upb dn dnb vdd vss pfd
xcp up upb dn dnb pump_en preset presetb biasp biasn vmid vctrl vdd vss cpump
xcpbias en iref biasp biasn vdd vss cpbias
xlpf vctrl preset presetb vmid vdd vss lpf

* oscillator and dividers
xvco vctrl ifloor b0 b1 b2 b3 ck vdd vss vco
xdiv2 ck en ck2 vdd vss div2
xdivn ck2 en r0 r1 r2 fb early late vdd vss divn

* bias
xbias en iref ifloor vmid vdd vss cgmbias

* output
xbuf ck en oe outp outn vdd vss outbuf

* wire loads, estimated from a 150 um by 120 um floorplan
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_vctrl vctrl vss 12f
cw_vmid vmid vss 8f
cw_biasp biasp vss 5f
cw_biasn biasn vss 5f
cw_iref iref vss 8f
cw_ifloor ifloor vss 8f
cw_ck ck vss 10f
cw_ck2 ck2 vss 5f
cw_fb fb vss 10f

.ends txpll
