# Row psr, attempt 2: line PD lifted at ss_cold

## 1. Change

The diode XPD of line PD and its 1:2 copy XQP are drawn twice as wide, so PD's VSG falls and the
cascode XK2 and XC2 get room at ss_cold. The ratio of the copy stays 2.

| Device | Drawn               | Attempt             |
|--------|---------------------|---------------------|
| XPD    | w=18u l=0.5u ng=3   | w=36u l=0.5u ng=6   |
| XQP    | w=36u l=0.5u ng=6   | w=72u l=0.5u ng=12  |

## 2. Figures

Schematic runs, code 63, with the servo of attempt 1.

| Corner  | Drawn (uA/mV) | Attempt 2 (uA/mV) |
|---------|---------------|-------------------|
| tt      | 0.049         | 0.047             |
| ss_cold | 0.181         | 0.125             |
| ss_hot  | 0.081         | 0.067             |
| ff_cold | 0.067         | 0.067             |
| ff_hot  | 0.051         | 0.050             |

PD rose from 0.497 to 0.553 V at ss_cold, but T2 only from 0.445 to 0.461 V: XK2's gate sits at
VDD, so XK2's own VGS holds T2 down, and XC2 stays in triode (vds 65 mV, vdsat 101 mV).
