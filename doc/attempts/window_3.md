# Row window, attempt 3: narrower stacked tops

## 1. Change

The splitter's stacked tops XC1, XC2 and XCR share their gate with the translinear device under
each. XC1 and XCR are diodes, and at ff_hot, where they run deepest in weak inversion, they keep
only 14 and 13 mV over PSP's vdss. XC2 sets the row at ss_cold. A narrower top takes more of the
stack's gate drive, which lowers the middle node under XC2 and raises the diodes' VGS. The tops
were tried at XD1's width and at twice it, in place of three times.

| Device | Drawn               | Attempt 3a          | Attempt 3b          |
|--------|---------------------|---------------------|---------------------|
| XC1    | w=486u l=0.3u ng=54 | w=162u l=0.3u ng=18 | w=324u l=0.3u ng=36 |
| XC2    | w=486u l=0.3u ng=54 | w=162u l=0.3u ng=18 | w=324u l=0.3u ng=36 |
| XCR    | w=243u l=0.3u ng=27 | w=81u l=0.3u ng=9   | w=162u l=0.3u ng=18 |

## 2. Figures

Run as attempt 1, on the schematic. Attempt 3b was run at ss_cold and ff_hot, with the core's x at
ff_cold and ss_hot.

| Corner  | Drawn (mV)   | Attempt 3a (mV) | Attempt 3b (mV) |
|---------|--------------|-----------------|-----------------|
| tt      | -37.1 (XMPC) | -36.8 (XMNC)    |                 |
| ss_hot  | -30.5 (XC2)  | -32.1 (XMNC)    |                 |
| ss_cold | -53.7 (XC2)  | -40.1 (XC2)     | -47.9 (XC2)     |
| ff_cold | -56.7 (XMPC) | -57.3 (XMPC)    |                 |
| ff_hot  | -89.5 (XMPC) | -89.2 (XMPC)    | -89.4 (XMPC)    |

The other figures that moved are these.

| Figure                     | Drawn         | Attempt 3a    | Attempt 3b    |
|----------------------------|---------------|---------------|---------------|
| XC1, XCR window, ff_hot    | 14.3, 13.4 mV | 51.1, 49.8 mV | 27.7, 26.7 mV |
| XC2 window, ff_hot         | -6.1 mV       | 26.9 mV       | 6.2 mV        |
| XMNC window, ss_cold       | 23.3 mV       | 9.9 mV        | 19.4 mV       |
| core x at code 63, ff_cold | 0.6452        | 0.6716        | 0.6515        |
| core x at code 63, tt      | 0.6294        | 0.6561        |               |
| mult_law, ss_cold          | 1.53 %        | 4.82 %        | 2.32 %        |
| thd, ss_cold               | -42.0 dBc     | -30.0 dBc     | -37.5 dBc     |

## 3. Verdict

Not kept. The diodes' windows at ff_hot come to about 50 mV at XD1's width, but XC2 stays short at
ss_cold, and x rises 4 % over the law (row mult_law and the core's x at ff_cold fail, and THD at
ss_cold reaches -30 dBc). The tops were drawn three times as wide for the law (doc/failures.md
22), and at twice the width x still leaves its limit at ff_cold.
