* Top with a block that has no definition

.subckt txpll refclk en outp outn vdd vss
xbuf ck en vdd outp outn vdd vss outbuf
xmix ck refclk mix vdd vss mixer
.ends txpll
