rgc_alone: phase margin of the rgc's local loop, block alone
* ---------------------------------------------------------------------------
* rgc_alone.sp  Local loop of the rgc by itself, 1.2 pF on S
* ---------------------------------------------------------------------------
* The bias lines come from unit diodes fed by ideal currents, VBN as the bias
* cell's IB diode and VBTP as its one PMOS unit at 5 uA. The copies end on
* ideal sources at their channel levels. S carries 50 kohm || 1.2 pF to VS,
* the source with the wiring and the core's feedback output beside it. The
* loop is opened at the amplifier input SA, where VT injects in series, so
* T = -v(s)/v(sa) is the return ratio.
VDD vdd 0 {vdd}
XDUT vdd 0 s sa vs vbn vbtp is1 is2 pwrdn rgc
VPWRDN pwrdn 0 0

* bias lines
IBN  vdd vbn 30u
XNB  vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=4 m=1
IBTP vbtp 0 5u
XPB  vbtp vbtp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

* source and loop break
RSRC s vs 50k
CSRC s vs 1.2p
VT   sa s dc 0 ac 1

* copies: IS1 at the splitter's level, IS2 at the output common mode
VIS1 is1 0 0.6
VIS2 is2 0 0.6
.option method=gear reltol=1e-4

.control
let pm = 0
ac dec 40 100k 10g
let t = -v(s)/v(sa)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
let fc_mhz = fc/1e6
echo "pm_deg = $&pm"
echo "fc_mhz = $&fc_mhz"
.endc
.end
