loop: positive-feedback loop gain over frequency and all 64 codes
* ---------------------------------------------------------------------------
* loop.sp  Return ratio of the multiplier loop at S
* ---------------------------------------------------------------------------
* The blocks are placed here, not through kitegain, so the feedback wire from
* the core to S runs through the probe VRET. The wire keeps its quiescent
* current, and its driver is a current source (the feedback copy), so the
* return ratio is T = i_ret/(i_in + i_ret), with i_in the current injected
* at S through the source impedance.
* The same runs split the output at 100 kHz (review R15). With i_s = i_in +
* i_ret, the current through the rgc, the output is iout = a i_s + b i_ret:
* a is the feed-forward of i_s through the rgc's copies, b the feed-forward
* copy of the multiplier's output against the feedback copy that makes i_ret.
* Both are fixed over the code, so codes 0 and 63, where T = i_ret/i_s has
* opposite signs, give b = (g63 - g0)/(T63 - T0) and a = g63 - b T63, with
* g = iout/i_s. The two points go to ffmatch.txt; tools/measure.py ffmatch
* prints ff_fb_err_pct, |b - 1| in percent with the output's sign from a.
.include spice/core.spice
.include spice/routes.spice
.include benches/env.inc
xbias vdd 0 ib vbn vbp vbt vbtp pwrdn bias
xdac  vdd 0 iref d0 d1 d2 d3 d4 d5 i2p i2n vtn pwrdn dac
xrgc  vdd 0 sig sig vs vbn vbtp is1 outn pwrdn rgc
xcore vdd 0 is1 fb i2p i2n outp outn vbn vbp vtn i3p i3n pwrdn core
xservo vdd 0 outp outn i3p i3n az vbn vbp pwrdn servo
xroutes 0 vbn vbp vbt vbtp vtn i2p i2n i3p i3n is1 fb vs outp outn routes
VRET fb sig 0
IIN vs src dc 0 ac 1
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0

* The servo integrates only while the code is held at 63 (tgc_seq's az) and
* holds its capacitor otherwise. H is driven through RHOLD by VHOLD at the
* level the integrator settles to at code 63, found with az low as
* the level at which the OTA's output current, which XSWB carries from O to
* the follower's output OB, changes sign, so that closing az leaves no
* current into the hold capacitor. An operating point with H left free has
* no reliable solution: source stepping fails, and ngspice's
* transient fallback ends long before the integrator settles
* (doc/failures.md 59). RHOLD is 1 Tohm until the control closes it.
VHOLD hold 0 dc 0
RHOLD hold xservo.h 1e15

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
* Source stepping, not gmin stepping, for the 64 operating points: each one
* of the extracted channel failed its direct Newton start, and gmin stepping
* took about 2.6 s a point against 0.5 s. Run once over this bench and the
* other 64-code bench at every corner and mismatch sample, it gave the same
* gains within 4e-5 and the same row figures. The start-up bench keeps gmin
* stepping: its held start failed to solve by source stepping at ss_cold.

.control
* servo's settled level at code 63, then H held there
let hlo = 0
let hhi = 0
let hset = 0
let hstep = 0
let hk = 0
let hn = 0
let hsupply = @vdd[dc]
alter vd0 dc = $&hsupply
alter vd1 dc = $&hsupply
alter vd2 dc = $&hsupply
alter vd3 dc = $&hsupply
alter vd4 dc = $&hsupply
alter vd5 dc = $&hsupply
alter vaz dc = 0
alter rhold = 1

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
echo "servo_hold_v = $&hset"

let supply = 0
let code = 0
let peak = 0
let tdc0 = 0
let tdc63 = 0
let g0 = 0
let g63 = 0
let here = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
* the supply from its source, with no operating point of its own
let supply = @vdd[dc]
* Gmin stepping ahead of source stepping for the 64 points: at tt, mismatch
* sample 7, the point at code 47 found no solution by source stepping alone
* and its transient fallback failed; after a failed gmin stepping, source
* stepping solved it.
option gminsteps=10
while code < 64
  let b0 = (floor(code/1)  - 2*floor(code/2))*supply
  let b1 = (floor(code/2)  - 2*floor(code/4))*supply
  let b2 = (floor(code/4)  - 2*floor(code/8))*supply
  let b3 = (floor(code/8)  - 2*floor(code/16))*supply
  let b4 = (floor(code/16) - 2*floor(code/32))*supply
  let b5 = (floor(code/32) - 2*floor(code/64))*supply
  alter vd0 dc = $&b0
  alter vd1 dc = $&b1
  alter vd2 dc = $&b2
  alter vd3 dc = $&b3
  alter vd4 dc = $&b4
  alter vd5 dc = $&b5
  ac dec 10 100k 2g
  let t = i(vret)/(i(viin) + i(vret))
  let here = vecmax(mag(t))
  if here > peak
    let peak = here
  end
  let g = ((i(vop) - i(von))/2)/(i(viin) + i(vret))
  if code = 0
    let tdc0 = real(t[0])
    let g0 = real(g[0])
  end
  if code = 63
    let tdc63 = real(t[0])
    let g63 = real(g[0])
  end
  destroy
  let code = code + 1
end
echo "t_dc_c0 = $&tdc0"
echo "t_dc_c63 = $&tdc63"
echo "peak_mag = $&peak"
echo "code t g" > ffmatch.txt
echo "0 $&tdc0 $&g0" >> ffmatch.txt
echo "63 $&tdc63 $&g63" >> ffmatch.txt
.endc
.end
