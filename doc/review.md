# Kitegain review table

The design review of the plan found eight faults (R1 to R8), a re-simulation of the first cut five
more (R9 to R13), and a reading of the revised plan five more (R14 to R18). The table below names each finding,
the test or run that answers it, and its result in `signoff run signoff/kitegain.toml`, where the
core runs as its extraction and the other blocks as schematics (the CI run of commit 21a5f99). Worst figures and corners are in signoff/pending and in the run's
build/signoff/kitegain/spec/table.md.

| Finding | Test or run | Result now |
|---|---|---|
| R1: DC current into S is multiplied by the loop | rows s_dc and s_dc_mismatch (bench offset: DC through the 50 kohm source, code 63); every bench returns the source to VS | met: 0.012 uA at worst over the corners (ff_hot) and 0.26 uA over the mismatch samples; S tracks VS through the rgc's replica |
| R2: the multiplier's stack breaks the translinear law | row mult_law (bench mult: x(c) of the multiplier with the real DAC and bias against 0.01 (2c - 63)) at every corner | met: 1.53 % at worst (ss_cold), with the stacked splitter (doc/failures.md 22) and the IB diode's drain resistor (28); every cell's notes write its stack at ss_cold and ff_hot with the devices under 50 mV of margin, which doc/failures.md 36 lists (XPK under vdss at ss_cold, XMNC and XMPC at ff_hot) |
| R3: THD set by dynamic distortion | row thd at every corner; the thd bench prints h2_dbc and h3_dbc | met: -42.1 dBc at worst (ss_cold) on the extracted core |
| R4: class-A currents must follow the IB pin | row thd at ss_cold; the pair tails, folded branches and mirrors are mirrored from IB (1.5 IB, doc/failures.md 28) and IREF | met: every class-A branch is a unit copy of the VBN or VBP line or of the DAC's unit |
| R5: rgc budget and a bench inside the closed channel | row rgc_stability (bench rgc_loop: local loop opened at the amplifier input SA, codes 0 and 63) | met: 71 deg at worst (ff_cold) |
| R6: the loop bench could not be built as planned | rows loop_gain and loop_gain_mismatch (bench loop: blocks placed in the deck, return ratio at the feedback wire, T at DC printed signed) | met: peak 0.673 at worst (ff_cold), 0.650 over mismatch |
| R7: idle at maximum gain; overload never tried | sequencer bench tests/seq/tb_tgc_seq.sv (idle, ramp, hold, return to 0, restart), in `make test` and as row seq_restart with the planted fault seq_start_ignored_when_busy; make target overload | the bench passes and the fault is caught; overload recovery in doc/overload.md |
| R8: the start-up figure passed a dead bias | rows startup and startup_held (no figure unless the bias lies within 0.7 to 1.4 of design and the start-up leg carries at most 1 %); planted faults | met: 0.49 us at worst (ss_cold); the fault that opens the start-up device passes row startup (listed) and is caught at ss_cold by row startup_held; the fault that holds the start-up leg on is caught |
| R9: VS is a signal node, and its driver cuts off | row vs_swing (bench thd prints the peak VS swing), every corner; row vs_stability (bench steps: 1 uA step drawn from VS, codes 0 and 63); `make overload` at tt, ss_cold and ff_hot | met: the replica runs class A at 90 uA, nine times the peak; VS swings 0.82 mV at worst (ss_hot); step overshoot 9.8 % at worst (ff_cold); recovery in doc/overload.md |
| R10: the law is compressed and its even-order terms reach S | rows thd, mult_law and function at every corner | met: the six translinear devices share l = 0.3 um and 9 um fingers at IC <= 0.2; every copy is of I3P - I3N at nominal ratios; mult_law 1.53 %, THD -42.1 dBc at worst |
| R11: noise from quiescent sources on signal nodes | row noise at every corner; row noise_device (bench noise_split, tools/noise_split.py, tests/test_noise_split.py) at every corner; `make noise-split` | row noise met, 16.9 pA/rtHz at worst (ff_hot); row noise_device missed, 7.05 pA/rtHz at ff_hot (XP1) against 3, with 12 devices over the cap at tt; out of reach after three attempts (doc/failures.md 33), listed in signoff/pending |
| R12: supply spent on balancing currents | supply_current; the idd bench prints each block's current; offset_stretch | met: 0.947 mA at tt (bias 61, dac 72, rgc 320 to 325, core 429 to 433 uA, pins 60), above the plan's 0.85 mA aim since the class-A currents run at 1.5 IB (doc/failures.md 28); OUTP and OUTN built alike; offset_stretch (a stretch goal) missed at 22.8 uA over mismatch |
| R13: the start-up is never tested | rows startup and startup_held; faults bias_startup_open and bias_startup_open_held | startup_held met, 0.17 us at worst; the open fault passes startup (listed) and is caught by startup_held at ss_cold |
| R14: differential copies at 60 uA do not fit 1 mA | supply_current; the idd split | met, 0.947 mA at tt with each branch sized from its swing at 1.5 IB |
| R15: matched mirror areas pull the bandwidth down | bandwidth at every corner; rows ff_fb_match and ff_fb_match_mismatch (bench loop: the output split into a i_s + b i_ret from codes 0 and 63, tools/measure.py ffmatch); row loop_gate_lines (bench gates, tools/gates.py: gates on GN, GP and TP) | bandwidth met on the extracted core, 16.1 MHz at worst (ss_hot); the feed-forward copy is within 0.96 % of the feedback copy at every corner and 1.25 % over mismatch (doc/failures.md 30); GN and GP carry three gates each, so loop_gate_lines reads 3 against 2, out of reach after three attempts that lowered the bandwidth (doc/failures.md 35) |
| R16: pair tails that do not track the DAC | mult_law and gain_range at ss_cold and ff_hot | met: the tails come from IREF at 72 Iu; gain_range 25.5 dB at worst (ss_cold) |
| R17: a 45 deg rgc can still lift the loop gain | rows rgc_peak (bench rgc_loop prints the current transfer's peak, loop closed) and rgc_stability; loop_gain | met: peak 1.00 at every corner, phase margin 71 deg at worst, loop gain 0.673 at worst |
| R18: the loop multiplies the multiplier's offset | rows thd_mismatch, offset_stretch, s_dc_mismatch | thd_mismatch met at -37.8 dBc at its worst sample (tt, sample 8) after the currents went to 1.5 IB (doc/failures.md 26, 28); s_dc_mismatch met; offset_stretch missed |
