response: channel gain against frequency at codes 0, 32 and 63
* ---------------------------------------------------------------------------
* response.sp  Frequency response for the datasheet
* ---------------------------------------------------------------------------
.include spice/kitegain.spice
.include benches/env.inc
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
IIN vs src dc 0 ac 1
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
.option gminsteps=-1

.control
set wr_singlescale
set wr_vecnames
let supply = 0
* the supply from its source, with no operating point of its own
let supply = @vdd[dc]

* code 0
ac dec 40 100k 1g
let gain_db = db(mag((i(vop) - i(von))/2)/mag(i(viin)))
wrdata response0.txt gain_db
destroy

* code 32
alter vd5 dc = $&supply
ac dec 40 100k 1g
let gain_db = db(mag((i(vop) - i(von))/2)/mag(i(viin)))
wrdata response32.txt gain_db
destroy

* code 63
alter vd0 dc = $&supply
alter vd1 dc = $&supply
alter vd2 dc = $&supply
alter vd3 dc = $&supply
alter vd4 dc = $&supply
ac dec 40 100k 1g
let gain_db = db(mag((i(vop) - i(von))/2)/mag(i(viin)))
wrdata response63.txt gain_db
meas ac gain63_lf_db find gain_db at=100k
.endc
.end
