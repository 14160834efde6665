* Port lists of the blocks

.subckt outbuf ck en oe outp outn vdd vss
.ends outbuf

.subckt vco vctrl ifloor b0 b1 b2 b3 ck vdd vss
.ends vco
