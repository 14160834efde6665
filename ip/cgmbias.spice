* Constant-gm bias

.subckt cgmbias en iref ifloor vmid vdd vss

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet mirror, L=1 for output resistance at 10 uA
xmpa pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb bn pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nfet pair, K=4 as four repeated units of the diode device
* W/L=80 keeps the pair in weak inversion, where the current is
* n Vt ln(K) / R and does not follow the process corner.
xmn1 bn bn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn2a pb bn rs vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn2b pb bn rs vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn2c pb bn rs vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn2d pb bn rs vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* source resistor, 4.9 kohm sets 10 uA at typical
xrs rs vss vss sky130_fd_pr__res_high_po w=0.69 l=9.25

* output mirrors, same size as the core pfets
xmpiref iref pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpifl ifloor pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* disable clamps
xoffp pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffn bn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* start-up
* The detector pfet sits between pb and bn, so it conducts only while the core
* is dead (pb - bn near 1 V). Running, pb - bn stays under 0.35 V and the
* start-up path carries leakage only.
xmdet dead bn pb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmclr dead bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkick pb dead kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkicken kick en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vmid divider, 2 x 10 kohm for a 5 kohm source
* The top switch is three times wider than the bottom one so that both
* have about the same on-resistance and vmid stays at vdd/2.
xdivp dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xr1 dtop vmid vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xr2 vmid dbot vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xdivn dbot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
cw_pb pb vss 5f
cw_bn bn vss 5f
cw_dead dead vss 1f
cw_vmid vmid vss 5f

.ends cgmbias
