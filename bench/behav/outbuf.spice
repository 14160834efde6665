* Behavioural output load, development only

.subckt outbuf ck oe outp outn vdd vss
cin ck vss 5f
routp outp vss 10k
routn outn vdd 10k
roe oe vss 1meg
.ends outbuf
