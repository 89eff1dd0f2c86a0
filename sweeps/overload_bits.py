#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# overload_bits.py  Types out the code-bit sources of overload.sp
# ---------------------------------------------------------------------------
"""Code 63 until 4 us, then 0 to 63 at 0.5 us a code: a PWL step down in series
with a pulse train for each bit, D0 the LSB."""
START, STEP = 4e-6, 0.5e-6

for bit in range(6):
    width = 2 ** bit * STEP
    print(f"VH{bit} d{bit} p{bit} pwl(0 {{vdd}} 4u {{vdd}} 4.0001u 0)")
    print(f"VP{bit} p{bit} 0 pulse(0 {{vdd}} {START + width:.4g} 100p 100p {width - 100e-12:.6g} {2 * width:.4g})")
