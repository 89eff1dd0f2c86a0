* ---------------------------------------------------------------------------
* bias.sp  Bias outputs into unit loads after start-up
* ---------------------------------------------------------------------------
* The supply ramps in 1 us with nothing preset. Currents and levels are taken
* over 28 to 30 us. The IB source is trimmed so that the pin takes 30 uA.

* block supply, and separate supplies for the loads and the IB source
VDD  vdd  0 pwl(0 0 1u {vdd})
VDDL vddl 0 pwl(0 0 1u {vdd})
VDDI vddi 0 pwl(0 0 1u {vdd})
VLD  ld   0 pwl(0 0 1u 0.6)
.csparam vddc={vdd}

* IB, 1 Mohm || 0.2 pF source
IIB vddi ib 30u
RIB vddi ib 1meg
CIB vddi ib 0.2p

XBIAS vdd 0 ib vbn vbp vbt vbtp pwrdn bias
VPWRDN pwrdn 0 0

* unit loads, drains at 0.6 V through named probes
VLN  ld  dn  0
XLN  dn  vbn  0    0    sg13_lv_nmos w=1u l=1u ng=1 m=1
VLP  dp  ld  0
XLP  dp  vbp  vddl vddl sg13_lv_pmos w=2u l=1u ng=1 m=1
VLT  ld  dt  0
XLT  dt  vbt  0    0    sg13_lv_nmos w=1u l=1u ng=1 m=1
VLTP dtp ld  0
XLTP dtp vbtp vddl vddl sg13_lv_pmos w=2u l=1u ng=1 m=1

* The start-up leg's current is read from a copy of XSU on SU, drain at the
* load level: the bias runs as its extraction, which renames its devices.
* (XSN, the leg's sense device, is a unit NMOS on VBT: XLT reads its current.)
VLS  ld  ds  0
XLS  ds  xbias.su 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1


.control
let iset = 30e-6
let trim = 0
while trim < 2
  reset
  alter iib dc = $&iset
  save v(ib) i(vdd) i(vln) i(vlp) i(vlt) i(vltp) i(vls)
  tran 5n 30u 0 5n uic
  meas tran vib avg v(ib) from=28u to=30u
  if trim < 1
    let iset = 30e-6 - (vddc - vib)/1e6
    destroy all
  end
  let trim = trim + 1
end

* pin current check
let ipin = iset + (vddc - vib)/1e6

* unit currents and levels
meas tran ibn avg i(vln) from=28u to=30u
meas tran ibp avg i(vlp) from=28u to=30u
meas tran ibt avg i(vlt) from=28u to=30u
meas tran ibtp avg i(vltp) from=28u to=30u
meas tran idd avg i(vdd) from=28u to=30u
meas tran ileg avg i(vls) from=28u to=30u


let ib_pin_ua = 1e6*ipin
let ibn_ua = 1e6*ibn
let ibp_ua = 1e6*ibp
let ibt_ua = 1e6*ibt
let ibtp_ua = 1e6*ibtp
let istart_pct = 100*abs(ileg/ibt)
let idd_ua = -1e6*idd
echo "ib_pin_ua = $&ib_pin_ua"
echo "ibn_ua = $&ibn_ua"
echo "ibp_ua = $&ibp_ua"
echo "ibt_ua = $&ibt_ua"
echo "ibtp_ua = $&ibtp_ua"
echo "istart_pct = $&istart_pct"
echo "idd_ua = $&idd_ua"
.endc

.end
