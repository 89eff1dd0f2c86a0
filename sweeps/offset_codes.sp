offset_codes: output offset against code, servo integrating and servo held
* ---------------------------------------------------------------------------
* offset_codes.sp  Output offset over the 64 codes, servo on and held
* ---------------------------------------------------------------------------
* Integrating: at every code the hold node is forced, through RH, to the
* level the integrator settles to there, found with AZ low as in thd.sp, and
* AZ is high. Held: the hold node is forced to the level found at code 63,
* and AZ is low, as between holds in the sequencer's cycle. An operating
* point with H left free falls back to ngspice's transient fallback at some
* codes and corners (doc/failures.md 70). Writes offset_codes.txt: code,
* integrating, held (uA).
.include spice/kitegain.spice
.include benches/env.inc
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
IIN vs src dc 0
VHOLD hold 0 0
RH xdut.xservo.h hold 1e15
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
.option gminsteps=-1 rshunt=1e10 noopiter

.control
let supply = 0
let code = 0
let vh = 0
let on = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let onv = vector(64)
let supply = @vdd[dc]

* the code-63 hold voltage
alter vd0 dc = $&supply
alter vd1 dc = $&supply
alter vd2 dc = $&supply
alter vd3 dc = $&supply
alter vd4 dc = $&supply
alter vd5 dc = $&supply
let hlo = 0
let hhi = 0
let hset = 0
let hstep = 0
let hk = 0
let hn = 0
let hsupply = supply
alter vaz dc = 0
alter rh = 1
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
let vh = hset

echo "code integrating held" > offset_codes.txt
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

  alter vaz dc = 0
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
  alter vaz dc = $&supply
  op
  let on = (i(vop) - i(von))/2*1e6
  destroy

  alter vaz dc = 0
  alter vhold dc = $&vh
  alter rh = 1
  op
  let held = (i(vop) - i(von))/2*1e6
  echo "$&code $&on $&held" >> offset_codes.txt
  destroy
  let code = code + 1
end
echo "hold_v = $&vh"
.endc
.end
