# Row noise_device, attempt 3: the omirror's fold sources at 2 um

## 1. Change

The fold sources XJN and XJP on VBP, the largest devices of the core (5.1 and 5.0 pA/rtHz at tt),
were run at twice their length and width, so their VSG and window stay and their flicker share
falls. The change was made on a scratch copy of the omirror's netlist only, with the rgc as drawn;
the drawn omirror and its layout are not changed. So every figure comes from `--schematic` runs.

| Device | Drawn             | Attempt            |
|--------|-------------------|--------------------|
| XJN    | w=22u l=1u ng=11  | w=44u l=2u ng=11   |
| XJP    | w=22u l=1u ng=11  | w=44u l=2u ng=11   |

## 2. Figures

| Figure                         | Drawn (schematic) | Attempt 3         |
|--------------------------------|-------------------|-------------------|
| noise_device, worst (ff_hot)   | 7.08 (XP1)        | 7.08 (XP1)        |
| XJN, tt / ff_hot               | 5.14 / 5.28       | 4.66 / 4.82       |
| XJP, tt / ff_hot               | 4.96 / 5.11       | 4.49 / 4.67       |
| noise, worst (ff_hot)          | 16.83 pA/rtHz     | 16.59 pA/rtHz     |
| supply_current, tt             | 0.947 mA          | 0.949 mA          |
| XMC window, ss_cold            | 5.0 mV            | 5.0 mV            |
| XJN window, ff_hot             | 44.3 mV           | 42.7 mV           |
| gain_range, worst              | 25.59 dB          | 25.63 dB          |
| thd, tt                        | -49.3 dBc         | -49.2 dBc         |
| bandwidth, ss_hot              | 18.48 MHz         | 18.49 MHz         |

## 3. Verdict

Not kept, and not the omirror's to change here. The fold sources fall by 9 % and cost nothing
measurable, but their thermal share, 4.1 pA/rtHz at tt, stays: at 84 uA and 44 mV over
saturation at ff_hot there is no voltage for a lower gm/I or for degeneration.
