thd_cold: THD at code 63 after a cold start and the power-up hold
* ---------------------------------------------------------------------------
* thd_cold.sp  THD at code 63 after a cold start
* ---------------------------------------------------------------------------
* The supply ramps from 0 V in 1 us with nothing preset (uic), and IB, IREF
* and the load level ramp with it. The pins follow the sequencer: code 0 and
* AZ low while it idles, the power-up hold at code 63 with AZ high for tpu (a
* first line with hold 49999 at 50 MHz), code 0 again, and the next line's
* hold, in which the tone is read as in thd.sp. The offset at code 63 is read
* over the 0.4 us before AZ rises there. The lines are those of
* thd_lines.sp: one every tline, with AZ high for taz of it. The ramps ahead
* of the holds are cut to one step from code 0 to 63, 1 us before AZ rises:
* AZ is low through a ramp, and the hold node moves only by its leakage.
.param tramp=1u tstart=10u tline=100u taz=20u tpu=1m
.param tnext={tstart + tpu + tline - taz}
.param ttone={tnext + 0.2u}
.csparam ttone={ttone} tnext={tnext}
.csparam tquiet={tnext - 0.5u} tlevel={tnext - 0.4u}
.csparam tstop={ttone + 1.4u}

* supply, pins and loads ramp together
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VCM cm  0 pwl(0 0 {tramp} 0.6)
IIB   vdd ib pwl(0 0 {tramp} 30u)
RIB   ib 0 10meg
CIB   ib 0 0.2p
IIREF vdd iref pwl(0 0 {tramp} 30u)
RIREF iref 0 10meg
CIREF iref 0 0.2p
VPWRDN pwrdn 0 0

* code bits and AZ as the sequencer drives them, 100 ps edges
.param e=100p
VD0 d0 0 pwl(0 0 {tstart} 0 {tstart+e} {vdd} {tstart+tpu} {vdd} {tstart+tpu+e} 0 {tnext-1u} 0 {tnext-1u+e} {vdd})
VD1 d1 0 pwl(0 0 {tstart} 0 {tstart+e} {vdd} {tstart+tpu} {vdd} {tstart+tpu+e} 0 {tnext-1u} 0 {tnext-1u+e} {vdd})
VD2 d2 0 pwl(0 0 {tstart} 0 {tstart+e} {vdd} {tstart+tpu} {vdd} {tstart+tpu+e} 0 {tnext-1u} 0 {tnext-1u+e} {vdd})
VD3 d3 0 pwl(0 0 {tstart} 0 {tstart+e} {vdd} {tstart+tpu} {vdd} {tstart+tpu+e} 0 {tnext-1u} 0 {tnext-1u+e} {vdd})
VD4 d4 0 pwl(0 0 {tstart} 0 {tstart+e} {vdd} {tstart+tpu} {vdd} {tstart+tpu+e} 0 {tnext-1u} 0 {tnext-1u+e} {vdd})
VD5 d5 0 pwl(0 0 {tstart} 0 {tstart+e} {vdd} {tstart+tpu} {vdd} {tstart+tpu+e} 0 {tnext-1u} 0 {tnext-1u+e} {vdd})
VAZ az 0 pwl(0 0 {tstart} 0 {tstart+e} {vdd} {tstart+tpu} {vdd} {tstart+tpu+e} 0 {tnext} 0 {tnext+e} {vdd})

* the channel, source returned to VS, loads to the load level
.include spice/kitegain.spice
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
IIN vs src dc 0 pwl(0 0 1 0)
RSRC src vs 50k
CSRC src vs 1p
VIIN src sig 0
VOP outp lp 0
RLP lp cm 1k
CLP lp cm 0.5p
VON outn ln 0
RLN ln cm 1k
CLN ln cm 0.5p

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* The tone, 10 uA peak at 5 MHz, is a PWL of 0.8 ns points from ttone: its
* breakpoints hold the step there, where the millisecond before it runs at
* up to 1 us a step. A sine source sets no breakpoints.
let npoint = 1750
let kk = vector(2*npoint)
let idx = floor(kk/2)
let isv = kk - 2*idx
let tp = ttone + idx*0.8n
let vp = 10u*sin(2*pi*5meg*idx*0.8n)
let pw = tp*(1 - isv) + vp*isv
alter @iin[pwl] = pw
save v(xdut.xservo.h) i(vop) i(von) v(vs)
tran 0.8n $&tstop $&tquiet 1u uic
let hold = v(xdut.xservo.h)
meas tran cold_hold_v find hold at=$&tnext
let iout = (i(vop) - i(von))/2
meas tran iout_avg avg iout from=$&tlevel to=$&tnext
let cold_offset_ua = abs(iout_avg)*1e6
echo "cold_offset_ua = $&cold_offset_ua"
linearize iout v(vs)
let vsnode = v(vs)
wrdata thd.txt iout vsnode
.endc
.end
