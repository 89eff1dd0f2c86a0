pd: power-down current, and the wake-up of gain and offset after 1 ms down
* ---------------------------------------------------------------------------
* pd.sp  Code 63, a 2 MHz tone, PWRDN high from 10 us to 1.01 ms
* ---------------------------------------------------------------------------
* The blocks are placed here as kitegain places them, each on its own 0 V
* probe from VDD, so the transient splits the down current by block. The
* bench's IB and IREF and the tone go off with PWRDN, as the chip's shared
* reference and a muted transducer would; the tone is a B source, zero at the
* operating point, so source stepping need not scale it. The servo integrates (AZ high) at
* the start and after the wake-up, as when the sequencer holds code 63.
* After the transient an operating point in the down state gives every
* transistor's terminal currents, which tools/pd_split.py sums at VDD. It
* floats the held nodes, so ngspice may reach it only by its transient
* fallback, which runs the sources' PWLs: both their DC values and their
* PWLs are set to the down state.
.include spice/core.spice
.include spice/routes.spice
.include benches/env.inc

* supply probes
VPBIAS  vdd vdd_bias  0
VPDAC   vdd vdd_dac   0
VPRGC   vdd vdd_rgc   0
VPCORE  vdd vdd_core  0
VPSERVO vdd vdd_servo 0

* the channel, as in kitegain
xbias  vdd_bias  0 ib vbn vbp vbt vbtp pwrdn bias
xdac   vdd_dac   0 iref d0 d1 d2 d3 d4 d5 i2p i2n vtn pwrdn dac
xrgc   vdd_rgc   0 sig sig vs vbn vbtp is1 outn pwrdn rgc
xcore  vdd_core  0 is1 sig i2p i2n outp outn vbn vbp vtn i3p i3n pwrdn core
xservo vdd_servo 0 outp outn i3p i3n az vbn vbp pwrdn servo
xroutes 0 vbn vbp vbt vbtp vtn i2p i2n i3p i3n is1 sig vs outp outn routes

* 1 uA at 2 MHz into the input, muted while down
BSIG vs src I = 1u * sin(2 * pi * 2e6 * time) * (1 - min(max(v(pwrdn) / {vdd}, 0), 1))
VD0 d0 0 {vdd}
VD1 d1 0 {vdd}
VD2 d2 0 {vdd}
VD3 d3 0 {vdd}
VD4 d4 0 {vdd}
VD5 d5 0 {vdd}
.option method=gear reltol=1e-4
.csparam vpd = {vdd}

.control
set num_threads=1
alter @vpwrdn[pwl] = [ 0 0 10u 0 10.002u $&vpd 1.01m $&vpd 1.010002m 0 ]
alter @iib[pwl] = [ 0 30u 10u 30u 10.002u 0 1.01m 0 1.010002m 30u ]
alter @iiref[pwl] = [ 0 30u 10u 30u 10.002u 0 1.01m 0 1.010002m 30u ]
save vdd#branch vpbias#branch vpdac#branch vprgc#branch vpcore#branch vpservo#branch vop#branch von#branch pwrdn
tran 10n 1.04m 0 1u

* down current, whole and by block, over the last 100 us down
meas tran ipd avg i(vdd) from=0.91m to=1.01m
meas tran ibias avg i(vpbias) from=0.91m to=1.01m
meas tran idac avg i(vpdac) from=0.91m to=1.01m
meas tran irgc avg i(vprgc) from=0.91m to=1.01m
meas tran icore avg i(vpcore) from=0.91m to=1.01m
meas tran iservo avg i(vpservo) from=0.91m to=1.01m
let down_ua = -ipd*1e6
let down_bias_ua = ibias*1e6
let down_dac_ua = idac*1e6
let down_rgc_ua = irgc*1e6
let down_core_ua = icore*1e6
let down_servo_ua = iservo*1e6
echo "idd_down_ua = $&down_ua"
echo "idd_down_bias_ua = $&down_bias_ua"
echo "idd_down_dac_ua = $&down_dac_ua"
echo "idd_down_rgc_ua = $&down_rgc_ua"
echo "idd_down_core_ua = $&down_core_ua"
echo "idd_down_servo_ua = $&down_servo_ua"

* differential output current for the wake-up fit
let iout = (i(vop) - i(von))/2
set wr_singlescale
set wr_vecnames
wrdata pd.txt iout

* every transistor's terminal currents in the down state
alter vpwrdn dc = $&vpd
alter iib dc = 0
alter iiref dc = 0
alter @vpwrdn[pwl] = [ 0 $&vpd 1 $&vpd ]
alter @iib[pwl] = [ 0 0 1 0 ]
alter @iiref[pwl] = [ 0 0 1 0 ]
op
let down_op_ua = -i(vdd)*1e6
echo "idd_down_op_ua = $&down_op_ua"
show all : ide ise ibe ige > pd_devices.txt
.endc
.end
