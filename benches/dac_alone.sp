dac_alone: steps of the drawn DAC over all 64 codes, ideal sources
* ---------------------------------------------------------------------------
* dac_alone.sp  DAC alone: smallest step over the 64 codes
* ---------------------------------------------------------------------------
.param vdd=1.2
.csparam vddc={vdd}

Vdd vdd 0 {vdd}

* reference from a supply of its own, so that idd_ua is the block's current
Vsource source 0 {vdd}
Iref source iref 30u

* code bits
Vb0 d0 0 0
Vb1 d1 0 0
Vb2 d2 0 0
Vb3 d3 0 0
Vb4 d4 0 0
Vb5 d5 0 0

* outputs held at the tails' level
Vp i2p 0 0.3
Vn i2n 0 0.3

Xdut vdd 0 iref d0 d1 d2 d3 d4 d5 i2p i2n vtn pwrdn dac
Vpwrdn pwrdn 0 0

.control
* Working vectors are made here, in the constant plot, so that they outlive
* each operating point's plot; none shares a node's name.
let ip = vector(64)
let in = vector(64)
let supply = vector(64)
let ramp = vector(64)
let line = vector(64)
let steps = vector(63)
let total = vector(64)
let code = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let bit5 = 0

while code < 64
  let bit0 = (code - 2*floor(code/2))*vddc
  let bit1 = (floor(code/2) - 2*floor(code/4))*vddc
  let bit2 = (floor(code/4) - 2*floor(code/8))*vddc
  let bit3 = (floor(code/8) - 2*floor(code/16))*vddc
  let bit4 = (floor(code/16) - 2*floor(code/32))*vddc
  let bit5 = floor(code/32)*vddc
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vb4 dc = $&bit4
  alter vb5 dc = $&bit5
  op
  let ip[code] = i(vp)
  let in[code] = i(vn)
  let supply[code] = -i(vdd)
  destroy
  let code = code + 1
end

* I2P sinks into Vp, so i(vp) rises with the code
let lsb = (ip[63] - ip[0])/63
let line = ip[0] + ramp*lsb
let steps = (ip[1,63] - ip[0,62])/lsb
let total = ip + in
let iu_ua = ip[63]/63*1e6
let dnl_min_lsb = vecmin(steps)
let inl_lsb = vecmax(abs(ip - line))/lsb
let sum_dev_pct = 100*vecmax(abs(total - mean(total)))/mean(total)
let idd_ua = vecmax(supply)*1e6
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "iu_ua = $&iu_ua"
echo "inl_lsb = $&inl_lsb"
echo "sum_dev_pct = $&sum_dev_pct"
echo "idd_ua = $&idd_ua"
.endc

.end
