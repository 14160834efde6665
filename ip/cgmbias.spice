* Constant-gm bias and pump reference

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

* floor output, same size as the core pfets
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

* reference current
* iref is Vbe / (19 units) plus Vt ln(8) / (2 units), with units as wide as
* the filter resistor, so iref times the filter resistance holds over process,
* temperature and supply. The ratio 19 to 2 makes the sum flat in temperature.

* core mirror, 6 x 4/2 a branch: L=2 for matching and flicker, and W/L of 12
* keeps pg at 0.46 V or more at ss, -40 C, 1.71 V, so the driver stays saturated
xmra1 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra2 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra3 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra4 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra5 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmra6 va pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb1 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb2 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb3 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb4 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb5 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb6 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output, 8.5 units for 13 uA
* The ring's Kvco/f is about 0.44 per volt at the lock, so the pump runs at
* about 78 uA for an Icp R near 0.59 V and a crossover near 2 MHz.
xmro1 iref pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro2 iref pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro3 iref pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro4 iref pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro5 iref pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro6 iref pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro7 iref pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro8 iref pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro9 iref pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror diode
* Three units, so that the pole of pg and its 24 gates stays near 10 MHz,
* well above the loop's 2 to 4 MHz crossover.
xmrd1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrd2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrd3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pnp pair, 1 to 8: Vt ln(8) across the ptat resistor, with the kit's one pnp size
xq1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40

* ptat resistor, 2 units as wide as the filter resistor
xrp1 vb rp1 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrp2 rp1 qe vss sky130_fd_pr__res_high_po w=0.69 l=13.8

* vbe resistors, 19 units on each side, which cancel Vbe's fall with temperature
xra1 va ra1 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra4 ra3 ra4 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra5 ra4 ra5 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra6 ra5 ra6 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra7 ra6 ra7 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra8 ra7 ra8 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra9 ra8 ra9 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra10 ra9 ra10 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra11 ra10 ra11 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra12 ra11 ra12 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra13 ra12 ra13 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra14 ra13 ra14 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra15 ra14 ra15 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra16 ra15 ra16 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra17 ra16 ra17 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra18 ra17 ra18 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xra19 ra18 vss vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb1 vb rb1 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb9 rb8 rb9 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb10 rb9 rb10 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb11 rb10 rb11 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb12 rb11 rb12 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb13 rb12 rb13 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb14 rb13 rb14 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb15 rb14 rb15 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb16 rb15 rb16 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb17 rb16 rb17 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb18 rb17 rb18 vss sky130_fd_pr__res_high_po w=0.69 l=13.8
xrb19 rb18 vss vss sky130_fd_pr__res_high_po w=0.69 l=13.8

* amplifier
* The pair is lvt so that its tail keeps 0.15 V with va at 0.83 V (ss,
* -40 C, 1.71 V).
xmtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmia1 ampd va tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmia2 ampd va tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmib1 amp vb tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmib2 amp vb tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmla ampd ampd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb amp ampd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver and 2 pF compensation
xmdrv pg amp vss vss sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcc amp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* start current
* About 0.3 uA into va alone. With no core current va and vb are equal and
* the amplifier could rest there, so this tips it towards start. Its error is
* a small fixed share of the ptat current, and the 19 to 2 ratio absorbs it.
xmrst va pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick
* While amp is below the driver threshold, refkick is high and a pfet from
* vdd charges the 2 pF, which the amplifier tail alone would take 0.5 us to
* do. The kick ends when xmrdet, a 2/9 copy of the driver, outpulls xmrpu.
xmrpu refkick pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrdet refkick amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrsrc refsrc enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrsw amp refkick refsrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference clamps
xoffpg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffamp amp enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
cw_pb pb vss 5f
cw_bn bn vss 5f
cw_dead dead vss 1f
cw_vmid vmid vss 5f
cw_pg pg vss 5f
cw_va va vss 5f
cw_vb vb vss 5f
cw_amp amp vss 5f

.ends cgmbias
