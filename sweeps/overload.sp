overload: 100 uA burst at code 63, recovery, then a code ramp
* ---------------------------------------------------------------------------
* overload.sp  Overload recovery of the channel (not in CI)
* ---------------------------------------------------------------------------
* A 2 uA tone at 4 MHz runs throughout. At code 63 a 100 uA burst of one
* 5 MHz cycle arrives from 1.0 to 1.2 us; the code then stays at 63 to 4 us
* and ramps 0 to 63 at 0.5 us a code. The bit sources are typed out by
* sweeps/overload_bits.py.
.include spice/kitegain.spice
.include benches/env.inc
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
ITONE vs src sin(0 2u 4meg)
BBURST vs src i = (time > 1u && time < 1.2u) ? 100u*sin(2*pi*5meg*(time - 1u)) : 0
.option method=gear reltol=1e-4

* code bits: 63 to 4 us, then a ramp (pwl plus pulse in series)
VH0 d0 p0 pwl(0 {vdd} 4u {vdd} 4.0001u 0)
VP0 p0 0 pulse(0 {vdd} 4.5e-06 100p 100p 4.999e-07 1e-06)
VH1 d1 p1 pwl(0 {vdd} 4u {vdd} 4.0001u 0)
VP1 p1 0 pulse(0 {vdd} 5e-06 100p 100p 9.999e-07 2e-06)
VH2 d2 p2 pwl(0 {vdd} 4u {vdd} 4.0001u 0)
VP2 p2 0 pulse(0 {vdd} 6e-06 100p 100p 1.9999e-06 4e-06)
VH3 d3 p3 pwl(0 {vdd} 4u {vdd} 4.0001u 0)
VP3 p3 0 pulse(0 {vdd} 8e-06 100p 100p 3.9999e-06 8e-06)
VH4 d4 p4 pwl(0 {vdd} 4u {vdd} 4.0001u 0)
VP4 p4 0 pulse(0 {vdd} 1.2e-05 100p 100p 7.9999e-06 1.6e-05)
VH5 d5 p5 pwl(0 {vdd} 4u {vdd} 4.0001u 0)
VP5 p5 0 pulse(0 {vdd} 2e-05 100p 100p 1.59999e-05 3.2e-05)

.control
set wr_singlescale
set wr_vecnames
tran 1n 36u 0 2n
let iout = (i(vop) - i(von))/2
linearize iout
wrdata overload.txt iout
.endc
.end
