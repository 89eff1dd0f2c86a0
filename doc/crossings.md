# Crossings of transistors and passives

The sign-off corners pair slow transistors with worst-case resistors and capacitors and fast
transistors with best-case ones. The two crossings they leave out were run with each block's
shortest bench: slow transistors at 0 C and 1.08 V with best-case passives (ss_cold_bcs), and
fast transistors at 85 C and 1.08 V with worst-case passives (ff_hot_wcs).

## 1. Run

The run was `make crossings` (sweeps/crossings.toml, the benches of signoff/kitegain.toml), on the
schematic netlists, outside CI. The configuration holds no rows, so each figure below is set
against the limit of the row that judges it at the sign-off corners.

## 2. Results

The table gives each figure at the two crossings.

| Figure | Bench | ss_cold_bcs | ff_hot_wcs | Limit (row) |
|---|---|---|---|---|
| Unit current at VBT | bias | 4.62 uA | 5.43 uA | 3.5 to 7 (bias_live) |
| Smallest DAC step | dac | 0.9996 LSB | 0.9993 LSB | >= 0 (dac_monotonic) |
| Pair tail current | dac | 39.3 uA | 42.3 uA | about 43.2 by design |
| Multiplier law error | mult | 1.25 % | 0.68 % | <= 3 (mult_law) |
| rgc phase margin | rgc_loop | 70.0 deg | 70.8 deg | >= 45 (rgc_stability) |
| rgc current-transfer peak | rgc_loop | 1.00 | 1.00 | <= 1.15 (rgc_peak) |
| VS replica step overshoot | steps | 10.9 % | 10.5 % | <= 23 (vs_stability) |
| Gain-boost step overshoot | steps | 10.0 % | 6.3 % | <= 23 (boost_stability) |
| THD, 10 uA at 5 MHz, code 63 | thd | -44.4 dBc | -37.5 dBc | <= -34 (thd) |
| Peak VS swing | thd | 0.67 mV | 0.99 mV | <= 2 (vs_swing) |

## 3. Findings

No case failed. The resistors that set a figure in the core (the gain-boost loads, the VK drop
and the rgc diode's drop) move with the passives' corner, and the figures they set stay inside
the limits at both crossings.
