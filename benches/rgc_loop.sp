rgc_loop: phase margin of the regulated cascode inside the closed channel
* ---------------------------------------------------------------------------
* rgc_loop.sp  Local loop of the rgc, opened at its amplifier input
* ---------------------------------------------------------------------------
* The whole channel is closed but for the wire from S to the amplifier input
* SA, where VT injects in series. S is low impedance and SA a gate, so
* T = -v(S)/v(SA) is the return ratio. With VT shorted and the source driving,
* the rgc's current transfer is the full copy at IS2 over the current into S
* (probes VSP and VIS2), and its peak over frequency is printed against its
* value at 100 kHz.
.include spice/core.spice
.include spice/routes.spice
.include benches/env.inc
xbias vdd 0 ib vbn vbp vbt vbtp pwrdn bias
xdac  vdd 0 iref d0 d1 d2 d3 d4 d5 i2p i2n vtn pwrdn dac
xrgc  vdd 0 srgc sa vs vbn vbtp is1 is2r pwrdn rgc
VSP sig srgc 0
VIS2 is2r outn 0
xcore vdd 0 is1 sig i2p i2n outp outn vbn vbp vtn i3p i3n pwrdn core
xservo vdd 0 outp outn i3p i3n az vbn vbp pwrdn servo
xroutes 0 vbn vbp vbt vbtp vtn i2p i2n i3p i3n is1 sig vs outp outn routes
VT sa sig dc 0 ac 1
IIN vs src dc 0 ac 0
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0

.control
let supply = 0
let worst = 1000
let pm = 0
op
let supply = v(vdd)
destroy
foreach code 0 63
  let b = $code/63*supply
  alter vd0 dc = $&b
  alter vd1 dc = $&b
  alter vd2 dc = $&b
  alter vd3 dc = $&b
  alter vd4 dc = $&b
  alter vd5 dc = $&b
  ac dec 40 100k 10g
  let t = -v(sig)/v(sa)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  echo "pm_code$code = $&pm"
  if pm < worst
    let worst = pm
  end
  destroy
end
echo "pm_deg = $&worst"

* current transfer, loop closed
alter VT ac = 0
alter IIN ac = 1
let hpeak = 0
foreach code 0 63
  let b = $code/63*supply
  alter vd0 dc = $&b
  alter vd1 dc = $&b
  alter vd2 dc = $&b
  alter vd3 dc = $&b
  alter vd4 dc = $&b
  alter vd5 dc = $&b
  ac dec 40 100k 1g
  let h = mag(i(vis2)/i(vsp))
  let hrel = h/h[0]
  let hmax = vecmax(hrel)
  echo "h_peak_code$code = $&hmax"
  if hmax > hpeak
    let hpeak = hmax
  end
  destroy
end
echo "h_peak = $&hpeak"
.endc
.end
