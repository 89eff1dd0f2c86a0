noise: input-referred current noise at maximum gain
* ---------------------------------------------------------------------------
* noise.sp  .noise at code 63, referred to the input current
* ---------------------------------------------------------------------------
* A .noise estimate: the differential load voltage is the output, the input
* current source the reference, so inoise is in A/rtHz.
.include spice/kitegain.spice
.include benches/env.inc
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
IIN vs src dc 0 ac 1
VD0 d0 0 {vdd}
VD1 d1 0 {vdd}
VD2 d2 0 {vdd}
VD3 d3 0 {vdd}
VD4 d4 0 {vdd}
VD5 d5 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
noise v(lp,ln) iin dec 20 1meg 10meg
setplot noise1
let density = inoise_spectrum
wrdata noise.txt density
.endc
.end
