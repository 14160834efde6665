* Current-bypass charge pump

.subckt cpump up upb dn dnb pump_en preset presetb biasp biasn vmid vctrl vdd vss

* pump enable inverter
xenp penb pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xenn penb pump_en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* up input inverters
xuap ua upb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xuan ua upb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xubp ub up vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xubn ub up vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* up switch drive
* One gate drives each UP switch. gp2 falls through the NAND's stack and gp6
* rises through the NOR's, so MP2 turns on before MP6 turns off, and MP6
* turns on before MP2 turns off. The pump_en device of each stack is twice
* as wide as the signal device, because its gate is static and its
* resistance would otherwise slow the edge that a request starts.
xgp2pa gp2 ua vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgp2pb gp2 pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgp2na gp2 ua gp2_m vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xgp2nb_1 gp2_m pump_en vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xgp2nb_2 gp2_m pump_en vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xgp6pa gp6 ub gp6_m vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xgp6pb_1 gp6_m penb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xgp6pb_2 gp6_m penb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xgp6na gp6 ub vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgp6nb gp6 penb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* gate dn with pump_en
* dgb = not (dn and pump_en) and dg = dn and pump_en, each one gate from the pins
xdgbpa dgb dn vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xdgbpb dgb pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdgbna dgb dn dgb_m vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdgbnb dgb_m pump_en vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xdgpa dg dnb dg_m vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xdgpb_1 dg_m penb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xdgpb_2 dg_m penb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xdgna dg dnb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdgnb dg penb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* dn switch drive
* The nfet switches take inverters with strong pfets, so gn2 rises fast. dg
* rises through the NOR's stack, later than dgb falls, so gn6 falls as gn2
* rises and MN6 hands over to MN2 with only a short dip of nc.
xgn2p gn2 dgb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xgn2n gn2 dgb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgn6p gn6 dg vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xgn6n gn6 dg vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* UP source MP1, six cpbias units, 78 uA at typical
* W/L=12 keeps Vdsat near 0.16 V, so MP1 stays saturated at vctrl 1.4 V and
* vdd 1.71 V. L=0.5 trades output resistance against the drain capacitance on pc.
xmp1_1 pc biasp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp1_2 pc biasp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp1_3 pc biasp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp1_4 pc biasp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp1_5 pc biasp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp1_6 pc biasp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DN source MN1, six cpbias units, 78 uA at typical
* Vdsat near 0.15 V leaves margin at vctrl 0.4 V, L=1 for output resistance
xmn1_1 nc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1_2 nc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1_3 nc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1_4 nc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1_5 nc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1_6 nc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* main and bypass switches
* Pairs are equal so that a source sees the same path in both states. Widths
* are six times the cpbias copies and are kept small because their junctions
* add to the switch-node charge. The pfets use L=0.2, whose threshold is
* 0.2 V above that of L=0.15 in this kit. That keeps the off MP2 dark at
* vctrl 1.4 V, ff, 125 C and 1.71 V, where its gate is only 0.16 V above
* its source, and still lets MP1 saturate at vctrl 0.4 V, ss and -40 C.
xmp2 vctrl gp2 pc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp6 vdump gp6 pc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 vctrl gn2 nc vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmn6 vdump gn6 nc vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* dump follower
* A matched level shift with no loop. xmf follows vctrl down by one gate-source
* voltage and the diode xmb lifts vdump back up by the same amount. Both carry
* the same current from the same source node, so body effect, process and
* temperature cancel. The cascode xmc, its gate about 0.12 V above vdump,
* keeps the drain of xmf a few tenths of a volt above its source, like the
* diode's, so that drain-induced barrier lowering cancels too.
* W=60 puts the natives near weak inversion, which leaves the sink at least
* 0.2 V at vctrl 0.4 V. L=0.9 is the longest length of this device in the kit.
xmc vdd cgate fdrn vss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.9 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmf fdrn vctrl fsrc vss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.9 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmb vdump vdump fsrc vss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.9 ad=17.4 as=17.4 pd=120.58 ps=120.58

* cascode gate, one source unit through 12 kohm above vdump
xrc cgate vdump vss sky130_fd_pr__res_high_po w=0.69 l=24
xmr_1 cgate biasp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* level-shift source, seven units
* 70 uA keeps xmb on while the UP bypass is off and MN6 still draws Icp.
xmi_1 vdump biasp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi_2 vdump biasp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi_3 vdump biasp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi_4 vdump biasp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi_5 vdump biasp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi_6 vdump biasp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi_7 vdump biasp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* follower sink, 16 cpbias units
* Twice the eight source units, so xmf and xmb carry equal currents.
xms_1 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_2 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_3 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_4 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_5 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_6 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_7 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_8 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_9 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_10 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_11 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_12 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_13 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_14 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_15 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms_16 fsrc biasn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* preset switch
* The pfet uses L=0.2 for the same reason as MP2. Off at vctrl 1.4 V it sees
* only 0.31 V of reverse gate drive. The nfet is lvt because at ss, -40 C and
* 1.71 V a regular pair left 26 kohm at vmid. Off, its gate sits at least
* 0.4 V below its source.
xtn vctrl preset vmid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtp vctrl presetb vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bias and dump decoupling
* About 1 pF on each bias line with the 19 kohm filters in cpbias, and
* 0.45 pF on vdump to hold it through the switch edges.
xcbp biasp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcbn biasn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdump vdump vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends cpump
