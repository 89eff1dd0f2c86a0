servo_alone: own supply current of the servo block alone, integrating
* ---------------------------------------------------------------------------
* servo_alone.sp  Own supply current of the servo block alone
* ---------------------------------------------------------------------------
* The slice units' current leaves through I3N and I3P into the fold nodes,
* which carried it before the servo took it, so it is taken off the
* block's supply current.

* supply, its probe, and the pins
VDD    vdd 0 {vdd}
VPS    vdd vdd_servo 0
VAZ    az 0 {vdd}
VPWRDN pwrdn 0 0
XDUT vdd_servo 0 outp outn i3p i3n az vbn vbp pwrdn servo

* bias lines from unit diodes at the bias block's density
IBN vdd vbn 30u
XNB vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=4 m=1
IBP vbp 0 30u
XPB vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1

* outputs at the loads' common level, fold nodes at their level in the core
VOP outp 0 0.6
VON outn 0 0.6
VFN i3n 0 0.7
VFP i3p 0 0.7

.control
op
let own_ua = 1e6*(i(vps) - i(vfn) - i(vfp))
echo "own_ua = $&own_ua"
.endc
.end
