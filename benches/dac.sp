* ---------------------------------------------------------------------------
* dac.sp  DAC transfer over all 64 codes
* ---------------------------------------------------------------------------
.param vdd=1.2
.csparam vddc={vdd}

Vdd vdd 0 {vdd}

* reference source, 1 Mohm || 0.2 pF from the supply
Iref vdd iref 30u
Rref vdd iref 1meg
Cref vdd iref 0.2p

* code bits
Vb0 d0 0 0
Vb1 d1 0 0
Vb2 d2 0 0
Vb3 d3 0 0
Vb4 d4 0 0
Vb5 d5 0 0

* multiplier tails held at a fixed level
Vp i2p 0 0.3
Vn i2n 0 0.3

Xdut vdd 0 iref d0 d1 d2 d3 d4 d5 i2p i2n vtn pwrdn dac
VPWRDN pwrdn 0 0

* a pair tail of 12 NMOS tail units on VTN, drain held at 0.25 V
Vtail tail 0 0.25
Xtail tail vtn 0 0 sg13_lv_nmos w=12u l=1u ng=12 m=1

.control
let ip = vector(64)
let in = vector(64)
let supply = vector(64)
let pin = vector(2)
let iu = vector(2)
let sumdev = vector(2)
let inl = vector(2)
let dnlmin = vector(2)
let idd = vector(2)
let tailcurrent = vector(64)
let itail = 0
let tailspread = 0

* Working vectors are made before any analysis, in the constant plot, so they
* outlive each analysis's plot, which is destroyed after use. A name is looked
* up in the analysis's plot first, so no working vector may share a node's name
* (a vector named after the node TAIL was once written past its end).
let pass = 0
let code = 0
let iset = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let bit5 = 0
let lsb = 0
let ramp = vector(64)
let line = vector(64)
let steps = vector(63)
let total = vector(64)

foreach vout 0.30 0.45
  alter vp dc = $vout
  alter vn dc = $vout

  * The source's own resistance would add (vdd - V(IREF))/1 Mohm to the pin
  * current, so the source is trimmed to deliver exactly 30 uA at the pin.
  alter iref dc = 30u
  op
  let iset = 30e-6 - (vddc - v(iref))/1e6
  destroy
  alter iref dc = $&iset

  let code = 0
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
    let tailcurrent[code] = -i(vtail)
    let pin[pass] = (vddc - v(iref))/1e6 + iset
    destroy
    let code = code + 1
  end

  * figures of this pass
  let lsb = (ip[63] - ip[0])/63
  let line = ip[0] + ramp*lsb
  let steps = (ip[1,63] - ip[0,62])/lsb
  let total = ip + in
  let iu[pass] = ip[63]/63
  let sumdev[pass] = 100*vecmax(abs(total - mean(total)))/mean(total)
  let inl[pass] = vecmax(abs(ip - line))/lsb
  let dnlmin[pass] = vecmin(steps)
  let idd[pass] = vecmax(supply)
  if pass = 0
    let itail = mean(tailcurrent)
    let tailspread = 100*(vecmax(tailcurrent) - vecmin(tailcurrent))/itail
  end
  let pass = pass + 1
end

* outputs at 0.30 V
let iu_ua = iu[0]*1e6
let sum_dev_pct = sumdev[0]
let inl_lsb = inl[0]
let dnl_min_lsb = dnlmin[0]
let idd_ua = idd[0]*1e6
let iref_ua = pin[0]*1e6
echo "iu_ua = $&iu_ua"
echo "sum_dev_pct = $&sum_dev_pct"
echo "inl_lsb = $&inl_lsb"
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"

* pair tail on VTN, 72 Iu = 43.2 uA by design
let itail_ua = itail*1e6
let itail_code_pct = tailspread
echo "itail_ua = $&itail_ua"
echo "itail_code_pct = $&itail_code_pct"

* outputs at 0.45 V, the top of the tail window
let iu_045_ua = iu[1]*1e6
let sum_dev_045_pct = sumdev[1]
let inl_045_lsb = inl[1]
let dnl_min_045_lsb = dnlmin[1]
let compliance_pct = 100*(iu[1] - iu[0])/iu[0]
echo "iu_045_ua = $&iu_045_ua"
echo "sum_dev_045_pct = $&sum_dev_045_pct"
echo "inl_045_lsb = $&inl_045_lsb"
echo "dnl_min_045_lsb = $&dnl_min_045_lsb"
echo "compliance_pct = $&compliance_pct"
.endc

.end
