# Row psr, attempt 1: the channel as built, with the servo

## 1. Design

Row psr reads the differential output current per mV of VDD ripple at 1 MHz, code 63, against
0.05 uA/mV (benches/servo.sp, last analysis). The servo works at DC only, so at 1 MHz the figure
is the channel's own: OUTP's source XQP doubles the multiplier's D2 branch from line PD, and
OUTN's source is the rgc's full copy XP2 (review R20). Nothing in this attempt changes them.

## 2. Figures

Schematic runs of benches/servo.sp and of a deck that prints the ripple at every node
(`signoff sim ... --schematic --samples 0`), code 63.

| Corner  | psr (uA/mV) | OUTP (uA/mV) | OUTN (uA/mV) |
|---------|-------------|--------------|--------------|
| tt      | 0.049       | 0.081        | 0.046        |
| ss_cold | 0.181       | 0.229        | 0.135        |
| ss_hot  | 0.081       |              |              |
| ff_cold | 0.067       |              |              |
| ff_hot  | 0.051       |              |              |

## 3. Reading

At ss_cold the D2 branch has no room. XPV2, which biases the cascode XK2's gate, carries 0.8 nA,
so VT2 sits at VDD, T2 at 0.445 V and XC2 in triode (vds 52 mV, vdsat 101 mV). Line PD then
rides VDD at 1.10 V/V and XC2's drain at 1.03 V/V, and the current that XQP doubles into OUTP
follows the supply. At the other corners the fold nodes I3N and I3P ride VDD at 0.7 to 0.85 V/V
into pair devices that carry unequal currents at code 63. The final run's figures, with the
servo's zero and 20 pF (doc/failures.md 45), are in README section 2.
