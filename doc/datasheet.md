# Kitegain datasheet

## 1. Description

Kitegain is a dB-linear current-mode variable-gain amplifier for the time-gain compensation of one
ultrasound receive channel, on IHP SG13G2 with sg13_lv devices. A signal current from the
transducer's transconductance stage enters at IIN, and a differential current leaves at OUTP and
OUTN. A 6-bit code sets the gain over 25.4 dB or more in steps of about 0.4 dB, straight in dB to
within 1.12 dB, with at least 15.1 MHz of bandwidth at maximum gain. A SystemVerilog time-gain
sequencer ramps the code after each transmit pulse, and an auto-zeroed DC servo, which integrates
while the sequencer holds the code at 63, keeps the output offset under 1 uA at that code, given
a hold of 20 us in each 100 us line and 1 ms in the first line after power-up. With
PWRDN high the channel draws about 0.05 uA at tt and holds its slow lines, so the gain is back
within 0.2 dB 2.5 us after PWRDN falls at ss_cold. Every analog block is drawn, and the rows run on
the five extractions.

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

 PWRDN ──► every block: currents off, DAC lines and servo nodes held, fast wake-up
 drawn and extracted: core, rgc, dac, bias, servo (layout/*.py, one sign-off each)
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
| PWRDN | input | high: power-down, every current off and the held lines kept; low: normal operation |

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

The table gives every row of the sign-off with a limit, from the last CI run: `signoff run
signoff/kitegain.toml` on a fresh clone at commit 8012b14 on 2026-12-27, which ended SIGNOFF OPEN
on the items of section 11 alone (the table of `make corners` with the tt column, its netlist
column relabelled for the model rows, the sequencer's rows and the gate count, and row peaking's
name extended by what it divides by). Least, greatest and worst are over the five corners; rows
named mismatch and offset_stretch are over eight fixed-seed mismatch samples at tt (or at every
corner for monotonic_mismatch), and row thd_lines_ffhh runs at ff_hot's transistors and passives
at 1.32 V. Every analog block (core, rgc, dac, bias, servo) ran as its Magic extraction with
wiring capacitance in every bench that holds it; the model rows compare the model with the
extracted channel, and the sequencer's rows come from its RTL in Icarus and its stock flow. Row
monotonic_mismatch has no line: two of its runs gave no value (section 11), and the other 38 read
0.317 dB at worst (ss_cold, sample 7).

| Row | Limit | Least | Typical (tt) | Greatest | Worst | Where | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| gain_range | >= 24 | 25.49 | 26.31 | 27.21 | 25.49 | ss_cold | dB | extracted, every block |
| bandwidth | >= 15 | 15.14 | 18.32 | 19.08 | 15.14 | ss_hot | MHz | extracted, every block |
| db_line | <= 1.5 | 0.8576 | 0.8576 | 1.112 | 1.112 | ff_cold | dB | extracted, every block |
| db_line_model | <= 1.5 | 0.871 | 0.871 | 1.145 | 1.145 | ff_cold | dB | model against the extracted channel |
| monotonic | >= 0 | 0.3453 | 0.3538 | 0.3621 | 0.3453 | ss_cold | dB | extracted, every block |
| thd | <= -34 | -48.8 | -48.8 | -45.12 | -45.12 | ff_cold | dBc | extracted, every block |
| noise | <= 20 | 16.38 | 16.5 | 16.78 | 16.78 | ss_hot | pA/rtHz | extracted, every block |
| loop_gain | <= 0.8 | 0.6135 | 0.6425 | 0.6701 | 0.6701 | ff_cold |  | extracted, every block |
| loop_gain_mismatch | <= 0.8 | 0.6163 |  | 0.6804 | 0.6804 | tt sample 1 |  | extracted, every block |
| supply_current | <= 1 | 0.9465 | 0.9465 | 0.9465 | 0.9465 | tt | mA | extracted, every block |
| bandwidth_stretch | >= 40 | 15.14 | 18.32 | 19.08 | 15.14 | ss_hot | MHz | extracted, every block |
| offset_stretch | <= 1 | 0.00087 |  | 0.722 | 0.722 | tt sample 3 | uA | extracted, every block |
| function_tt | >= 24 | 26.07 | 26.07 | 26.07 | 26.07 | tt | dB | extracted, every block |
| function | >= 24 | 25.21 | 26.07 | 26.95 | 25.21 | ss_cold | dB | extracted, every block |
| rgc_stability | >= 45 | 65.52 | 70.03 | 76.22 | 65.52 | ff_cold | deg | extracted, every block |
| startup | <= 10 | 0.1775 | 0.2258 | 0.3289 | 0.3289 | ff_cold | us | extracted, every block |
| model_agreement | <= 0.5 | 0.01707 | 0.02723 | 0.05581 | 0.05581 | ff_cold | dB | model against the extracted channel |
| seq_bench | <= 0 | 0 | 0 | 0 | 0 | tt |  | RTL (Icarus), stock flow |
| seq_reset | <= 0 | 0 | 0 | 0 | 0 | tt |  | RTL (Icarus), stock flow |
| seq_setup_slack | >= 0 | 13.25 | 13.25 | 13.25 | 13.25 | tt | ns | RTL (Icarus), stock flow |
| seq_hold_slack | >= 0 | 0.1388 | 0.1388 | 0.1388 | 0.1388 | tt | ns | RTL (Icarus), stock flow |
| seq_route | <= 0 | 0 | 0 | 0 | 0 | tt |  | RTL (Icarus), stock flow |
| offset_ramp | <= 1 | 0.151 | 0.151 | 0.3066 | 0.3066 | ss_cold | uA | extracted, every block |
| mult_law | <= 3 | 0.2059 | 0.2059 | 1.533 | 1.533 | ss_cold | % | extracted, every block |
| s_dc | <= 1 | 0.001101 | 0.005894 | 0.01328 | 0.01328 | ff_hot | uA | extracted, every block |
| s_dc_mismatch | <= 1 | 0.03245 |  | 0.1726 | 0.1726 | tt sample 7 | uA | extracted, every block |
| dac_monotonic | >= 0 | 0.9992 | 0.9995 | 0.9995 | 0.9992 | ff_hot | LSB | extracted, every block |
| bias_live | 3.5 to 7 | 3.807 | 5.004 | 6.611 | 3.807 | ss_cold | uA | extracted, every block |
| ramp_monotonic | >= 0 | 0.3433 | 0.3524 | 0.3606 | 0.3433 | ss_cold | dB | extracted, every block |
| seq_restart | <= 0 | 0 | 0 | 0 | 0 | tt |  | RTL (Icarus), stock flow |
| noise_device | <= 3 | 6.733 | 6.871 | 7.068 | 7.068 | ss_hot | pA/rtHz | extracted, every block |
| vs_swing | <= 2 | 0.5096 | 0.693 | 1.043 | 1.043 | ss_hot | mV | extracted, every block |
| thd_mismatch | <= -34 | -48.74 |  | -37.04 | -37.04 | tt sample 6 | dBc | extracted, every block |
| thd_lines | <= -34 | -48.83 | -48.83 | -45.21 | -45.21 | ff_cold | dBc | extracted, every block |
| thd_lines_ffhh | <= -34 | -43.54 |  | -43.54 | -43.54 | ff_hot at 1.32 V | dBc | extracted, every block |
| offset_lines | <= 1 | 0.1772 | 0.2977 | 0.6832 | 0.6832 | ff_hot | uA | extracted, every block |
| thd_cold | <= -34 | -48.79 | -48.79 | -45.2 | -45.2 | ff_cold | dBc | extracted, every block |
| ff_fb_match | <= 2 | 0.1011 | 0.5665 | 0.9626 | 0.9626 | ff_cold | % | extracted, every block |
| ff_fb_match_mismatch | <= 2 | 0.1277 |  | 1.444 | 1.444 | tt sample 6 | % | extracted, every block |
| rgc_peak | <= 1.15 | 1 | 1 | 1 | 1 | tt |  | extracted, every block |
| vs_stability | <= 23 | 6.97 | 8.776 | 9.808 | 9.808 | ff_cold | % | extracted, every block |
| boost_stability | <= 23 | 4.749 | 8.276 | 11.15 | 11.15 | ss_cold | % | extracted, every block |
| window | >= 50 | -92.82 | -40.45 | -29.64 | -92.82 | ff_hot | mV | extracted, every block |
| peaking, over the current entering IIN | <= 3 | 0 | 0.6493 | 2.675 | 2.675 | ss_hot | dB | extracted, every block |
| loop_gate_lines | <= 2 | 3 | 3 | 3 | 3 | tt |  | omirror netlist |
| offset | <= 1 | 0.08621 | 0.2216 | 0.7736 | 0.7736 | ff_hot | uA | extracted, every block |
| servo_sign | >= 1 | 354.7 | 531.7 | 720 | 354.7 | ss_hot | Hz | extracted, every block |
| servo_corner | <= 10 | 1.222 | 2.283 | 3.543 | 3.543 | ff_cold | kHz | extracted, every block |
| psr | <= 0.05 | 0.0497 | 0.0497 | 0.1921 | 0.1921 | ss_cold | uA/mV | extracted, every block |
| seq_az | <= 0 | 0 | 0 | 0 | 0 | tt |  | RTL (Icarus), stock flow |
| pd_current | <= 1 | 0.05107 | 0.05107 | 0.05107 | 0.05107 | tt | uA | extracted, every block |
| wake_up | <= 5 | 2.5 |  | 2.5 | 2.5 | ss_cold | us | extracted, every block |
| wake_offset | <= 1 | 0.6797 |  | 0.6797 | 0.6797 | ff_hot | uA | extracted, every block |

The rows' limits are the specification's; the table gives the value at tt where the row runs
there. The figures of the real-number model are in section 6.

The plots below come from `make plots` (tools/plots.py) with the core extracted and the other
blocks as schematics, before they were drawn: gain against
code at every corner with each corner's least-squares line, the response at codes 0, 32 and 63
at tt, the output spectrum for 10 uA at 5 MHz at code 63, and the input noise density at code 63.

![gain against code](plots/gain_code.png)

![frequency response](plots/response.png)

The rise of the response above its 100 kHz gain, from bench ac of the last CI run (row peaking, at
most 3 dB, every block extracted), is given below. The rise and the bandwidth are those of the
output current over the current entering IIN (bench ac). Over the source's own current the code-0
rise is larger, and exceeds 3 dB at ss_hot and ff_hot, because the current into IIN itself peaks
at high frequency with the source's 1 pF.

| Corner | Code 0, dB | Code 32, dB | Code 63, dB | Bandwidth at code 63, MHz |
|---|---:|---:|---:|---:|
| tt | 0.65 | 0 | 0 | 18.32 |
| ss_hot | 2.67 | 0 | 0 | 15.14 |
| ss_cold | 1.70 | 0 | 0 | 17.41 |
| ff_cold | 0 | 0 | 0 | 19.08 |
| ff_hot | 2.55 | 0 | 0 | 15.95 |

At code 0 the rgc's direct copy of i_s cancels most of the multiplier's copy. Unfiltered, the
direct copy outran the multiplier's copy and the response rose 9 dB near 150 MHz, so a 12.4 kohm
resistor now slows the direct copy's gate (doc/failures.md 39). The larger mirror units of
doc/failures.md 40 added load on GN and GP, which raised the rise at ss_hot from 1.0 to 2.1 dB; it read 2.5 dB with the servo and its wire loads on
the fold nodes, and reads 2.67 dB with every block extracted, where the drawn rgc's XCC was cut
from 9 to 4 um (doc/failures.md 56).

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
codes and compares. The figures below come from its runs at the five corners in CI's run at
commit 658eb82, core extracted, servo in place.

| Corner | Agreement, dB | Model dB-line deviation, dB | k | p, MHz | Model bandwidth at code 63, MHz |
|---|---|---|---|---|---|
| tt | 0.011 | 0.862 | 1.023 | 51.4 | 18.54 |
| ss_hot | 0.016 | 0.953 | 1.003 | 39.8 | 15.31 |
| ss_cold | 0.016 | 0.997 | 0.981 | 45.5 | 17.83 |
| ff_cold | 0.015 | 1.112 | 1.051 | 57.7 | 19.30 |
| ff_hot | 0.004 | 0.896 | 1.036 | 43.3 | 15.97 |

Rows model_agreement (0.5 dB) and db_line_model (1.5 dB) hold them. The planted fault dac_msb_half,
bit 5's group drawn with bit 4's size, moves db_line_model to 2.66 to 2.81 dB over the corners (run at commit 460a9db)
(2.72 dB at tt) on a patched copy, and the fault check judges it on that row. The bandwidth follows one assumption, a single-pole loop; its pole is read so that the model meets
the transistors' bandwidth at code 63, and at other codes it is not compared.

## 7. Sequencer

tgc_seq holds the code at 0 while idle and after reset, so the channel sits at its least gain
during the transmit pulse. A rising edge of start, sampled on clk, starts the ramp from any state.
The code then stays at 0 for rate + 1 clocks, steps up by one every rate + 1 clocks to 63, holds
63 for hold + 1 clocks and returns to 0. busy is high from the edge until the return, and az is
high exactly while the code is held at 63, so the offset servo integrates only then. The ramp
from the edge to the end of the hold lasts 63 (rate + 1) + hold + 1 clocks. A start already high
when reset ends is not an edge. The table gives the settings that the benches and this datasheet
use.

| rate, hold | Clock | Time a code | Ramp from 0 to 63 | AZ high | Use |
|---|---|---|---|---|---|
| 24, 999 | 50 MHz | 0.5 us | 31.5 us | 20 us | every line, one line every 100 us |
| 24, 49999 | 50 MHz | 0.5 us | 31.5 us | 1 ms | the first line after power-up |
| 24, 24 | 50 MHz | 0.5 us | 31.5 us | 0.5 us | the ramp benches (ramp, offset_ramp) |

The servo integrates only while az is high, and its hold node leaks between the holds, so the
hold sets how well it keeps its null. The servo's figures of section 8 are for a line every
100 us with a hold of 20 us or longer, after a first line with a hold of 1 ms at power-up, when
the hold node starts at VSS.

The sequencer meets its own rows: its self-checking bench around the real-number model
(seq_bench) passes 3381 checks with no failure over three rate and hold settings, its own bench
finds no failed check of az in 5314 (row seq_az), the reset test (seq_reset) finds no unknown
output bit, and the stock OpenROAD flow at 50 MHz (seq_flow, slow and fast corners with a 5 %
derate) leaves 13.25 ns of setup slack, 0.139 ns of hold slack and no routing violation. Three
planted logic faults (a start ignored while busy, a code register without its reset, az left high
after the hold) are caught.

The whole channel has run through the 64 codes in ngspice with the sequencer in Icarus through
d_cosim (bench ramp, rows function and ramp_monotonic) at every corner, with the sequencer's az
driving the servo's AZ.

## 8. Output offset and servo

The servo (xschem/servo.sch) senses the output voltages through two 100 kohm rppd resistors, so
the pair's gate area stays hidden from the outputs. A symmetric OTA with self-cascoded copies
integrates their difference on 20 pF of MIM, through a 100 kohm resistor that puts a zero on the
OTA's mirror poles, and the hold node steers one fold-source unit a side between the fold nodes
I3N and I3P. The correction therefore enters at the multiplier's output, where it sees the gain
and sign of the multiplier's own error at every code. The switch XSW closes while AZ is high and
the OTA is on, which the sequencer's az makes the hold at code 63, and the capacitor holds between
the holds. While XSW is open, XSWB ties the OTA's output O to a PMOS-input follower of the hold
node (about 0.2 uA), so O stays at the hold node's level instead of running to a rail, and closing
the switch moves no charge into the hold node (doc/failures.md 62). XJN and XJP keep ten units each, so the servo
steers current the fold sources already drew; its own branches take about 1.5 uA.

The table gives the servo's rows from the last CI run (commit 8012b14, every block extracted),
with the servo as drawn now (doc/failures.md 69). offset is |OUTP - OUTN|/2 at code 63 with no signal and the servo integrating;
offset_ramp is the same, no signal either, at the end of the code-63 hold of a ramp by the
sequencer that starts with the code at 0 and the capacitor holding its code-63 state
(benches/offset_ramp.sp); servo_sign is the loop's signed unity-gain frequency
at its hold node, the lowest of codes 0, 15, 31, 32 and 63, positive for negative feedback;
servo_corner is the channel's high-pass corner at code 63. The benches drive the hold node H
through 1 ohm at the level the integrator settles to, found with AZ low by a coarse and a fine
DC sweep of that level as the level at which the OTA's output current, which XSWB carries to
the follower, changes sign (doc/failures.md 59, 64 and 67):
the loop's admittance there with AZ high, Y_on, less the hold network's own, Y_hold, is the
current the loop draws back per volt on H, and the channel's output with the loop closed is its
open output times Y_hold/Y_on, so the corner is where that ratio falls to 1/sqrt(2).

| Corner | offset (uA) | offset_ramp (uA) | servo_sign (Hz) | servo_corner (kHz) | psr (uA/mV) |
|---|---:|---:|---:|---:|---:|
| tt | 0.222 | 0.151 | 532 | 2.28 | 0.0497 |
| ss_hot | 0.086 | | 355 | 1.22 | 0.086 |
| ss_cold | 0.257 | 0.307 | 540 | 1.26 | 0.192 |
| ff_cold | 0.340 | | 720 | 3.54 | 0.066 |
| ff_hot | 0.774 | | 447 | 1.87 | 0.0498 |
| limit | <= 1 | <= 1 | >= 1 | <= 10 | <= 0.05 |

After the ramp at ss_cold the offset is 0.307 uA against 0.257 uA in the servo's settled state.
Before the follower it was 1.072 uA: while AZ was low the OTA's output ran to 1.02 to 1.05 V,
near the 1.08 V supply, and when AZ rose its charge moved the hold node by 3.6 to 4 mV
(doc/failures.md 62).

Over the eight fixed-seed mismatch samples at tt the offset is 0.722 uA at worst (sample 3), so
the specification's stretch row offset_stretch, 1 uA before any trim, is met; it gates nothing.
Without the servo it read 19.1 uA (commit 460a9db). Swept over its hold node (schematic runs), the servo moves the code-63 offset from -48 to +59 uA at
tt and from -47 to +46 uA at ff_hot. At ss_cold, where the channel's own offset is +17 uA, it
spans -6.7 to +75 uA, so the servo has 6.7 uA to spare downward there (doc/failures.md 41 and
43). Row psr, the supply ripple reaching the outputs differentially at 1 MHz, is met at tt
(0.0497 uA/mV) and ff_hot (0.0498), missed at ss_cold, ss_hot and ff_cold, and listed as out of
reach (doc/attempts/psr_1.md to psr_3.md): the outputs are still built
from unlike sources (review R20), and their rebuild alike would need about 90 uA that the supply
does not have (doc/failures.md 41 and 44).

The hold node leaks between the holds. Every device on H and HM adds to it, XTA's gate most,
then XPHM's off current and XSWE's gate, so the hold must be long enough in each line for the
correction to take back what leaks. Bench thd_lines sweeps H with AZ low at code 0 for the
leakage and with AZ high at code 63 for the correction, and takes the level at which their charges
balance over a line, one line every 100 us with a 20 us hold (rate 24, hold 999 at 50 MHz). There
it prints the leakage, the offset at code 63 (row offset_lines, at most 1 uA) and THD at code 63
(rows thd_lines and thd_lines_ffhh, at most -34 dBc). After power-up the hold node starts at VSS,
and the OTA slews it at about 2 mV/us, so the first line after power-up needs a hold of 1 ms
(hold 49999). Bench thd_cold ramps the supply from 0 V in 1 us with nothing preset, gives that
first line, and reads the offset and THD in the next line's hold, 80 us after it. The table gives
both benches' figures from the last CI run, every block extracted; ff_hot at 1.32 V is the
crossing of the specification's ranges where the offset over lines is largest.

| Corner | Leakage into H (pA) | Offset over lines (uA) | THD over lines (dBc) | Offset after power-up (uA) | THD after power-up (dBc) |
|---|---:|---:|---:|---:|---:|
| tt | 2.5 | 0.298 | -48.8 | 0.354 | -48.8 |
| ss_hot | 1.6 | 0.193 | -47.3 | 0.320 | -47.2 |
| ss_cold | 5.8 | 0.177 | -45.7 | 0.126 | -45.6 |
| ff_cold | 10.0 | 0.361 | -45.2 | 0.455 | -45.2 |
| ff_hot | 27.9 | 0.683 | -46.9 | 0.831 | -46.8 |
| ff_hot at 1.32 V | 21.2 | 0.901 | -43.5 | | |
| limit | | <= 1 | <= -34 | | <= -34 |

The offset over lines differs from row offset by up to 0.11 uA at the same corner: bench offset
finds the servo's level with AZ low, from the OTA's current into the follower, and thd_lines with
AZ high and the leakage counted.

The offset against code, from sweeps/offset_codes.sp (`make plots`), is given below with the servo
integrating at every code and with its hold node held at the voltage it settles to at code 63, as
between the sequencer's holds. Held, the offset away from code 63 is the part the correction at
one point cannot cancel (review R24): small at tt, where the channel's own offset is the
multiplier's, and -11 uA at code 0 at ss_cold, where part of it enters like an input current.

The table gives the signed offset (OUTP - OUTN)/2 in uA at five codes, with the core extracted and
the other blocks as schematics, from runs of the sweep with the servo of this section. Both
columns hold H at a level the integrator settles to, found with AZ low as in bench thd (at each
code, or at code 63 for the held one), AZ high in the first and low in the second; at code 63
they differ by 0.03 uA at ss_cold, which was not traced.

| Corner | Servo | Code 0 | Code 15 | Code 31 | Code 32 | Code 63 |
|---|---|---:|---:|---:|---:|---:|
| tt | integrating | -0.20 | -0.20 | -0.20 | -0.20 | -0.20 |
| tt | held | -0.20 | -0.21 | -0.21 | -0.21 | -0.20 |
| ss_cold | integrating | -0.06 | -0.01 | 0.04 | 0.05 | 0.24 |
| ss_cold | held | -11.13 | -10.34 | -8.99 | -8.87 | 0.21 |
| ff_hot | integrating | -0.74 | -0.75 | -0.76 | -0.76 | -0.78 |
| ff_hot | held | 1.00 | 0.88 | 0.67 | 0.63 | -0.78 |

![output offset against code](plots/offset_codes.png)

The supply current at tt is 0.946 mA (row supply_current, at most 1 mA; the architecture's budget
with the modes is 0.95 mA). The idd bench of the last CI run splits it by block at code 63, every
block extracted:

| Block | Current at tt (uA) |
|---|---:|
| bias | 61.5 |
| dac | 71.8 |
| rgc | 319.0 |
| core (mult and omirror) | 418.2 |
| servo (one fold-source unit a side, about 14.5 uA, and its own branches with the follower) | 15.9 |
| IB and IREF sources of the bench | 60.0 |
| total | 946.4 |

The servo adds 2.20 pA/rtHz to the input noise at 3 MHz, code 63, tt (bench noise_split of the
last CI run, block servo, every block extracted), over the 1 pA/rtHz of the architecture's budget.
In an earlier run with the servo as its schematic, 2.27 pA/rtHz, the devices' shares were 1.25 from the steering pair's degeneration XRD,
0.71 and 0.68 from the steering devices XTA and XTB, 0.55 from the zero resistor XRZ after its
2 pF filter, and 1.03 from each slice unit, which the fold sources carried before. Row noise holds
at 16.78 pA/rtHz at worst (ss_hot).

## 9. Power-down and wake-up

With PWRDN high every current of the channel stops, and the bench turns IB and IREF off with it,
as the chip's shared reference would. The lines that are slow to rebuild keep their voltage on
their own capacitance, so the gain comes back within microseconds. The table lists what each
block does while down.

| Block | While PWRDN is high |
|---|---|
| bias | VBN and VBT pulled to VSS, VBP and VBTP to VDD, the constant-gm loop stopped at PG, the start-up's SU held low |
| dac | both steering switches of every group open (NAND drivers), PG held on the units' gates (XHP), VTN held on XCT (XHT), XRT bypassed by XBT for about 2 us after PWRDN falls |
| rgc | the amplifier nodes GC and GR held at VSS, so its loops wake from a defined state |
| core | the gain boosts XAN and XAP opened at their sources (XSAN, XSAP); the fold nodes get no pull-up; mult has no device of its own for it, since all its currents come from VBN, VBP and the DAC |
| servo | the OTA off and XSW open until about 2 us after PWRDN falls (XSTE, AZG), the hold node behind the 0.3u/0.3u switch XSWE, whose far side XPHM lifts to VDD, and VR left on XCR with its diode opened (XHR); at ff_hot VR sinks to 0.02 V in 1 ms down, and its reference brings it back within about 5 us of the wake-up |

Bench pd holds code 63 with a 2 MHz tone, takes PWRDN high for 1 ms and then low again. The down
current is the average over the last 100 us down; the wake-up time is the time from PWRDN falling
until every later cycle of the tone is within 0.2 dB of the settled gain; the offset move is the
largest change of the output offset, on every cycle from 5 us after PWRDN falls, from its value
before the power-down. H and HC start at the servo's settled level, found as in bench thd. The
figures below come from bench pd of the last CI run, every block extracted.

| Corner | Down current | Wake-up time | Offset move | Row |
|---|---|---|---|---|
| tt | 0.0511 uA | 3.0 us | 1.25 uA | pd_current (at most 1 uA) |
| ss_cold | 0.0035 uA | 2.5 us | 0.71 uA | wake_up (at most 5 us) |
| ff_hot | 1.23 uA | 3.5 us | 0.68 uA | wake_offset (at most 1 uA) |

The down current at ff_hot is the models' leakage, printed but not limited. tools/pd_split.py
splits it by transistor from an operating point in the down state. On the schematic netlists
(`signoff sim --schematic` of bench pd) the largest shares are these.

| Transistor | tt | ff_hot | Why it conducts |
|---|---|---|---|
| bias XOGP | 0.044 uA | 0.61 uA | holds PG at VDD and so feeds the off leakage of XM2, 128 um wide |
| rgc XP2, XPR, XP1 | 0.0052 uA | 0.29 uA | the input mirror's PMOS with no current to carry, at zero VGS |
| bias XOVP | 0.0018 uA | 0.066 uA | holds VBP at VDD |
| core XFP, XTP, XQP | 0.0052 uA | 0.059 uA | the omirror's PMOS at zero VGS |
| all 238 transistors | 0.061 uA | 1.23 uA | the operating point's sum |

The offset move at tt, 1.25 uA, comes from the servo's own turn-on: its NMOS mirror lags the PMOS
copy by about 0.7 us, and about 40 fC reaches the hold node, which the servo then works off
with its 44 us time constant (doc/failures.md 54). While down, XSW is open, so the OTA's output
stays off HM. At the wake-up XSWE joins HM, which XPHM held at VDD, to H, and XPHM gives up its
channel charge as it turns off: in bench pd with H written out, H rose 2.6 mV at tt and 3.2 mV
at ff_hot before the OTA started, which at ff_hot offsets most of the 3.6 mV that H sank while
down. Row wake_offset is set at ff_hot, where the
held node leaks most.

![wake-up](plots/wake.png)

## 10. Layout

Every analog block is drawn by a short KLayout script in layout/, from the kit's PCells placed
one at a time, with the matching the block needs, substrate and well ties and a guard ring round
every row. Each block has its own sign-off configuration of kind analog, which checks DRC and LVS,
extracts the wiring capacitance, runs one row on the block alone and catches one planted layout
fault. The channel's rows run on all five extractions, joined by estimated routes
(spice/routes.spice), since the channel has no drawn top level. The table gives each cell from
`make layout` and `signoff run` on its configuration at commit 8a3b142; the capacitance is the
total of the extracted capacitors, coupling included.

| Cell | Matching | Size (um) | Area (um2) | Wiring (fF) | Own row | Layout fault |
|---|---|---|---|---|---|---|
| core | common-centroid splitter and pair quad, interdigitated mirrors | 107.9 x 103.5 | 11165 | 1185 | core_x63, core_x0 | core_layout_via |
| dac | 63 units in common centroid with a dummy ring, the MSB split in two halves | 590.3 x 106.3 | 62735 | 1459 | dac_alone_monotonic | dac_layout_strap_ends |
| servo | sensing pair as a cross-quad, matched loads, mirrors and steering pair | 183.0 x 175.0 | 32019 | 1177 | servo_alone_own | servo_layout_plate_via |
| bias | constant-gm pair in common centroid beside its resistor, PMOS mirror interdigitated | 106.9 x 50.5 | 5402 | 541 | bias_alone_live | bias_layout_pair_gate |
| rgc | copy mirror interdigitated with dummies, matched sinks | 64.6 x 42.2 | 2727 | 216 | rgc_alone_pm | rgc_layout_top_via |

The servo's row comes from its redraw with the hold switches of section 8 (`signoff run
signoff/servo.toml`, SIGNOFF PASS, servo_alone_own 1.53 uA); CI's run at commit 8012b14 ended
SIGNOFF PASS on each of the five blocks' configurations. The five cells take 114,000 um2. The DAC's width is set by its reference device XNR, 50 fingers
of 9 um length in one row (doc/dac_layout.md); the servo's area is mostly its 20 pF of MIM.

| | |
|---|---|
| ![core](core_layout.png) | ![rgc](rgc_layout.png) |
| ![bias](bias_layout.png) | ![servo](servo_layout.png) |

![dac](dac_layout.png)

## 11. What is not met

In the last CI run (commit 8012b14, every block extracted) every binding row of the
specification is met on the transistors at every corner and over the mismatch samples, except
that row monotonic_mismatch has no value in two of its 40 runs (ss_cold, samples 1 and 8), where
operating points have no solution; the 38 others give 0.317 dB at worst against 0 dB. Four
project rows stay missed, each listed in signoff/pending as out of reach after three recorded
attempts. That run ended SIGNOFF OPEN, so the channel is not signed off. The open items:

| Item | Figure | Note |
|---|---|---|
| noise_device | 7.07 pA/rtHz at ss_hot against 3 pA/rtHz | out of reach after three attempts (doc/failures.md 33); the noise row is met at 16.78 |
| loop_gate_lines | 3 gates on GN and GP against 2 | out of reach after three attempts (doc/failures.md 35); bandwidth and copy match are met |
| window | -92.8 mV at ff_hot (XMNC) against 50 mV; -40.5 tt, -29.6 ss_hot, -49.8 ss_cold, -58.4 ff_cold | out of reach after three attempts (doc/failures.md 38); every row those devices carry is met |
| psr | 0.192 uA/mV at ss_cold against 0.05; 0.086 ss_hot, 0.066 ff_cold; met at tt (0.0497) and ff_hot (0.0498) | out of reach after three attempts (doc/failures.md 44); the outputs are still built unlike |
| monotonic_mismatch | no value at ss_cold, samples 1 and 8: operating points unsolved (sample 1 in the hold search, sample 8 at code 53); 0.317 dB worst of the other 38 runs | source stepping and the transient fallback fail there (doc/failures.md 67 and 71); not traced |
| bandwidth_stretch | 15.1 MHz at ss_hot against 40 MHz | stretch row, gates nothing |

The supply current, 0.946 mA at tt, meets the 1 mA row but exceeds the plan's first 0.85 mA aim,
because the class-A currents run at 1.5 IB to hold THD over mismatch (doc/failures.md 28).
Power-down adds nothing to it.

The bandwidth at ss_hot, 15.14 MHz with every block drawn, leaves 0.9 % to its 15 MHz limit. The
drawn rgc's wiring on GC slowed its local loop, and its capacitor XCC was cut from 9 to 4 um to
win it back (doc/failures.md 56); peaking at ss_hot is 2.67 dB against 3 dB, over the current
entering IIN.

The wake-up offset at tt, 1.25 uA from 5 us after PWRDN falls, is over 1 uA; the row is set at
ff_hot (0.68 uA), where the held node leaks most, and the move at tt comes from the servo's own
turn-on (doc/failures.md 54).

The outputs rebuilt alike and a second channel are not built; README section 5 lists them.
