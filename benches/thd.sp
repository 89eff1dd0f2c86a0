thd: distortion at maximum gain, 10 uA peak at 5 MHz
* ---------------------------------------------------------------------------
* thd.sp  Transient THD at code 63
* ---------------------------------------------------------------------------
.include spice/kitegain.spice
.include benches/env.inc
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
IIN vs src dc 0 sin(0 10u 5meg 1u)
VD0 d0 0 {vdd}
VD1 d1 0 {vdd}
VD2 d2 0 {vdd}
VD3 d3 0 {vdd}
VD4 d4 0 {vdd}
VD5 d5 0 {vdd}
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
* 1 us to settle, 10 cycles of signal, the last 5 judged
tran 0.2n 3u 0 0.2n
let iout = (i(vop) - i(von))/2
linearize iout v(vs)
let vsnode = v(vs)
wrdata thd.txt iout vsnode
.endc
.end
