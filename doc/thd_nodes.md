# Signal-path nodes in the THD transient

## 1. Run

The run copied benches/thd.sp (code 63, 10 uA peak at 5 MHz from the 50 kohm source, 1 kohm
loads) and saved every signal-path transistor's current and PSP's vds - vdss (vsat) and the
voltages of the signal nodes, over the last 1 us of the 3 us transient (five cycles). It ran with
`signoff sim ... --corner ss_cold` and `--corner ff_hot`, `--schematic` so that the devices keep
their drawn names, on 2026-12-25 at commit 4f88b5d (the mirror units of doc/failures.md 40). The
deck was a scratch copy and is not kept; the PD node was misnamed in it and is not reported. The
extracted core was not probed this way; its operating-point margins are row window's.

## 2. Currents: no device cuts off

Every listed device keeps current through the whole cycle at both corners. The deepest
modulations, as the least current over the mean:

| Device | Role | ss_cold (uA, least / mean) | ff_hot (uA, least / mean) |
|---|---|---|---|
| XA1, XA2 (mult) | pair A, steered off at code 63 | 1.59 / 2.69, 3.06 / 4.07 | 2.93 / 4.46, 2.77 / 4.05 |
| XB1, XB2 (mult) | pair B | 16.7 / 25.3, 28.0 / 36.6 | 23.5 / 33.4, 21.3 / 30.8 |
| XD1, XD2 (mult) | splitter | 27.1 / 39.1, 36.1 / 48.0 | 32.5 / 45.9, 29.1 / 42.0 |
| XMC, XPR (rgc) | input cascode, i_s diode | 55.2 / 80.0 | 62.4 / 88.5 |
| XP1 (rgc) | half copy into IS1 | 27.1 / 39.1 | 32.5 / 45.9 |
| XQP (omirror) | OUTP source | 71.6 / 94.1 | 59.2 / 84.3 |

## 3. Node swings

| Node | ss_cold (V) | ff_hot (V) |
|---|---|---|
| VS | 0.380 to 0.381 | 0.276 to 0.277 |
| S | 0.378 to 0.383 | 0.275 to 0.280 |
| IS1 | 0.710 to 0.750 | 0.465 to 0.518 |
| V2 | 0.741 to 0.745 | 0.486 to 0.490 |
| L | 0.346 to 0.364 | 0.276 to 0.302 |
| I2P, I2N | 0.426 to 0.438, 0.367 to 0.382 | 0.376 to 0.397, 0.306 to 0.330 |
| I3N, I3P | 0.660 to 0.667, 0.664 to 0.671 | 0.744 to 0.748, 0.743 to 0.747 |
| GN, GP | 0.417 to 0.448, 0.438 to 0.467 | 0.322 to 0.359, 0.315 to 0.356 |
| TP | 0.428 to 0.463 | 0.551 to 0.597 |
| MN | 0.293 to 0.305 | 0.266 to 0.269 |
| FON, FOP | 0.343 to 0.360, 0.333 to 0.350 | 0.331 to 0.352, 0.333 to 0.355 |
| OUTP, OUTN | 0.575 to 0.649, 0.539 to 0.619 | 0.544 to 0.626, 0.552 to 0.639 |

The gain boost holds I3N and I3P within 7 mV, and S follows VS within 3 mV.

## 4. Stack margins during the cycle

The least vds - vdss over the cycle, where it falls under 50 mV (the operating-point figure of
row window, extracted core, in brackets where the row lists the device):

| Device | ss_cold (mV) | ff_hot (mV) |
|---|---|---|
| XMC (rgc) | -16 (-1.5) | 172 |
| XMNC, XMPC (omirror) | -5, 21 (18, 27) | -109, -116 (-90, -93) |
| XC1, XC2 (mult) | 214, -64 (-54) | 2, -13 (14, -6) |
| XTNC (omirror) | 38 | 131 |
| XMN, XMP, XFN, XTN (omirror) | over 70 | 41, 43, 52, 30 |
| XJN, XJP (omirror) | 168, 164 | 42, 43 |
| XSS, XRS, XML | over 150 | 30, 31, 31 |

The swing takes 10 to 25 mV more off the devices that row window already lists (doc/failures.md
38). Each stays in current and the output swings as the THD row asks: -42.09 dBc at ss_cold
(H2 -42.5, H3 -52.2 dBc) in the CI run of 460a9db. XD1, XD2 and XK2 run under vdss by design
(doc/failures.md 36).

## 5. Supply by block

Bench idd in the same CI run, at tt: bias 61.5 uA, DAC 71.8, rgc 320.1 to 324.3, core 429.2 to
433.3, IB and IREF pins 60.0, in all 0.947 mA (codes 0 and 63), unchanged by the mirror units.

## 5. With the offset servo

The same transient was run again with the servo in place (AZ high, its hold node settled), on
2026-12-26, from a scratch copy that is not kept: `--schematic`, ss_cold and ff_hot, the servo
with its wire loads. No listed device cuts off; the least currents over the cycle are XA1 1.94 and
2.80 uA, XD1 31.3 uA at both corners and the servo's steering devices 5.3 to 8.8 uA. The outputs
now swing about the same level, 0.559 to 0.633 V (OUTP) and 0.557 to 0.636 V (OUTN) at ss_cold,
since the servo nulls their difference; I3N and I3P stay within 6 mV and S follows VS within 5 mV.
The hold node H moves 0.2 mV at ss_cold and 0.07 mV at ff_hot.

The least vds - vdss over the cycle, for the devices of section 4 that moved and for the servo's
(doc/failures.md 46):

| Device | ss_cold (mV) | ff_hot (mV) |
|---|---|---|
| XMC (rgc) | -25 | 175 |
| XMNC, XMPC (omirror) | 7, 9 | -114, -115 |
| XC1, XC2 (mult) | 218, -61 | 1, -14 |
| XJN, XJP (omirror) | 166, 166 | 43, 43 |
| XMN, XMP, XTN (omirror) | over 80 | 44, 43, 30 |
| XTA, XTB (servo) | -83, -12 | 10, -1 |
| XUA, XUB (servo) | 120, 66 | -110, -100 |
