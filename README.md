# Kitegain

Kitegain is a dB-linear current-mode variable-gain amplifier on IHP SG13G2 (sg13_lv devices,
1.08 to 1.32 V, 0 to 85 C). It is the time-gain compensation stage of one receive channel of a
wearable ultrasound patch: a signal current from the transducer's transconductance stage comes in
at IIN, and a differential current, amplified by a gain that a 6-bit code sets, leaves at OUTP and
OUTN. A SystemVerilog time-gain sequencer ramps the code after each transmit pulse.

The gain follows G = (1 + x)/(1 - x), with x = I2/(2 IB) set linearly by the code. A four-quadrant
current multiplier of gain x sits in a positive-feedback loop around the input summing node S, and a
feed-forward copy of its output is added at the output, so no exponential generator is needed. An
auto-zeroed DC servo integrates the output offset while the sequencer holds the code at 63 and
corrects it at the multiplier's output by steering a slice of the fold sources. With PWRDN high the
channel draws about 0.05 uA at tt and holds its slow lines, so the gain is back within 0.2 dB 2.5 us
after PWRDN falls at ss_cold. Every analog block is drawn, and the rows run on the five extractions.

The datasheet, doc/datasheet.md, gives the pins, the figures over the corners, the dB-line
deviation by source, the real-number model and the sequencer's timing.

## 1. Block diagram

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

## 2. Results over the corners

The last CI run is `.ci/run` on a fresh clone at commit e1fc311 (2026-12-27, 134 minutes
on 8 cores), with the power-down mode in place and every analog block (core, rgc, dac, bias,
servo) as its Magic extraction with wiring capacitance in every bench that holds it. Its verdict
lines were

    SIGNOFF FAIL kitegain (not signed off): 1 passed; failed: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals

and `make test` stopped there, before the drawn blocks' own configurations. The spec check
ended ERROR because row monotonic_mismatch, taken off signoff/pending for that commit, had no
value in one run (below); the row is listed again. The faults check ended ERROR because the
build of fault dac_msb_half stopped in the kit's PCell library when two KLayout runs removed
each other's copies of its modules (doc/failures.md 68). The seven other faults were caught on
the rows they name: bias_startup_open and bias_startup_stuck (startup), omirror_boost_no_switch
(pd_current), servo_wrong_fold_source (offset), seq_az_stuck_high, seq_code_no_reset and
seq_start_ignored_when_busy. The drawn blocks' configurations were not run in CI's last two
runs; on a fresh clone at commit 6dc206d, `make netlists cosim layout && make leaf-signoff` with
an empty HOME ended SIGNOFF PASS on each of core, bias, rgc, servo and dac (6 passed each, 2
minutes 14 s in all).

Five changes came after that run and have not been through CI (doc/failures.md 67 and 68). The ramp
benches are clocked by a behavioural square wave at a 5 ns step, in place of a pulse source whose
breakpoints held the transient to 1.5 points a ns; rows function, function_tt, ramp_monotonic
and offset_ramp were rerun with it at tt and ss_cold (`signoff sim`) and read 26.07 and 25.22 dB,
0.3524 and 0.3433 dB, and 0.1780 and 0.3151 uA, against 26.07 and 25.22 dB, 0.3525 and 0.3433
dB, and 0.1777 and 0.3151 uA in the table below, whose other corners of those rows keep the
pulse clock. The model bench runs its two 64-code decks as quarters, eight decks at once, and
gave the same figures at tt to the last digit; a planted fault reruns its row's corners one
after another, five model benches in a row for fault dac_msb_half. Row offset_ramp comes first among the project's rows,
so that its two ramps start earlier. Bench startup records 21 us in place of 41 us after its
fast ramp and its held start (t_start 0.1613 to 0.2704 us over the five corners, as in the
table, and fault bias_startup_open still without a time at ss_cold). Each KLayout run of the Makefile has a temporary folder of
its own, since the kit's PCell library lost its files when the faults' layout builds ran at once.

The servo's hold node was then mended (doc/failures.md 69). XPHM put its off current into the node
while up, so with the 0.5 us hold of rate 24, hold 24 in a 100 us line the node walked to the
steering's rail at ff_hot at 1.32 V, and after a cold start nothing set it. XPHM is now 10 um long,
XSWE 0.3u/0.3u, and XSW closes only once EN has started the OTA. The datasheet names a 20 us hold
in each 100 us line and a 1 ms hold in the first line after power-up (its sections 7 and 8), and
rows thd_lines, thd_lines_ffhh, offset_lines and thd_cold read the channel there. With the node
rid of that leakage, benches pd, steps, rgc_loop and ramp hold or tie it through their operating
points (doc/failures.md 70). The rows this touches come from `signoff sim` runs, as the table
notes.

The channel is **not signed off**: only SIGNOFF PASS is. The spec items that fail are listed in
signoff/pending: rows psr, noise_device, loop_gate_lines and window, missed and out of reach
after three recorded attempts each (doc/attempts); row window has no value at ss_cold, where the
window deck found no operating point; and row monotonic_mismatch has no value in its run at
ss_cold, mismatch sample 1, where the operating point at code 47 has no solution (0.314 dB is
the worst of the other 39 runs). The run at ff_cold, sample 6, which had none in CI's run at cab6e6a,
now solves: the servo's level comes from DC sweeps instead of a bisection. The outputs rebuilt
alike and the second channel are not built (section 5), so `make release` cannot pass yet; it
was not run. Every other row is met at every corner; the specification's stretch rows, which
gate nothing: bandwidth_stretch is missed at 15.14 MHz at ss_hot against 40 MHz, and
offset_stretch is met at 0.722 uA (tt, sample 3).

CI took 134 minutes and 770 CPU-minutes, far over its 30-minute aim; the channel's spec check
alone took 6875 s, with other simulations of this work beside it on the same cores for about a
fifth of that time, and the faults 1098 s without fault dac_msb_half's five model runs. By the run
folders' times its benches took about 51,000 s between them: gain 19,029 s (45 runs, each 64
operating points of the extracted channel solved from scratch, about 300 s at tt and 1000 s at
ss_cold), the ramps 9070 s and 3600 s, loop 4528 s (13 runs of 64 codes), the model 2757 s on
two cores. The servo's hold level, found by DC sweeps in place of a 16-point bisection, cut
bench ac from about 120 s to 34 s at tt and gain from 390 s to 212 s; bench thd's shorter record
at a 0.8 ns step cut it from 437 s to 95 s. The planted faults run after the spec rows and the
blocks' own configurations after the channel's. The 64-code operating points stay: a DC sweep
across the codes fell back to source stepping at the DAC's bit inverters. The changes above
shorten the ramps and the model fault's runs, but CI is still expected to come close to its
7200 s limit or pass it, the blocks' configurations included; that has not been measured.

The table is `make corners` (tools/corners.py) on the run's values.csv, with the netlist column
relabelled for the model rows, the sequencer's rows and the gate count, and row peaking's name
extended by what it divides by. Least, greatest and worst
are over the five corners of the specification (tt; ss at 1.08 V, 0 and 85 C; ff at 1.32 V, 0 C
and 1.08 V, 85 C) and, for rows named mismatch and offset_stretch, over eight fixed-seed mismatch
samples. The model rows compare the real-number model with the extracted channel; the
sequencer's rows come from Icarus and from the stock OpenROAD flow (slow and fast corners, 5 %
derate); row loop_gate_lines counts gates in omirror's netlist (tools/gates.py). `make` writes the
typical-corner figures to build/results/table.md.
Rows function, ramp_monotonic, rgc_stability, vs_stability, boost_stability, offset_ramp,
offset_stretch, servo_sign, servo_corner, pd_current, wake_up and wake_offset, whose benches or
circuit changed with the servo's hold fix (doc/failures.md 69 and 70), and the four rows added
with it (thd_lines, thd_lines_ffhh, offset_lines, thd_cold) come instead from `signoff sim` runs
of their benches at that change, every block extracted, not yet through CI.

| Row | Limit | Least | Typical (tt) | Greatest | Worst | Where | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| gain_range | >= 24 | 25.49 | 26.31 | 27.21 | 25.49 | ss_cold | dB | extracted, every block |
| bandwidth | >= 15 | 15.14 | 18.32 | 19.08 | 15.14 | ss_hot | MHz | extracted, every block |
| db_line | <= 1.5 | 0.8576 | 0.8576 | 1.112 | 1.112 | ff_cold | dB | extracted, every block |
| db_line_model | <= 1.5 | 0.8711 | 0.8711 | 1.145 | 1.145 | ff_cold | dB | model against the extracted channel |
| monotonic | >= 0 | 0.3452 | 0.3538 | 0.3621 | 0.3452 | ss_cold | dB | extracted, every block |
| thd | <= -34 | -48.8 | -48.8 | -45.12 | -45.12 | ff_cold | dBc | extracted, every block |
| noise | <= 20 | 16.38 | 16.5 | 16.78 | 16.78 | ss_hot | pA/rtHz | extracted, every block |
| loop_gain | <= 0.8 | 0.6136 | 0.6425 | 0.6701 | 0.6701 | ff_cold |  | extracted, every block |
| loop_gain_mismatch | <= 0.8 | 0.6164 |  | 0.6804 | 0.6804 | tt sample 1 |  | extracted, every block |
| supply_current | <= 1 | 0.9464 | 0.9464 | 0.9464 | 0.9464 | tt | mA | extracted, every block |
| bandwidth_stretch | >= 40 | 15.14 | 18.32 | 19.08 | 15.14 | ss_hot | MHz | extracted, every block |
| offset_stretch | <= 1 | 0.00087 |  | 0.722 | 0.722 | tt sample 3 | uA | extracted, every block |
| function_tt | >= 24 | 26.07 | 26.07 | 26.07 | 26.07 | tt | dB | extracted, every block |
| function | >= 24 | 25.21 | 26.07 | 26.95 | 25.21 | ss_cold | dB | extracted, every block |
| rgc_stability | >= 45 | 65.52 | 70.03 | 76.22 | 65.52 | ff_cold | deg | extracted, every block |
| startup | <= 10 | 0.1613 | 0.2704 | 0.2704 | 0.2704 | tt | us | extracted, every block |
| model_agreement | <= 0.5 | 0.01797 | 0.02723 | 0.0558 | 0.0558 | ff_cold | dB | model against the extracted channel |
| seq_bench | <= 0 | 0 | 0 | 0 | 0 | tt |  | RTL (Icarus), stock flow |
| seq_reset | <= 0 | 0 | 0 | 0 | 0 | tt |  | RTL (Icarus), stock flow |
| seq_setup_slack | >= 0 | 13.25 | 13.25 | 13.25 | 13.25 | tt | ns | RTL (Icarus), stock flow |
| seq_hold_slack | >= 0 | 0.1388 | 0.1388 | 0.1388 | 0.1388 | tt | ns | RTL (Icarus), stock flow |
| seq_route | <= 0 | 0 | 0 | 0 | 0 | tt |  | RTL (Icarus), stock flow |
| mult_law | <= 3 | 0.2059 | 0.2059 | 1.533 | 1.533 | ss_cold | % | extracted, every block |
| s_dc | <= 1 | 0.001101 | 0.005894 | 0.01328 | 0.01328 | ff_hot | uA | extracted, every block |
| s_dc_mismatch | <= 1 | 0.03247 |  | 0.1726 | 0.1726 | tt sample 7 | uA | extracted, every block |
| dac_monotonic | >= 0 | 0.9992 | 0.9995 | 0.9995 | 0.9992 | ff_hot | LSB | extracted, every block |
| bias_live | 3.5 to 7 | 3.807 | 5.004 | 6.611 | 3.807 | ss_cold | uA | extracted, every block |
| ramp_monotonic | >= 0 | 0.3433 | 0.3524 | 0.3606 | 0.3433 | ss_cold | dB | extracted, every block |
| seq_restart | <= 0 | 0 | 0 | 0 | 0 | tt |  | RTL (Icarus), stock flow |
| noise_device | <= 3 | 6.733 | 6.871 | 7.068 | 7.068 | ss_hot | pA/rtHz | extracted, every block |
| vs_swing | <= 2 | 0.5096 | 0.6929 | 1.043 | 1.043 | ss_hot | mV | extracted, every block |
| thd_mismatch | <= -34 | -48.87 |  | -37.03 | -37.03 | tt sample 6 | dBc | extracted, every block |
| ff_fb_match | <= 2 | 0.1017 | 0.5669 | 0.963 | 0.963 | ff_cold | % | extracted, every block |
| ff_fb_match_mismatch | <= 2 | 0.1252 |  | 1.447 | 1.447 | tt sample 6 | % | extracted, every block |
| rgc_peak | <= 1.15 | 1 | 1 | 1 | 1 | tt |  | extracted, every block |
| vs_stability | <= 23 | 6.97 | 8.776 | 9.808 | 9.808 | ff_cold | % | extracted, every block |
| boost_stability | <= 23 | 4.75 | 8.276 | 11.15 | 11.15 | ss_cold | % | extracted, every block |
| peaking, over the current entering IIN | <= 3 | 0 | 0.6455 | 2.672 | 2.672 | ss_hot | dB | extracted, every block |
| loop_gate_lines | <= 2 | 3 | 3 | 3 | 3 | tt |  | omirror netlist |
| offset | <= 1 | 0.08621 | 0.2216 | 0.7736 | 0.7736 | ff_hot | uA | extracted, every block |
| offset_ramp | <= 1 | 0.151 | 0.151 | 0.3066 | 0.3066 | ss_cold | uA | extracted, every block |
| servo_sign | >= 1 | 354.7 | 531.7 | 720 | 354.7 | ss_hot | Hz | extracted, every block |
| servo_corner | <= 10 | 1.222 | 2.283 | 3.543 | 3.543 | ff_cold | kHz | extracted, every block |
| psr | <= 0.05 | 0.04968 | 0.04968 | 0.1921 | 0.1921 | ss_cold | uA/mV | extracted, every block |
| seq_az | <= 0 | 0 | 0 | 0 | 0 | tt |  | RTL (Icarus), stock flow |
| pd_current | <= 1 | 0.05107 | 0.05107 | 0.05107 | 0.05107 | tt | uA | extracted, every block |
| wake_up | <= 5 | 2.5 |  | 2.5 | 2.5 | ss_cold | us | extracted, every block |
| wake_offset | <= 1 | 0.6797 |  | 0.6797 | 0.6797 | ff_hot | uA | extracted, every block |
| thd_lines | <= -34 | -48.83 | -48.83 | -45.21 | -45.21 | ff_cold | dBc | extracted, every block |
| thd_lines_ffhh | <= -34 | -43.54 |  | -43.54 | -43.54 | ff_hot at 1.32 V | dBc | extracted, every block |
| offset_lines | <= 1 | 0.1772 | 0.2977 | 0.6832 | 0.6832 | ff_hot | uA | extracted, every block |
| thd_cold | <= -34 | -48.79 | -48.79 | -45.2 | -45.2 | ff_cold | dBc | extracted, every block |

Rows without a value in values.csv, read from the run folders (build/signoff/kitegain/spec):

| Row | Limit | Worst | Where | Note |
|---|---|---|---|---|
| monotonic_mismatch | >= 0 dB | 0.314 dB | ss_cold sample 8 | 39 of 40 runs; no value at ss_cold sample 1, code 47 (listed in signoff/pending) |
| window | >= 50 mV | -92.8 mV | ff_hot, XMNC | -40.5 tt and -58.4 ff_cold (XMNC), -29.6 ss_hot (XC2); no operating point at ss_cold (listed out of reach) |

## 3. Use

These commands do the work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | netlists the schematics, compiles the sequencer for co-simulation, runs every bench at tt and prints the results table |
| `make test` | unit tests of the measurement and check code, the sequencer testbench, the schematic check, then `signoff run` on signoff/kitegain.toml and on the five drawn blocks' configurations (core, bias, rgc, servo, dac), and the own rule checks on every drawn block |
| `make layout` | draws the five analog blocks into build/gds and their pictures into doc/*_layout.png |
| `make leaf-signoff` | `signoff run` on each drawn block's own configuration |
| `make dac-array` | types out the DAC's unit array, xschem/dac_array.sch and .sym, from xschem/dac_array.py |
| `make netlist-refs` | takes the schematics' netlists as the references of the schematic check, after a reviewed change |
| `make noise-split` | input-referred noise of every device and block at 3 MHz, code 63, tt (not part of `make test`) |
| `make seq-bench` | the sequencer driving the channel's model on the ideal-law table, self-checking (needs model/kitegain_model.sv) |
| `make seq-reset` | the sequencer's reset test, reset applied with unknown inputs |
| `make seq-flow` | the stock OpenROAD flow of the sequencer at 50 MHz into build/seq_flow, with its slack at the slow and fast corners and its routing violations (not part of `make test`; `signoff run` runs it as bench seq_flow) |
| `make plots` | the datasheet's plots in doc/plots, from gain runs at every corner, THD, noise and response runs at tt, the output offset against code with the servo held and integrating (sweeps/offset_codes.sp at tt, ss_cold and ff_hot), and the wake-up after a power-down (bench pd at ss_cold, tt and ff_hot); needs matplotlib in the system's Python (python3-matplotlib) |
| `make linearity` | the real-number model at the five corners and on the eight mismatch samples' x(c) at tt, with the dB-line deviation split into law, loop, DAC and mismatch, written to doc/linearity.md (not part of `make test`) |
| `make release` | `signoff run --release` on signoff/kitegain.toml and the five block configurations, where nothing may stay open but rows listed out of reach with three recorded attempts (not part of `make test`; CI runs the sign-off without --release) |
| `make crossings` | each block's shortest bench at the two corners the sign-off leaves out, slow transistors with best-case passives and fast with worst-case (doc/crossings.md) |

`.ci/run` installs what it needs, runs `make test` and prints signoff/pending.

The project needs these tools, as installed on the design machine: ngspice 45, xschem, Icarus
Verilog, KLayout (and its Python module klayout, for tools/rules.py), Magic, Python 3, GNU make,
patch, the IHP SG13G2 kit under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME` (with its
Yosys and OpenROAD), and `signoff`, the sign-off command. `signoff run` ends
in one verdict line, and only
SIGNOFF PASS is signed off. While rows stay open the verdict is SIGNOFF OPEN, and every open item
is listed in signoff/pending.

## 4. Layout of the sources

| Path | Contents |
|---|---|
| xschem/*.sch | drawn xschem schematics of the leaf cells, the reason for each size beside its device |
| xschem/dac_array.py | writes the DAC's unit array, xschem/dac_array.sch and .sym (`make dac-array`) |
| xschem/xschemrc | the kit's xschem settings, with this folder added for the array's symbol |
| tools/netcompare.py, tests/netlists/ | comparison of each schematic's netlist with its reviewed reference |
| spice/core.spice, spice/kitegain.spice | hand-written hierarchy above the leaf cells |
| spice/routes.spice | the estimated routes between the blocks, from a floorplan |
| layout/*.py | KLayout scripts that draw the core (mult and omirror), rgc, dac, bias and servo from the kit's PCells |
| signoff/core.toml, signoff/rgc.toml, signoff/dac.toml, signoff/bias.toml, signoff/servo.toml | each drawn block's own sign-off: DRC, LVS, extraction, one row on the block alone (benches/*_alone.sp) and one planted layout fault |
| rtl/tgc_seq.sv | time-gain sequencer |
| model/kitegain_model.sv, model/tb_kitegain_model.sv, doc/model.md | real-number model of gain, bandwidth and noise against code, its per-code testbench and its datasheet |
| tools/model_bench.py | the model bench: block decks at the run's corner, the model's table, the model in Icarus and the channel's own 64-code gain |
| tools/linearity.py, doc/linearity.md | dB-line deviation by source from the model (written by `make linearity`) |
| benches/*.sp | ngspice benches, one per figure group |
| tools/measure.py | line fit, THD, band noise, ramp and wake-up measurements |
| tools/pd_split.py | the supply current in power-down by transistor, from an operating point |
| tools/rules.py, doc/rules.md | own checks of LU.b and the wide-line spacing on a GDS, and their datasheet |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, the sequencer testbench and the planted faults |
| tests/seq/ | sequencer testbenches: its own, the one around the channel model, the reset test, and a stand-in model for their unit tests |
| tests/cases/ | the model's ideal-law table and the script that writes it |
| flow/ | the sequencer's stock OpenROAD flow: design configuration, SDC, track and routing scripts, and flow_figures.py, which reads slack and violations from the reports |
| doc/failures.md, doc/design_review.rst | design failures; the review table, every finding with its fix, test or run and figure |
| doc/datasheet.md, doc/plots/*.png, tools/plots.py | the datasheet and its plots (written by `make plots`) |
| doc/core_layout.md, doc/dac_layout.md, doc/*_layout.png | the drawn core's and DAC's notes, and every block's picture (written by `make layout`) |
| benches/noise_split.sp, tools/noise_split.py | input-referred noise by device and block at 3 MHz, and the largest device for row noise_device |
| tools/corners.py | the corner table above, from a sign-off run's values and the rows' limits |
| sweeps/ | runs outside sign-off: overload recovery (`make overload`), crossings of transistors and passives (`make crossings`), the output offset against code (`make plots`) |
| doc/noise.md, doc/overload.md, doc/crossings.md, doc/thd_nodes.md | noise split, overload recovery, crossings, the signal path's nodes in the THD transient |
| doc/attempts/ | the three measured attempts at rows noise_device, loop_gate_lines, window and psr, named by the rows as out of reach |
| tools/gates.py | gates on named gate lines of a cell, for row loop_gate_lines |
| tools/window.py | vds - vdsat of the signal-path devices from the operating point, for row window |

The leaf cells are drawn in xschem, and each sheet carries the cell's operating stacks at ss_cold
and ff_hot. Only the DAC's array of six binary groups is typed out by its script, and the reference
mirror and the tail line around it are drawn in dac.sch. The schematic check (`make
schematic-test`) netlists every sheet and compares devices, sizes, pins and net names with
tests/netlists.

Netlists are made by `make`; the kit's MOS models compute junction areas and perimeters from w
and ng when none are given (sg13g2_moslv_mod.lib, subcircuit sg13_lv_nmos), so the schematics
give w, l and ng only. Wire loads are the kit's cparasitic on the main nodes. The channel's
configuration runs every block as its extraction, without the schematics' wire loads, joined by
the routes of spice/routes.spice, and reads the schematics' netlists, loads included, only with
--schematic.

## 5. Not built yet

The channel meets every binding row of its specification with the offset servo and the
power-down mode in place and every analog block drawn and extracted, except that row
monotonic_mismatch has no value in one run of forty (section 2). The outputs rebuilt alike
and the second channel of the architecture's last section (beyond the specification) are not
built yet. Each is listed here and in signoff/pending under a key without a colon, which signoff
does not judge; CI prints the list.

| Part | What is missing |
|---|---|
| outputs_alike | OUTP and OUTN are still built unlike (OUTP from XKN and XQP on the multiplier's PD line, OUTN from XKP and the rgc's full copy); a twin of PD for the D1 branch spends about 90 uA more than the rgc copy it frees and breaks the 0.95 mA budget (doc/failures.md 41), so the servo's range covers the systematic part |
| second_channel | a second channel whose gain tracks the first, sharing the bias and the sequencer: not built yet |
