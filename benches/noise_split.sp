noise_split: input-referred noise of every device at 3 MHz, code 63
* ---------------------------------------------------------------------------
* noise_split.sp  Noise of each device at 3 MHz, code 63
* ---------------------------------------------------------------------------
* HOUT turns the output current (i(vop) - i(von))/2 into a voltage at 1 V/A,
* so every onoise vector is an output noise current. Controlled sources make
* no noise.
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
HOUTP sense half vop 0.5
HOUTN half 0 von -0.5

.control
set filetype=ascii
let gain = 0

* current gain at 3 MHz from the source current, IIN being 1 A AC
ac lin 1 3meg 3meg
let gain = mag(v(sense))
destroy

* output noise of every device, one summary point
noise v(sense) iin lin 1 3meg 3meg 1
setplot noise1
let current_gain = gain
write noise_split.raw
let in_3mhz_pa = inoise_spectrum*1e12
echo "gain_3mhz = $&gain"
echo "in_3mhz_pa = $&in_3mhz_pa"
.endc
.end
