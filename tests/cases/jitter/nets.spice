* Three-level netlist for the link and net tests
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inv

.subckt buf a y vdd vss
xi1 a n vdd vss inv
xi2 n y vdd vss inv
.ends buf

.subckt chain in out vdd vss
* a comment card
xb1 in mid vdd vss buf
xb2 mid out vdd vss buf
cw mid vss 1f
r1 out
+ tap 1k
.ends chain
