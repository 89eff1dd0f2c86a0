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

The last CI run is `.ci/run` on a fresh clone of commit 8012b14's tree (2026-12-27, 51 minutes on 8
cores, with an empty HOME), with the power-down mode and the servo's hold fix in place and every
analog block (core, rgc, dac, bias, servo) as its Magic extraction with wiring capacitance in
every bench that holds it. It passed, and its verdict lines were

    SIGNOFF OPEN kitegain (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS core: 5 passed; not applicable: lock, lef, rebuilt, goals

and the same SIGNOFF PASS for bias, rgc, servo and dac. The spec check (2481 s) is open on the
rows of signoff/pending alone. The faults check (509 s) caught all eight planted faults on the
rows they name: bias_startup_open and bias_startup_stuck (startup), omirror_boost_no_switch
(pd_current), servo_wrong_fold_source (offset), dac_msb_half (db_line_model), seq_az_stuck_high,
seq_code_no_reset and seq_start_ignored_when_busy; each block's configuration caught its layout
fault. The run before, at commit a25ad2e, ended SIGNOFF FAIL: bench loop found no operating
point at code 47 at tt, mismatch sample 7, and now tries gmin stepping first (doc/failures.md
71).

The run includes the mend of the servo's hold node (doc/failures.md 69). XPHM put its off current into the
node while up, so with the 0.5 us hold of rate 24, hold 24 in a 100 us line the node walked to the
steering's rail at ff_hot at 1.32 V, and after a cold start nothing set it. XPHM is now 10 um long,
XSWE 0.3u/0.3u, and XSW closes only once EN has started the OTA. The datasheet names a 20 us hold
in each 100 us line and a 1 ms hold in the first line after power-up (its sections 7 and 8), and
rows thd_lines, thd_lines_ffhh, offset_lines and thd_cold read the channel there. With the node
rid of that leakage, benches pd, steps, rgc_loop and ramp and the sweep of offset against code
hold or tie it through their operating points (doc/failures.md 70). The redrawn servo is
extracted with its devices in another order, so each fixed-seed mismatch sample draws
differently from earlier runs: offset_stretch, for one, reads 0.722 uA at worst (sample 3),
where it read 1.138 uA (sample 6) before.

The channel is **not signed off**: only SIGNOFF PASS is. The spec items that fail are listed in
signoff/pending: rows psr, noise_device, loop_gate_lines and window, missed and out of reach
after three recorded attempts each (doc/attempts), and row monotonic_mismatch, which has no value
at ss_cold, mismatch samples 1 and 8, where operating points have no solution (0.317 dB is the
worst of the other 38 runs). The outputs rebuilt alike and the second channel are not built
(section 5), so `make release` cannot pass yet; it was not run. Every other row is met at every
corner. Of the specification's stretch rows, which gate nothing, bandwidth_stretch is missed at
15.14 MHz at ss_hot against 40 MHz, and offset_stretch is met at 0.722 uA (tt, sample 3).

CI took 51 minutes, over its 30-minute aim. The 64-code operating points of benches gain and loop,
each solved from scratch, are its largest part.

The table is `make corners` (tools/corners.py) on that run's values.csv, with the netlist column
relabelled for the model rows, the sequencer's rows and the gate count, and row peaking's name
extended by what it divides by. Least, greatest and worst
are over the five corners of the specification (tt; ss at 1.08 V, 0 and 85 C; ff at 1.32 V, 0 C
and 1.08 V, 85 C) and, for rows named mismatch and offset_stretch, over eight fixed-seed mismatch
samples; row thd_lines_ffhh runs at ff_hot's transistors and passives at 1.32 V. The model rows
compare the real-number model with the extracted channel; the sequencer's rows come from Icarus
and from the stock OpenROAD flow (slow and fast corners, 5 % derate); row loop_gate_lines counts
gates in omirror's netlist (tools/gates.py). `make` writes the typical-corner figures to
build/results/table.md.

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

Row monotonic_mismatch has no value in values.csv; read from the run folders
(build/signoff/kitegain/spec/gain):

| Row | Limit | Worst | Where | Note |
|---|---|---|---|---|
| monotonic_mismatch | >= 0 dB | 0.317 dB | ss_cold sample 7 | 38 of 40 runs; no value at ss_cold samples 1 and 8 (listed in signoff/pending) |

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
monotonic_mismatch has no value in two runs of forty (section 2). The outputs rebuilt alike
and the second channel of the architecture's last section (beyond the specification) are not
built yet. Each is listed here and in signoff/pending under a key without a colon, which signoff
does not judge; CI prints the list.

| Part | What is missing |
|---|---|
| outputs_alike | OUTP and OUTN are still built unlike (OUTP from XKN and XQP on the multiplier's PD line, OUTN from XKP and the rgc's full copy); a twin of PD for the D1 branch spends about 90 uA more than the rgc copy it frees and breaks the 0.95 mA budget (doc/failures.md 41), so the servo's range covers the systematic part |
| second_channel | a second channel whose gain tracks the first, sharing the bias and the sequencer: not built yet |
