# Crossings of transistors and passives

The sign-off corners pair slow transistors with worst-case resistors and capacitors and fast
transistors with best-case ones. The two crossings they leave out were run with each block's
shortest bench: slow transistors at 0 C and 1.08 V with best-case passives (ss_cold_bcs), and
fast transistors at 85 C and 1.08 V with worst-case passives (ff_hot_wcs).

## 1. Run

The run was `make crossings` (sweeps/crossings.toml, the benches of signoff/kitegain.toml), on the
schematic netlists of commit 89eecec (the rgc's direct-copy filter of doc/failures.md 39 and the
12.5 um2 mirror units of doc/failures.md 40), outside CI, on 2026-12-25. The configuration holds
no rows, so each figure below is set against the limit of the row that judges it at the sign-off
corners.

## 2. Results

The table gives each figure at the two crossings.

| Figure | Bench | ss_cold_bcs | ff_hot_wcs | Limit (row) |
|---|---|---|---|---|
| -3 dB bandwidth, code 63 | ac | 20.00 MHz | 18.07 MHz | >= 15 (bandwidth) |
| Rise above the 100 kHz gain, codes 0, 32, 63 | ac | 1.35, 0, 0 dB | 0, 0, 0 dB | <= 3 (peaking) |
| Unit current at VBT | bias | 4.62 uA | 5.43 uA | 3.5 to 7 (bias_live) |
| Smallest DAC step | dac | 0.9995 LSB | 0.9992 LSB | >= 0 (dac_monotonic) |
| Pair tail current | dac | 58.6 uA | 62.4 uA | about 64.8 by design |
| Multiplier law error | mult | 1.86 % | 1.92 % | <= 3 (mult_law) |
| rgc phase margin | rgc_loop | 79.2 deg | 79.5 deg | >= 45 (rgc_stability) |
| rgc current-transfer peak | rgc_loop | 1.00 | 1.00 | <= 1.15 (rgc_peak) |
| VS replica step overshoot | steps | 8.4 % | 8.0 % | <= 23 (vs_stability) |
| Gain-boost step overshoot | steps | 11.6 % | 5.5 % | <= 23 (boost_stability) |
| THD, 10 uA at 5 MHz, code 63 | thd | -45.0 dBc | -50.3 dBc | <= -34 (thd) |
| Peak VS swing | thd | 0.52 mV | 0.73 mV | <= 2 (vs_swing) |

## 3. Findings

No case failed. The resistors that set a figure in the core (the gain-boost loads, the VK drop
and the rgc diode's drop) move with the passives' corner, and the figures they set stay inside
the limits at both crossings.
The filter resistor XRF on the direct copy's gate is a kit rppd too: with best-case passives it is
lower and its pole higher, and code 0 rises 1.35 dB at ss_cold_bcs, under the 3 dB of row peaking.
