idd: supply current after start-up at codes 0 and 63, whole and by block
* ---------------------------------------------------------------------------
* idd.sp  Supply current from a transient, codes 0 then 63
* ---------------------------------------------------------------------------
* The bench's IB and IREF sources hang from the supply, so the figure holds
* the IP's VDD current and both pin currents. The blocks are placed here as
* kitegain places them, each on its own 0 V probe from VDD; what the probes
* do not see is the two pin sources.
.include spice/core.spice
.include spice/routes.spice
.include benches/env.inc

* supply probes
VPBIAS vdd vdd_bias 0
VPDAC  vdd vdd_dac  0
VPRGC  vdd vdd_rgc  0
VPCORE vdd vdd_core 0
VPSERVO vdd vdd_servo 0

* the channel, as in kitegain
xbias vdd_bias 0 ib vbn vbp vbt vbtp pwrdn bias
xdac  vdd_dac  0 iref d0 d1 d2 d3 d4 d5 i2p i2n vtn pwrdn dac
xrgc  vdd_rgc  0 sig sig vs vbn vbtp is1 outn pwrdn rgc
xcore vdd_core 0 is1 sig i2p i2n outp outn vbn vbp vtn i3p i3n pwrdn core
xservo vdd_servo 0 outp outn i3p i3n az vbn vbp pwrdn servo
xroutes 0 vbn vbp vbt vbtp vtn i2p i2n i3p i3n is1 sig vs outp outn routes

IIN vs src dc 0
VD0 d0 0 pwl(0 0 4u 0 4.0001u {vdd})
VD1 d1 0 pwl(0 0 4u 0 4.0001u {vdd})
VD2 d2 0 pwl(0 0 4u 0 4.0001u {vdd})
VD3 d3 0 pwl(0 0 4u 0 4.0001u {vdd})
VD4 d4 0 pwl(0 0 4u 0 4.0001u {vdd})
VD5 d5 0 pwl(0 0 4u 0 4.0001u {vdd})
.option method=gear reltol=1e-4

.control
tran 2n 8u

* whole supply
meas tran i0 avg i(vdd) from=3u to=4u
meas tran i63 avg i(vdd) from=7u to=8u
let idd0 = -i0*1000
let idd63 = -i63*1000
let idd = idd0
if idd63 > idd0
  let idd = idd63
end
echo "idd_c0_ma = $&idd0"
echo "idd_c63_ma = $&idd63"
echo "idd_ma = $&idd"

* by block, in uA
meas tran bias0 avg i(vpbias) from=3u to=4u
meas tran bias63 avg i(vpbias) from=7u to=8u
meas tran dac0 avg i(vpdac) from=3u to=4u
meas tran dac63 avg i(vpdac) from=7u to=8u
meas tran rgc0 avg i(vprgc) from=3u to=4u
meas tran rgc63 avg i(vprgc) from=7u to=8u
meas tran core0 avg i(vpcore) from=3u to=4u
meas tran core63 avg i(vpcore) from=7u to=8u
meas tran servo0 avg i(vpservo) from=3u to=4u
meas tran servo63 avg i(vpservo) from=7u to=8u
let bias_c0 = bias0*1e6
let bias_c63 = bias63*1e6
let dac_c0 = dac0*1e6
let dac_c63 = dac63*1e6
let rgc_c0 = rgc0*1e6
let rgc_c63 = rgc63*1e6
let core_c0 = core0*1e6
let core_c63 = core63*1e6
let servo_c0 = servo0*1e6
let servo_c63 = servo63*1e6
let pins_c0 = idd0*1000 - bias_c0 - dac_c0 - rgc_c0 - core_c0 - servo_c0
let pins_c63 = idd63*1000 - bias_c63 - dac_c63 - rgc_c63 - core_c63 - servo_c63
echo "idd_bias_c0_ua = $&bias_c0"
echo "idd_dac_c0_ua = $&dac_c0"
echo "idd_rgc_c0_ua = $&rgc_c0"
echo "idd_core_c0_ua = $&core_c0"
echo "idd_servo_c0_ua = $&servo_c0"
echo "idd_pins_c0_ua = $&pins_c0"
echo "idd_bias_c63_ua = $&bias_c63"
echo "idd_dac_c63_ua = $&dac_c63"
echo "idd_rgc_c63_ua = $&rgc_c63"
echo "idd_core_c63_ua = $&core_c63"
echo "idd_servo_c63_ua = $&servo_c63"
echo "idd_pins_c63_ua = $&pins_c63"
.endc
.end
