loop: positive-feedback loop gain over frequency and all 64 codes
* ---------------------------------------------------------------------------
* loop.sp  Return ratio of the multiplier loop at S
* ---------------------------------------------------------------------------
* The blocks are placed here, not through kitegain, so the feedback wire from
* the core to S runs through the probe VRET. The wire keeps its quiescent
* current, and its driver is a current source (the feedback copy), so the
* return ratio is T = i_ret/(i_in + i_ret), with i_in the current injected
* at S through the source impedance.
.include spice/core.spice
.include benches/env.inc
xbias vdd 0 ib vbn vbp vbt vbtp bias
xdac  vdd 0 iref d0 d1 d2 d3 d4 d5 i2p i2n vtn dac
xrgc  vdd 0 sig sig vs vbn vbtp is1 outn rgc
xcore vdd 0 is1 fb i2p i2n outp outn vbn vbp vtn core
VRET fb sig 0
IIN vs src dc 0 ac 1
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0

.control
let supply = 0
let code = 0
let peak = 0
let tdc0 = 0
let tdc63 = 0
let here = 0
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
  ac dec 10 100k 2g
  let t = i(vret)/(i(viin) + i(vret))
  let here = vecmax(mag(t))
  if here > peak
    let peak = here
  end
  if code = 0
    let tdc0 = real(t[0])
  end
  if code = 63
    let tdc63 = real(t[0])
  end
  destroy
  let code = code + 1
end
echo "t_dc_c0 = $&tdc0"
echo "t_dc_c63 = $&tdc63"
echo "peak_mag = $&peak"
.endc
.end
