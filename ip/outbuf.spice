* Gated differential clock output

* Static latch, open while g is high, output inverted and held low while clear is high
.subckt outbuf_latch_low d qb g gb clear vdd vss

* input transmission gate, twice minimum to write x against its load at ss
xmtn d g x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtp d gb x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Output NOR, twice minimum to drive the next transmission gate at ss. The
* stacked pfets are 2.2 and 4.4 um, so the rising edge stays within about 15%
* of a 1.68 um inverter's.
xmon qb x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmop qb x op vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmcp op clear vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
* clear pulldown, minimum because it only holds a static level
xmcn qb clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clocked feedback inverter, as strong as the output inverter so the
* closed latch regenerates from a metastable level in about 40 ps at ss, 125 C.
xmfn1 x qb fn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfn2 fn gb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfp1 x qb fp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfp2 fp g vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends outbuf_latch_low

* Latch as above, output held high while run is low
.subckt outbuf_latch_high d qb g gb run vdd vss

* input transmission gate, as outbuf_latch_low
xmtn d g x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtp d gb x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Output NAND. The stacked nfets are 1.1 and 2.2 um, so the falling edge stays
* within about 15% of a 0.84 um inverter's.
xmon qb x on vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmrn on run vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmop qb x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* run pullup, minimum because it only holds a static level
xmrp qb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clocked feedback inverter, as outbuf_latch_low
xmfn1 x qb fn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfn2 fn gb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfp1 x qb fp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfp2 fp g vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends outbuf_latch_high

* Flip-flop on the falling clock edge, q held high while run is low
.subckt outbuf_dff d q ck ckb clear run vdd vss
xmaster d m ck ckb clear vdd vss outbuf_latch_low
xslave m q ckb ck run vdd vss outbuf_latch_high
.ends outbuf_dff

.subckt outbuf ck en oe outp outn vdd vss

* clock input, small so the ring's restorer sees about 2.4 fF
xmcn ckb0 ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmcp ckb0 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14

* internal clock, 2/4 um for sharp edges into five latches and ckib
xmkn cki ckb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkp cki ckb0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* complementary clock, sized as cki for equal edges
xmbn ckib cki vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp ckib cki vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gate clock, one stage after ckib, 1/2 um for the NAND alone. ckg rises
* after the hold latch has closed, and falls well before hold can move,
* because hold follows the latch opening by two latch delays.
xmgdn ckg ckib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgdp ckg ckib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable input, minimum inverter since oe is slow
xmen oeb oe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmep oeb oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Power-down input. en is static in use, so the two inverters are small, and
* clear drives three 4.4 um pfets and run two 2.2 um nfets well within a cycle.
xmrsn clear en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrsp clear en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmrun run clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrup run clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Retime the enable on two falling edges. While en is low every latch is held
* at its oe-low state, so releasing en at any ck phase changes no node.
xsync1 oeb sync1 cki ckib clear run vdd vss outbuf_dff
xsync2 sync1 sync2 cki ckib clear run vdd vss outbuf_dff

* Hold the enable while the clock is high. The latch opens on the low phase,
* so the gate input only moves while cki is low.
xhold sync2 hold ckib cki clear vdd vss outbuf_latch_low

* clock gate, series nfets doubled to match the pull-up
xmgn1 gckb ckg gn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgn2 gn hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp1 gckb ckg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp2 gckb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* True side, three inverters tapered by four. The first has n as wide as p
* because its falling edge alone sets when outp falls against outn.
xmp1n p1 gckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1p p1 gckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2n p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2p p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3n outp p2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3p outp p2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Complement side. The always-on transmission gate stands in for the first
* inverter so both sides have the same delay.
xmdn gckb vdd n0 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmdp gckb vss n0 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmn1n n1 n0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1p n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2n outn n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2p outn n1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cross-coupled pair ties the two sides before the last stage, half the drive of the stage
xmxan n1 p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxap n1 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxbn p2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxbp p2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_cki cki vss 3f
cw_ckib ckib vss 3f
cw_gckb gckb vss 1f
cw_p2 p2 vss 1f
cw_n1 n1 vss 1f
cw_outp outp vss 3f
cw_outn outn vss 3f
cw_clear clear vss 3f
cw_run run vss 2f

.ends outbuf
