# Kitegain real-number model

The model (model/kitegain_model.sv, module kitegain_model) gives the channel's gain, bandwidth
and input noise against the 6-bit code, and an output current for a real input current. Its
parameters come from block simulations at the corner in hand, which the model bench
(tools/model_bench.py) runs before it compares the model with the transistors.

## 1. Equations

The multiplier's gain x(c) is taken at every code, and the loop and output are scaled from it:

| Quantity | Equation |
|---|---|
| Loop gain | T(c) = k x(c) |
| Gain | G(c) = (a + b T(c))/(1 - T(c)) |
| Bandwidth | BW(c) = p (1 - T(c)) |
| Input noise | linear in the code between codes 0, 32 and 63 |
| Output | first-order low-pass of G(c) iin at BW(c) |

Here k is the loop gain per unit x, a the feed-forward of the summing-node current i_s to the
output, b the output copy of the multiplier against its feedback copy, and p the pole of the
open loop. With a = b = k = 1 the gain is the law (1 + x)/(1 - x).

The bandwidth rests on one assumption: the loop acts as a single pole p, so the closed channel's
pole lies at p (1 - T). The measured T(f) is not single-pole. At tt its magnitude stays flat to
25 MHz and falls 3 dB at 85 MHz, while its phase passes -45 degrees near 34 MHz, and the phase
sets the closed loop's bandwidth. p is therefore read as the single pole that gives the channel's
bandwidth at code 63: the bench computes |(a + b T(f))/(1 - T(f))| from the measured complex
T(f), finds its 3 dB point and divides it by 1 - T. At code 63 the model then meets the ac
bench; at lower codes it scales by 1 - T, which the transistors do not follow exactly, because
at negative T the falling loop gain lifts the gain toward a at high frequency. Only the model's
gain is judged against the transistors (row model_agreement).

The output is updated every STEP_S (100 ps by default) with the exact step response of the pole
for an input held over the step. An unknown code gives no output current and NaN figures.

## 2. Ports and parameters

The model has the ports and parameters below.

| Name | Kind | Unit | Description |
|---|---|---|---|
| code | input logic [5:0] | | gain code |
| iin | input real | A | input current sample |
| iout | output real | A | output current, (OUTP - OUTN)/2 with the sign of a |
| gain_db | output real | dB | 20 log10 of G(code) |
| bw_hz | output real | Hz | BW(code) |
| noise_pa | output real | pA/rtHz | input-referred noise, RMS average over 1 to 10 MHz |
| TABLE | parameter string | | table file, read at time 0, default model.tab |
| STEP_S | parameter real | s | update step of iout, default 100e-12 |

Icarus Verilog 13 binds a string parameter only to a literal or a defparam, not to another
module's parameter, so a testbench either names the table as a literal or runs in the table's
folder with the default.

## 3. Table

The table is text, one entry a line, with comments from '#' to the end of a line. A missing,
repeated, unreadable or unknown entry stops the simulation with $fatal, and so does a loop gain
of 1 or more at any code.

| Line | Count | Meaning |
|---|---|---|
| `x CODE VALUE` | 64, codes 0 to 63 | multiplier gain x at the code |
| `k VALUE` | 1 | loop gain per unit x |
| `a VALUE` | 1 | feed-forward of i_s |
| `b VALUE` | 1 | output copy over feedback copy |
| `pole_hz VALUE` | 1 | open-loop pole, Hz |
| `noise CODE VALUE` | 3, codes 0, 32 and 63 | input noise, pA/rtHz |

## 4. Model bench

The bench runs as the sign-off's command bench `model` at each corner, on the blocks bias, dac,
rgc and core as the sign-off hands them over (the core extracted). It writes four ngspice decks
into its run folder, each reading the corner's header and the blocks' netlist. The decks do not
depend on one another, so they are run side by side, two at a time and one ngspice thread each,
with the two 64-code decks started first. The bench waits for every deck to end and then fails if
any of them failed, naming each failed deck. The figures are read only after that, in the order
of the table below.

| Deck | Circuit and analysis | Result |
|---|---|---|
| x.sp | core, DAC and bias; IS1 fed IB by six PMOS units plus a test current; S held at VS; AC at 100 kHz, 64 codes | x(c) = -i(S)/(2 i_test), the sign and scale of the mult bench |
| loop.sp | bias, DAC, rgc and core with the feedback wire cut, as the loop bench; AC from 100 kHz to 4 GHz at codes 0 and 63 | T and g = iout/i_s at 100 kHz; k, a, b and p |
| noise.sp | the channel, .noise at codes 0, 32 and 63 (an estimate) | RMS density over 1 to 10 MHz |
| gain.sp | the channel, AC at 100 kHz, 64 codes, as the gain bench | transistor gain |

k is the least-squares fit of T = k x through the origin at codes 0 and 63; a and b are the
split of g = a + b T that tools/measure.py uses for row ff_fb_match; p is read from T(f) at code
63 as section 1 gives, and the plain 3 dB point of |T| is printed beside it as t_3db_mhz. The
bench writes model.tab, compiles the model with model/tb_kitegain_model.sv in Icarus, and
prints, among others:

| Figure | Meaning | Row |
|---|---|---|
| agree_db | largest \|model - transistors\| gain over the 64 codes | model_agreement, at most 0.5 dB |
| line_dev_db | the model's largest deviation from its least-squares dB line | db_line_model, at most 1.5 dB |

A failed simulation, an ngspice error in a log, a missing or garbled result or a stopped model
ends the bench with a non-zero exit and no figure.

Run side by side, the bench takes about half as long, and it reads the same figures to the last
printed digit. The times below are wall times of `signoff sim signoff/kitegain.toml model
--samples 0` with the core extracted, and every deck's result file was equal before and after.

| Corner | Decks in turn, s | Decks side by side, s | line_dev_db | agree_db |
|---|---:|---:|---:|---:|
| tt | 107 | 55 | 0.86702 | 0.026457 |
| ss_cold | 91 | 54 | 0.98256 | 0.046374 |

The x and gain decks each take about 45 s and the loop and noise decks together about 10 s, so
the x and gain decks set the run's length. With `--x-only` the bench runs the x deck alone.

## 5. Results

The table below gives the model's parameters and figures at the five corners, from bench model in
the CI run of `signoff run signoff/kitegain.toml` at commit 460a9db (`.ci/run` on a fresh clone,
2026-12-25), with the core extracted and the bias, DAC and rgc as schematics. Noise is the .noise
estimate at code 63; at codes 0 and 32 it reads 66.1 to 68.5 and 21.6 to 22.2 pA/rtHz.

| Corner | x(63) | k | a | b | p, MHz | BW(63), MHz | Noise(63), pA/rtHz | agree_db | line_dev_db |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 0.6252 | 1.0221 | 0.9960 | 0.9942 | 51.5 | 18.58 | 16.56 | 0.026 | 0.867 |
| ss_hot | 0.6136 | 1.0022 | 0.9649 | 1.0013 | 40.0 | 15.40 | 16.75 | 0.023 | 0.958 |
| ss_cold | 0.6240 | 0.9788 | 0.9507 | 0.9924 | 45.6 | 17.74 | 16.32 | 0.047 | 0.981 |
| ff_cold | 0.6345 | 1.0489 | 1.0273 | 0.9901 | 57.9 | 19.36 | 16.51 | 0.056 | 1.131 |
| ff_hot | 0.6096 | 1.0348 | 0.9884 | 1.0036 | 43.6 | 16.08 | 16.86 | 0.049 | 0.880 |

The model's gain agrees with the transistors within 0.056 dB at every code and corner, against
the 0.5 dB of row model_agreement, and its dB line lies within 1.131 dB, against 1.5 dB. The ac
bench of the same run reads 18.74 and 15.49 MHz at code 63 at tt and ss_hot, where the model gives
18.58 and 15.40 MHz. In an earlier design, with p taken as the 3 dB point of |T| (84.9 MHz at tt), the model gave
30.4 MHz, half as much again. doc/linearity.md splits the dB-line deviation by source.

## 6. Planted fault

The fault dac_msb_half (tests/faults/dac_msb_half.patch) writes the unit device of the DAC's bit
5 group as bit 4's, 16 units in place of 32. x then falls by 0.30 from code 31 to 32, and the
model follows the transistors into a saw-tooth. The fault is judged on row db_line_model, so the
model's own path from the block decks to its gain must show the wrong circuit. The table below
gives the patched copy's figures against the unpatched run at tt, both from the CI run of
460a9db (the fault check's own run of the patched copy).

| Figure | Unpatched | Patched |
|---|---:|---:|
| x_c63 | 0.62523 | 0.45748 |
| range_db | 26.250 | 17.606 |
| line_dev_db | 0.867 | 2.720 |
| agree_db | 0.026 | 0.015 |

Row db_line_model is missed at tt, 2.72 dB against 1.5 dB, while the model still agrees with
the patched transistors. Over the five corners the fault moved the row to 2.66 to 2.81 dB.
