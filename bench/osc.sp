Oscillator band edges

* supplies
vsup vdd 0 {vdd}
vss vss 0 0

* control and band code, set by the sweep
vctrl vctrl 0 0.4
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
compose edges values 0.4 1.4
let codes = vector(32) * 0
let volts = vector(32) * 0
let freqs = vector(32) * 0
let periods = vector(2) * 0
op
set vdds = "$&v(vdd)"
let half = $vdds / 2
set half = "$&half"

* Each run is sized from a period that bounds its own, that of the next slower
* band at the same control voltage. A rough run of band 15 at 0.4 V, the
* slowest point, at 25 ps steps bounds band 15 at both control voltages.
alter vb3 dc = $vdds
alter vb2 dc = $vdds
alter vb1 dc = $vdds
alter vb0 dc = $vdds
alter vctrl dc = 0.4
tran 25p 50n 0 25p
meas tran tfirst when v(ck)=$half rise=3
meas tran tlast when v(ck)=$half rise=8
let periods[0] = 1.05 * (tlast - tfirst) / 5
let periods[1] = periods[0]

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

* Skip two rising edges of start-up and time the next five, at 60 steps of
* the bounding period. A failed measure leaves the row at -1.
        foreach k 0 1
          let vc = edges[$k]
          alter vctrl dc = $&vc
          let step = periods[$k] / 60
          let stop = periods[$k] * 9.5
          tran $&step $&stop 0 $&step
          meas tran tfirst when v(ck)=$half rise=3
          meas tran tlast when v(ck)=$half rise=8

* Record the row. Each tran opens a new plot, so code and vc are set again here.
          let code = 8 * $b3v + 4 * $b2v + 2 * $b1v + $b0v
          let row = 2 * (15 - code) + $k
          set row = "$&row"
          let codes[$row] = code
          let vc = edges[$k]
          let volts[$row] = vc
          let freqs[$row] = -1
          let freq = 5 / (tlast - tfirst)
          let freqs[$row] = freq
          let periods[$k] = 1 / freq
          echo "osc: band $&code at $&vc V, $&freq Hz"
        end
      end
    end
  end
end

* write the table with a row index as its scale
setplot new
let point = vector(32)
let band = const.codes
let vctrl = const.volts
let freq_hz = const.freqs
setscale point
set wr_singlescale
set wr_vecnames
wrdata osc_table.txt band vctrl freq_hz
.endc

.end
