servo: signed servo loop, its high-pass corner and the supply rejection
* ---------------------------------------------------------------------------
* servo.sp  Servo loop sign, high-pass corner and supply rejection
* ---------------------------------------------------------------------------
* At each code the servo's hold node H is driven through RHOLD (1 ohm) by
* VHOLD at the level the integrator settles to, found with az low by a coarse
* and a fine DC sweep of VHOLD (doc/failures.md 67) as the level at which the OTA's output current, which XSWB carries from O to
* the follower's output OB, changes sign, so that closing az leaves no
* current into the hold capacitor. An operating point with H left free has
* no reliable solution: source stepping fails, and ngspice's
* transient fallback ends long before the integrator settles
* (doc/failures.md 59).
* With az high, an AC volt on VHOLD gives Y_on = i/v(H) = Y_hold + g, where
* Y_hold is the hold network's own admittance and g the current the loop
* draws back per volt on H; with az low it gives Y_hold alone. g > 0 is
* negative feedback, and the loop's signed unity-gain frequency is
* f_u = g/(2 pi C) = f Re(Y_on)/Im(Y_on). The channel's output with the loop
* closed is its open output times Y_hold/Y_on, so the high-pass corner is
* where |Y_hold/Y_on| falls to 1/sqrt(2).
.include spice/kitegain.spice
.include benches/env.inc
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
IIN vs src dc 0 ac 0
VHOLD hold 0 dc 0 ac 0
RHOLD hold xdut.xservo.h 1
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
* rshunt 10 Gohm from every node, the sign-off's 1 Tohm narrowed: at ss_hot
* the point at code 6 found no solution by source stepping and its transient
* fallback stopped at node IB, and with 10 Gohm the points at codes 5 to 7
* solved by source stepping (doc/failures.md 59). It is 0.1 nA a volt against
* the channel's smallest branch, the servo's tail of about 70 nA.
.option gminsteps=-1 rshunt=1e10 noopiter
* noopiter: the direct Newton start failed at every point of the extracted
* channel and cost about 100 iterations a point before source stepping.
* The search weighs the OTA's output current where it leaves O through
* XSWB, so that only O's own 10 Gohm shunt, about 50 pA, stands against it;
* weighed at H, the shunts of H, HC, HM and O moved the settled offset by
* 0.57 uA at tt (doc/failures.md 64).

.control
let supply = 0
let fu_min = 1e12
let b = 0
let v = 0
let hlo = 0
let hhi = 0
let hk = 0
let hn = 0
let hsupply = 0
let hset = 0
let hstep = 0
let yon = 0
let supply = @vdd[dc]

* signed loop at five codes
foreach code 0 15 31 32 63
  let b = floor($code/1) - 2*floor($code/2)
  let v = b*supply
  alter vd0 dc = $&v
  let b = floor($code/2) - 2*floor($code/4)
  let v = b*supply
  alter vd1 dc = $&v
  let b = floor($code/4) - 2*floor($code/8)
  let v = b*supply
  alter vd2 dc = $&v
  let b = floor($code/8) - 2*floor($code/16)
  let v = b*supply
  alter vd3 dc = $&v
  let b = floor($code/16) - 2*floor($code/32)
  let v = b*supply
  alter vd4 dc = $&v
  let b = floor($code/32) - 2*floor($code/64)
  let v = b*supply
  alter vd5 dc = $&v
  * settled level at this code
  alter vaz dc = 0
  alter vhold acmag = 0
  let hsupply = supply
  * bracket over the middle half of the supply, else over all of it
  let hlo = 0.25*hsupply
  let hhi = 0.75*hsupply
  let hstep = hsupply/100
  dc vhold $&hlo $&hhi $&hstep
  let herr = v(xdut.xservo.o) - v(xdut.xservo.ob)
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
    let herr = v(xdut.xservo.o) - v(xdut.xservo.ob)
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
    let herr = v(xdut.xservo.o) - v(xdut.xservo.ob)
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
  * loop closed: Y_on at 1 kHz
  alter vaz dc = $&supply
  alter vhold acmag = 1
  ac lin 1 1k 1k
  let y = -i(vhold)/v(xdut.xservo.h)
  let fu = 1e3*real(y)/imag(y)
  let fu_now = fu
  echo "fu_hz_c$code = $&fu_now"
  if fu_now < fu_min
    let fu_min = fu_now
  end
  destroy
end
echo "fu_min_hz = $&fu_min"

* high-pass corner at code 63, where the last loop left the code and H;
* yon lives in the constant plot, made before any analysis
ac dec 40 10 1meg
let yon = -i(vhold)/v(xdut.xservo.h)
destroy
alter vaz dc = 0
ac dec 40 10 1meg
let yhold = -i(vhold)/v(xdut.xservo.h)
let closed = mag(yhold/yon)
meas ac fc when closed=0.707107 cross=1
let corner_khz = fc/1000
echo "corner_khz = $&corner_khz"
destroy
alter vaz dc = $&supply
alter vhold acmag = 0

* supply rejection at 1 MHz, code 63: 1 V of ripple, printed per mV
alter vdd acmag = 1
ac lin 1 1meg 1meg
let psr = mag((i(vop) - i(von))/2)*1e3
let psr_now = psr
echo "psr_ua_per_mv = $&psr_now"
.endc
.end
