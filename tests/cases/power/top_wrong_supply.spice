* Top whose ring hangs on a second supply

.subckt txpll refclk en outp outn vdd vss
xbuf ck en vdd outp outn vdd vss outbuf
xvco vctrl ifloor vss vss vss vss ck vdda vss vco
.ends txpll
