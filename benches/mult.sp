mult: multiplier gain x against code, the translinear law
* ---------------------------------------------------------------------------
* mult.sp  x(c) of the multiplier with the real DAC and bias
* ---------------------------------------------------------------------------
* IS1 is fed IB by six PMOS bias units, as the rgc's half copy feeds it, and
* takes the test signal beside it. The pair drains are held at the
* folded-node level.
* x = (dI3N - dI3P)/(2 dI_IS1) with the sign of the loop; it should read
* 0.01 (2c - 63). x_dev_pct is the largest |x - 0.01 (2c - 63)| as a share
* of 0.63, the value at code 63.
* mult is drawn inside the core, which the configuration lists in its place,
* so the block's own netlist comes in here.
.include build/netlist/mult.spice
.include benches/env.inc
xbias vdd 0 ib vbn vbp vbt vbtp pwrdn bias
xdac  vdd 0 iref d0 d1 d2 d3 d4 d5 i2p i2n vtn pwrdn dac
xmult vdd 0 is1 vbn vbp vtn i2p i2n i3p i3n pd mult
XFEED is1 vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=6 m=1
IFEED vdd is1 dc 0 ac 1
VI3P i3p 0 {vdd - 0.4}
VI3N i3n 0 {vdd - 0.4}
IIN vs src dc 0
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0

.control
let supply = 0
let code = 0
let x = 0
let ideal = 0
let worst = 0
let dev = 0
let x0 = 0
let x63 = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
op
let supply = v(vdd)
destroy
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
  ac lin 1 100k 100k
  * drain currents leave the held nodes into the pairs
  let x = real(i(vi3n) - i(vi3p))/2

  let ideal = 0.01*(2*code - 63)
  let dev = abs(x - ideal)/0.63*100
  if dev > worst
    let worst = dev
  end
  if code = 0
    let x0 = x
  end
  if code = 63
    let x63 = x
  end
  destroy
  let code = code + 1
end
echo "x_c0 = $&x0"
echo "x_c63 = $&x63"
echo "x_dev_pct = $&worst"
.endc
.end
