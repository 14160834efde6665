* Replica pump bias

.subckt cpbias en iref biasp biasn vdd vss

* enable inverter, minimum size
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iref lands on a DN source unit, so MN1 is six times iref
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* replica branch
* One sixth of the pump with its switches held on. MP1r is diode-connected
* through its switch copy, so UP and DN match where vctrl equals prep
* (about 0.69 V at typical). No amplifier trims the match.
xmn1r nr biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2r prep vdd nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2r prep vss pr vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.2 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
xmp1r pr prep vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bias filters, 19 kohm each
* No dc current flows in these resistors. With the decoupling in cpump they
* filter the bias noise above about 8 MHz.
xrfn iref biasn vss sky130_fd_pr__res_high_po w=0.69 l=40
xrfp prep biasp vss sky130_fd_pr__res_high_po w=0.69 l=40

* disable clamps, minimum size
xoffp biasp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffpr prep en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffn biasn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffnr iref enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
cw_biasp biasp vss 5f
cw_biasn biasn vss 5f

.ends cpbias
