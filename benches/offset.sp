offset: output offset and DC current into S at maximum gain, no signal
* ---------------------------------------------------------------------------
* offset.sp  DC output current and DC current into S, code 63
* ---------------------------------------------------------------------------
.include spice/kitegain.spice
.include benches/env.inc
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
IIN vs src dc 0
VD0 d0 0 {vdd}
VD1 d1 0 {vdd}
VD2 d2 0 {vdd}
VD3 d3 0 {vdd}
VD4 d4 0 {vdd}
VD5 d5 0 {vdd}

* The servo integrates only while the code is held at 63 (tgc_seq's az) and
* holds its capacitor otherwise. H is driven through RHOLD by VHOLD at the
* level the integrator settles to at code 63: a bisection, with az low, for
* the level at which the OTA's output current, which XSWB carries from O to
* the follower's output OB, changes sign, so that closing az leaves no
* current into the hold capacitor. An operating point with H left free has
* no reliable solution: source stepping fails, and ngspice's
* transient fallback ends long before the integrator settles
* (doc/failures.md 59). RHOLD is 1 Tohm until the control closes it.
VHOLD hold 0 dc 0
RHOLD hold xdut.xservo.h 1e15
* Source stepping, not gmin stepping: with H held, gmin stepping failed before
* source stepping at every point of trial runs.
* rshunt 10 Gohm from every node, the sign-off's 1 Tohm narrowed, as in the
* gain bench: with 1 Tohm points of the bisection fell back to the transient
* operating point (doc/failures.md 59).
.option gminsteps=-1 rshunt=1e10
* The bisection weighs the OTA's output current where it leaves O through
* XSWB, so that only O's own 10 Gohm shunt, about 50 pA, stands against it;
* weighed at H, the shunts of H, HC, HM and O moved the settled offset by
* 0.57 uA at tt (doc/failures.md 64).
.option method=gear reltol=1e-4

.control
* servo's settled level at code 63, then H held there, az high
let hlo = 0
let hhi = 0
let hmid = 0
let hset = 0
let oerr = 0
let hstep = 0
let hsupply = @vdd[dc]
alter vd0 dc = $&hsupply
alter vd1 dc = $&hsupply
alter vd2 dc = $&hsupply
alter vd3 dc = $&hsupply
alter vd4 dc = $&hsupply
alter vd5 dc = $&hsupply
alter vaz dc = 0
alter rhold = 1
let hhi = hsupply
while hstep < 16
  let hmid = (hlo + hhi)/2
  alter vhold dc = $&hmid
  op
  let oerr = v(xdut.xservo.o) - v(xdut.xservo.ob)
  if oerr > 0
    let hlo = hmid
  else
    let hhi = hmid
  end
  destroy
  let hstep = hstep + 1
end
let hset = (hlo + hhi)/2
alter vhold dc = $&hset
echo "servo_hold_v = $&hset"
alter vaz dc = $&hsupply
tran 2n 4u
meas tran ip avg i(vop) from=3u to=4u
meas tran in avg i(von) from=3u to=4u
meas tran is avg i(viin) from=3u to=4u
let iout_ua = abs(ip - in)/2*1e6
let s_dc_ua = abs(is)*1e6
let outp_ua = ip*1e6
let outn_ua = in*1e6
echo "outp_ua = $&outp_ua"
echo "outn_ua = $&outn_ua"
echo "iout_ua = $&iout_ua"
echo "s_dc_ua = $&s_dc_ua"
.endc
.end
