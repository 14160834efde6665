* Top written by hand without its counter
.subckt txpll refclk en oe b0 b1 b2 b3 r0 r1 r2 pump_en preset presetb limit
+ upreq dnreq fb early late outp outn vdd vss
xvco vctrl ifloor b0 b1 b2 b3 ck vdd vss vco
xdiv2 ck en ck2 vdd vss div2
xbuf ck en oe outp outn vdd vss outbuf
.ends txpll
