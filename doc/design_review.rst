Kitegain design review
======================

The plan was read against the specification by reviewers outside the design, who worked concrete
cases through it. The table keeps each failing case, its severity, the fix and the test or run
that covers it. Cases R1 to R8 were found before any circuit, R9 to R13 in a re-simulation of the
first cut, R14 to R18 in a reading of the revised plan, and R19 to R28 on the signed-off channel
and the plan of its modes. Cases A and B were found in a reading of the ramp and the sequencer.
Findings whose parts are not built yet (R20, R24 to R28) name the pending item that holds them.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1: source returned to VSS draws 9 uA of DC into S, which the loop multiplies until a
       diode cuts off
     - high
     - S held at VS; every source returned to VS
     - rows s_dc, s_dc_mismatch
   * - R2: signal on the level shift breaks the law; no voltage window for the stack
     - high
     - shared source for the splitter pair; every stack written at ss_cold and ff_hot
     - row mult_law; every row at ff_hot
   * - R3: dynamic distortion at the loop's nodes
     - high
     - class-A branches at modulation 0.45 or less
     - row thd
   * - R4: class-A currents from the constant-gm cell do not track the signal
     - medium
     - every branch carrying i_s or i3 mirrored from IB, the pair tails included
     - row thd at ss_cold
   * - R5: rgc budget infeasible, and a bench on the rgc alone misses the outer loop
     - medium
     - cascode at 112 uA; the local loop opened inside the closed channel
     - row rgc_stability
   * - R6: the loop bench opened the input, not the loop
     - medium
     - blocks placed in the deck, return ratio at the feedback wire
     - rows loop_gain, loop_gain_mismatch
   * - R7: the sequencer idled at maximum gain
     - high
     - reset and idle at code 0; return to 0 after the hold
     - sequencer testbench; make target overload
   * - R8: a dead bias passed the start-up figure
     - high
     - no figure unless the bias is live and the start-up leg has let go
     - row startup; planted faults
   * - R9: VS is a signal node, and its class-A replica cuts off once a cycle
     - high
     - VS replica at 90 uA class A, nine times the 10 uA peak
     - rows vs_swing and vs_stability; make overload
   * - R10: the translinear devices differ and one side of the multiplier is copied
     - high
     - one length and finger width for the six devices; every copy of I3P - I3N from both sides
     - rows thd, mult_law, function
   * - R11: quiescent sources on signal nodes dominate the noise
     - medium
     - differential readout; fewer sources on IS1 and S at low gm/I
     - rows noise and noise_device (out of reach, three attempts); make noise-split
   * - R12: the supply is spent on balancing currents
     - medium
     - each branch sized from its swing; the idd bench prints the split by block
     - row supply_current; offset_stretch
   * - R13: the start-up was never tested
     - high
     - a start with the cell held in its zero state
     - row startup; fault bias_startup_open
   * - R14: differential copies at 60 uA do not fit 1 mA
     - medium
     - class-A branches sized from the swing they carry
     - row supply_current
   * - R15: matched mirror area on loop nodes pulls the bandwidth under 15 MHz
     - medium
     - 2 % copy match at the worst sample; loop budgeted as a sum of time constants
     - rows bandwidth, ff_fb_match, ff_fb_match_mismatch; loop_gate_lines (out of reach)
   * - R16: pair tails that do not track the DAC lose the range at ss_cold
     - high
     - tails mirrored from IREF at 72 Iu
     - rows mult_law and gain_range at ss_cold and ff_hot
   * - R17: a 45 deg regulated cascode can lift the loop gain over 0.8
     - medium
     - rgc judged by its current transfer's peak in the closed channel
     - rows rgc_peak, rgc_stability, loop_gain
   * - R18: the loop multiplies the multiplier's own offset
     - medium
     - THD over mismatch; a DC servo for the offset
     - rows thd_mismatch, s_dc_mismatch, offset_stretch; the servo is pending item servo
   * - R19: code 0 peaks 8.7 dB above its DC gain near 150 MHz
     - low
     - a 12.4 kohm kit rppd (XRF) from DC to the direct copy XP2's gate, so that copy rolls off
       with the multiplier's
     - row peaking (bench ac prints codes 0, 32 and 63)
   * - R20: OUTP and OUTN are built unlike, so their DC and supply paths balance only by ratio
     - medium
     - outputs rebuilt alike, with the servo
     - pending items outputs_alike, row_offset and row_supply_ripple
   * - R21: the model's fault was judged on a transistor row
     - medium
     - the model bench runs its decks side by side, and the fault guards db_line_model again
     - fault dac_msb_half on row db_line_model
   * - R22: row startup misses the state that needs the start-up
     - high
     - the startup bench takes the worst of both ramps and the held zero state
     - row startup; fault bias_startup_open, caught at ss_cold
   * - R23: stack windows close at the corners
     - medium
     - a row on the smallest vds - vdsat of the signal-path devices, from the extracted core
     - row window, missed at every corner (-87.8 mV at ff_hot) and out of reach after three
       attempts (doc/failures.md 38)
   * - R24: a servo at S over-corrects; one at the splitter turns positive
     - high
     - correction at the fold sources, integrating only while the code is held at 63
     - pending items servo, row_servo_sign and row_offset
   * - R25: wake-up waits for the DAC's filtered lines
     - medium
     - bias and DAC lines held through power-down, filter bypassed at release
     - pending items pwrdn and row_wake_up
   * - R26: power-down current through the gain boosts; the name PD is taken
     - medium
     - series switch in each boost's source; the pin is PWRDN
     - pending items pwrdn and row_pd_current
   * - R27: the supply has no room for the modes
     - medium
     - servo under 5 uA of its own; outputs' rebuild spends no more than it frees
     - pending items row_supply_modes and outputs_alike
   * - R28: a held capacitor leaks through a long power-down
     - medium
     - wake-up row reads the offset too, after a long power-down at ff_hot
     - pending item row_wake_up
   * - A: the code bits joined in the wrong order still give the full range,
       because codes 0 and 63 are unchanged
     - high
     - the ramp measurement decodes the channel's own pins and prints no range unless the codes
       run 0, 1, ..., 63 in that order; the smallest gain step of the ramp is a row of its own
     - rows function_tt, function and ramp_monotonic; the unit test with D0 and D5 interchanged
   * - B: START during a ramp or hold was undefined, and ignoring it loses
       every other receive line at a 200 us line period
     - high
     - a rising edge of START in any state sets code 0, clears the counters and starts a new
       ramp; START held high starts one ramp
     - row seq_restart (sequencer testbench: restart during the ramp and the hold, START held
       high); planted fault seq_start_ignored_when_busy
