idd: supply current after start-up at codes 0 and 63
* ---------------------------------------------------------------------------
* idd.sp  Supply current from a transient, codes 0 then 63
* ---------------------------------------------------------------------------
* The bench's IB and IREF sources hang from the supply, so the figure holds
* the IP's VDD current and both pin currents.
.include spice/kitegain.spice
.include benches/env.inc
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 kitegain
IIN vs src dc 0
VD0 d0 0 pwl(0 0 4u 0 4.0001u {vdd})
VD1 d1 0 pwl(0 0 4u 0 4.0001u {vdd})
VD2 d2 0 pwl(0 0 4u 0 4.0001u {vdd})
VD3 d3 0 pwl(0 0 4u 0 4.0001u {vdd})
VD4 d4 0 pwl(0 0 4u 0 4.0001u {vdd})
VD5 d5 0 pwl(0 0 4u 0 4.0001u {vdd})
.option method=gear reltol=1e-4

.control
tran 2n 8u
meas tran i0 avg i(vdd) from=3u to=4u
meas tran i63 avg i(vdd) from=7u to=8u
let idd0 = -i0*1000
let idd63 = -i63*1000
let idd = idd0
if idd63 > idd0
  let idd = idd63
end
echo "idd_c0_ma = $&idd0"
echo "idd_c63_ma = $&idd63"
echo "idd_ma = $&idd"
.endc
.end
