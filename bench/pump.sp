* Charge pump bench

.param upon=0 dnon=0 enon=1 preon=0 vheld=0.9
.param period=20n width=250p edge=50p

* supplies, one per block for the current figures
vsup vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vrep vdd_rep 0 {vdd}
vpump vdd_pump 0 {vdd}

* bias chain, enabled
ven en 0 {vdd}
xbias en iref ifloor vmid vdd_bias 0 cgmbias
xrep en iref biasp biasn vdd_rep 0 cpbias

* Load ifloor with a diode-connected nfet like the vco floor input, so the
* ring does not run during the sweeps.
xfloor ifloor ifloor 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* up and dn sources, dc level for the sweeps and a reset-like pulse in transient
vup up_src 0 dc {upon*vdd} pulse(0 {vdd} {period/2} {edge} {edge} {width} {period})
vdn dn_src 0 dc {dnon*vdd} pulse(0 {vdd} {period/2} {edge} {edge} {width} {period})
vpen pen_src 0 dc {enon*vdd}
vpre pre_src 0 dc {preon*vdd}

* drive every pump input through 1 kohm and two bench inverters
rup up_src up_a 1k
xupan upb up_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupap upb up_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupbn up upb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupbp up upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

rdn dn_src dn_a 1k
xdnan dnb dn_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnap dnb dn_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnbn dn dnb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnbp dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

rpen pen_src pen_a 1k
xpenan pen_b pen_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpenap pen_b pen_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpenbn pump_en pen_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpenbp pump_en pen_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

rpre pre_src pre_a 1k
xprean presetb pre_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpreap presetb pre_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprebn preset presetb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprebp preset presetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pump under test
* vhold stands in for the filter. Current into the filter flows into its
* positive terminal, so i(vhold) is positive when the pump charges vctrl.
xdut up upb dn dnb pump_en preset presetb biasp biasn vmid vctrl vdd_pump 0 cpump
vhold vctrl 0 dc {vheld}

* filter on the held vctrl
* Its C1 preset switch leaks into C1's node, and that current reaches vhold
* through R, so the sweeps count it with the pump's own.
xfilter vctrl preset presetb vmid vdd_pump 0 lpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* idle sweep, up and dn low, pump_en high, preset low
echo pump bench idle sweep
dc vhold 0.4 1.4 0.05
wrdata pump_idle.txt i(vhold) v(xdut.vdump) i(vpump) i(vrep) i(vbias)

* holdover sweep, dn stuck high with pump_en low
echo pump bench holdover sweep
alterparam dnon=1
alterparam enon=0
reset
dc vhold 0.4 1.4 0.05
wrdata pump_holdover.txt i(vhold) v(xdut.vdump)

* pump currents with one request held
echo pump bench up current
alterparam dnon=0
alterparam enon=1
alterparam upon=1
reset
dc vhold 0.4 1.4 0.05
wrdata pump_up.txt i(vhold)

echo pump bench dn current
alterparam upon=0
alterparam dnon=1
reset
dc vhold 0.4 1.4 0.05
wrdata pump_dn.txt i(vhold)

* locked cycles, up and dn pulsed together at three control voltages
alterparam dnon=0
alterparam vheld=0.4
reset
echo pump bench locked cycles at 0.4 V
tran 2p 100n 0 5p
wrdata pump_lock_04.txt i(vhold)

alterparam vheld=0.9
reset
echo pump bench locked cycles at 0.9 V
tran 2p 100n 0 5p
wrdata pump_lock_09.txt i(vhold)

alterparam vheld=1.4
reset
echo pump bench locked cycles at 1.4 V
tran 2p 100n 0 5p
wrdata pump_lock_14.txt i(vhold)
.endc

.end
