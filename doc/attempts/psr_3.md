# Row psr, attempt 3: line PD lifted and the cascode XK2 widened

## 1. Change

Attempt 2, and XK2 three times as wide, so that its VGS at 44 uA falls and T2 can rise with PD.

| Device | Drawn               | Attempt             |
|--------|---------------------|---------------------|
| XPD    | w=18u l=0.5u ng=3   | w=36u l=0.5u ng=6   |
| XQP    | w=36u l=0.5u ng=6   | w=72u l=0.5u ng=12  |
| XK2    | w=10u l=0.13u ng=2  | w=30u l=0.13u ng=6  |

## 2. Figures

Schematic runs of benches/servo.sp, code 63, with the servo as built (20 pF, XRZ and XCF).

| Corner  | Attempt 3 (uA/mV) |
|---------|-------------------|
| tt      | 0.048             |
| ss_cold | 0.092             |
| ss_hot  | 0.062             |
| ff_cold | 0.068             |
| ff_hot  | 0.050             |

## 3. Reading

The ss_cold figure halves, but ss_hot, ff_cold and ff_hot stay over 0.05 uA/mV, where the
ripple enters through the fold nodes, not through line PD. The outputs' unlike supply paths
(review R20) remain, and their rebuild alike needs about 90 uA more than the supply allows
(doc/failures.md 41). Attempts 2 and 3 change drawn devices of the core and load line PD, which
carries the output's copy of i_s; their effect on row bandwidth, met with 1 % to spare at ss_hot,
was not run, so neither was kept. The row is listed out of reach with the figures of the design
as built.
