thd: distortion at maximum gain, 10 uA peak at 5 MHz
* ---------------------------------------------------------------------------
* thd.sp  Transient THD at code 63
* ---------------------------------------------------------------------------
.include spice/kitegain.spice
.include benches/env.inc
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
IIN vs src dc 0 sin(0 10u 5meg 0.2u)
VD0 d0 0 {vdd}
VD1 d1 0 {vdd}
VD2 d2 0 {vdd}
VD3 d3 0 {vdd}
VD4 d4 0 {vdd}
VD5 d5 0 {vdd}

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
RHOLD hold xdut.xservo.h 1e15
* Source stepping, not gmin stepping: with H held, gmin stepping failed before
* source stepping at every point of trial runs.
* rshunt 10 Gohm from every node, the sign-off's 1 Tohm narrowed, as in the
* gain bench: with 1 Tohm points of the bisection fell back to the transient
* operating point (doc/failures.md 59).
.option gminsteps=-1 rshunt=1e10 noopiter
* noopiter: the direct Newton start failed at every point of the extracted
* channel and cost about 100 iterations a point before source stepping.
* The search weighs the OTA's output current where it leaves O through
* XSWB, so that only O's own 10 Gohm shunt, about 50 pA, stands against it;
* weighed at H, the shunts of H, HC, HM and O moved the settled offset by
* 0.57 uA at tt (doc/failures.md 64).
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
* servo's settled level at code 63, then H held there, az high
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
echo "servo_hold_v = $&hset"
alter vaz dc = $&hsupply
* 0.2 us quiet, 7 cycles of signal, the last 5 judged. At tt this read
* -48.796 dBc, as did 1 us quiet, 10 cycles and a 0.2 ns step, in a
* quarter of the time (doc/failures.md 67).
tran 0.8n 1.6u 0 0.8n
let iout = (i(vop) - i(von))/2
linearize iout v(vs)
let vsnode = v(vs)
wrdata thd.txt iout vsnode
.endc
.end
