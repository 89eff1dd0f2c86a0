ac: bandwidth of the channel at maximum gain
* ---------------------------------------------------------------------------
* ac.sp  Frequency response at code 63
* ---------------------------------------------------------------------------
.include spice/kitegain.spice
.include benches/env.inc
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 kitegain
IIN vs src dc 0 ac 1
VD0 d0 0 {vdd}
VD1 d1 0 {vdd}
VD2 d2 0 {vdd}
VD3 d3 0 {vdd}
VD4 d4 0 {vdd}
VD5 d5 0 {vdd}

.control
ac dec 40 100k 2g
let g = db(mag((i(vop) - i(von))/2)/mag(i(viin)))
meas ac g_lf find g at=100k
let edge = g_lf - 3
meas ac f3 when g=edge fall=1
meas ac g_peak max g
let bw_mhz = f3/1e6
let peaking_db = g_peak - g_lf
echo "gain_lf_db = $&g_lf"
echo "peaking_db = $&peaking_db"
echo "bw_mhz = $&bw_mhz"
.endc
.end
