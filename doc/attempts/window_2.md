# Row window, attempt 2: PD lifted by a wider XPD and XQP

## 1. Change

XC2, the stacked top of the splitter's second device, sets the row at ss_cold and ss_hot. Its
drain T2 hangs from PD through XK2, which is a closed switch at 1.08 V, so T2 sits one PMOS VSG
under the supply. At ss_cold T2 is 0.45 V against 0.40 V at XC2's source, and XC2 needs 0.10 V.
XPD and the OUTP source XQP were widened four times at the same length, which keeps their 1:2
ratio and lowers the VSG that sets PD.

| Device | Drawn             | Attempt             |
|--------|-------------------|---------------------|
| XPD    | w=18u l=0.5u ng=3 | w=72u l=0.5u ng=12  |
| XQP    | w=36u l=0.5u ng=6 | w=144u l=0.5u ng=24 |

## 2. Figures

Run as attempt 1, on the schematic.

| Corner  | Drawn (mV)   | Attempt 2 (mV) |
|---------|--------------|----------------|
| tt      | -37.1 (XMPC) | -37.6 (XMPC)   |
| ss_hot  | -30.5 (XC2)  | -21.1 (XMNC)   |
| ss_cold | -53.7 (XC2)  | -32.8 (XC2)    |
| ff_cold | -56.7 (XMPC) | -57.0 (XMPC)   |
| ff_hot  | -89.5 (XMPC) | -90.2 (XMPC)   |

The other figures that moved are these.

| Figure                     | Drawn     | Attempt 2 |
|----------------------------|-----------|-----------|
| XC2 window, ss_hot         | -30.5 mV  | -4.6 mV   |
| XC2 window, ff_hot         | -6.1 mV   | 5.0 mV    |
| core x at code 63, ss_hot  | 0.6138    | 0.6062    |
| core x at code 63, ss_cold | 0.6266    | 0.6104    |
| mult_law, ss_cold          | 1.53 %    | 1.21 %    |
| mult_law, ff_hot           | 1.49 %    | 1.73 %    |
| thd, ff_hot                | -47.2 dBc | -46.0 dBc |
| bandwidth, ss_hot          | 18.00 MHz | 18.90 MHz |

## 3. Verdict

Not kept. XC2 gained 21 mV at ss_cold and still misses by 83 mV. XPD already runs near weak
inversion there, where each further fourfold width lifts PD by about 40 mV at best, so 50 mV
would take XPD some 60 times its drawn width, with XQP twice that on the same line. With T2
higher the second stack no longer sits as the first, and the core's x falls under its 0.6111
limit at ss_cold and ss_hot. Re-centring x would take XKM, which is not a signal-path device.
