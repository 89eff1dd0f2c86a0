# Row noise_device, attempt 1: the rgc mirror at 1 um

## 1. Change

The rgc's signal mirror moved from l = 0.5 um to l = 1 um, with the widths raised 2.67 times so
that the diode's VSG falls and XMC gains room. The longer channel was meant to cut the flicker
share, which is 4.0 of XP1's 7.0 pA/rtHz at 3 MHz and tt.

| Device | Drawn            | Attempt           |
|--------|------------------|-------------------|
| XPR    | w=36u l=0.5u ng=6 | w=96u l=1u ng=16 |
| XP1    | w=18u l=0.5u ng=3 | w=48u l=1u ng=8  |
| XP2    | w=36u l=0.5u ng=6 | w=96u l=1u ng=16 |

## 2. Figures

The row, the noise row and the bandwidth were run with the core extracted (`signoff sim
signoff/kitegain.toml noise_split noise ac --samples 0`); the other figures come from the same
benches with `--schematic`. The window is XMC's drain-source voltage less its saturation voltage
at ss_cold, code 63, from the operating point of the noise_split deck.

| Figure                        | Drawn            | Attempt 1        |
|-------------------------------|------------------|------------------|
| noise_device, worst (ff_hot)  | 7.09 (XP1)       | 6.55 (XP1)       |
| noise_device, tt              | 6.98 (XP1)       | 6.41 (XP1)       |
| XPR at tt                     | 5.50             | 5.08             |
| noise, worst (ff_hot)         | 16.85 pA/rtHz    | 16.64 pA/rtHz    |
| supply_current, tt            | 0.947 mA         | 0.947 mA         |
| XMC window, ss_cold           | 5.0 mV           | 41.8 mV          |
| gain_range, worst             | 25.59 dB         | 25.96 dB         |
| thd, tt                       | -49.3 dBc        | -42.7 dBc        |
| bandwidth, ss_hot (extracted) | 16.51 MHz        | 12.17 MHz        |

## 3. Verdict

Not kept. XP1 falls by 8 % only, because its thermal share (5.1 pA/rtHz) does not depend on
length at a given VSG, and the gate area on DC, 2.7 times the drawn one, pulls the mirror's pole
down, so row bandwidth fails at every corner on the extracted core (12.2 to 14.6 MHz).
