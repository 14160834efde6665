* Behavioural output load, development only

.subckt outbuf ck en oe outp outn vdd vss
cin ck vss 5f
routp outp vss 10k
routn outn vdd 10k
ren en vss 1meg
roe oe vss 1meg
.ends outbuf
