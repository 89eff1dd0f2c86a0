thd_lines: THD at code 63 with the hold node where repeated lines leave it
* ---------------------------------------------------------------------------
* thd_lines.sp  THD at code 63 after repeated lines
* ---------------------------------------------------------------------------
* The sequencer's setting of the datasheet: a line every tline, and AZ high
* for taz of it, the code-63 hold (rate 24, hold 999 at 50 MHz). The hold
* node moves by under a millivolt a line, so after many lines it sits where
* the charge into it balances over a line:
*   taz I_on(V) + (tline - taz) I_off(V) = 0,
* with I_on the current into H at code 63 with AZ high (the OTA's correction
* and the node's leakage) and I_off that with AZ low (the leakage alone).
* Each is a DC sweep of VHOLD, which drives H through 1 ohm. I_off is taken
* at code 0, the idle code; within 0.1 V of the null it differed by under
* 0.2 pA between codes 0, 32 and 63 at every corner and at ff_hot at 1.32 V. The balance is taken where I_avg falls through
* zero, the level that the lines drive H towards from either side, and the
* leakage into H with AZ low is printed there. The hold
* is long against the OTA's mirror poles, near 80 kHz, so the OTA's DC
* current stands for the hold. THD is then read as in thd.sp with H held there, and
* the offset at code 63 there.
.param tline=100u taz=20u
.csparam tline={tline} taz={taz}
.include spice/kitegain.spice
.include benches/env.inc
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
IIN vs src dc 0 sin(0 10u 5meg 0.2u)
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
VHOLD hold 0 dc 0
RHOLD hold xdut.xservo.h 1

* rshunt 100 Tohm: the leakage into H is tens of pA, and the 10 Gohm of the
* other benches would draw about 80 pA from each of H, HM and HC.
.option gminsteps=-1 rshunt=1e14 noopiter
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
let hsupply = @vdd[dc]
let duty = taz/tline
let hstep = hsupply/100
let hlo = 0
let hhi = 0
let hk = 0
let hn = 0
let hset = 0
let hleak = 0
* vectors made here live in the const plot and outlive each sweep's plot
let ioff = 0
let ion = 0
let hv = 0
let iavg = 0

* coarse sweeps over the supply: leakage at code 0, AZ low
alter vaz dc = 0
dc vhold 0 $&hsupply $&hstep
let ioff = i(vhold)
let hv = v(hold)
destroy

* correction at code 63, AZ high
alter vd0 dc = $&hsupply
alter vd1 dc = $&hsupply
alter vd2 dc = $&hsupply
alter vd3 dc = $&hsupply
alter vd4 dc = $&hsupply
alter vd5 dc = $&hsupply
alter vaz dc = $&hsupply
dc vhold 0 $&hsupply $&hstep
let ion = i(vhold)
destroy

* first point, from the bottom, where the line's average falls to zero
let iavg = duty*ion + (1 - duty)*ioff
let hn = length(iavg)
let hk = 0
while hk < hn
  if iavg[hk] <= 0
    break
  end
  let hk = hk + 1
end
if hk = 0
  let hlo = hv[0]
  let hhi = hv[0]
  let hleak = ioff[0]
end
if hk >= hn
  let hlo = hv[hn-1]
  let hhi = hv[hn-1]
  let hleak = ioff[hn-1]
end
if hk > 0
  if hk < hn
    let hlo = hv[hk-1]
    let hhi = hv[hk]
  end
end

* fine sweeps over the bracket, then the crossing between two points
let hset = hlo
if hhi > hlo
  let hstep = (hhi - hlo)/50
  alter vaz dc = 0
  alter vd0 dc = 0
  alter vd1 dc = 0
  alter vd2 dc = 0
  alter vd3 dc = 0
  alter vd4 dc = 0
  alter vd5 dc = 0
  dc vhold $&hlo $&hhi $&hstep
  let ioff = i(vhold)
  let hv = v(hold)
  destroy
  alter vd0 dc = $&hsupply
  alter vd1 dc = $&hsupply
  alter vd2 dc = $&hsupply
  alter vd3 dc = $&hsupply
  alter vd4 dc = $&hsupply
  alter vd5 dc = $&hsupply
  alter vaz dc = $&hsupply
  dc vhold $&hlo $&hhi $&hstep
  let ion = i(vhold)
  destroy
  let iavg = duty*ion + (1 - duty)*ioff
  let hn = length(iavg)
  let hk = 1
  while hk < hn - 1
    if iavg[hk] <= 0
      break
    end
    let hk = hk + 1
  end
  let hset = hv[hk-1] + (hv[hk] - hv[hk-1])*iavg[hk-1]/(iavg[hk-1] - iavg[hk])
  let hleak = ioff[hk-1] + (ioff[hk] - ioff[hk-1])*(hset - hv[hk-1])/(hv[hk] - hv[hk-1])
end
let lines_leak_pa = hleak*1e12
echo "lines_hold_v = $&hset"
echo "lines_leak_pa = $&lines_leak_pa"

* offset at code 63 with H there, then the THD transient as in thd.sp
alter vhold dc = $&hset
op
let offset = (i(vop) - i(von))/2
let lines_offset_ua = abs(offset)*1e6
echo "lines_offset_ua = $&lines_offset_ua"
destroy
tran 0.8n 1.6u 0 0.8n
let iout = (i(vop) - i(von))/2
linearize iout v(vs)
let vsnode = v(vs)
wrdata thd.txt iout vsnode
.endc
.end
