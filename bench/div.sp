div2 and divn count, duty and strobes at the top frequency

* The ring period, set in the control section to the top frequency of the
* corner: 2.4 GHz at 1.80 V, 1.6 GHz at 1.71 V and 3.5 GHz at 1.89 V.
.param per=416.667p
.csparam vdd_run={vdd}

* Schedule in ring cycles. Each code gets about 6 cycles with en low, r
* changing halfway through, then at least 4 M + 7 cycles with en high, enough
* for two whole fb periods after the first fb edge at the slowest corner. en
* rises at a different phase of ck for each code.
.param e0={8*per}       f0={47*per}
.param e1={53.25*per}   f1={97*per}
.param e2={103.5*per}   f2={151*per}
.param e3={157.75*per}  f3={209*per}
.param e4={215.375*per} f4={271*per}
.param edge=50p

* supplies
vsup vdd 0 {vdd}
vss vss 0 0

* ring clock, a pulse through 500 ohm and two inverters the size of the ring's restorer
vck ck_src 0 pulse(0 {vdd} {2*per} {per/8} {per/8} {per*3/8} {per})
rck ck_src ck_a 500
xck1n ck_b ck_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck1p ck_b ck_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck2n ck ck_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck2p ck ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ck also runs to outbuf, about 10 fF of wire and gates
cck_load ck 0 10f

* enable and ratio sources, each through 1 kohm and two minimum inverters
ven en_src 0 pwl(0 0 {e0} 0 {e0+edge} {vdd} {f0} {vdd} {f0+edge} 0
+ {e1} 0 {e1+edge} {vdd} {f1} {vdd} {f1+edge} 0
+ {e2} 0 {e2+edge} {vdd} {f2} {vdd} {f2+edge} 0
+ {e3} 0 {e3+edge} {vdd} {f3} {vdd} {f3+edge} 0
+ {e4} 0 {e4+edge} {vdd} {f4} {vdd} {f4+edge} 0)
vr0 r0_src 0 pwl(0 0 {f0+3*per} 0 {f0+3*per+edge} {vdd} {f1+3*per} {vdd} {f1+3*per+edge} 0
+ {f2+3*per} 0 {f2+3*per+edge} {vdd} {f3+3*per} {vdd} {f3+3*per+edge} 0)
vr1 r1_src 0 pwl(0 0 {f1+3*per} 0 {f1+3*per+edge} {vdd} {f3+3*per} {vdd} {f3+3*per+edge} 0)
vr2 r2_src 0 pwl(0 0 {f3+3*per} 0 {f3+3*per+edge} {vdd})

ren en_src en_a 1k
xen1n en_b en_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1p en_b en_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen2n en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2p en en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

rr0 r0_src r0_a 1k
xr01n r0_b r0_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr01p r0_b r0_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr02n r0 r0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr02p r0 r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

rr1 r1_src r1_a 1k
xr11n r1_b r1_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr11p r1_b r1_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr12n r1 r1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr12p r1 r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

rr2 r2_src r2_a 1k
xr21n r2_b r2_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr21p r2_b r2_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr22n r2 r2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr22p r2 r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* devices under test
xdiv2 ck en ck2 vdd vss div2
xdivn ck2 en r0 r1 r2 fb early late vdd vss divn
cck2_wire ck2 0 5f

* fb drives the detector and the controller, early and late the controller
xpfd ref_low fb pfd_limit upreq dnreq up upb dn dnb vdd vss pfd
vref_low ref_low 0 0
vlimit pfd_limit 0 0
cfb_load fb 0 20f
cearly_load early 0 10f
clate_load late 0 10f

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pick the top frequency of this corner from its supply
if vdd_run < 1.75
  let per_top = 625p
else
  if vdd_run > 1.85
    let per_top = 285.714p
  else
    let per_top = 416.667p
  end
end

echo div bench run at the top frequency
alterparam per = $&per_top
reset
let step = per_top/50
let stop = 277*per_top
tran $&step $&stop 0 $&step
wrdata div_top.txt v(ck) v(ck2) v(en) v(r0) v(r1) v(r2) v(fb) v(early) v(late) v(vdd)
.endc

.end
