steps: step overshoot of the VS replica loop and the gain-boost loops
* ---------------------------------------------------------------------------
* steps.sp  Closed-loop step response of the local loops with no single break
* ---------------------------------------------------------------------------
* The VS replica's loop closes inside rgc at a gate tied to VS, and each gain
* boost closes inside omirror, so neither can be opened at a port. Each is
* judged by its closed-loop step: 1 uA drawn from VS alone, so the channel's
* own loop sees only what the source's 1 pF couples into S, and 1 uA into
* both folded nodes at once, a common step that the differential
* feedback into S does not pass. The overshoot of the current that each loop
* delivers (the replica cascode, the two mirror diodes) is printed in percent
* of the step's settled change; a loop with 45 degrees of phase margin
* overshoots 23 %.
* mult and omirror are placed apart so the folded nodes are the deck's own;
* the core is listed as one drawn cell, so the blocks' schematic netlists come
* in here, with their wire loads. The rgc runs as its extraction, which
* renames its devices, so the replica cascode XRC's current is read from a
* one-finger copy on its gate line GR (1u of XRC's 40u, about 3 fF on GR
* beside XRCC's 100 um2), its source held at VS by a follower so that it
* draws nothing from VS; the overshoot is a ratio and does not depend on the
* copy's scale.
* At each code H is held through 1 ohm at the level the integrator settles
* to there with AZ high, found as in thd.sp: with H left free the operating
* points at ss_hot, ff_cold and ff_hot fell back to ngspice's transient
* fallback, which leaves H where it started (doc/failures.md 70).
.include build/netlist/mult.spice
.include build/netlist/omirror.spice
.include spice/routes.spice
.include benches/env.inc
xbias    vdd 0 ib vbn vbp vbt vbtp pwrdn bias
xdac     vdd 0 iref d0 d1 d2 d3 d4 d5 i2p i2n vtn pwrdn dac
xrgc     vdd 0 sig sig vs vbn vbtp is1 outn pwrdn rgc
xmult    vdd 0 is1 vbn vbp vtn i2p i2n i3p i3n pd mult
xomirror vdd 0 i3p i3n sig pd outp outn vbp pwrdn omirror
xservo   vdd 0 outp outn i3p i3n az vbn vbp pwrdn servo
xroutes 0 vbn vbp vbt vbtp vtn i2p i2n i3p i3n is1 sig vs outp outn routes
IIN vs src dc 0
IVS vs 0 dc 0 pulse(0 1u 1u 1n 1n 10u 20u)
IFN i3n 0 dc 0 pulse(0 1u 3u 1n 1n 10u 20u)
IFP i3p 0 dc 0 pulse(0 1u 3u 1n 1n 10u 20u)
VPRC vdd prc 0
XPRC prc xrgc.gr prs 0 sg13_lv_nmos w=1u l=0.3u ng=1 m=1
EPRS prs 0 vs 0 1
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
VHOLD hold 0 dc 0
RHOLD hold xservo.h 1
.option method=gear
.save v(vdd) v(hold) v(xservo.o) v(xservo.ob) i(vprc) @n.xomirror.xmn.nsg13_lv_nmos[ids] @n.xomirror.xmp.nsg13_lv_nmos[ids]

.control
let supply = @vdd[dc]
let vsworst = 0
let boostworst = 0
let hlo = 0
let hhi = 0
let hset = 0
let hstep = 0
let hk = 0
let hn = 0
let hsupply = @vdd[dc]
foreach code 0 63
  let b = $code/63*supply
  alter vd0 dc = $&b
  alter vd1 dc = $&b
  alter vd2 dc = $&b
  alter vd3 dc = $&b
  alter vd4 dc = $&b
  alter vd5 dc = $&b
  * servo's settled level at this code, found with AZ low as in thd.sp
  option gminsteps=-1 rshunt=1e10 noopiter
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
  echo "servo_hold_v_c$code = $&hset"
  alter vaz dc = $&hsupply
  option rshunt=1e12
  tran 0.5n 5u 0 0.5n
  let rc = i(vprc)
  let mn = @n.xomirror.xmn.nsg13_lv_nmos[ids]
  let mp = @n.xomirror.xmp.nsg13_lv_nmos[ids]
  meas tran rc0 avg rc from=0.8u to=1u
  meas tran rc1 avg rc from=2.6u to=2.9u
  meas tran rcmax max rc from=1u to=2.9u
  meas tran rcmin min rc from=1u to=2.9u
  meas tran mn0 avg mn from=2.8u to=3u
  meas tran mn1 avg mn from=4.6u to=4.9u
  meas tran mnmax max mn from=3u to=4.9u
  meas tran mnmin min mn from=3u to=4.9u
  meas tran mp0 avg mp from=2.8u to=3u
  meas tran mp1 avg mp from=4.6u to=4.9u
  meas tran mpmax max mp from=3u to=4.9u
  meas tran mpmin min mp from=3u to=4.9u
  * overshoot beyond the settled value, in the step's own direction
  let rcstep = rc1 - rc0
  let rcover = 100*(rcmax - rc1)/abs(rcstep)
  if rcstep < 0
    let rcover = 100*(rc1 - rcmin)/abs(rcstep)
  end
  let mnstep = mn1 - mn0
  let mnover = 100*(mnmax - mn1)/abs(mnstep)
  if mnstep < 0
    let mnover = 100*(mn1 - mnmin)/abs(mnstep)
  end
  let mpstep = mp1 - mp0
  let mpover = 100*(mpmax - mp1)/abs(mpstep)
  if mpstep < 0
    let mpover = 100*(mp1 - mpmin)/abs(mpstep)
  end
  let rcstep_na = rcstep*1e9
  let mnstep_ua = mnstep*1e6
  echo "vs_step_copy_na_code$code = $&rcstep_na"
  echo "vs_overshoot_code$code = $&rcover"
  echo "boost_step_ua_code$code = $&mnstep_ua"
  echo "boost_overshoot_n_code$code = $&mnover"
  echo "boost_overshoot_p_code$code = $&mpover"
  if rcover > vsworst
    let vsworst = rcover
  end
  if mnover > boostworst
    let boostworst = mnover
  end
  if mpover > boostworst
    let boostworst = mpover
  end
  destroy
end
echo "vs_overshoot_pct = $&vsworst"
echo "boost_overshoot_pct = $&boostworst"
.endc
.end
