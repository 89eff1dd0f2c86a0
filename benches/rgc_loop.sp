rgc_loop: phase margin of the regulated cascode inside the closed channel
* ---------------------------------------------------------------------------
* rgc_loop.sp  Local loop of the rgc, opened at its amplifier input
* ---------------------------------------------------------------------------
* The whole channel is closed but for the wire from S to the amplifier input
* SA, where VT injects in series. S is low impedance and SA a gate, so
* T = -v(S)/v(SA) is the return ratio. With VT shorted and the source driving,
* the rgc's current transfer is the full copy at IS2 over the current into S
* (probes VSP and VIS2), and its peak over frequency is printed against its
* value at 100 kHz. At each code H is held through 1 ohm at the level the
* integrator settles to there with AZ high, found as in thd.sp: with H left
* free the operating point at ff_cold fell back to ngspice's transient
* fallback, which leaves H where it started (doc/failures.md 70).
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
VHOLD hold 0 dc 0
RHOLD hold xservo.h 1

.control
let supply = @vdd[dc]
let worst = 1000
let pm = 0
let hs0 = 0
let hs63 = 0
let hlo = 0
let hhi = 0
let hset = 0
let hstep = 0
let hk = 0
let hn = 0
let hsupply = @vdd[dc]
foreach code 0 63
  let b = $code/63*supply
  alter vd0 dc = $&b
  alter vd1 dc = $&b
  alter vd2 dc = $&b
  alter vd3 dc = $&b
  alter vd4 dc = $&b
  alter vd5 dc = $&b
  * servo's settled level at this code, found with AZ low as in thd.sp
  option gminsteps=-1 rshunt=1e10 noopiter
  alter vaz dc = 0
  * Two DC sweeps of VHOLD, coarse then fine, in place of a bisection of 16
  * operating points that each solved from scratch: a sweep's later points
  * start from their neighbour's solution (doc/failures.md 67).
  * bracket over the middle half of the supply, else over all of it
  let hlo = 0.25*hsupply
  let hhi = 0.75*hsupply
  let hstep = hsupply/100
  dc vhold $&hlo $&hhi $&hstep
  let herr = v(xservo.o) - v(xservo.ob)
  let hv = v(hold)
  let hn = length(herr)
  let hk = 1
  if herr[0] <= 0
    let hk = hn
  end
  while hk < hn
    if herr[hk] <= 0
      break
    end
    let hk = hk + 1
  end
  if hk >= hn
    destroy
    let hstep = hsupply/60
    dc vhold 0 $&hsupply $&hstep
    let herr = v(xservo.o) - v(xservo.ob)
    let hv = v(hold)
    let hn = length(herr)
    let hk = 1
    while hk < hn
      if herr[hk] <= 0
        break
      end
      let hk = hk + 1
    end
  end
  let hlo = hv[hn-1]
  let hhi = hv[hn-1]
  if hk < hn
    let hlo = hv[hk-1]
    let hhi = hv[hk]
  end
  if herr[0] <= 0
    let hlo = hv[0]
    let hhi = hv[0]
  end
  destroy

  * fine sweep over the bracket, then the crossing between its two points
  let hset = hlo
  if hhi > hlo
    let hstep = (hhi - hlo)/50
    dc vhold $&hlo $&hhi $&hstep
    let herr = v(xservo.o) - v(xservo.ob)
    let hv = v(hold)
    let hn = length(herr)
    let hk = 1
    while hk < hn - 1
      if herr[hk] <= 0
        break
      end
      let hk = hk + 1
    end
    let hset = hv[hk-1] + (hv[hk] - hv[hk-1])*herr[hk-1]/(herr[hk-1] - herr[hk])
    if herr[0] <= 0
      let hset = hv[0]
    end
    destroy
  end
  alter vhold dc = $&hset
  echo "servo_hold_v_c$code = $&hset"
  alter vaz dc = $&hsupply
  option rshunt=1e12
  if $code = 0
    let hs0 = hset
  else
    let hs63 = hset
  end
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
  if $code = 0
    alter vhold dc = $&hs0
  else
    alter vhold dc = $&hs63
  end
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
