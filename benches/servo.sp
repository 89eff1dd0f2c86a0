servo: signed servo loop, its high-pass corner and the supply rejection
* ---------------------------------------------------------------------------
* servo.sp  Servo loop sign, high-pass corner and supply rejection
* ---------------------------------------------------------------------------
* A test current into the hold node H sees the hold capacitor in parallel
* with the loop: Y = 1/v(H) = jwC + g, where g is the current the loop draws
* back per volt on H. g > 0 is negative feedback, and the loop's signed
* unity-gain frequency is f_u = g/(2 pi C) = f Re(Y)/Im(Y). The operating
* point stays the servo's settled state at each code, since the test current
* has no DC part.
.include spice/kitegain.spice
.include benches/env.inc
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
IIN vs src dc 0 ac 0
IH 0 xdut.xservo.h dc 0 ac 0
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
.option gminsteps=-1

.control
let supply = 0
let fu_min = 1e12
let b = 0
let v = 0
let supply = @vdd[dc]

* signed loop at five codes
alter ih acmag = 1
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
  ac lin 1 1k 1k
  let y = 1/v(xdut.xservo.h)
  let fu = 1e3*real(y)/imag(y)
  let fu_now = fu
  echo "fu_hz_c$code = $&fu_now"
  if fu_now < fu_min
    let fu_min = fu_now
  end
  destroy
end
alter ih acmag = 0
echo "fu_min_hz = $&fu_min"

* high-pass corner at code 63, where the last loop left the code
alter iin acmag = 1
ac dec 40 100 1meg
let g = mag((i(vop) - i(von))/2)/mag(i(viin))
let gdb = db(g)
meas ac g100k find gdb at=100k
let gcorner = g100k - 3
meas ac fc when gdb=gcorner cross=1
let corner_khz = fc/1000
echo "corner_khz = $&corner_khz"
destroy

* supply rejection at 1 MHz, code 63: 1 V of ripple, printed per mV
alter iin acmag = 0
alter vdd acmag = 1
ac lin 1 1meg 1meg
let psr = mag((i(vop) - i(von))/2)*1e3
let psr_now = psr
echo "psr_ua_per_mv = $&psr_now"
.endc
.end
