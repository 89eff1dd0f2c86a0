Kitegain design review
======================

The plan was read against the specification by reviewers outside the design, who worked concrete
cases through it. The table keeps each failing case, its severity, the fix, the test or run
that answers it and its figure. Cases R1 to R8 were found before any circuit, R9 to R13 in a
re-simulation of the
first cut, R14 to R18 in a reading of the revised plan, and R19 to R28 on the signed-off channel
and the plan of its modes. Cases A and B were found in a reading of the ramp and the sequencer.
R25, R26 and R28 are answered by the power-down mode.

Each figure is the worst over the five corners (or the eight mismatch samples, for a row named
mismatch and for offset_stretch), from the last CI run: CI's `signoff run` on signoff/kitegain.toml
on a fresh clone at commit e1fc311 on 2026-12-27 (`.ci/run`), with every analog block (core, rgc,
dac, bias, servo) as its Magic extraction with wiring capacitance in every bench that holds it.
That run ended SIGNOFF FAIL on the build of fault dac_msb_half (R21, doc/failures.md 68). The faults'
figures come from that run's log and its fault run folders; the rows' figures from its
values.csv, and window from its run folders. The same circuits ran in CI's run at
commits cab6e6a and 1e92fab, whose figures are the same wherever both printed one, to the last
digit or nearly (offset 0.7736 against 0.7743 uA at ff_hot). README section 2 gives
every row.

.. list-table::
   :header-rows: 1
   :widths: 24 8 24 24 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - R1: source returned to VSS draws 9 uA of DC into S, which the loop multiplies until a diode
       cuts off
     - high
     - S held at VS; every source returned to VS
     - rows s_dc and s_dc_mismatch (bench offset: DC through the 50 kohm source at code 63)
     - s_dc 0.0133 uA at ff_hot; s_dc_mismatch 0.173 uA at tt sample 7
   * - R2: signal on the level shift breaks the law; no voltage window for the stack
     - high
     - shared source for the splitter pair; every stack written at ss_cold and ff_hot in its cell's
       notes
     - row mult_law (bench mult: x(c) with the real DAC and bias against 0.01 (2c - 63)) at every
       corner; row window for the stacks (R23)
     - mult_law 1.533 % at ss_cold
   * - R3: dynamic distortion at the loop's nodes
     - high
     - class-A branches at modulation 0.45 or less
     - row thd at every corner (bench thd, 10 uA at 5 MHz, code 63, prints h2_dbc and h3_dbc)
     - thd -45.12 dBc at ff_cold (-45.33 dBc at ss_cold)
   * - R4: class-A currents from the constant-gm cell do not track the signal
     - medium
     - every branch carrying i_s or i3 mirrored from IB (1.5 IB, doc/failures.md 28) or IREF, the
       pair tails included
     - row thd at ss_cold
     - thd -45.33 dBc at ss_cold
   * - R5: rgc budget infeasible, and a bench on the rgc alone misses the outer loop
     - medium
     - cascode at 112 uA; the local loop opened inside the closed channel
     - row rgc_stability (bench rgc_loop: loop opened at the amplifier input, codes 0 and 63)
     - rgc_stability 65.51 deg at ff_cold
   * - R6: the loop bench opened the input, not the loop
     - medium
     - blocks placed in the deck, return ratio at the feedback wire
     - rows loop_gain and loop_gain_mismatch (bench loop, T at DC printed signed)
     - loop_gain 0.6701 at ff_cold; loop_gain_mismatch 0.6804 at tt sample 1
   * - R7: the sequencer idled at maximum gain
     - high
     - reset and idle at code 0; return to 0 after the hold
     - sequencer testbench tests/seq/tb_tgc_seq.sv (row seq_restart, fault
       seq_start_ignored_when_busy); make overload
     - seq_restart 0 errors; overload recovery in doc/overload.md
   * - R8: a dead bias passed the start-up figure
     - high
     - no figure unless the bias is live and the start-up leg has let go
     - row startup; faults bias_startup_open and bias_startup_stuck
     - startup 0.270 us at tt (0.263 ff_cold, 0.222 ss_cold); both faults caught on row startup:
       bias_startup_stuck at every corner, bias_startup_open at ss_cold
   * - R9: VS is a signal node, and its class-A replica cuts off once a cycle
     - high
     - VS replica at 90 uA class A, nine times the 10 uA peak
     - rows vs_swing (bench thd) and vs_stability (bench steps: 1 uA step from VS, codes 0 and 63);
       make overload
     - vs_swing 1.043 mV at ss_hot; vs_stability 9.81 % at ff_cold
   * - R10: the translinear devices differ and one side of the multiplier is copied
     - high
     - one length and finger width for the six devices; every copy of I3P - I3N from both sides
     - rows thd, mult_law and function at every corner
     - function 25.22 dB at ss_cold; mult_law 1.533 % at ss_cold
   * - R11: quiescent sources on signal nodes dominate the noise
     - medium
     - differential readout; fewer sources on IS1 and S at low gm/I
     - rows noise and noise_device (bench noise_split, tools/noise_split.py); make noise-split
     - noise 16.78 pA/rtHz at ss_hot; noise_device unmet, 7.068 pA/rtHz at ss_hot, out of reach
       after three attempts (doc/failures.md 33)
   * - R12: the supply is spent on balancing currents
     - medium
     - each branch sized from its swing; the idd bench prints the split by block
     - row supply_current; offset_stretch
     - supply_current 0.946 mA at tt; offset_stretch (stretch, gates nothing) 1.14 uA at tt
       sample 6 with the servo (19.07 uA at tt sample 8 before it, commit 460a9db)
   * - R13: the start-up was never tested
     - high
     - a start with the cell held in its zero state
     - row startup (the held start is one of its three starts, R22); fault bias_startup_open
     - startup 0.270 us at tt; the fault is caught at ss_cold
   * - R14: differential copies at 60 uA do not fit 1 mA
     - medium
     - class-A branches sized from the swing they carry
     - row supply_current
     - supply_current 0.946 mA at tt
   * - R15: matched mirror area on loop nodes pulls the bandwidth under 15 MHz
     - medium
     - 2 % copy match at the worst sample; loop budgeted as a sum of time constants; the mirror
       units at 12.5 um2 (doc/failures.md 40)
     - rows bandwidth, ff_fb_match and ff_fb_match_mismatch (bench loop: output split into a i_s +
       b i_ret); row loop_gate_lines (tools/gates.py)
     - bandwidth 15.14 MHz at ss_hot; ff_fb_match 0.963 % at ff_cold; ff_fb_match_mismatch 1.447 %
       at tt sample 6; loop_gate_lines unmet, 3 gates against 2, out of reach (doc/failures.md 35)
   * - R16: pair tails that do not track the DAC lose the range at ss_cold
     - high
     - tails mirrored from IREF at 72 Iu
     - rows mult_law and gain_range at ss_cold and ff_hot
     - gain_range 25.49 dB at ss_cold
   * - R17: a 45 deg regulated cascode can lift the loop gain over 0.8
     - medium
     - rgc judged by its current transfer's peak in the closed channel
     - rows rgc_peak, rgc_stability and loop_gain
     - rgc_peak 1 at tt; loop_gain 0.6701 at ff_cold
   * - R18: the loop multiplies the multiplier's own offset
     - medium
     - THD over mismatch; an auto-zeroed DC servo (xschem/servo.sch) at the multiplier's output,
       not at S (R24)
     - rows thd_mismatch, s_dc_mismatch, offset_stretch, offset and offset_ramp
     - thd_mismatch -37.03 dBc at tt sample 6; offset_stretch 1.14 uA at tt sample 6, missed (19.07 uA
       before the servo); offset 0.774 uA at ff_hot; offset_ramp 0.315 uA at ss_cold
   * - R19: code 0 peaks 8.7 dB above its DC gain near 150 MHz
     - low
     - a 12.4 kohm kit rppd (XRF) from DC to the direct copy XP2's gate, so that copy rolls off
       with the multiplier's (doc/failures.md 39)
     - row peaking (bench ac prints the rise at codes 0, 32 and 63); make crossings
     - peaking 2.672 dB at ss_hot; 1.35 dB at ss_cold_bcs on the schematics of commit 89eecec (doc/crossings.md)
   * - R20: OUTP and OUTN are built unlike, so their DC and supply paths balance only by ratio
     - medium
     - outputs rebuilt alike: not built, since a twin of line PD for the D1 branch costs about 90
       uA that the supply does not have (doc/failures.md 41, key outputs_alike); the servo's range
       covers the systematic part
     - rows offset (every corner) and psr (bench servo: differential output current per mV of
       supply ripple at 1 MHz, code 63); servo range swept over its hold node
     - offset 0.774 uA at ff_hot; psr unmet, 0.192 uA/mV at ss_cold (0.086 ss_hot, 0.065 ff_cold;
       met at tt, 0.0497, and ff_hot, 0.0498), out of reach after three attempts (doc/attempts/psr_1.md to psr_3.md); range -6.7 to +75 uA
       at ss_cold, where the channel's own offset is +17 uA
   * - R21: the model's fault was judged on a transistor row
     - medium
     - the model bench runs its decks side by side, and the fault guards db_line_model again
     - fault dac_msb_half on row db_line_model; tests/test_model_bench.py
     - db_line_model 1.145 dB at ff_cold; in CI's run at commit cab6e6a the fault, planted in the
       schematic array only, did not reach the extracted DAC and was not caught (doc/failures.md
       66); planted in the drawn array too, it moves db_line_model to 2.72 dB at tt (`signoff sim`
       on a patched copy); in CI's run at commit e1fc311 its build stopped in the kit's PCell
       library (doc/failures.md 68), so it has not yet been judged in CI
   * - R22: row startup misses the state that needs the start-up
     - high
     - the startup bench takes the worst of the 1 us and 1 ms ramps and the held zero state
     - row startup; fault bias_startup_open
     - startup 0.270 us at tt, the worst of the three starts at every corner; the fault is caught
       at ss_cold, where the held start never starts (7.2 us at tt, under the row's 10 us)
   * - R23: stack windows close at the corners
     - medium
     - a row on the smallest vds - vdsat of the signal-path devices, from the extracted core
     - row window (tools/window.py, codes 0 and 63, every corner)
     - window unmet, -92.8 mV at ff_hot (XMNC; -40.5 tt, -58.4 ff_cold, XMNC; -29.6 ss_hot, XC2),
       out of reach after three attempts (doc/failures.md 38); at ss_cold the window deck found no
       operating point by source stepping, so the row has no value there. The servo's
       slice units and steering devices, which the row does not judge, sit up to 110 mV inside
       triode in the THD transient (doc/failures.md 46)
   * - R24: a servo at S over-corrects; one at the splitter turns positive
     - high
     - correction by steering one fold-source unit a side between I3N and I3P, integrating only
       while tgc_seq's az is high (code held at 63) and holding otherwise; while az is low, XSWB
       ties the OTA's output to a follower of the hold node, so closing the switch moves no charge
       into it (doc/failures.md 62)
     - row servo_sign (signed loop, integrator opened at its hold node, codes 0, 15, 31, 32 and 63);
       row offset_ramp (sequencer in the loop, from the idle-held state); rows seq_az and
       servo_corner; faults servo_wrong_fold_source (row offset) and seq_az_stuck_high (row seq_az)
     - servo_sign 356 Hz at ss_hot, negative feedback at every code and corner; offset_ramp 0.315
       uA at ss_cold (1.072 uA before the follower); servo_corner 3.54 kHz at ff_cold; fault
       servo_wrong_fold_source caught on row offset (41.8 to 67.4 uA), seq_az_stuck_high on row
       seq_az (735 failed checks)
   * - R25: wake-up waits for the DAC's filtered lines
     - medium
     - the DAC's gate line PG and tail line VTN hold on their own capacitance through power-down
       (XHP opens XPD's diode, XHT opens the tail filter), the units are off at their steering
       switches (each switch driver is a NAND with PWRDN inverted), and XBT bypasses the filter
       resistor XRT for about 2 us after PWRDN falls, from a one-shot on the held PG; the
       servo's reference VR holds the same way (XHR, doc/failures.md 52). The bias lines are
       pulled off and restart in under 1 us, so they are not held
     - row wake_up (bench pd: 1 ms down at code 63 with a 4 MHz tone, time until every later
       cycle is within 0.2 dB of settled, ss_cold; tools/measure.py wake)
     - wake_up 3.5 us at ss_cold (3.0 us at tt, 3.5 us at ff_hot); the DAC's held PG comes back
       within 0.5 us, VTN within 1 us
   * - R26: power-down current through the gain boosts; the name PD is taken
     - medium
     - series switches XSAN and XSAP in the boosts' sources, opened by PWRDN; the fold nodes get
       no pull-up; the pin is PWRDN on kitegain and on every block with a power-down device
       (bias, dac, rgc, core, servo)
     - row pd_current (bench pd, the last 100 us of 1 ms down, tt), with the split by transistor
       (tools/pd_split.py) printed at tt, ss_cold and ff_hot; fault omirror_boost_no_switch (XAN
       without its switch, in schematic and layout) on row pd_current
     - pd_current 0.0508 uA at tt (0.0035 uA at ss_cold, 1.23 uA at ff_hot, printed); the largest
       share is the bias's PG pull-up path (xbias.x71 in the extraction, 0.057 uA at tt, 0.61 uA at
       ff_hot); the fault draws 19.9 uA at tt and is caught
   * - R27: the supply has no room for the modes
     - medium
     - the servo steers a unit taken from each fold source and draws about 1.4 uA of its own (its
       follower included); the outputs' rebuild is not built (R20); power-down adds nothing while
       up
     - row supply_current and the idd bench's split by block, which prints the servo
     - supply_current 0.946 mA at tt (0.947 before the servo); servo block 15.93 uA, of which about
       14.5 uA are the two fold-source units
   * - R28: a held capacitor leaks through a long power-down
     - medium
     - the servo's OTA stays off while down and for about 2 us after (tail switch XSTE from a
       one-shot); a 0.3u/0.3u hold switch XSWE opens with PWRDN, its far side lifted to VDD by
       XPHM so that it leaks nothing from H (doc/failures.md 53 and 69)
     - row wake_offset (bench pd, largest move of the output offset from 5 us after PWRDN falls,
       against its value before the power-down, after 1 ms down at ff_hot with the models'
       leakage)
     - wake_offset 0.767 uA at ff_hot (0.837 uA at ss_cold); 1.34 uA at tt, where the servo's own
       turn-on, not the leakage, moves it (doc/failures.md 54; no row at tt)
   * - A: the code bits joined in the wrong order still give the full range, because codes 0 and 63
       are unchanged
     - high
     - the ramp measurement decodes the channel's own pins and prints no range unless the codes run
       0, 1, ..., 63 in that order; the smallest gain step of the ramp is a row of its own
     - rows function_tt, function and ramp_monotonic; the unit test with D0 and D5 interchanged
     - ramp_monotonic 0.3433 dB at ss_cold
   * - B: START during a ramp or hold was undefined, and ignoring it loses every other receive line
       at a 200 us line period
     - high
     - a rising edge of START in any state sets code 0, clears the counters and starts a new ramp;
       START held high starts one ramp
     - row seq_restart (sequencer testbench: restart during the ramp and the hold, START held
       high); fault seq_start_ignored_when_busy
     - seq_restart 0 errors; the fault is caught
   * - C: the hold node leaks between 0.5 us holds and starts at VSS
     - high
     - XPHM lengthened, XSWE shrunk, XSW gated by EN; 20 us holds; 1 ms power-up hold
     - rows thd_lines, thd_lines_ffhh, offset_lines, thd_cold
     - -43.5 dBc, -45.2 dBc
