Oscillator bands at zero control

* supplies
vsup vdd 0 {vdd}
vss vss 0 0

* control and band code, set by the sweep
vctrl vctrl 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* bias, enabled, with iref into cpbias as in txpll
ven en 0 {vdd}
xbias en iref ifloor vmid vdd vss cgmbias
xcpbias en iref biasp biasn vdd vss cpbias

xvco vctrl ifloor b0 b1 b2 b3 ck vdd vss vco

* ck loads, the next stages enabled
voe oe 0 {vdd}
xdiv ck en ck2 vdd vss div2
xbuf ck en oe outp outn vdd vss outbuf

* their loads, divn's clock input and the serializer
cdivn ck2 vss 7f
coutp outp vss 100f
coutn outn vss 100f

* top-level routes, as in txpll
cw_ck ck vss 10f
cw_iref iref vss 8f
cw_ifloor ifloor vss 8f
cw_vmid vmid vss 8f
cw_biasp biasp vss 5f
cw_biasn biasn vss 5f

* Hold one ring node low for the operating point, so that every run starts at once.
.ic v(xvco.r0)=0
.options method=trap

.control
let freqs = vector(16) * 0
let periods = vector(2) * 0
op
set vdds = "$&v(vdd)"
let half = $vdds / 2
set half = "$&half"

* A rough run of band 15, the slowest, bounds the first run. Every later run
* is sized from the band before, one code slower.
alter vb3 dc = $vdds
alter vb2 dc = $vdds
alter vb1 dc = $vdds
alter vb0 dc = $vdds
tran 50p 100n 0 50p
meas tran tfirst when v(ck)=$half rise=3
meas tran tlast when v(ck)=$half rise=8
let periods[0] = 1.05 * (tlast - tfirst) / 5

foreach b3v 1 0
  foreach b2v 1 0
    foreach b1v 1 0
      foreach b0v 1 0
        let level = $b3v * $vdds
        alter vb3 dc = $&level
        let level = $b2v * $vdds
        alter vb2 dc = $&level
        let level = $b1v * $vdds
        alter vb1 dc = $&level
        let level = $b0v * $vdds
        alter vb0 dc = $&level

* skip two rising edges of start-up and time the next five
        let step = periods[0] / 60
        let stop = periods[0] * 9.5
        tran $&step $&stop 0 $&step
        meas tran tfirst when v(ck)=$half rise=3
        meas tran tlast when v(ck)=$half rise=8
        let code = 8 * $b3v + 4 * $b2v + 2 * $b1v + $b0v
        set code = "$&code"
        let freq = 5 / (tlast - tfirst)
        let freqs[$code] = freq
        let periods[0] = 1 / freq
        echo "osc_floor: band $code at 0 V, $&freq Hz"
      end
    end
  end
end

let floor_min_ghz = vecmin(freqs) / 1e9
print floor_min_ghz
.endc

.end
