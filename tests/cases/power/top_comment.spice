* Top whose comments name the supply

.subckt txpll refclk en outp outn vdd vss
* output buffer on vdd, enabled by en alone
xbuf ck en en outp outn vdd vss outbuf
* ring on vdd
xvco vctrl ifloor vss vss vss vss ck vdd vss vco
.ends txpll
