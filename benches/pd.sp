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
* H and HC, behind XRZ, are held at the level the integrator settles to at
* code 63 through the operating point, found as in thd.sp, and let go at
* 20 ns: with H left free the operating point at ff_hot found no solution by
* gmin or source stepping, and ngspice's transient fallback started H near
* VSS (doc/failures.md 70). The down state's operating point holds them too.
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

* H and HC held through the operating point, 1 ohm on and 100 Tohm off
VHOLD hold 0 dc 0
VHOLDC holdc 0 dc 1 pwl(0 1 10n 1 20n 0)
SHOLD hold xservo.h holdc 0 swhold
SHOLDC hold xservo.hc holdc 0 swhold
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e14

.control
set num_threads=1

* servo's settled level at code 63, found with AZ low. The search runs with
* thd.sp's solver options, rshunt narrowed to 10 Gohm; the transient takes
* back the sign-off's 1 Tohm, which the held nodes see while down.
option gminsteps=-1 rshunt=1e10 noopiter
let hlo = 0
let hhi = 0
let hset = 0
let hstep = 0
let hk = 0
let hn = 0
let hsupply = @vdd[dc]
alter vaz dc = 0
* Two DC sweeps of VHOLD, coarse then fine, in place of a bisection of 16
* operating points that each solved from scratch: a sweep's later points
* start from their neighbour's solution (doc/failures.md 67).
* bracket over the middle half of the supply, else over all of it
let hlo = 0.25*hsupply
let hhi = 0.75*hsupply
let hstep = hsupply/100
dc vhold $&hlo $&hhi $&hstep
let herr = v(xservo.o) - v(xservo.ob)
let hv = v(hold)
let hn = length(herr)
let hk = 1
if herr[0] <= 0
  let hk = hn
end
while hk < hn
  if herr[hk] <= 0
    break
  end
  let hk = hk + 1
end
if hk >= hn
  destroy
  let hstep = hsupply/60
  dc vhold 0 $&hsupply $&hstep
  let herr = v(xservo.o) - v(xservo.ob)
  let hv = v(hold)
  let hn = length(herr)
  let hk = 1
  while hk < hn
    if herr[hk] <= 0
      break
    end
    let hk = hk + 1
  end
end
let hlo = hv[hn-1]
let hhi = hv[hn-1]
if hk < hn
  let hlo = hv[hk-1]
  let hhi = hv[hk]
end
if herr[0] <= 0
  let hlo = hv[0]
  let hhi = hv[0]
end
destroy

* fine sweep over the bracket, then the crossing between its two points
let hset = hlo
if hhi > hlo
  let hstep = (hhi - hlo)/50
  dc vhold $&hlo $&hhi $&hstep
  let herr = v(xservo.o) - v(xservo.ob)
  let hv = v(hold)
  let hn = length(herr)
  let hk = 1
  while hk < hn - 1
    if herr[hk] <= 0
      break
    end
    let hk = hk + 1
  end
  let hset = hv[hk-1] + (hv[hk] - hv[hk-1])*herr[hk-1]/(herr[hk-1] - herr[hk])
  if herr[0] <= 0
    let hset = hv[0]
  end
  destroy
end
alter vhold dc = $&hset
alter vhold dc = $&hset
echo "servo_hold_v = $&hset"
alter vaz dc = $&hsupply
option rshunt=1e12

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
