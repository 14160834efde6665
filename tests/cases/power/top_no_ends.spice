* Top cut short

.subckt txpll refclk en outp outn vdd vss
xbuf ck en vdd outp outn vdd vss outbuf
