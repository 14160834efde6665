* Top with one block used twice

.subckt txpll refclk en outp outn vdd vss
xbufa ck en
+ vdd outp outn vdd vss outbuf
xbufb ck en vdd outn outp vdd vss outbuf
xvco vctrl ifloor vss vss vss vss ck vdd vss vco
cw_ck ck vss 10f
.ends txpll
