offset_codes: output offset against code, servo integrating and servo held
* ---------------------------------------------------------------------------
* offset_codes.sp  Output offset over the 64 codes, servo on and held
* ---------------------------------------------------------------------------
* Integrating: AZ high at every code, so each operating point is the servo's
* settled state at that code. Held: the hold node is forced, through RH, to
* the voltage it settled at in code 63, and AZ is low, as between holds in
* the sequencer's cycle. Writes offset_codes.txt: code, integrating, held (uA).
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
.option gminsteps=-1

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
op
let vh = v(xdut.xservo.h)
destroy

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

  alter vaz dc = $&supply
  alter rh = 1e15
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
