offset: output offset and DC current into S at maximum gain, no signal
* ---------------------------------------------------------------------------
* offset.sp  DC output current and DC current into S, code 63
* ---------------------------------------------------------------------------
.include spice/kitegain.spice
.include benches/env.inc
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
IIN vs src dc 0
VD0 d0 0 {vdd}
VD1 d1 0 {vdd}
VD2 d2 0 {vdd}
VD3 d3 0 {vdd}
VD4 d4 0 {vdd}
VD5 d5 0 {vdd}
.option method=gear reltol=1e-4

.control
tran 2n 4u
meas tran ip avg i(vop) from=3u to=4u
meas tran in avg i(von) from=3u to=4u
meas tran is avg i(viin) from=3u to=4u
let iout_ua = abs(ip - in)/2*1e6
let s_dc_ua = abs(is)*1e6
let outp_ua = ip*1e6
let outn_ua = in*1e6
echo "outp_ua = $&outp_ua"
echo "outn_ua = $&outn_ua"
echo "iout_ua = $&iout_ua"
echo "s_dc_ua = $&s_dc_ua"
.endc
.end
