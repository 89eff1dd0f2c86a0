Kitegain design review
======================

The plan was read against the specification by reviewers outside the design, who worked concrete
cases through it. The table keeps each failing case, its severity, the fix and the test or run
that covers it. Cases R1 to R8 were found before any circuit; the two cases after them were found
in a second reading of the plan.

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
   * - Second reading, case 1: the code bits joined in the wrong order still give the full range,
       because codes 0 and 63 are unchanged
     - high
     - the ramp measurement decodes the channel's own pins and prints no range unless the codes
       run 0, 1, ..., 63 in that order; the smallest gain step of the ramp is a row of its own
     - rows function_tt, function and ramp_monotonic; the unit test with D0 and D5 interchanged
   * - Second reading, case 2: START during a ramp or hold was undefined, and ignoring it loses
       every other receive line at a 200 us line period
     - high
     - a rising edge of START in any state sets code 0, clears the counters and starts a new
       ramp; START held high starts one ramp
     - row seq_restart (sequencer testbench: restart during the ramp and the hold, START held
       high); planted fault seq_start_ignored_when_busy
