# Kitegain datasheet

## 1. Description

Kitegain is a dB-linear current-mode variable-gain amplifier for the time-gain compensation of
one ultrasound receive channel, on IHP SG13G2 with sg13_lv devices. A signal current from the
transducer's transconductance stage enters at IIN, and a differential current leaves at OUTP and
OUTN. A 6-bit code sets the gain over 25.5 dB or more in steps of about 0.4 dB, straight in dB to
within 1.10 dB, with at least 15.4 MHz of bandwidth at maximum gain. A SystemVerilog time-gain
sequencer ramps the code after each transmit pulse.

The gain is G = (1 + x)/(1 - x). A four-quadrant translinear multiplier of gain x sits in a
positive-feedback loop around the summing node S, and a feed-forward copy of its output is added
at the output. The DAC sets x = I2/(2 IB) linearly in the code, x = 0.01 (2c - 63), so the loop
gain reaches about 0.63 at the code's ends.

```
 IIN ──► S ◄──────────────── feedback copy x·i_s ◄──────────────┐
 (source returned to VS)                                       │
        rgc: regulated cascode holds S, replica drives VS      │
          │ copies of i_s                                      │
          ▼                                                    │
   mult: stacked splitter + cross-coupled translinear pairs ──► omirror: gain-boosted folded
          ▲  tails I_T0 less the DAC currents      inputs, cascoded 1:1 feedback and 1:2 output
          │                                        copies of I3P - I3N ──► OUTP, OUTN
          │ I2P, I2N
   dac: 63 PMOS units, binary groups ◄── D0..D5 ◄── tgc_seq ◄── CLK, RST_N, START, RATE, HOLD
   bias: IB mirrors, constant-gm cell with start-up ──► VBN, VBP, VBT, VBTP     │ az
   servo: senses OUTP - OUTN, integrates while AZ is high ◄── AZ ◄──────────────┘
          └──► steers one fold-source unit a side between I3N and I3P (multiplier's output)
```

## 2. Pins

The channel's pins are listed below. The class-A currents inside run at 1.5 times IB.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IIN | input | signal current; the source's return goes to VS |
| VS | output | reference for the source's return, held at the level of S |
| OUTP, OUTN | output | differential output current into about 0.6 V |
| IB | input | 30 uA bias current into the IP |
| IREF | input | 30 uA reference current of the DAC |
| D0 to D5 | input | gain code, D0 the least significant bit, CMOS levels |
| AZ | input | high: the offset servo integrates; low: it holds (from tgc_seq's az) |

The sequencer tgc_seq has these ports.

| Port | Direction | Function |
|---|---|---|
| clk | input | 50 MHz clock |
| rst_n | input | asynchronous reset, active low; code 0 and idle |
| start | input | a rising edge starts or restarts the ramp |
| rate[15:0] | input | each code lasts rate + 1 clocks |
| hold[15:0] | input | code 63 lasts hold + 1 clocks, then the code returns to 0 |
| code[5:0] | output | gain code to D0..D5 |
| busy | output | high while ramping or holding |
| az | output | high exactly while the code is held at 63; low in reset, in the ramp and after a restart |

## 3. Operating conditions

The figures hold over the five corners of the sign-off: tt at 1.2 V and 27 C; slow transistors
at 1.08 V and 0 C (ss_cold) and 85 C (ss_hot); fast transistors at 1.32 V and 0 C (ff_cold) and
at 1.08 V and 85 C (ff_hot). The bench drives IIN from 50 kohm in parallel with 1 pF and loads
each output with 1 kohm in parallel with 0.5 pF to 0.6 V. IB and IREF come from 10 Mohm sources.

## 4. Electrical characteristics

The table gives every row of the sign-off with a limit, from the final run, `make release`
(`signoff run signoff/kitegain.toml --release`) on a fresh clone at commit 460a9db on 2026-12-25,
whose figures are those of the CI run on the same commit (the table of `make corners` with the tt
column; the model rows and loop_gate_lines are relabelled model and omirror netlist). Least, greatest and worst
are over the five corners; rows named mismatch are over eight fixed-seed mismatch samples at tt
(or at every corner for monotonic_mismatch). The core (mult and omirror) ran as its Magic
extraction with wiring capacitance in every bench that holds it; the mult and steps benches use
the blocks' schematics, and the DAC and bias benches hold no core. The sign-off labels every such
row "schematic". The model rows compare the model with the transistors, and the sequencer's
rows come from its RTL in Icarus and its stock flow.

| Row | Limit | Least | Typical (tt) | Greatest | Worst | Where | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| gain_range | >= 24 | 25.5 | 26.25 | 27.11 | 25.5 | ss_cold | dB | schematic, core extracted where held |
| bandwidth | >= 15 | 15.49 | 18.74 | 19.63 | 15.49 | ss_hot | MHz | schematic, core extracted where held |
| db_line | <= 1.5 | 0.8542 | 0.8542 | 1.094 | 1.094 | ff_cold | dB | schematic, core extracted where held |
| db_line_model | <= 1.5 | 0.8669 | 0.8669 | 1.131 | 1.131 | ff_cold | dB | model |
| monotonic | >= 0 | 0.3456 | 0.3531 | 0.3611 | 0.3456 | ss_cold | dB | schematic, core extracted where held |
| monotonic_mismatch | >= 0 | 0.3148 |  | 0.3583 | 0.3148 | ss_cold sample 7 | dB | schematic, core extracted where held |
| thd | <= -34 | -47.9 | -47.5 | -42.09 | -42.09 | ss_cold | dBc | schematic, core extracted where held |
| noise | <= 20 | 16.32 | 16.56 | 16.86 | 16.86 | ff_hot | pA/rtHz | schematic, core extracted where held |
| loop_gain | <= 0.8 | 0.6143 | 0.6408 | 0.6671 | 0.6671 | ff_cold |  | schematic, core extracted where held |
| loop_gain_mismatch | <= 0.8 | 0.6201 |  | 0.6499 | 0.6499 | tt sample 4 |  | schematic, core extracted where held |
| supply_current | <= 1 | 0.9467 | 0.9467 | 0.9467 | 0.9467 | tt | mA | schematic, core extracted where held |
| bandwidth_stretch | >= 40 | 15.49 | 18.74 | 19.63 | 15.49 | ss_hot | MHz | schematic, core extracted where held |
| offset_stretch | <= 1 | 0.3172 |  | 19.07 | 19.07 | tt sample 8 | uA | schematic, core extracted where held |
| function_tt | >= 24 | 26.1 | 26.1 | 26.1 | 26.1 | tt | dB | schematic, core extracted where held |
| function | >= 24 | 25.32 | 26.1 | 26.96 | 25.32 | ss_cold | dB | schematic, core extracted where held |
| rgc_stability | >= 45 | 70.94 | 76.51 | 82.29 | 70.94 | ff_cold | deg | schematic, core extracted where held |
| startup | <= 10 | 0.1352 | 0.1719 | 0.4923 | 0.4923 | ss_cold | us | schematic, core extracted where held |
| model_agreement | <= 0.5 | 0.02251 | 0.02584 | 0.0558 | 0.0558 | ff_cold | dB | model |
| seq_bench | <= 0 | 0 | 0 | 0 | 0 | tt |  | RTL, flow |
| seq_reset | <= 0 | 0 | 0 | 0 | 0 | tt |  | RTL, flow |
| seq_setup_slack | >= 0 | 13.32 | 13.32 | 13.32 | 13.32 | tt | ns | RTL, flow |
| seq_hold_slack | >= 0 | 0.1463 | 0.1463 | 0.1463 | 0.1463 | tt | ns | RTL, flow |
| seq_route | <= 0 | 0 | 0 | 0 | 0 | tt |  | RTL, flow |
| mult_law | <= 3 | 0.2056 | 0.2056 | 1.532 | 1.532 | ss_cold | % | schematic, core extracted where held |
| s_dc | <= 1 | 0.000878 | 0.005052 | 0.01184 | 0.01184 | ff_hot | uA | schematic, core extracted where held |
| s_dc_mismatch | <= 1 | 0.04466 |  | 0.249 | 0.249 | tt sample 8 | uA | schematic, core extracted where held |
| dac_monotonic | >= 0 | 0.9992 | 0.9995 | 0.9995 | 0.9992 | ff_hot | LSB | schematic, core extracted where held |
| bias_live | 3.5 to 7 | 3.794 | 4.986 | 6.592 | 3.794 | ss_cold | uA | schematic, core extracted where held |
| ramp_monotonic | >= 0 | 0.3447 | 0.3528 | 0.3608 | 0.3447 | ss_cold | dB | schematic, core extracted where held |
| seq_restart | <= 0 | 0 | 0 | 0 | 0 | tt |  | RTL, flow |
| noise_device | <= 3 | 6.601 | 6.939 | 7.046 | 7.046 | ff_hot | pA/rtHz | schematic, core extracted where held |
| vs_swing | <= 2 | 0.3967 | 0.5382 | 0.8165 | 0.8165 | ss_hot | mV | schematic, core extracted where held |
| thd_mismatch | <= -34 | -48.58 |  | -38.38 | -38.38 | tt sample 1 | dBc | schematic, core extracted where held |
| ff_fb_match | <= 2 | 0.1353 | 0.5799 | 0.9859 | 0.9859 | ff_cold | % | schematic, core extracted where held |
| ff_fb_match_mismatch | <= 2 | 0.07897 |  | 1.153 | 1.153 | tt sample 8 | % | schematic, core extracted where held |
| rgc_peak | <= 1.15 | 1 | 1 | 1 | 1 | tt |  | schematic, core extracted where held |
| vs_stability | <= 23 | 7.39 | 9.008 | 10.03 | 10.03 | ff_cold | % | schematic, core extracted where held |
| boost_stability | <= 23 | 3.703 | 6.891 | 10.22 | 10.22 | ss_cold | % | schematic, core extracted where held |
| window | >= 50 | -92.48 | -41.08 | -30.55 | -92.48 | ff_hot | mV | schematic, core extracted where held |
| peaking | <= 3 | 0 | 0 | 2.089 | 2.089 | ss_hot | dB | schematic, core extracted where held |
| loop_gate_lines | <= 2 | 3 | 3 | 3 | 3 | tt |  | omirror netlist |

The rows' limits are the specification's; the table gives the value at tt where the row runs
there. The figures of the real-number model are in section 6.

The plots below come from `make plots` (tools/plots.py) with the core extracted: gain against
code at every corner with each corner's least-squares line, the response at codes 0, 32 and 63
at tt, the output spectrum for 10 uA at 5 MHz at code 63, and the input noise density at code 63.

![gain against code](plots/gain_code.png)

![frequency response](plots/response.png)

The rise of the response above its 100 kHz gain, from bench ac of the same run (row peaking, at
most 3 dB, core extracted):

| Corner | Code 0, dB | Code 32, dB | Code 63, dB | Bandwidth at code 63, MHz |
|---|---:|---:|---:|---:|
| tt | 0 | 0 | 0 | 18.74 |
| ss_hot | 2.09 | 0 | 0 | 15.49 |
| ss_cold | 0.83 | 0 | 0 | 17.73 |
| ff_cold | 0 | 0 | 0 | 19.63 |
| ff_hot | 1.91 | 0 | 0 | 16.39 |

At code 0 the rgc's direct copy of i_s cancels most of the multiplier's copy. Unfiltered, the
direct copy outran the multiplier's copy and the response rose 9 dB near 150 MHz, so a 12.4 kohm
resistor now slows the direct copy's gate (doc/failures.md 39). The larger mirror units of
doc/failures.md 40 added load on GN and GP, which raised the rise at ss_hot from 1.0 to 2.1 dB.

![output spectrum](plots/thd_spectrum.png)

![input noise](plots/noise.png)

## 5. Gain law and dB-line deviation

The gain G = (1 + x)/(1 - x) over x = 0.01 (2c - 63) lies 0.834 dB from its least-squares dB
line by itself. `make linearity` (doc/linearity.md) runs the real-number model on variants of each
corner's measured table and splits the deviation into shares from the law, from the loop's scale
and the output copies (k, a and b), from the DAC and multiplier (the measured x(c)), and from
mismatch (each of the eight samples' measured x(c) at tt). A share is the largest magnitude of
its own part, so the shares need not add up.

| Source | Share, dB | Where |
|---|---|---|
| Law | 0.834 | every corner |
| Loop and copies | 0.082 to 0.277 | ff_cold largest |
| DAC and multiplier | 0.025 to 0.183 | ff_hot largest |
| Mismatch | 0.031 to 0.311 | tt, sample 1 largest |
| Model total over the corners | 0.867 to 1.131 | ff_cold largest |
| Model total over the mismatch samples | 0.840 to 1.153 | tt, sample 1 largest |

On the transistors the deviation is 0.854 to 1.094 dB over the corners (row db_line), against
1.5 dB. The shares come from `make linearity` at commit 460a9db.

## 6. Real-number model

model/kitegain_model.sv gives the gain G(c) = (a + b T)/(1 - T) with T = k x(c), a bandwidth
p (1 - T) and the input noise at each code, with its parameters in a table that the model bench
(tools/model_bench.py, sign-off bench model) writes at each corner from block simulations: x(c)
at the 64 codes, the loop's T and the output split at codes 0 and 63, the loop pole, and the
noise at codes 0, 32 and 63 (doc/model.md). The same bench runs the channel's gain at the 64
codes and compares. The figures below come from its runs at the five corners in the final run,
core extracted.

| Corner | Agreement, dB | Model dB-line deviation, dB | k | p, MHz | Model bandwidth at code 63, MHz |
|---|---|---|---|---|---|
| tt | 0.026 | 0.867 | 1.022 | 51.5 | 18.58 |
| ss_hot | 0.023 | 0.958 | 1.002 | 40.0 | 15.40 |
| ss_cold | 0.047 | 0.981 | 0.979 | 45.6 | 17.74 |
| ff_cold | 0.056 | 1.131 | 1.049 | 57.9 | 19.36 |
| ff_hot | 0.049 | 0.880 | 1.035 | 43.6 | 16.08 |

Rows model_agreement (0.5 dB) and db_line_model (1.5 dB) hold them. The planted fault dac_msb_half,
bit 5's group drawn with bit 4's size, moves db_line_model to 2.66 to 2.81 dB over the corners
(2.72 dB at tt) on a patched copy, and the fault check judges it on that row. The bandwidth follows one assumption, a single-pole loop; its pole is read so that the model meets
the transistors' bandwidth at code 63, and at other codes it is not compared.

## 7. Sequencer

tgc_seq holds the code at 0 while idle and after reset, so the channel sits at its least gain
during the transmit pulse. A rising edge of start, sampled on clk, starts the ramp from any state.
The code then stays at 0 for rate + 1 clocks, steps up by one every rate + 1 clocks to 63, holds
63 for hold + 1 clocks and returns to 0. busy is high from the edge until the return. The ramp
from the edge to the end of the hold lasts 63 (rate + 1) + hold + 1 clocks. A start already high
when reset ends is not an edge.

| rate, hold | Clock | Time a code | Ramp from 0 to 63 |
|---|---|---|---|
| 24, 24 | 50 MHz | 0.5 us | 31.5 us |

The sequencer meets its own rows: its self-checking bench around the real-number model
(seq_bench) passes 3381 checks with no failure over three rate and hold settings, the reset test
(seq_reset) finds no unknown output bit, and the stock OpenROAD flow at 50 MHz (seq_flow, slow and
fast corners with a 5 % derate) leaves 13.32 ns of setup slack, 0.146 ns of hold slack and no
routing violation. Two planted logic faults (a start ignored while busy, a code register without
its reset) are caught.

The whole channel has run through the 64 codes in ngspice with the sequencer in Icarus through
d_cosim (bench ramp, rows function and ramp_monotonic) at every corner.

## 8. Layout

The core, the multiplier and its output mirrors, is drawn by layout/core.py from the kit's
PCells: a common-centroid splitter and pair quad, interdigitated mirrors with dummies, substrate
ties and guard rings. It measures 105.8 um by 103.5 um (10948 um2). signoff/core.toml finds no
DRC violation and an LVS match, extracts 1150 fF of wiring, and catches the planted missing via;
the core's own x lies within 0.614 to 0.645 at the five corners (doc/core_layout.md).

![core layout](core_layout.png)

## 9. What is not met

Every binding row of the specification is met on the transistors at every corner and over the
mismatch samples, with the core drawn and extracted. Three project rows stay unmet, each listed in
signoff/pending as out of reach after three recorded attempts, so the final run (`make release`)
ends SIGNOFF OPEN and the channel is not signed off; the drawn core alone ends SIGNOFF PASS. Two
stretch rows, which gate nothing, are missed:

| Item | Figure | Note |
|---|---|---|
| noise_device | 7.05 pA/rtHz at ff_hot (XP1) against 3 pA/rtHz | out of reach after three attempts (doc/failures.md 33); the noise row is met at 16.86 |
| loop_gate_lines | 3 gates on GN and GP against 2 | out of reach after three attempts (doc/failures.md 35); bandwidth and copy match are met |
| window | -92.5 mV at ff_hot (XMPC) against 50 mV; -41.1 tt (XMPC), -30.5 ss_hot (XC2), -53.7 ss_cold (XC2), -60.0 ff_cold (XMPC) | out of reach after three attempts (doc/failures.md 38); every row those devices carry is met |
| bandwidth_stretch | 15.5 MHz at ss_hot against 40 MHz | stretch row, gates nothing |
| offset_stretch | 19.1 uA at tt, sample 8, against 1 uA | stretch row; no DC servo is built |

The supply current, 0.947 mA at tt, meets the 1 mA row but exceeds the plan's 0.85 mA aim,
because the class-A currents run at 1.5 IB to hold THD over mismatch (doc/failures.md 28).

The bandwidth at ss_hot, 15.49 MHz, leaves 3 % to its 15 MHz limit since the mirror units grew
for the copy match over mismatch (doc/failures.md 40).

The modes and drawn blocks beyond the specification (DC servo, power-down, the rgc, DAC and bias
drawn) are not built; README section 5 lists them.
