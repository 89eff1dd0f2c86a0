bias_alone: constant-gm unit current of the bias block alone after a cold start
* ---------------------------------------------------------------------------
* bias_alone.sp  Constant-gm current of the bias block alone
* ---------------------------------------------------------------------------
* Supply, IB and the load level ramp from zero in 1 us with nothing preset.
* The current is read in one NMOS unit at VBT over 28 to 30 us.

* ideal supply, IB and power-down level
VDD    vdd 0 pwl(0 0 1u {vdd})
IIB    0   ib pwl(0 0 1u 30u)
VPWRDN pwrdn 0 0

XBIAS vdd 0 ib vbn vbp vbt vbtp pwrdn bias

* one NMOS unit at VBT, drain at 0.6 V through a named probe
VLD ld 0 pwl(0 0 1u 0.6)
VLT ld dt 0
XLT dt vbt 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

.control
save v(vbt) i(vlt)
tran 5n 30u 0 5n uic
meas tran ibt avg i(vlt) from=28u to=30u
let ibt_ua = 1e6*ibt
echo "ibt_ua = $&ibt_ua"
.endc

.end
