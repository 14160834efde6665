Oscillator bands and control gain

* supplies, the ring's own so that its current can be read
vosc vddosc 0 {vdd}
vload vdd 0 {vdd}
vss vss 0 0

* control and band code, set by the sweep
vctrl vctrl 0 0.9
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* Floor current from a bench source in place of cgmbias, 10 uA into the pin.
ifloor vddosc ifloor 10u

xvco vctrl ifloor b0 b1 b2 b3 ck vddosc vss vco

* ck loads, the next stages enabled
ven en 0 {vdd}
voe oe 0 {vdd}
xdiv ck en ck2 vdd vss div2
xbuf ck oe outp outn vdd vss outbuf

* their loads, divn's clock input and the serializer
cdivn ck2 vss 7f
coutp outp vss 100f
coutn outn vss 100f

* top-level ck route, as in txpll
cw_ck ck vss 10f

* Hold one ring node low for the operating point, so that every run starts at once.
.ic v(xvco.r0)=0
.options method=trap

.control
compose vctrls values 0 0.4 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.4
let periods = vctrls * 0
op
set vdds = "$&v(vdd)"
let half = $vdds / 2
set half = "$&half"
echo "band vctrl freq_hz supply_a duty" > osc_table.txt

* Each point's run is sized from a period that bounds its own. The band before
* (one code higher) is slower, so it gives the bound at each control voltage.
* Band 15 takes its bounds from a rough pass, which starts from its slowest
* point, 0 V, timed on a long run.
alter vb3 dc = $vdds
alter vb2 dc = $vdds
alter vb1 dc = $vdds
alter vb0 dc = $vdds
alter vctrl dc = 0
tran 50p 100n 0 50p
meas tran tfirst when v(ck)=$half rise=3
meas tran tlast when v(ck)=$half rise=4
let bound = tlast - tfirst
set bound = "$&bound"

* rough pass over band 15, 25 steps a cycle
foreach k 0 1 2 3 4 5 6 7 8 9
  let vc = vctrls[$k]
  alter vctrl dc = $&vc
  let step = $bound / 25
  let stop = $bound * 5.5
  tran $&step $&stop 0 $&step
  meas tran tfirst when v(ck)=$half rise=2
  meas tran tlast when v(ck)=$half rise=4
  let bound = (tlast - tfirst) / 2
  let periods[$k] = bound * 1.05
  set bound = "$&bound"
end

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

* Skip two rising edges of start-up and time the next five, at 60 steps of the
* bounding period.
        foreach k 0 1 2 3 4 5 6 7 8 9
          let vc = vctrls[$k]
          alter vctrl dc = $&vc
          let step = periods[$k] / 60
          let stop = periods[$k] * 9.5
          tran $&step $&stop 0 $&step
          meas tran tfirst when v(ck)=$half rise=3
          meas tran tlast when v(ck)=$half rise=8
          meas tran tdown when v(ck)=$half fall=1 td=$&tfirst
          meas tran supply avg i(vosc) from=tfirst to=tlast
          let freq = 5 / (tlast - tfirst)
          let duty = (tdown - tfirst) * freq
          let code = 8 * $b3v + 4 * $b2v + 2 * $b1v + $b0v
          let vc = vctrls[$k]
          echo "$&code $&vc $&freq $&supply $&duty" >> osc_table.txt
          let periods[$k] = 1 / freq
        end
      end
    end
  end
end
.endc

.end
