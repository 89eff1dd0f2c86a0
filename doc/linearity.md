# Kitegain dB-line deviation by source

Written by tools/linearity.py from `make linearity`; regenerate it rather than edit it.

## 1. Method

The real-number model (model/kitegain_model.sv) is run in Icarus over the 64 codes on its
table from each corner, and on variants of that table. Each figure is the largest deviation
from the least-squares straight dB line over the 64 codes. Because that deviation is linear
in the gain curve, the curve's deviation is, code by code, the sum of one part from each
source below; a share is the largest magnitude of its own part, so the shares need not add
up to the total.

| Source | Variant of the table | Part |
|---|---|---|
| Law | x = 0.01 (2c - 63), k = a = b = 1 | G = (1 + x)/(1 - x) alone |
| Loop and copies | ideal x, the corner's k, a and b | loop scale and the output split |
| DAC | the corner's measured x(c) | DAC and multiplier against the ideal x |
| Mismatch | a sample's measured x(c) with the tt table | against the nominal x at tt |

## 2. Corners

The table below gives the shares at the five corners of the specification, with the
core extracted and the other blocks as schematics.

| Corner | Law, dB | Loop and copies, dB | DAC, dB | Model total, dB |
|---|---:|---:|---:|---:|
| tt | 0.834 | 0.082 | 0.058 | 0.867 |
| ss_hot | 0.834 | 0.241 | 0.117 | 0.958 |
| ss_cold | 0.834 | 0.181 | 0.052 | 0.981 |
| ff_cold | 0.834 | 0.277 | 0.025 | 1.131 |
| ff_hot | 0.834 | 0.229 | 0.183 | 0.880 |

## 3. Mismatch

The table below gives the 8 fixed-seed mismatch samples at tt, each with the
tt table's k, a and b and its own measured x(c).

| Sample | Mismatch, dB | Model total, dB |
|---|---:|---:|
| 1 | 0.311 | 1.153 |
| 2 | 0.154 | 0.886 |
| 3 | 0.066 | 0.882 |
| 4 | 0.050 | 0.877 |
| 5 | 0.197 | 0.944 |
| 6 | 0.159 | 0.909 |
| 7 | 0.031 | 0.840 |
| 8 | 0.046 | 0.886 |

## 4. Summary

The law alone lies 0.834 dB from its line. The model's largest deviation is
1.131 dB over the corners and 1.153 dB over the mismatch samples,
against the specification's 1.5 dB. The loop and copies act at every code through k, a
and b, the DAC and multiplier through the shape of x(c), and mismatch here only through
x(c), since k, a and b are not drawn per sample.

## 5. Run

`make linearity` ran the model bench (tools/model_bench.py) through `signoff sim` at the
corners tt, ss_hot, ss_cold, ff_cold, ff_hot, and its x deck alone at tt on the fixed-seed mismatch
samples of sweeps/linearity.toml. Both took the core as its Magic extraction and the
bias, DAC and rgc as schematics. No other corner, sample or crossing was run for this page.

