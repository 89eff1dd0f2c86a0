# Row window, attempt 1: the mirror diodes' lines at l = 0.5 um

## 1. Change

The cascodes inside the output mirrors' diodes, XMNC and XMPC, set the row at tt, ff_cold and
ff_hot. Each sits between its diode's gate line (GN, GP) and the diode's drain (MN, MP), so its
window and the diode's add up to GN less the two devices' saturation voltages. At ff_hot that sum
is about -30 mV, so no VK brings both to 50 mV. In this kit a shorter NMOS has a higher
threshold (0.14 V at l = 1 um, 0.19 V at 0.5 um, 45 uA, W/L = 10, ff_hot), and at the same W/L
its saturation voltage stays put, so GN rises while MN does not. Every device on GN and GP went to
l = 0.5 um at the same W/L, which keeps the copy ratios.

| Device   | Drawn           | Attempt           |
|----------|-----------------|-------------------|
| XMN, XMP | w=10u l=1u ng=2 | w=5u l=0.5u ng=2  |
| XFN, XTN | w=10u l=1u ng=2 | w=5u l=0.5u ng=2  |
| XON, XOP | w=20u l=1u ng=4 | w=10u l=0.5u ng=4 |

## 2. Figures

The window bench and the rows at risk were run on the schematic (`signoff sim
signoff/kitegain.toml BENCH --corner C --schematic --samples 0`, the core's x with
signoff/core.toml). The row's figure is given with the device that sets it.

| Corner  | Drawn (mV)   | Attempt 1 (mV) |
|---------|--------------|----------------|
| tt      | -37.1 (XMPC) | 9.2 (XMPC)     |
| ss_hot  | -30.5 (XC2)  | -30.0 (XC2)    |
| ss_cold | -53.7 (XC2)  | -53.2 (XC2)    |
| ff_cold | -56.7 (XMPC) | -15.1 (XMPC)   |
| ff_hot  | -89.5 (XMPC) | -53.1 (XMPC)   |

The other figures that moved are these.

| Figure                     | Drawn         | Attempt 1     |
|----------------------------|---------------|---------------|
| XCN, XCP window, ss_cold   | 79.1, 70.9 mV | 21.1, 13.1 mV |
| XMNC, XMPC window, ss_cold | 23.3, 32.7 mV | 78.1, 87.3 mV |
| core x at code 63, ss_hot  | 0.6138        | 0.6108        |
| core x at code 63, ff_cold | 0.6452        | 0.6461        |
| ff_fb_match, ff_hot        | 0.45 %        | 1.28 %        |
| bandwidth, ss_hot          | 18.00 MHz     | 20.20 MHz     |
| noise, ff_hot              | 16.85 pA/rtHz | 17.37 pA/rtHz |

## 3. Verdict

Not kept. XMNC and XMPC gained 36 mV at ff_hot and 42 mV at ff_cold but stay 103 mV short at
ff_hot, and the core's x at ss_hot falls under its 0.6111 limit. The higher GN also takes the
room of the common gates XCN and XCP at ss_cold, where the gain boost holds I3N at 0.67 V. With
a quarter of the gate area the copies would match twice as poorly, and ff_fb_match already rose
at ff_hot without mismatch. The mismatch samples were not run.
