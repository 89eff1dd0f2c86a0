* ---------------------------------------------------------------------------
* startup.sp  Bias start-up: supply ramps and a held zero state
* ---------------------------------------------------------------------------
* In the ramps nothing is preset: every transient starts from zero with uic.
* IB, IREF and the load level ramp with the supply. In the held run (up = 1)
* the supply is up from the start, and the operating point is solved with the
* constant-gm cell's gate lines held at their zero state (PG at VDD, N1 at
* VSS) by two switches; the transient opens them at 20 ns. With up = 0 the
* switches are open from the start. The switches, not .ic, hold the lines:
* at ff_cold the held operating point fell to ngspice's transient fallback,
* which did not keep the .ic values and came out with the bias running
* (doc/failures.md 65).

.param tramp=1u up=0

* supply, pins and loads ramp together
VDD vdd 0 pwl(0 {up*vdd} {tramp} {vdd})
VCM cm  0 pwl(0 {up*0.6} {tramp} 0.6)

* IB and IREF, 10 Mohm || 0.2 pF sources, enabled with the supply
IIB   vdd ib pwl(0 {up*30u} {tramp} 30u)
RIB   ib 0 10meg
CIB   ib 0 0.2p
IIREF vdd iref pwl(0 {up*30u} {tramp} 30u)
RIREF iref 0 10meg
CIREF iref 0 0.2p

* the channel at code 0, source returned to VS, loads to 0.6 V
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
VPWRDN pwrdn 0 0
* servo integrating
VAZ az vdd 0
.include spice/kitegain.spice
RSRC sig vs 50k
CSRC sig vs 1p
VOP outp lp 0
RLP lp cm 1k
CLP lp cm 0.5p
VON outn ln 0
RLN ln cm 1k
CLN ln cm 0.5p
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0

* zero state of the constant-gm cell
* 1 ohm on, 1e14 ohm off (10 fA at 1.32 V on each line in the ramps)
VHOLDZ hz 0 pwl(0 {up} 10n {up} 20n 0)
SHPG xdut.xbias.pg vdd hz 0 swhold
SHN1 xdut.xbias.n1 0 hz 0 swhold
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e14

* The constant-gm branch current is read from a unit NMOS on VBT, as XN3 is,
* and the start-up leg's from a copy of XSU on SU, both drains at the load
* level: the bias runs as its extraction, which renames its devices. The
* leg's end value is measured on the probe's branch current itself: a
* vector made from it by let read 0.25 uA after the held start while the
* branch's own average was 0.19 nA.
XPBT pbt xdut.vbt 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
VPBT cm pbt 0
XPSU psu xdut.xbias.su 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
VPSU cm psu 0

.control
* constant-gm design current: one NMOS unit at VBT
let idesign = 5e-6
let ratio_fast = 0
let ratio_slow = 0
let start_fast = 0
let start_slow = 0
let settle_fast = 0
let settle_slow = 0
let zero_held = 0
let ratio_held = 0
let start_held = 0
let settle_held = 0

* 1 us ramp; 21 us, twice the row's 10 us limit, where 41 us took a third
* of the bench's time (doc/failures.md 67)
alterparam tramp=1u
reset
save vpbt#branch vpsu#branch
tran 10n 21u 0 20n uic
let ibias = abs(i(vpbt))
meas tran ifinal_fast avg ibias from=20u to=21u
meas tran istart_end_fast avg i(vpsu) from=20u to=21u
let istart_end_fast = abs(istart_end_fast)
let ratio_fast = ifinal_fast/idesign
let start_fast = 100*istart_end_fast/abs(ifinal_fast)
if ratio_fast > 0.1
  let error = abs(ibias/ifinal_fast - 1)
  meas tran tlast_fast when error=0.05 cross=last
  let settle_fast = tlast_fast - 1u
end
destroy all

* 1 ms ramp
alterparam tramp=1m
reset
save vpbt#branch vpsu#branch
tran 100n 1.04m 0 500n uic
let ibias = abs(i(vpbt))
meas tran ifinal_slow avg ibias from=1.039m to=1.04m
meas tran istart_end_slow avg i(vpsu) from=1.039m to=1.04m
let istart_end_slow = abs(istart_end_slow)
let ratio_slow = ifinal_slow/idesign
let start_slow = 100*istart_end_slow/abs(ifinal_slow)
if ratio_slow > 0.1
  let error = abs(ibias/ifinal_slow - 1)
  meas tran tlast_slow when error=0.05 cross=last
  let settle_slow = tlast_slow - 1m
end
destroy all

* supply up, constant-gm cell held in its zero state
alterparam up=1
reset
save vpbt#branch vpsu#branch
tran 10n 21u 0 20n
let ibias = abs(i(vpbt))
* the held state read at 10 ns, before the switches open: at ff_cold the
* operating point came from ngspice's transient fallback, and its first
* point carried 61 nA that had gone (0.7 nA) five steps later
meas tran ibias_hold find ibias at=10n
let zero_held = ibias_hold/idesign
meas tran ifinal_held avg ibias from=20u to=21u
meas tran istart_end_held avg i(vpsu) from=20u to=21u
let istart_end_held = abs(istart_end_held)
let ratio_held = ifinal_held/idesign
let start_held = 100*istart_end_held/abs(ifinal_held)
if ratio_held > 0.1
  let error = abs(ibias/ifinal_held - 1)
  meas tran tlast_held when error=0.05 cross=last
  let settle_held = tlast_held
end
destroy all

* figures of each ramp
let settle_fast = 1e6*settle_fast
let settle_slow = 1e6*settle_slow
if settle_fast < 0
  let settle_fast = 0
end
if settle_slow < 0
  let settle_slow = 0
end
echo "ibias_ratio_1us = $&ratio_fast"
echo "ibias_ratio_1ms = $&ratio_slow"
echo "istart_pct_1us = $&start_fast"
echo "istart_pct_1ms = $&start_slow"
echo "t_settle_1us_us = $&settle_fast"
echo "t_settle_1ms_us = $&settle_slow"

* The time is a figure only for a live bias whose start-up leg has let go,
* and for the held start only if the run began in the zero state (under 1%
* of the design current).
let good = 1
if ratio_fast < 0.7
  let good = 0
end
if ratio_fast > 1.4
  let good = 0
end
if ratio_slow < 0.7
  let good = 0
end
if ratio_slow > 1.4
  let good = 0
end
if ratio_held < 0.7
  let good = 0
end
if ratio_held > 1.4
  let good = 0
end
if start_fast > 1
  let good = 0
end
if start_slow > 1
  let good = 0
end
if start_held > 1
  let good = 0
end
if zero_held > 0.01
  let good = 0
end
let settle_held = 1e6*settle_held
echo "ibias_ratio_held = $&ratio_held"
echo "istart_pct_held = $&start_held"
echo "t_settle_held_us = $&settle_held"

* worst of the two ramps and the held start
if good > 0
  let t_start = settle_fast
  if settle_slow > t_start
    let t_start = settle_slow
  end
  if settle_held > t_start
    let t_start = settle_held
  end
  echo "t_start_us = $&t_start"
else
  echo "start_fail = 1"
end
.endc

.end
