# Kitegain review table

The design review of the plan found eight faults (R1 to R8). The table below names each finding,
the test or run that answers it, and its result in the schematic runs of `signoff run
signoff/kitegain.toml`. Worst figures and corners are in signoff/pending and in the run's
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
