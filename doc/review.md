# Kitegain review table

The design review of the plan found eight faults (R1 to R8), a re-simulation of the first cut five
more (R9 to R13), and a reading of the revised plan five more (R14 to R18). The table below names each finding,
the test or run that answers it, and its result in `signoff run signoff/kitegain.toml`, where the
core runs as its extraction and the other blocks as schematics. Worst figures and corners are in signoff/pending and in the run's
build/signoff/kitegain/spec/table.md.

| Finding | Test or run | Result now |
|---|---|---|
| R1: DC current into S is multiplied by the loop | rows s_dc and s_dc_mismatch (bench offset: DC through the 50 kohm source, code 63); every bench returns the source to VS | met: at most 0.19 uA (ss_cold) over the corners and 0.14 uA over the mismatch samples; S tracks VS through the rgc's replica |
| R2: the multiplier's stack breaks the translinear law | row mult_law (bench mult: x(c) of the multiplier with the real DAC and bias against 0.01 (2c - 63)); every row at ff_hot | pending: 6.0% at tt and 11.2% at ff_hot, against 3% |
| R3: THD set by dynamic distortion | row thd at every corner | pending: -25.8 dBc at tt and -21.7 dBc at ff_cold, against -34; mostly static, with the splitter diodes near m = 0.5 (doc/failures.md 14) |
| R4: class-A currents must follow the IB pin | row thd at ss_cold; the pair tails, folded branches and mirrors are all mirrored from IB | tails moved to IB (doc/failures.md 5); thd at ss_cold pending at -24.3 dBc |
| R5: rgc budget and a bench inside the closed channel | row rgc_stability (bench rgc_loop: local loop opened at the amplifier input SA, codes 0 and 63) | met at every corner, 87 deg at worst (tt) |
| R6: the loop bench could not be built as planned | rows loop_gain and loop_gain_mismatch (bench loop: blocks placed in the deck, return ratio at the feedback wire, T at DC printed signed) | met: peak 0.758 at ff_hot, 0.778 over mismatch; T at DC reads -0.72 at code 0 and +0.65 at code 63 at tt |
| R7: idle at maximum gain; overload never tried | sequencer bench tests/seq/tb_tgc_seq.sv (idle, ramp, hold, return to 0, restart), in `make test` and as row seq_restart with the planted fault seq_start_ignored_when_busy; make target overload | the bench passes and the fault is caught; overload recovery 0.25 us at tt (doc/overload.md) |
| R8: the start-up figure passed a dead bias | rows startup and startup_held (bench startup: whole channel, 1 us and 1 ms supply ramps, and the supply up with the cell held in its zero state; no figure unless the bias lies within 0.7 to 1.4 of design and the start-up leg carries at most 1%); planted faults | row met at every corner; the fault that opens the start-up device passes row startup (doc/failures.md 12, listed) and is caught at ss_cold by row startup_held (held zero state, supply up); the fault that holds the start-up leg on is caught |
| R9: VS is a signal node, and its driver cuts off | row vs_swing (bench thd prints the peak VS swing), every corner; rows vs_stability (bench steps: 1 uA step drawn from VS, codes 0 and 63); `make overload` at tt, ss_cold and ff_hot | met: the replica runs class A at 60 uA, six times the peak; VS swings 1.08 mV at worst (ss_hot); step overshoot 12.5 % at worst (ff_cold); recovery 0.25 us at all three corners (doc/overload.md) |
| R10: the law is compressed and its even-order terms reach S | rows thd, mult_law and function at every corner; the thd bench prints h2_dbc and h3_dbc | met: the six translinear devices share l = 0.3 um and 6 um fingers at IC <= 0.2; every copy is of I3P - I3N at nominal ratios; mult_law 1.45 % at worst (ff_cold), THD -35.0 dBc at worst on the extracted core (ff_cold); the splitter's drain error (doc/failures.md 22) and the copies' (24) were the causes found |
| R11: noise from quiescent sources on signal nodes | row noise at every corner; `make noise-split` (tools/noise_split.py, tests/test_noise_split.py) | row met, 14.2 pA/rtHz at worst (ff_hot); the 3 pA/rtHz cap per device is not met by 11 devices (doc/noise.md), listed in signoff/pending as noise_cap |
| R12: supply spent on balancing currents | supply_current; the idd bench prints each block's current; offset_stretch | met: 0.664 mA at tt (bias 46, dac 49, rgc 212 to 215, core 295 to 298 uA, pins 60); OUTP and OUTN built alike; offset_stretch (a stretch goal) missed at 8.6 uA over mismatch |
| R13: the start-up is never tested | rows startup and startup_held; faults bias_startup_open and bias_startup_open_held | startup_held met, 0.17 us at worst; the open fault passes startup (listed) and is caught by startup_held at ss_cold |
| R14: differential copies at 60 uA do not fit 1 mA | supply_current; the idd split | met, 0.664 mA at tt with each branch sized from its swing |
| R15: matched mirror areas pull the bandwidth down | bandwidth at every corner; loop_gain_mismatch | bandwidth met on the extracted core, 15.5 MHz at worst (ss_hot); loop_gain_mismatch met, 0.686 at worst; the 2 % feed-forward-to-feedback check has no bench yet and GN and GP carry three gates each (listed as ff_fb_match) |
| R16: pair tails that do not track the DAC | mult_law and gain_range at ss_cold and ff_hot | met: the tails come from IREF at 72 Iu; gain_range 25.1 dB at worst (ss_cold) |
| R17: a 45 deg rgc can still lift the loop gain | rows rgc_peak (bench rgc_loop prints the current transfer's peak, loop closed) and rgc_stability; loop_gain | met: peak 1.00 at every corner, phase margin 59 deg at worst (ff_cold), loop gain 0.670 at worst (ff_cold) |
| R18: the loop multiplies the multiplier's offset | rows thd_mismatch, offset_stretch, s_dc_mismatch | thd_mismatch missed at -31.56 dBc in one sample of eight (tt, sample 5, extracted core), two attempts recorded (doc/failures.md 26, a DC servo among them); s_dc_mismatch met; offset_stretch missed |
