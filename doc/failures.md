# Kitegain design failures

Each failure met while the first cut was built, with its cause and the fix that was made. Figures
come from `signoff sim` runs of the schematic netlists.

## 1. Loop gain a fifth short through the copy mirrors
- Symptom: at code 32 the channel gain read -1 dB instead of 0 dB, and every copy of i_s was 5 to
  8% short.
- Cause: NMOS and short PMOS mirrors in this kit have gm/gds of 12 to 25 (NMOS at l = 0.3 to
  0.5 um), so a copy at another VDS than its diode is off by several percent per 0.1 V.
- Fix: PMOS copies at l = 0.5 um; NMOS mirrors at the density of the rgc amplifier so their diodes
  sit at the voltage of S; output copies cascoded from a replica gate VK.

## 2. Source current lost in the VS return
- Symptom: 4% of the input current missing at every code.
- Cause: S was held at the VGS of the rgc amplifier, not at VS, so the 50 kohm source returned to a
  VS node of 2 kohm impedance carried part of the signal.
- Fix: VS is now the input of a quarter-size replica of the regulated cascode inside rgc; it sits
  at the level of S within 1 mV and is low impedance. The bias block's VS diode was removed.

## 3. Folded nodes swinging cost a fifth of x
- Symptom: in the loop the multiplier gave x = 0.49 where the same cell alone gave 0.60.
- Cause: the folded common-gate inputs had about 1.5 kohm, and the short pair devices
  (gm/gds near 12) lost signal to their drain swing.
- Fix: each folded node is held by a PMOS gain-boost amplifier (XAN, XAP). Drain cascodes on the
  pairs were tried first and dropped: at ss_cold they left the pairs 0.1 V of VDS.

## 4. Multiplier offset from unequal DIBL of the splitter
- Symptom: with the diodes at equal currents the pairs split 58/42; open-loop offset of 6 uA a
  side at code 63, which the positive loop multiplied.
- Cause: the splitter device XD2 had its drain at VDD (0.9 V of VDS) against 0.4 V for XD1; at
  l = 0.15 um the DIBL moved its VGS by about 11 mV.
- Fix: XD1, XD2 at l = 0.3 um, XD2's drain on a PMOS diode (XPD) near V1, and XD2 0.75 of XD1's
  width for the residual. The residual still varies with corner (failure 7).

## 5. Pair A starved at ss_cold
- Symptom: the multiplier read x = 0.52 at ss_cold and the gain range fell to 15 dB.
- Cause: the pair tails came from the constant-gm cell, which gives 0.76 of its typical current at
  ss_cold: 9 units gave 34 uA against the DAC's 37.8 uA at code 63.
- Fix: the tails (and their folded replicas) come from the IB pin, 10 units, so they track the
  DAC, which is set by IREF.

## 6. Loop short of x = 0.63
- Symptom: with every mirror at 1:2 the closed loop gave x = 0.52 at code 63 and a 22 dB range.
- Cause: the single-sided copy of I3N takes the common mode of the pair tails, which move with V1,
  and the pairs run in moderate inversion, so the law compresses.
- Fix in this first cut: the feedback and feed-forward copies are 1:2.45, which restores x at tt.
  The proper fix, a differential feedback copy and cascoded tails, is left for the corners work.

## 7. DC balance of the loop at the corners (open)
- Symptom: at code 63 the diode currents read 28/28 uA at tt but 0/56 uA at ss_cold and 53/5 uA at
  ff_cold; the gain range falls to about 20 dB there.
- Cause: the loop multiplies any DC error at the splitter by 1/(1 - x), 2.7 at code 63. The
  splitter's DC feed is the half copy of the cascode current less XMS, and the terms come from
  NMOS and PMOS unit mirrors at different VDS, whose errors differ by corner by a few uA.
- Fix: none yet. XMS is trimmed for tt. Listed in signoff/pending. After failures 5, 6 and 13
  the offset bench reads 26 uA of output offset at code 63 at ss_cold and 29 uA at ff_cold
  (8 uA at tt), and the AC gain range at ss_cold is 24.3 dB.

## 8. Supply current over 1 mA
- Symptom: 1.03 mA at tt after the mirror ratio rose to 2.45.
- Cause: the OUTP inverter ran a full copy of i_s at 112 uA, and the rgc amplifiers 10 uA each.
- Fix: the OUTP inverter takes a half copy and mirrors it 1:2; the rgc amplifiers and the VS
  replica run at 5 and 10 uA. Now 0.96 mA at tt, counting the IB and IREF pin currents.

## 9. Ramp bench and measurement
- Samples on code edges: the clock's first edge at 10 ns put every code change on the 10 ns
  output grid, so a sample could decode a false code; the clock now starts at 15 ns.
- A decoded code could be read mid-edge; samples within VDD/10 of the threshold are skipped.
- The sequencer's return to code 0 after the hold read as a repeated code; the record now ends
  within the hold.

## 10. DAC reference ratio and matching
- A plain 50:3 NMOS reference mirror moved 3 to 7% with the PMOS gate line; a self-cascode mirror
  brings it under 1.1%.
- sigma(Iu) was 1.7% with a 3-unit reference; a 5-unit PMOS diode and 10:1 NMOS ratio give 0.96%.

## 11. Bias
- Constant-gm spread: a unit diode in the core at 1:4 read 0.71 at ss_cold and 1.37 at ff_hot; a
  weak-inversion core at 1:8 with long devices reads 0.76 and 1.32.
- VBTP was 19% off VBT when copied from the weak-inversion core; it is now fed from an NMOS unit.
- The start-up pull-up drew up to 0.9 uA with its gate at VSS; it is now 30 nA, gated from VBP.

## 12. Start-up fault not caught by the supply ramps
- Symptom: with the start-up device XSU disconnected, the bias still starts in 0.07 us (tt) to
  1.2 us (ss_cold) from either supply ramp.
- Cause: the core leaves its zero state on subthreshold current during the ramp in these models.
- Fix: the design is not weakened to catch the fault. The startup bench also starts with the
  supply up and the constant-gm cell held in its zero state by .ic on PG and N1, and row
  startup_held asks for a live bias within 10 us of the release. With XSU the held cell starts in
  0.13 to 0.17 us at every corner. Without it the cell leaves the zero state on its own in 0.54 us
  (ff_hot) to 4.67 us (tt), but at ss_cold it is still there at the end of the 41 us run, so the
  fault bias_startup_open_held (the same patch, judged on startup_held) is caught at ss_cold. On
  row startup the fault stays a listed miss. A second fault, the sense gate wired to VSS so the
  start-up leg never lets go, is caught.
- The bench prints the held time without XSU as t_start_held_open_us, from a run with XSU scaled
  to 1e-9 of itself. It agreed with a patched copy to 0.1 ns at tt (4.671 us), and both stayed in
  the zero state at ss_cold.
- The .ic lines stay in the netlist during the ramps, where they set the two nodes to the 0 V that
  uic gives every node. They still move t_start_us at tt from 0.0702 to 0.0711 us, through a
  different first time step.
- Later change: row startup now takes the worst of the two ramps and the held start, so the
  held zero state is a start the row itself must survive. Row startup_held, the fault
  bias_startup_open_held and the run without XSU are gone, and bias_startup_open is judged on
  row startup. Run on a patched copy, the held start without XSU gave 4.67 us (tt), 2.10 us
  (ss_hot), 3.84 us (ff_cold) and 0.54 us (ff_hot), and no live bias at ss_cold, where the row
  fails.

## 13. Ramp at ss_cold collapsing above code 58
- Symptom: in the ramp bench at ss_cold the gain rose to 6.95 dB at code 58 and fell to 0.35 dB
  at code 63, so 5 steps fell. Over the ramp the output's DC moved from -30 to +82 uA (ss_cold)
  and from +1 to -66 uA (ff_cold), where the offset bench reads 26 and 29 uA at code 63.
- Cause: the replica low-pass in omirror (XRL, XCL) sat at 1 kHz. The multiplier's DC output
  moves with the code (failure 7), and a change faster than the replica sees the loop's full
  1/(1 - x), so over the 32 us ramp the DC error grew to about three times its settled value and
  compressed the splitter.
- Attempts: at 1 kHz, 5 falling steps and no range; at 100 kHz (XRL l = 25 um) the ramp read
  24.1 dB at ss_cold, but the gain bench at 100 kHz then sees the loop partly open (range 21.3 dB,
  loop peak 0.96 at tt); at 10 kHz (XRL l = 250 um) the ramp rises at every step at every corner
  and reads 23.2 dB at ss_cold against the 24.3 dB of the AC runs.
- Fix: the low-pass is at 10 kHz, a decade under the gain bench. The shorter resistor also takes
  its substrate capacitance off the mirror gate line GN, and the bandwidth at code 63 rose from
  34.5 to 38.8 MHz at tt (29.7 to 33.1 MHz at ss_hot). Row function stays missed at ss_cold
  until the DC balance of failure 7 is fixed.

## 14. THD far from the budget
- Symptom: -26 dBc at tt and -21.7 dBc at ff_cold for 10 uA at 5 MHz, where the budget gave
  about -40 dBc.
- Diagnosis, run at tt on the schematic with one-off copies of the thd bench (frequency and
  amplitude changed; the copies are not kept in the repository): 10 uA at 0.5 MHz and at
  1 MHz reads -29.4 and -29.3 dBc, so most of it is static; 5 uA and 2 uA at 5 MHz read -37.6 and
  -45.8 dBc. From 5 to 10 uA the THD rises by 11.8 dB, twice the 6 dB of a second-order term,
  which points to a branch nearing the end of its range. At code 63 the loop sets i_s = i_in/(1 - x), 27 uA peak, and the splitter diodes
  take half of it on 28 uA each, a modulation near 0.5 where the plan allowed 0.45.
- Fix: the core was rebuilt with a differential readout at nominal ratios and the splitter of
  failure 22; THD is -38.4 dBc at tt and -35.1 dBc at ff_cold, the worst corner (failure 23).

## 15. Noise far from the budget
- Symptom: 28.8 pA/rtHz at tt and 29.5 at ff_cold averaged over 1 to 10 MHz, where the budget gave
  about 10.
- Diagnosis: a one-off copy of the noise bench at 3 MHz, tt, with the contribution of every device
  printed (ngspice noise with a summary point; the copy is not kept in the repository), sums 29.9 pA/rtHz input-referred: core 22.7, bias 15.1, rgc 10.1,
  DAC 6.6. The largest single terms are the bias line devices XPP (7.9) and XNP (6.9), whose noise
  is common to every VBP source, then XMN (6.8), the folded source XJN1 (6.5), the quiescent
  feed XPF1 (6.3), the rgc's XP1 (5.2) and the replica XQD (4.6).
- Fix: none yet. By estimate, not simulated, filtering the VBP line would take off about
  2 pA/rtHz, because XPP and XNP together give 10.5 of the 29.9 pA/rtHz in quadrature. The core
  terms need lower current-source gm in the folded and feed branches, which comes with the
  corners work.

## 16. Range and supply apart from the budget
- The gain range at tt is 28.9 dB against about 25.8 dB from the budget, because the loop gain
  at DC reads -0.72 at code 0 and +0.65 at code 63 where 0.63 was planned; the dB line deviation, 1.47 dB
  at ss_hot, is close to its 1.5 dB limit for the same reason.
- The supply current is 0.99 mA at tt against about 0.77 mA budgeted. The plan's omirror copied
  1:1; the 1:2.45 copies (failure 6), the OUTP inverter (failure 8) and the gain-boost amplifiers
  (failure 3) came later. The idd bench now prints the supply current of each block (bias,
  dac, rgc, core) and of the two pin sources at codes 0 and 63.


## 17. Wide-line spacing check too slow
- Symptom: the first draft of tools/rules.py took 31 s on a 200 um field of about 24,000 line
  pieces on Metal1 to Metal5.
- Cause: for each side of a wide line, Python looked through every shape of the layer.
- Fix: KLayout's separation check between the layer and its wide parts, with the projection
  metric and the parallel run as minimum projection. The same field takes 1.1 s.

## 18. Round tie reach too slow over many ties
- Symptom: 15 s and 570 MB for LU.b on a 200 um field with 5,000 ties on a 2 um grid.
- Cause: every tie was grown by a 256-gon of 20 um radius, and the 5,000 sums were merged.
- Fix: N+ within the ties sized by 14 um, which reaches at most 19.8 um, is taken off first. Only what is left goes through the round reach, with the ties near it. The
  same field takes 0.9 s.

## 19. Port labels off their metal in the first core layout
- Symptom: the first LVS of the drawn core found VBN and OUTN open, their gates and drain on nets
  of their own, and KLayout's DRC flagged two Metal3 areas under 0.144 um2.
- Cause: VBN and OUTN reach one row each, so their Metal3 columns were no longer than a via's
  landing, and the labels sat on the pin shape beyond the drawn metal.
- Fix: a port's column is drawn at least 2 um long, with its pin and label inside it, and every
  column at least 0.6 um.

## 20. Core's x short of 0.63 at S
- Symptom: the core alone (benches/core.sp, extracted) reads x = 0.591 at code 63 at tt and 0.547
  at ss_cold, against 0.611 to 0.649; the multiplier alone (benches/mult.sp) reads 0.626 at tt.
- Diagnosis: a copy of the bench with probes between mult and omirror, run once on the schematic
  and not kept, reads x = 0.623 at the pair drains at tt, and the feedback copy brings 0.944 of it
  to S (0.603 and 0.913 at ss_cold). Holding S at 0.42 V in place of 0.3 V recovers little.
- Cause: the loss lies in omirror between the folded inputs and S, not in the layout, because the
  schematic and the extracted core agree at 100 kHz. Each mirror diode's drain follows its gate
  while its copies' drains sit still, so at gm/gds near 27 every copy lost about 4 %, and the
  turning copy XTN lost 10 % more at ss_cold, where its drain followed the PMOS diode's swing.
- Fix: see failure 24; the core was redrawn after it.

## 21. DAC bench crashing ngspice
- Symptom: benches/dac.sp ended with a segmentation fault (exit -11) at tt after the fourth code.
- Cause: the working vector TAIL, made in the constant plot, shares its name with the bench's
  node TAIL. Inside each operating point `let tail[code]` found the node's one-point vector
  first and wrote past its end, and the `destroy` that followed freed the damaged heap.
- Fix: the vector is named TAILCURRENT and holds the sink's current with its sign turned, so
  itail_ua reads positive. The bench's note on working vectors now says that no working vector
  may share a node's name.

## 22. Splitter ratio off with the drain voltage
- Symptom: after the rebuild the thd bench read H2 -29.7 dBc at tt and -22.7 at ff_cold, every
  branch carrying the same H2, and the multiplier's x fell from 0.626 (tt) to 0.564 (ff_cold).
  The pair B currents stood at 1.17 : 1 where the diodes stood at 1.02 : 1.
- Cause: in weak inversion at l = 0.3 um the drain pulls the current by 30 to 50 mV/V, and
  no longer length does much better (32 mV/V at 1 um). XD1's drain sat at its gate and XD2's at
  PD, a PMOS diode's level, 90 mV above IS1 at tt, 90 mV below at ss_cold and 400 mV above at
  ff_cold. A ratio error k between the diodes and the pairs makes the pairs' sum depend on the
  signal, which is H2. An ideal source holding XD2's drain at V(IS1) gave x = 0.613 to 0.637
  over the corners and -35 dBc at tt.
- Attempts: (1) a narrower PMOS diode at PD, -34.2 dBc at tt but the level follows VDD;
  (2) both splitter devices as diodes fed by a complementary fold, x 8 % short (the diode's own
  drain pull) and a 7 % loss in the fold; (3) cascodes on a fixed gate, x 9 % long.
- Fix: each splitter device sits under a copy of itself on the same gate, three times as wide,
  which holds its drain a few UT above L; the stack acts as one long device with a small drain
  pull. XK2 takes PD's rise at high VDD off the second stack. x is within 1.5 % of the law at
  every corner.

## 23. Stacks out of room at ss_cold and ff_hot
- Symptom: with the splitter fixed the loop gain at code 63 read 0.54 at ss_cold and 0.66 at
  ff_cold, and the gain range 22.1 dB at ss_cold. An operating-point listing of every device
  showed the gain-boost loads, the rgc amplifier's load and the VK source in triode at ss_cold,
  and XML, XFN and the S sinks with under 50 mV to spare at ff_hot.
- Cause: at 1.08 V the gain boost's sense VSG and the common gate's VSG left its current-source
  load under 0.1 V at ss_cold, so the boost railed; the rgc cascode and the VK stack were sized
  at tt; L sat at 0.22 V at ff_hot where XML needs the same.
- Fix: resistor loads on the gain boosts, wide 0.3 um common gates and rgc cascode, VK one
  cascode VGS above a resistor drop, L lifted to 0.26 V at ff_hot, the rgc diode widened. Every
  device keeps 50 mV over its saturation voltage at the four corners but the splitter's lower
  devices, which work a few UT above L by design.

## 24. Mirror copies short by their diodes' drain
- Symptom: probes in a copy of the loop bench (not kept) read the feedback copy of FN at 0.957
  and of FP at 0.89 (ss_cold) to 1.02 (ff_cold) of the folded currents.
- Cause: a diode's drain follows its gate while its copy's drain stays put; at gm/gds near 27 a
  copy loses about 4 %. The turning copy XTN lost 6 % more, its drain following the PMOS diode's
  swing, and at ff_cold its 0.39 V of extra drain voltage added 17 % of DC.
- Fix: XMN and XMP sit under cascodes on VK, and so do XTN and the output copies; VK sits one
  cascode VGS above a 0.25 V resistor drop, near the level of S. The copies read 0.98 to 1.03 at
  every corner, and the loop gain at code 63 0.61 to 0.66. The rgc's half copy still reads 0.467
  (ss_cold) to 0.504 (ff_cold) of its diode: XP1's drain is 0.2 to 0.3 V above the diode's at
  ss_cold, and a 1.3 kohm drop in the diode's drain halves that.

## 25. A false operating point in one mismatch sample
- Symptom: row monotonic_mismatch read -340 dB at ss_cold, sample 3: the gain bench's operating
  point at code 34 had VBN at -1.3e16 V and the channel's gain at 1e-17. Codes 33 and 35 were
  normal, and the same point solved from a fresh start gave the same false answer.
- Cause: the solver's gmin stepping ended on a false solution through the bias cell's rppd
  resistor XRB, whose model warned that its voltage passed its limit; nothing in the circuit
  holds VBN there.
- Fix: the sign-off's simulator options add rshunt = 1e12, 1 Tohm from every node to ground,
  about 1 pA at 1 V against the channel's smallest branch of 0.6 uA. The point then solves to
  VBN = 0.484 V, as at the neighbouring codes.

## 26. THD over mismatch: one sample past the limit (closed by 28)
- Symptom: row thd_mismatch read -32.97 dBc at tt, sample 1, against -34 on the schematic core;
  the other seven lay from -36.0 to -41.3 dBc. H2 is -33.1 dBc in that sample, H3 -39. On the
  extracted core, whose wiring and device order change the draws, sample 5 reads -31.56 dBc and
  the rest -35.9 to -42.8.
- Attempt 1: a slow DC servo (an integrating pair on V(IS1) - V(V2), trimming up to 5 uA into S,
  unity gain near 2.6 kHz) took the splitter's DC out; sample 1 still read -32.7 dBc, and the
  output offset at tt rose from 2.1 to 7.8 uA because the copies' own ratio errors then show in
  full. The servo was taken out again.
- Attempt 2: the four pair devices at twice their width (144 um, IC halved), run once on a copy
  of sample 1 (not kept): -31.5 dBc, worse, with H3 up from -42.6 to -38.6 dBc.
- A block-by-block diagnosis with the mismatch switched off (mm_ok = 0) pointed at the splitter
  and the rgc's copies. Failure 29 shows that those runs compared different samples, so it is
  withdrawn.
- Attempt 3: a copy of sample 1 with device currents probed (not kept) showed the H2 growing
  through the pairs (D1 - D2 at 2.0 % H2 of i_s, I3N - I3P at 2.7 %), as a translinear loop
  with unequal thresholds does: its even term goes with the splitter's modulation
  U = i_s/(2 IB). With both pin currents raised on the copy, so every class-A current scales
  and x stays, sample 1 read -36.9 dBc at 1.2 times and -42.4 dBc at 1.5 times (-48.5 at tt
  without mismatch). Failure 28 builds that in.

## 27. Core's x short at the hot corners after the cascoded mirrors (closed)
- Symptom: the redrawn core alone (benches/core.sp, extracted) reads x = 0.621 at tt but 0.608 at
  ss_hot and ff_hot, against 0.611 to 0.649; the multiplier bench reads 0.626 at ff_hot.
- Diagnosis: a copy of the bench with probes inside omirror and between the blocks, run once on
  the schematic and not kept, reads 0.619 at the pairs with their drains held and 0.616 into the
  folded inputs at ff_hot; the feedback copy brings 0.986 of that to S. With the channel's bias
  and DAC in place of the bench's stand-ins, x at S is still 0.610.
- Cause: the 1:1 copies into S see other drain swings than their diodes. XMNC and XMPC run in
  triode, since a diode's gate stands only 30 to 67 mV above its cascoded drain at tt, ss_hot and
  ff_hot, so XMP's drain MP swings by 0.02 to 0.49 kV per ampere of test current.
  XTN's drain TNC is the source of the saturated XTNC and follows its current, 1.0 to 1.3 kV/A.
  XTN copies XMP at 0.983 (tt), 0.976 (ss_hot) and 0.974 (ff_hot). XFN's drain is S, held, while
  XMN's swings by 0.16 to 0.80 kV/A, and XFN copies at 0.988, 0.997 and 0.991.
- Attempt 1: XMNC and XMPC at twice their width (20 um): 0.597 at ff_hot, worse, since a lower
  cascode VGS lifts MN.
- Attempt 2: VK lowered through XKM (138 to 120 um): 0.615 to 0.647 over the corners on the
  schematic, but XTNC lost its window at ss_cold (-5 mV) and XMNC still ran in triode at
  ff_hot. Not kept.
- Attempt 3: the mirror devices at half width with XKM at 120 um: 0.614 to 0.647, with XMN,
  XMP and XTN at 31 to 48 mV over saturation at ff_hot and XPK out at ss_cold. Not kept.
- Fix: with the class-A currents at 1.5 IB (failure 28) the diodes carry 45 uA and their VGS
  rises, so XMNC and XMPC gain room. XKM then sets VK for x: 78 um, 0.29 V at 7.5 uA, gives
  the drawn core 0.615 to 0.648 over the corners. At 66 um the resistor extracted 0.68 um
  longer than drawn and failed LVS, so lengths near there are avoided.


## 28. Class-A currents at 1.5 IB
- Symptom: THD over mismatch missed its limit (failure 26), and the first step, the currents at
  1.2 IB, left the extracted core's sample 2 at -33.85 dBc.
- Cause: the pairs' even-order term under threshold mismatch grows with the splitter's
  modulation U = i_s/(2 IB). Every class-A current that carries i_s also runs at a higher m.
- Fix: a unit on VBN or VBP carries IB/4 = 7.5 uA (the IB diode has four units), and the DAC's
  unit is 0.9 uA (six NMOS units into a four-unit PMOS diode), so x = I2/(2 IB) holds. The six
  translinear devices have 9 um fingers to stay at IC <= 0.2 at the larger peak. Row
  thd_mismatch now reads -37.8 dBc at its worst sample on the extracted core (tt, sample 8).
- Cost: the supply is 0.947 mA at tt, within the 1 mA limit and above the plan's 0.85 mA aim;
  the noise at ff_hot rose from 14.2 to 16.9 pA/rtHz. At ss_cold XMC in the rgc keeps only
  7 mV over saturation and XPK is 35 mV short (failures 34 and 36).
- Side effect: the IB diode's VGS rose to 0.52 V at ss_cold, 0.15 V over its copies' drains,
  and x read 3.4 % high (row mult_law). XRD, 2.3 kohm in the diode's drain, brings its drain
  to 0.45 V and the law back to 1.5 %.

## 29. Switching mismatch off in some devices redraws the rest
- Symptom: a copy of the extracted sample 2 with mm_ok = 0 on the start-up devices XSP and XSN,
  which carry no signal, read -45.0 dBc against -33.8 dBc.
- Cause: with mm_ok = 0 the kit's mismatch expressions draw differently, and every device after
  them gets other numbers, so the copy is another sample.
- Fix: no diagnosis here switches mismatch off by block. Failure 26's block-by-block result is
  withdrawn.

## 30. Feed-forward copy short of the feedback copy (closed)
- Symptom: row ff_fb_match, the review's R15 check built into the loop bench, read 1.6 to 2.9 %
  over the corners (ff_cold worst) and 3.2 % at the worst mismatch sample, against 2 %.
- Diagnosis: the operating point at ff_cold shows the feedback copies high against their diodes,
  XFN by 1.6 % (drain at S, 34 mV above MN), XTN by 1.2 % and XFP by 2.8 % (VSD 1.0 V against
  the diode's 0.65 V), where the output copies XON and XOP are 0.9 % high, their drains FON
  14 mV under S.
- Attempt 1: XTP and XFP at 12 um by 1 um, twice their gm/gds: 2.59 % at tt against 2.49 %, no
  better. Not kept.
- Attempt 2, kept: the output cascodes XKN and XKP at twice their width (40 um, 10 um fingers).
  Their lower VGS lifts FON and FOP toward S, so the output copies see the feedback copy's drain.
  On the extracted core the row reads 1.0 % at worst (ff_cold) and 1.36 % over the mismatch
  samples.

## 31. Held start-up unsolved under source stepping
- Symptom: with source stepping in place of gmin stepping for every bench, the start-up bench's
  held start at ss_cold had no operating point ("source stepping failed"), and its measure
  found nothing.
- Fix: only the two 64-code benches (gain, loop) set gminsteps = -1 in their decks; the others
  keep the simulator's default.

## 32. Model bandwidth half as much again as the channel's
- Symptom: the first model bench took p where |T| at code 63 falls 3 dB (84.9 MHz at tt) and
  gave the channel 30.4 MHz at code 63, where the ac bench reads 20.1 MHz (25.6 against
  16.5 MHz at ss_hot).
- Cause: T is not single-pole. Its magnitude stays flat to 25 MHz, but its phase passes -45
  degrees near 34 MHz, and 1/(1 - T) follows the phase: with the measured complex T(f) and the
  bench's a and b, (a + b T)/(1 - T) falls 3 dB at 20.0 MHz at tt.
- Fix: the bench reads p as the single pole that gives that closed-loop bandwidth at code 63,
  its 3 dB point over 1 - T. The model now gives 19.9 MHz at tt and 16.5 MHz at ss_hot. At other
  codes it still scales by 1 - T, which is not checked against the transistors.

## 33. Per-device noise over the 3 pA/rtHz cap
- Symptom: row noise_device reads 7.09 pA/rtHz at ff_hot (6.64 to 7.09 over the corners), set
  at every corner by the rgc's half copy XP1; 12 devices lie over the cap at tt, led by XP1
  (7.0), the rgc diode XPR (5.5) and the fold sources XJN and XJP (5.1, 5.0).
- Cause: each of these carries a quiescent current into a signal node, and a source's channel
  noise falls only with the voltage that it drops for its current, as gm/I or as degeneration.
  XP1 carries half of i_s, so it reaches the input at about twice its own noise current. For
  3 pA/rtHz it would need its thermal noise as low as that of an 8 kohm resistor, 0.36 V at
  45 uA, where the rgc mirror has 0.58 V in all at ss_cold (1.08 V less S at 0.38 V and XMC's
  saturation voltage). XPR would need 0.23 V at 90 uA. That same voltage is XMC's window, which
  is 5.0 mV at ss_cold in the operating point of the noise_split deck. A trial of XSS at 2 um
  drew 40 % more than the 1 um units on VBN and lost the DC balance at S, so XSS was left as
  drawn.
- Attempt 1 (doc/attempts/noise_device_1.md): the mirror at l = 1 um, widths 2.67 times. XP1
  6.55 at ff_hot, XMC window 41.8 mV, but row bandwidth fails at every corner (12.2 MHz at
  ss_hot) because of the gate area on DC.
- Attempt 2 (doc/attempts/noise_device_2.md): the mirror at twice its width and a kit rppd in
  each source, about 30 mV. XP1 5.44 at ff_hot (5.8 with its resistor), XPR 4.0 at tt, XMC window
  17.1 mV, noise row 16.20 pA/rtHz, but bandwidth 13.97 MHz at ss_hot on the extracted core: the
  half copy's better ratio raises the loop gain, and the gate area adds to DC.
- Attempt 3 (doc/attempts/noise_device_3.md): the fold sources XJN and XJP at 2 um and twice the
  width, on a scratch copy of omirror. XJN 4.82 at ff_hot against 5.28, no row moved, but the
  thermal share of 4.1 pA/rtHz stays.
- Out of reach: the row is listed with the three records as out of reach and stands in
  signoff/pending. Meeting it takes less quiescent current on the signal nodes (a class-AB input
  or a lower IB, against THD over mismatch, failure 28) or more supply; no sizing at 1.08 V
  does. No attempt was kept. The attempts were measured with XMC at 40 um, before failure 34.

## 34. XMC's window at ss_cold
- Symptom: at ss_cold, code 63, the rgc cascode XMC kept 5.0 mV over its saturation voltage
  (0.124 V against 0.119 V) in the operating point of the noise_split deck, and the amplifier
  load XMAL 44 mV.
- Cause: XMC's drain sits at VDD less the diode XPR's VSG (0.50 V) and its source at S (0.38 V).
  A wider or shorter diode lifts the drain but raises the mirror's gm/I and its noise, and a
  longer one adds gate area on DC and costs bandwidth (failure 33), so the room has to come
  from XMC itself.
- Fix: XMC at 80 um in 16 fingers of 5 um, in place of 40 um. Its saturation voltage falls to
  0.111 V and its VGS by 31 mV at ss_cold, so XMC keeps 12.2 mV and XMAL 73 mV. At 60 and 120 um
  the window read 9.7 and 14.7 mV, with the bandwidth at ss_hot 16.35 and 15.89 MHz on the
  extracted core.
- Cost: on the extracted core the bandwidth at ss_hot falls from 16.51 to 16.19 MHz; the worst
  rgc phase margin rises from 66.0 to 71.4 degrees. Every row run (gain, ac, thd, noise, loop,
  idd, offset, rgc_loop, steps, noise_split, ramp, model, with their mismatch samples) holds as
  before: noise_device 7.10 pA/rtHz at ff_hot, noise 16.85 pA/rtHz, supply 0.948 mA at tt,
  thd_mismatch -37.76 dBc.

## 35. Three gates on each diode line of the output mirrors (out of reach)
- Symptom: the review's R15 allows two gates on a gate line inside the loop. GN and GP each
  drive three (diode, feedback copy and the output copy at twice the size), so row
  loop_gate_lines reads 3. The bandwidth that R15 protects is met (16.1 MHz at ss_hot on the
  extracted core then, 15.49 MHz after the larger mirror units of failure 40).
- Cost of the third gate: with an ideal voltage buffer driving XON and XOP from GN and GP, the
  schematic's bandwidth at ss_hot rises from 18.48 to 20.19 MHz. The output copies' area is a
  real load, but the diode lines are not the loop's slowest node.
- Attempts 1 to 3: XON and XOP behind a kit rppd from GN and GP (5, 10 and 20 kohm), which
  leaves two gates on each diode line. Bandwidth at ss_hot on the schematic reads 18.12, 17.65
  and 16.53 MHz. The resistor and the copies' 0.2 pF put a pole in the output path (145 MHz
  at 5 kohm), and at the loop's frequencies the copies still load GN through the resistor.
  None is kept.
- Why out of reach: a transistor buffer in place of the resistor adds its offset to the copy
  (1 mV is about 1 % at gm/I = 10, half the 2 % match of row ff_fb_match), a second set of
  pairs for the feed-forward path needs its own tails and DAC share (above 100 uA against the
  53 uA left in the supply), and taking the output from the rgc's copy less the input current
  subtracts two currents of about the output's size at code 0, five times as sensitive to
  their mismatch. The row stays unmet at 3 with these records.

## 36. Stacks short of the 50 mV the cells were drawn for
- Symptom: the cells were drawn to keep every saturated device 50 mV over the model's
  saturation voltage (PSP's vdss) at ss_cold and ff_hot. The operating point of the offset
  bench on the schematic (offset.sp, code 63, no mismatch) left XTNC 53 mV and XPK 37 mV under
  vdss at ss_cold, and XMN, XMP and XTN at 40, 45 and 63 mV at ff_hot.
- Cause: at ss_cold TP stands one PMOS VSG (0.73 V) under the supply, too low for XTNC above
  TNC, and VK, one cascode VGS over MN, leaves XPK 0.21 V. At ff_hot the copies' drains sit
  only 40 mV over XMN's vdss, since XKM set MN for x, not for room.
- Attempt 1: XTP and XFP at 9 um: XTNC at -1 mV, but x rose to 0.6506 at ff_cold (over 0.6489)
  and ff_fb_match to 1.41 %. Not kept.
- Attempt 2: every VK cascode and XKC at twice the width: XPK at -2 mV, XTNC 12 mV worse. Not
  kept.
- Fix, kept: XTP and XFP at 12 um in two fingers, laid out as one common-centroid island;
  XMNC, XMPC, XKN, XKP and XKC at twice the width, XTNC left at 10 um so that TNC sits lower;
  XKM at 84 um, which lifts MN at ff_hot and centres x. On the schematic XTNC keeps 50 mV at
  ss_cold, XMN, XMP and XTN keep 54, 58 and 52 mV at ff_hot, ff_fb_match reads 0.91 % at
  ff_cold and the bandwidth at ss_hot 18.40 against 18.48 MHz. The extracted core's x is 0.6139
  to 0.6455 against 0.611 to 0.649, 0.0028 inside at worst where it was 0.0011.
- Still short, on the schematic after the fix:

  | device | role | ss_cold (mV) | ff_hot (mV) |
  |---|---|---|---|
  | XPK (omirror) | VK source | -21 | 108 |
  | XMNC, XMPC (omirror) | cascodes inside the diodes | 23, 48 | -84, -89 |
  | XJN, XJP (omirror) | fold sources | 171, 167 | 44, 45 |
  | XMC (rgc) | input cascode | 12 | over 190 |
  | XSS, XRS (rgc) | S and VS sinks | 183 | 30 |
  | XML (mult) | 2 IB sink | over 60 | 42 |
  | XST (dac) | always-on tail switch | -17 | -43 |

- Why not further: XPK's vdss is that of the VBP line, 0.245 V at ss_cold, and VK can fall only
  with MN, which ff_hot needs. At ff_hot a diode with a cascode inside needs VGS above both
  devices' vdss, 0.35 against 0.38 V at these sizes, and no VK opens both (failure 27 records
  three earlier attempts on XMNC and XMPC). Their drop only lowers MN and MP, which the margins
  of XMN and XMP include.
- Drawn to run under vdss: the translinear devices XD1, XD2 and XDR under their stacked
  devices (the stack is one long device, mult.sch), XK2 and XPV2 (a switch at low VDD), and the
  self-cascoded DAC reference XNR, XNRC and XNM, all in weak inversion where PSP's vdss of
  0.10 to 0.20 V is above the 3 to 4 UT that the current needs.
- Status: every row is met at every corner. The stacks are written with these margins in each
  cell's notes. The devices in the table do not meet the 50 mV. Since the review's R23, row
  window measures it on the extracted core at every corner; it is unmet there and listed out of
  reach (failure 38).

## 37. Model fault judged on the transistors' row
- Symptom: the planted fault dac_msb_half was judged on row db_line, so no fault showed that the
  model's path from the block decks to its gain catches a wrong circuit.
- Cause: the fault check runs its row at five corners with one job, and the model bench ran its
  four decks one after another, 107 s at tt, about ten minutes over the corners.
- Fix: the bench runs its decks side by side, two at a time with one thread each, and the fault
  is judged on row db_line_model again. A run takes 55 s at tt and 54 s at ss_cold, with every
  figure unchanged, and the patched copy misses the row at tt with 2.72 dB against 1.5 dB.

## 38. Stack windows under 50 mV at every corner (out of reach)
- Symptom: row window, the smallest vds - vdss over the signal-path devices of rgc and the core
  at codes 0 and 63, reads on the extracted core -34.9 mV at tt, -30.5 at ss_hot, -53.6 at
  ss_cold, -54.6 at ff_cold and -87.8 at ff_hot, against an aim of 50 mV.

  | corner | devices under 50 mV (mV) |
  |---|---|
  | tt | XMNC -33.5, XMPC -34.9 |
  | ss_hot | XC2 -30.5, XMNC -21.0, XMPC -17.9, XMC 35.4, XTNC 47.7 |
  | ss_cold | XC2 -53.6, XMC -1.6, XMNC 25.2, XMPC 34.6 |
  | ff_cold | XMNC -51.3, XMPC -54.6 |
  | ff_hot | XMNC -85.4, XMPC -87.8, XC2 -6.1, XCR 13.4, XC1 14.3, XRS 31.2, XSS 31.8, XML 40.4, XJN 44.6, XJP 44.8, XTN 46.3 |

- Cause: XMNC and XMPC sit inside their diodes, so each one's window and its diode's add up to
  GN (or GP) less both saturation voltages, about -30 mV at ff_hot. XMNC's vdss, 0.16 V, is
  PSP's floor near weak inversion at 85 C, so the diode itself must gain about 0.13 V of VGS over
  its vdss. GN cannot rise at ss_cold, where the gain boost holds I3N at 0.67 V and XCN needs
  its own 0.13 V. A sweep of NMOS diodes at 45 uA (l = 0.13 to 2 um, W/L = 2 to 40) found none
  whose VGS stays under 0.48 V at ss_cold with VGS - vdss above 0.17 V at ff_hot, where 0.26 V
  is needed. XC2's drain hangs from PD through XK2, a closed switch at 1.08 V, and PD is one PMOS
  VSG under the supply. XMC runs between the rgc diode's level and S with its vdss near PSP's
  floor. XSS, XRS and XML are VBN units under S and L, and XJN and XJP are VBP units over I3N, so
  the bias cell sets their vdss.
- Attempt 1 (doc/attempts/window_1.md): the devices on GN and GP at l = 0.5 um, where the
  threshold is higher. XMPC at ff_hot -53.1 mV, but XCN and XCP fall to 13 mV at ss_cold and
  the core's x to 0.6108 at ss_hot. Not kept.
- Attempt 2 (doc/attempts/window_2.md): XPD and XQP four times as wide. XC2 at ss_cold -32.8 mV,
  but the core's x falls to 0.6062 at ss_hot. Not kept.
- Attempt 3 (doc/attempts/window_3.md): the stacked tops at XD1's width. XC1 and XCR come to about
  50 mV at ff_hot, but x rises 4 % and THD at ss_cold reaches -30 dBc. Not kept.
- Status: the row is listed as out of reach with the three records. The attempts were run on the
  schematic without mismatch samples, and no change was kept. After the larger mirror units of
  failure 40 the row reads -41.1 mV at tt (XMPC), -30.5 at ss_hot (XC2), -53.7 at ss_cold (XC2),
  -60.0 at ff_cold (XMPC) and -92.5 at ff_hot (XMPC), XMNC at -90.2 there.

## 39. Code 0 rising 9 dB near 150 MHz
- Symptom: at code 0 the response rose 8.70 dB above its 100 kHz gain of -13.2 dB on the
  extracted core at tt, and 8.51 to 8.78 dB at the other corners (7.92 to 8.74 dB on the
  schematic), near 130 to 200 MHz. Codes 32 and 63 did not rise.
- Cause: at code 0 the output is i_s (1 + x H) with x = -0.63, where H is the multiplier's
  transfer, so the rgc's direct copy of i_s (XP2 into OUTN) and the multiplier's copy cancel to
  a gain of 0.22. The direct copy comes straight off the mirror gate DC, and the multiplier's
  copy passes the splitter, the pairs and omirror and rolls off first. Copies of the ac and loop
  decks with probes at code 0 (schematic, not kept) show it at tt, ss_hot and ff_cold. XP2's
  copy reads 0.63 of i_in at 1 MHz and 1.09 to 1.11 at the peak, while the multiplier's copy
  into OUTN falls from 0.38 to 0.16 to 0.18. The loop's return ratio falls from 0.62 to 0.67 at
  180 degrees to 0.21 to 0.23 at the peak, so i_s climbs back toward i_in and the cancellation
  is lost. The loop's phase is not the cause.
- Fix: XP2's gate is fed from DC through XRF, a kit rppd of 12.4 kohm (1 um by 48 um). With
  XP2's 0.12 pF gate it puts a pole near 105 MHz, so the direct copy rolls off with the
  multiplier's. On the extracted core the rise is 0 dB at tt, ss_cold and ff_cold, 0.63 dB at
  ff_hot and 1.01 dB at ss_hot (row peaking, at most 3 dB). On the schematic it is 0 dB at
  every corner.
- Attempts: XRF at 40, 44 and 52 um left 2.38, 1.69 and 0.34 dB at ss_hot on the extracted core,
  with the bandwidth at 16.07, 16.04 and 15.97 MHz. A shorter XRF with a cmim from DF to VDD
  (10 um with 9 by 9 um, 20 um with 6 by 6 um) left 4.95 and 3.48 dB at ss_hot on the schematic
  and cost more bandwidth, 17.30 and 17.65 MHz against 17.79 MHz for XRF alone.
- Cost: the bandwidth at ss_hot falls from 16.11 to 16.01 MHz on the extracted core (19.66 to
  19.41 MHz at tt). XRF's thermal noise reaches OUTN through XP2's 0.91 mS and gives 1.29 to
  1.58 pA/rtHz at the input, so row noise reads 16.91 against 16.85 pA/rtHz at ff_hot. The
  other rows run at the five corners (gain, thd, loop, idd, offset, rgc_loop, steps,
  noise_split) hold, the worst rgc phase margin at 71.5 degrees.
- Side effect: XRF draws three mismatch numbers ahead of the core's devices, so the eight
  fixed-seed samples are new draws (failure 29). Row ff_fb_match_mismatch now reads 2.17 % at
  sample 6 against its 2 % limit, where the old draws gave 1.25 % at worst. The channel without
  the filter but with a copy of XRF shorted on DC reads the same 2.17 % at sample 6, so the miss
  is the new draw, not the filter. The copy match spreads with a sigma of 0.66 % over the
  samples, which reaches 2 % in one draw of eight. Rows thd_mismatch, loop_gain_mismatch,
  monotonic_mismatch and s_dc_mismatch hold at -40.64 dBc, 0.669, 0.310 dB and 0.25 uA.

## 40. Copy match over mismatch at 2.17 % after new draws
- Symptom: after the filter of failure 39, row ff_fb_match_mismatch read 2.17 % at tt sample 6
  on the extracted core, against its 2 % limit; the copy ratio b spread with a sigma of 0.66 %
  about 0.989, the nominal b being 0.9947.
- Cause: b compares the output copies (XON, XOP) with the feedback copies (XFN; XTN, XTP and
  XFP). The diodes XMN and XMP drive both and cancel, so b spreads with the copies' own
  threshold mismatch. With the kit's 3.9 mV um for sg13_lv_nmos, a 10 um2 copy at gm/Id near
  10 /V spreads about 1.3 % alone, and XFN and XTN, single 10 um2 devices, lead. With b at
  0.9947 and a sigma of 0.66 %, 2 % lies 2.2 sigma below: one set of eight draws in about nine
  holds a sample past it.
- Why all six: XFN and XTN alone made larger would copy at another length and density than
  their diodes, a systematic error of its own (not simulated).
- Fix, kept: every device of the two mirrors, XMN, XFN, XMP, XTN and the 1:2 copies XON and XOP,
  at 1.12 um length and the same density (11.2 um wide, 22.4 um for the copies), 12.5 um2 a
  unit against 10. The core keeps its outline (105.8 by 103.5 um), DRC and LVS clean. Extracted,
  at tt over the 8 samples: ff_fb_match_mismatch 1.15 % at worst (sample 8), b's sigma 0.45 %;
  ff_fb_match 0.58 % at tt.
- Cost: the gate area on GN and GP is 25 % larger. The bandwidth at ss_hot falls from 16.01 to
  15.49 MHz and the peaking at code 0 rises from 1.01 to 2.09 dB at ss_hot and from 0.63 to
  1.91 dB at ff_hot (extracted); THD -42.09 dBc and noise 16.86 pA/rtHz at worst hold; XMPC's
  window at ff_hot reads -92.5 mV against -87.8 mV. The margin left on row bandwidth is 3 %.
  The CI run of commit 460a9db met every other row as before (README section 2).

## 41. Outputs built alike would not fit the supply
- Symptom: at code 63 with no servo the outputs sat -4.2 uA apart at tt, +17.0 uA at ss_cold and
  -5.3 uA at ff_hot (schematic), and 22.8 uA at the worst of 8 samples (extracted).
- Cause: OUTP's source is XQP, twice the multiplier's D2 branch (2 I_ML - 2 I_P1 on line PD);
  OUTN's is the rgc's full copy XP2, twice the D1 branch (2 I_P1). They balance only when the
  level-shift sink XML equals the rgc's cascode current, two unrelated paths.
- Attempt, by hand and not simulated: a twin of PD for D1 needs the D1 branch current copied
  out of the rgc (a 45 uA copy) and turned into a PMOS diode (45 uA more), against the 91.6 uA
  of XP2 it frees at OUTN only if OUTN's new source carries the same 91 uA. The net cost is
  about 90 uA, 1.04 mA at tt against the 0.95 mA budget and the 1 mA row.
- Kept: the outputs as they are, and the servo's range covers the systematic part. Swept over
  its hold node (0.05 to 0.9 V, schematic), the servo moves the code-63 output offset from -48
  to +59 uA at tt and from -47 to +46 uA at ff_hot, twice the largest offset above. At ss_cold
  it spans -6.7 to +75 uA: the +17 uA there is nulled with the hold node at 0.16 V, and a
  further 6.7 uA is left downward before the steering source runs out of room (failure 43).
  Row psr misses at four corners (0.181 uA/mV at ss_cold), the same unlike pair carrying
  supply ripple.

## 42. Servo error set by the hold node's level
- Symptom: the first servo (a five-transistor-like symmetric OTA with simple mirrors at 1:4)
  left -2.9 uA at tt and -10.3 uA at ff_hot with its output in range.
- Cause: the OTA balances only where its output sits at the level of its own NMOS diode. The
  hold node sits wherever the steering needs it (0.16 to 0.73 V over corners), and at a gain of
  about 140 that moved the sense pair's input by 3 to 20 mV. At ff_hot the NMOS diode of 4u/10u
  sat at 42 mV, under 4 UT, so the diode side lost 26 % of its current.
- Fix, kept: self-cascoded PMOS copies (2u/15u under 8u/5u) and NMOS mirror (1u/30u under
  4u/10u), and a diode near 0.1 to 0.3 V. Left at code 63: -0.25 uA at tt, 0.15 at ss_cold,
  -0.79 at ff_hot, -0.68 uA at the worst of 8 samples (schematic).
- Tried and dropped: a Miller integrator with the hold capacitor across an NMOS stage, which
  balances the OTA exactly (0.4 uA at ff_hot, 0.1 elsewhere); its right-half-plane zero at
  gm/C, near 5 kHz, lifted the gain 3 dB near 10 kHz and cost 1.7 dB at 100 kHz.

## 43. Servo reference too low at ss_cold
- Symptom: with VR set two PMOS diodes below VDD, the servo railed at ss_cold (hold node at
  0.02 V) and left 12.3 uA; XTA sat 16 mV from triode.
- Cause: at ss_cold the fold node sits at 0.665 V and VDD at 1.08 V, so the slice unit and the
  steering device share 0.42 V. Two diode drops at 125 nA put VR at 0.10 V, so the steering
  sources sat at 0.68 V, at the fold node.
- Fix, kept: VR is one replica steering VSG below a 0.25 V resistor drop from VDD (XRR, XRT),
  so the steering sources sit near VDD - 0.25 V at every corner. The slice units still sit
  about 0.1 V inside triode at ff_hot and at tt (their VSD 0.18 to 0.2 V), so they deliver about
  0.6 uA less than a unit each; the fold sources lose that much.

## 44. Supply ripple reaches the outputs unequally
- Symptom: row psr (differential output current per mV of VDD ripple at 1 MHz, code 63) reads
  0.181 uA/mV at ss_cold, 0.081 at ss_hot, 0.067 at ff_cold, 0.051 at ff_hot and 0.049 at tt
  against 0.05 (schematic). OUTP carries 0.229 uA/mV and OUTN 0.135 at ss_cold, in nearly
  opposite phase.
- Cause, from the ripple of every node at ss_cold: the multiplier's D2 branch has no room.
  XPV2, the PMOS that biases the cascode XK2's gate, carries 0.8 nA, so VT2 sits at VDD; XK2
  leaves T2 at 0.445 V and XC2 runs in triode (vds 52 mV against a vdss of 101 mV, the -53.7 mV
  of row window). PD then rides VDD (1.10 V/V) and so does XC2's drain (1.03 V/V), and the
  branch current that XQP doubles into OUTP follows the supply. OUTN's source, the rgc's copy,
  has no such path. At the other corners the fold nodes ride VDD (0.7 to 0.85 V/V) into pair
  devices that carry unequal currents at code 63.
- Attempt, not kept: XPD and XQP twice as wide (36u and 72u) lift PD from 0.497 to 0.553 V at
  ss_cold, but XK2's gate at VDD still holds T2 at 0.461 V. Row psr then reads 0.125 uA/mV at
  ss_cold, 0.067 at ss_hot and ff_cold, 0.050 at ff_hot and 0.047 at tt (schematic).
- Left: the row is listed in signoff/pending with its figures. Building the outputs alike
  (failure 41) or giving the D2 branch its room at ss_cold (failure 38) is the way to it.

## 45. The servo lifted the gain at 100 kHz and cost the bandwidth row
- Symptom: with the servo in place the first full run missed row bandwidth, 14.80 MHz at ss_hot
  on the extracted core against 15 MHz (15.49 before). In schematic runs at ss_hot the channel
  gave 16.38 MHz with the servo, 16.86 MHz with its hold node frozen (a 1 uF capacitor in place
  of XCH) and 17.15 MHz with no servo and eleven fold-source units.
- Cause: the servo's loop transconductance has poles near 130 kHz (the NMOS mirror node NA, at
  about 15 nA) and 200 kHz (the PMOS loads DA and DB). Between the servo's crossover and those
  poles the loop's excess phase turns the small loop gain into a gain rise of about fc/fp, flat
  from a few kHz to 100 kHz: +0.13 dB at 100 kHz at ss_hot. The bandwidth is read against the
  100 kHz gain, so the 3 dB point moved down 3 %. Since fp/fc is C_H/(C_NA G) whatever the
  currents, a lower tail current does not help.
- Tried: smaller mirror and copy devices (offset worse, -0.99 uA at ff_hot); a 1:16 output
  copy of unlike geometry (-8 to -12 uA systematic); copies at 1/8 (-2.4 uA at ff_hot, where
  leakage on O competes with a 7 nA leg); 20 pF alone (+0.07 dB left).
- Fix, kept: a 100 kohm rppd (XRZ) in series with the hold capacitor puts a zero near 80 kHz
  on the mirror poles, and the capacitor is 20 pF (XCH, XCH2). The 100 kHz gain now moves -0.03
  to +0.04 dB against the frozen servo over the corners; the corner is 1.2 to 4.0 kHz. The
  sensing pair doubled to 20u/10u, after the eight samples gave 0.96 uA at sample 5.

## 46. The servo's slice and steering devices have no window at the corners
- Symptom: in the THD transient at code 63 (10 uA at 5 MHz, core extracted), the smallest
  vds - vdsat over the last microsecond is -82 mV for XTA and -12 mV for XTB at ss_cold, and
  -110 and -100 mV for the slice units XUA and XUB at ff_hot; at tt the units sit at -30 and
  -20 mV and XTA and XTB at +45 and +33 mV.
- Cause: a slice unit and its steering device share VDD less the fold node, 0.42 V at ss_cold and
  0.33 V at ff_hot, where a unit on VBP alone needs 0.25 to 0.29 V. The reference puts the
  steering sources 0.25 V under VDD at every corner, so the unit is short at ff_hot and at tt,
  and at ss_cold, where the servo nulls +17 uA with its hold node at 0.16 V, XTA's source falls
  to the fold node.
- Left: every row is met with it (offset 0.14 uA at ss_cold and 0.77 uA at ff_hot; bandwidth,
  THD and noise as in README section 2). A unit in triode delivers less current, about 0.6 uA
  less at tt, which the fold nodes lose. Row window judges the rgc and core devices only, so it
  does not show these; the hold node moves 0.2 mV peak to peak in the same transient.

## 47. Bent source resistor of the drawn bias long in LVS
- Symptom: the first drawing of the bias failed LVS on XR alone, rppd 0.5 um by 62.68 um in the
  layout against 62 um in the schematic.
- Cause: XR was folded three times, as the core's resistors are. Magic measures each bend along
  its centre line, 0.23 um longer than the kit's model counts it, and on 62 um three bends come to
  1.1 %, over the 1 % that LVS allows.
- Fix: XR is folded once, two stripes of 30.525 um. Magic reads 62.23 um (0.4 % long) and the
  model's length is 62.0 um.

## 48. The rgc's folded filter resistor fails LVS
- Symptom: with XRF (1 um by 48 um) drawn as the core's resistors are, folded three times with
  the stripe length that straddles the schematic's l, LVS of the drawn rgc reported XRF at
  L = 49.38 um against 48 um.
- Cause: a bend costs the centre line 2 w + ps, which LVS reads, and the model 2 w/1.85 + ps. At
  w = 1 um three bends put the two readings 2.9 % either side of l, past the 1 % that LVS allows.
  At 0.5 um, as in the core, the same split is 0.6 %.
- Fix: XRF folds once, so the centre line lies 0.96 % over l and the model length 0.96 % under
  it. XRPR (5 um) is drawn straight and upright.

## 49. The middle of the DAC's unit array out of reach of its well tie
- Symptom: KLayout's DRC on the first drawn DAC gave two LU.a errors (P+ in NWell more than
  20 um from an N+ well tie) in the middle of the unit array.
- Cause: the array is seven rows in one ring and well, 82 um by 49 um, so its centre row lies
  about 23 um from the ring.
- Fix: an N+ tie strip runs across the array between every two rows and joins the ring at both
  ends. Every unit row has the same tie above and below it, so the rows still see alike
  surroundings.

## 50. The DAC's resistor row had an N+ ring
- Symptom: tools/rules.py on the drawn DAC found one LU.b area, the far part of the ring around
  XRT. The kit's DRC and LVS passed.
- Cause: layout/dac.py took the ring's implant from the row's kind and gave pSD only to NMOS
  rows, so the rppd row's ring was N+ diffusion to VSS, which ties no substrate.
- Fix: every row outside a well gets the P+ ring of the NMOS rows. rules.py then counts six
  substrate ties and no LU.b area.

## 51. Bias currents as B sources broke every operating point
- Symptom: with IB and IREF written as behavioural sources that PWRDN gates, the power-down
  bench's operating point failed with the solver in trouble at node IB, and gmin and source
  stepping both gave up.
- Cause: source stepping scales the independent sources only, so IB stayed at 30 uA while VDD
  started from zero. A PWL source has the same flaw: the gain bench then failed at codes 4 to 33
  in five of eight mismatch samples at tt, again at node IB.
- Fix: IB and IREF are independent sources with a DC value of 30 uA and a PWL that the
  power-down bench alters. Source stepping scales the DC value.

## 52. Wake-up waits on the servo's reference line
- Symptom: after 50 us down, the code-63 gain was 8 dB short 1 us after PWRDN fell and the
  output offset 37 uA, both settling with a 0.7 us tail that held the gain outside 0.2 dB until
  4 us at tt.
- Cause: the servo's reference VR, the gate of its I3P steering device, rose to VDD while XRS
  was off. Its 1 uA then had to pull 2.4 pF down by 0.6 V, through 235 kohm.
- Fix: XHR opens XRT's diode connection while down, so VR holds on XCR. The gain is within
  0.2 dB about 1 us after PWRDN falls at tt and ss_cold. At ff_hot VR still leaks away over
  1 ms and comes back in about 3 us.

## 53. The held servo node leaks through its own hold switch
- Symptom: after 1 ms down at ff_hot, H had fallen 23 mV and the output offset came back
  4.9 uA off, decaying with the servo's 44 us time constant.
- Cause: with the OTA off, its output O sags toward VSS. The hold switch, 0.5u/0.5u with its
  gate at VSS and O on its other side, leaked 0.46 nA from H. Leaving the switch closed and the
  OTA off was worse: the off NMOS mirror at O leaked 0.8 nA.
- Fix: a second hold switch XSWE, 0.5u/10u, opens with PWRDN, and XPHM lifts its far side to
  VDD while down, so its gate sits 0.5 V under its source. The offset after 1 ms at ff_hot comes
  back within 0.3 uA.

## 54. Servo enabled while the channel still woke
- Symptom: with the servo integrating from 2.2 us after PWRDN fell, H jumped 5 mV and the offset
  settled 1 uA away from its value before the power-down.
- Cause: the channel's offset was still -4 uA at that time (failure 52), and the OTA slewed on
  it at its full 120 nA.
- Fix: VR is held (failure 52), and the OTA's tail is switched (XSTE) from a one-shot that waits
  about 2 us. Left: the OTA's own turn-on is not balanced, since its NMOS mirror lags the PMOS
  copy by C/gm, about 0.7 us at 60 nA. About 40 fC reaches H, and at tt the offset moves up to
  1.3 uA from 5 us to 12 us after PWRDN falls, then decays with the servo's 44 us time constant.
  Row wake_offset is set at ff_hot, where it is met. Holding O at VR while the OTA wakes was
  tried and was worse: at EN the hold node jumped, which cost the gain 0.6 dB in that cycle.

## 55. The DAC's tail line drains through its bypass switch
- Symptom: VTN drooped 6 mV in 50 us down at tt.
- Cause: the bypass switch XBT, 2u/0.13u with its gate at VSS, had TD at VSS on one side and
  VTN on the other, and leaked about 0.7 nA.
- Fix: XBT and XHT are 0.5u/1u. At ff_hot VTN still collapses over 1 ms; the bypass brings it
  back within 1 us of PWRDN falling.

## 56. Bandwidth at ss_hot under its limit with every block drawn
- Symptom: with the rgc, DAC, bias and servo run as their extractions, the bandwidth at code 63
  and ss_hot fell from 15.17 to 14.72 MHz, under the 15 MHz row.
- Cause: the drawn rgc holds about 45 fF of wiring on GC, the gate of its input cascode, where
  the schematic assumed 5 fF, so its local loop slowed (-0.23 MHz). The drawn servo took
  -0.08 MHz. The routes between the blocks, first loaded with the schematics' wire loads, which
  had also stood for the wiring inside the blocks, took -0.14 MHz.
- Fix: the local loop's capacitor XCC goes from 9 um to 4 um square, which leaves the rgc's
  phase margin at 65 degrees or more (row rgc_stability), and the routes are estimated from a
  floorplan at 0.1 fF per um of Metal3 (spice/routes.spice). The bandwidth at ss_hot is
  15.05 MHz, 0.35 % over its limit; peaking at ss_hot is 2.77 dB against 3 dB.

## 57. Operating points four times slower with every block drawn
- Symptom: a 64-code gain run took 220 s at tt against about 35 s before the blocks were drawn;
  every code's operating point needs source stepping, at 3.4 s a point.
- Cause: the extractions give every gate finger its own transistor, 1060 in the channel against
  about 290 in the schematics (the DAC's XNR alone is 50 fingers), and the two one-shots' ramp
  nodes, held only by a weak current source, slowed source stepping further.
- Fix: each one-shot latches its ramp node high once it crosses (XDF, XOF), which halves the
  one-shots' share; a run now takes about 150 s. Left: the channel's sign-off takes about twice
  its earlier time, over the 30 minutes that CI aims at; fewer, wider fingers in the DAC's
  reference and the bias pair would cut it.

## 58. The start-up bench and its faults read the bias by its schematic
- Symptom: with the bias run as its extraction, the start-up bench stopped with "no such vector
  as ibias", and the two planted start-up faults, which edit only bias.sch, would no longer
  reach the simulated bias.
- Cause: the bench read the currents of XN3 and XSU by device name, which the extraction
  renumbers, and the faults' build made the netlists only.
- Fix: the bench reads a unit NMOS on VBT and a copy of XSU on SU, placed in the bench on the
  bias's inner nets, which keep their names; each fault patches layout/bias.py as well and builds
  the layout. A probe on VBT must name the channel's net (xdut.vbt), since a port of the bias is
  not a node of its own; the first probe, on xdut.xbias.vbt, read a floating node.
- Left: at tt the bias starts in all three runs, but in the held start the copy of XSU still
  carries 5.1 % of the bias current at 40 us, over the bench's 1 % bound, so the bench prints no
  time; the ramps give 0.004 %. SU is at 0.7 mV at the end of that run, so the start-up device
  is off and the probe's 0.25 uA is not its current. Traced later: the end value was measured on
  a vector made by let from the probe's branch current, and that measure gave 0.25 uA while the
  same measure on the branch current itself gave 0.19 nA. The bench now measures the branch
  currents directly; the held start then gives 0.004 % and row startup is met at tt, ss_cold and
  ff_hot (0.22 us, 0.22 us, 0.18 us).

## 59. Operating points with the servo integrating are not the servo's settled state
- Symptom: the sign-off run with every block drawn stopped on rows servo_sign and servo_corner at
  ss_hot (no high-pass corner in 100 Hz to 1 MHz), noise_device at ff_hot (the gain of the ac
  run and of the noise run differed by 2 %), thd_mismatch at tt, sample 5 (-33.2 dBc) and
  monotonic_mismatch (9 of 40 runs without an operating point). In the 64-code gain bench at
  ss_hot, sample 6, 11 of the first 16 codes fell back to ngspice's transient operating point,
  and the gains of one code from different runs differed by up to 1.9 %.
- Cause: with the servo integrating (az high) and its hold node free, source stepping fails at
  many points, and ngspice then takes the state at the end of a 10 us transient as the operating
  point. The servo's integrator moves its 19 pF hold capacitor from a tail of about 70 nA, a few
  mV a millisecond, so that state is far from settled: in one run the servo ended at its rail
  with the outputs 45 mV apart. A 50 ms transient fallback was tried and was still short of it.
- Fix: the benches that take an operating point of the whole channel (gain, loop, ac, thd,
  noise, noise_split, offset, servo, the model's and the window's decks) first find the servo's
  settled level at code 63: with az low and H driven through 1 ohm at a level h, the
  integrator's output O stands above h when closing az would raise H, so 16 halvings of 0 V to
  VDD find the level at which O equals H. H is then held there, as the servo holds it at every
  code but 63. In a trial on the ss_hot sample 6 every point then solved by source stepping (the
  bisection and 16 codes in 100 s, none by the transient fallback); other samples still had
  fallbacks, and some points no solution (below). The servo bench measures the loop's
  admittance at H through the driving source: Y_on with az high, the hold network's own Y_hold
  with az low; the loop's unity-gain frequency is f Re(Y_on)/Im(Y_on), and the channel's output
  with the loop closed is its open output times Y_hold/Y_on, so the high-pass corner is where
  that ratio falls to 1/sqrt(2). With H driven, the hold network's own noise at H is not in the
  noise figures.
- Then: with H held, some points still found no solution by source stepping, and at ss_hot the
  gain bench's point at code 6 had none at all: the transient fallback stopped with 'timestep too
  small' at node IB, and the bench wrote code 5's gain again for code 6. The benches that take
  these operating points narrow the sign-off's rshunt from 1 Tohm to 10 Gohm from every node
  (0.1 nA a volt against the servo's tail of about 70 nA); at ss_hot the 64 codes and the
  bisection then all solved by source stepping, and the settled level came out at 0.3395 V, as
  the servo's own free operating point at that corner gives (0.3393 V), where the 1 Tohm runs with
  fallbacks had 0.3718 V. The supply and power-down benches keep 1 Tohm, since 10 Gohm on every
  node would add, by estimate, tens of nA to the down-state current.

## 60. The ramp benches stopped at the hand-over to the sequencer
- Symptom: benches ramp (ff_cold and one more corner) and offset_ramp (tt, ss_cold) stopped at
  15 ns with "timestep too small" on a code pin's source, so rows function, ramp_monotonic and
  offset_ramp had no value.
- Cause: the pins were switched from their preset to the sequencer's bits by a B source with a
  condition, a step of all six code bits and az in one instant into the drawn DAC's gates.
- Fix: the pins blend from the preset to the sequencer's bits as PRE falls over 10 ns.

## 61. Benches read devices by name inside drawn blocks
- Symptom: benches bias (row bias_live) and steps (rows vs_stability and boost_stability)
  stopped with "no such vector" once the bias and the rgc ran as their extractions.
- Cause: they read the currents of XSU and XSN in the bias and of XRC in the rgc by device name.
- Fix: the bias bench reads a copy of XSU on SU, drain at the load level (XSN is a unit NMOS on
  VBT, whose current the bench's load XLT already reads); the steps bench reads a one-finger copy
  of XRC on GR, its source held at VS by a follower.

## 62. Offset after the ramp over 1 uA at ss_cold with every block drawn
- Symptom: in CI's run at commit 9a63da6 row offset_ramp read 1.072 uA at ss_cold against its 1 uA
  (0.181 uA at tt); with the core alone drawn it read 0.536 uA, and the settled offset at ss_cold is
  0.26 uA. The ramp's operating point solved by source stepping.
- Cause, traced in a rerun of that bench at ss_cold with H, O, the offset and the AZ pin written
  out: the operating point is the settled state (H 0.1649 V, offset 0.24 uA at code 63), and H moves
  by 0.2 mV over the 32 us ramp. While AZ is low the OTA's output O is a floating node that the
  code-dependent offset drives to 1.02 to 1.05 V; when AZ rises at the hold, O's charge goes into H
  (7.5 mV on XCF at once, 3.6 to 4 mV once XCH shares it), and the offset jumps from -0.44 uA to
  +1.3 uA. The hold of 25 clocks is 0.5 us, and the servo's time constant at ss_cold is about 130 us
  (its corner printed there, 1.25 kHz), so the integrator cannot take the jump back before the hold
  ends. The earlier estimate counted only XSW's channel charge. The AZ pin itself sat at half the
  supply while AZ was high (failure 63), which slowed the jump but did not cause it: with the pin at
  full supply the bench read 0.958 uA.
- Fix: a PMOS-input unity-gain follower (XBT, XBA, XBB, XBM1, XBM2, about 0.2 uA) copies H to OB,
  and XSWB, on AZ inverted, ties O to OB while AZ is low, so O sits at H's level when XSW closes.
  With the follower in the servo's schematic and the other blocks extracted the bench read 0.270 uA
  at ss_cold, H moving 0.3 mV during the hold. The servo was redrawn with the eight devices
  (layout/servo.py) and re-extracted.

## 63. The ramp benches drove AZ at half the supply
- Symptom: in the offset_ramp bench at ss_cold the servo's AZ pin rose to 0.54 V, half the
  supply, when the sequencer's az went high, and stayed there through the hold.
- Cause: the sequencer's az output was an event node named az, the same name as the analog node
  that drives the pin. With the two sharing a name, the dac_bridge from the event node gave its
  out_undef level (half the supply) while az was high, so XSW was barely on; how ngspice resolves
  the shared name was not traced.
- Fix: the event node is daz in benches ramp and offset_ramp.

## 64. The servo's bisection read the follower, then the bench's rshunt
- Symptom: with the follower of failure 62 in the servo, the bisections of the benches that hold H
  (failure 59) read O - h with AZ low, where O now follows H through XSWB and says nothing of the
  OTA. Weighed instead by the OTA's current into H with AZ high, the offset bench read 0.779 uA at
  tt, where it had read 0.235 uA.
- Cause: the benches narrow rshunt to 10 Gohm from every node. With AZ high, O, HM, H and HC are
  one node to VHOLD, and their shunts draw about 0.2 nA at 0.5 V, which the OTA's output must
  supply from an input error. At 1 Tohm for the bisection alone the offset read 0.209 uA at tt
  (H at 0.5290 V), but points of the bisection found no solution at ff_hot (and at 100 Gohm at
  ff_cold): source stepping failed and the transient fallback stopped at node IB.
- Fix: the bisection is back at AZ low and 10 Gohm, and weighs O - OB, the drop across XSWB, which
  carries the OTA's output current to the follower; only O's own shunt, about 50 pA, stands
  against it. The offset read 0.222 uA at tt (0.013 uA over the 1 Tohm figure) and 0.774 uA at
  ff_hot, where the 100 Gohm run of the current into H read 0.301 uA; that difference was not
  traced.

## 65. The held start came out running at ff_cold
- Symptom: in CI's run at commit 1e92fab, bench startup printed no time at ff_cold: the held
  start's settling measure found nothing, and the bias read 1.0955 of its design current from the
  first point on, so the run had not begun in the zero state.
- Cause: the held start's operating point at ff_cold found no solution by gmin or source stepping
  and fell to ngspice's transient fallback, which did not keep the .ic values on PG and N1; it
  came out with the bias running. The servo's follower (failure 62) was the change since the run
  that had solved it.
- Fix: two switches (1 ohm on, 1e14 ohm off) hold PG at VDD and N1 at VSS and open at 20 ns, so
  the transient fallback solves the held lines too, and the zero state is read at 10 ns, before
  the release: the fallback's first point carried 61 nA at ff_cold that had gone (0.7 nA) five
  steps later. Bench startup gave 0.263 us at ff_cold and 0.270 us at tt. On patched copies at
  tt, fault bias_startup_stuck printed no time (start-up current 170 % of the bias) and
  bias_startup_open gave 7.21 us, under the row's 10 us; at ss_cold bias_startup_open did not
  start in 40 us and printed no time, so the fault still fails row startup there.

## 66. The planted DAC fault stopped reaching the channel
- Symptom: in CI's run at commit cab6e6a fault dac_msb_half failed its check: no item of row
  db_line_model went from pass to fail. Its model bench printed the unpatched figures (1.145 dB
  at ff_cold, 0.871 dB at tt).
- Cause: the patch halves bit 5's group only in the schematic array (xschem/dac_array.sch), and
  its build made the netlists only. Since the DAC was drawn, the channel runs it as the
  extraction of layout/dac.py, which the patch did not touch.
- Fix: the patch also draws bit 5's pairs in the rows below the centre row as dummies and lists
  its device with 16 fingers, and the fault's build is `make netlists layout`. On a patched copy
  the model bench at tt (`signoff sim ... model --corner tt`) read 2.72 dB against 1.5 dB, with the
  range down to 17.6 dB. The whole fault check has not been run through CI since.

## 67. CI ran past its time limit
- Symptom: CI's last run did not finish within its 7200 s limit; its run at cab6e6a had taken
  145 minutes, 6517 s of them in the channel's spec check.
- Cause: measured on the extracted channel at tt. Every bench that holds the servo's H found its
  level by a bisection of 16 operating points, each solved from scratch: about 100 iterations of
  a direct Newton start that never converged, then about 430 of source stepping, 5 to 7 s a point
  (bench servo ran the bisection at five codes). Bench thd ran 3 us at a 0.2 ns step, 437 s.
- Fix: the hold level comes from a coarse DC sweep of VHOLD over the middle half of the supply
  (the whole supply if no sign change lies there) and a fine sweep of 50 steps over the bracket,
  interpolated at the sign change; a sweep's later points start from their neighbour's solution,
  3 to 5 iterations each. noopiter skips the direct start. Bench thd runs 0.2 us quiet and 7
  cycles at a 0.8 ns step. At tt the hold level came out 0.52889 V against the bisection's
  0.528891 V, and the benches printed the figures of CI's run at cab6e6a: gain range 26.305 dB,
  dB line 0.8576 dB, least step 0.3538 dB, bandwidth 18.32 MHz, noise 16.50 pA/rtHz, loop gain
  0.6425, offset 0.2216 uA (0.2218), servo sign 536.5 Hz, servo corner 2.281 kHz and THD -48.796
  dBc (-48.7957 at the old step). Times at tt: ac 34 s (about 120 s), gain 212 s (390 s), thd
  95 s (437 s). At ff_cold, mismatch sample 6, whose bisection had stopped at H = 0.7786 V
  unsolved, the sweep passed that level and settled at 0.7785 V; all eight samples at ff_cold
  then solved every code (29 of sample 6's codes by ngspice's transient fallback, 20 minutes),
  the least step 0.330 dB (sample 8). In CI's run at e1fc311, though, ss_cold sample 1, which
  had solved in the run at cab6e6a, found no operating point at code 47 (the transient fallback
  stopped with 'timestep too small'), so row monotonic_mismatch stays on the pending list, at
  0.314 dB (ss_cold, sample 8) over the other 39 runs.
- Not fixed: the 64 codes of benches gain and loop and of the model's gain and x decks each still
  solve their operating point from scratch, and they are most of what is left. A DC sweep across
  the codes, tried as a continuation through a decoded code level, fell back to source stepping
  at most code changes: the DAC's bit inverters switch within one 50 mV step of their input, and
  a 10 mV step needs about 120 points a bit, which saves little against one solve from scratch.
- Ramp: benches ramp and offset_ramp took about 1800 s each at tt. The clock, an analog pulse
  bridged into the sequencer, put four breakpoints in each 20 ns period, and the step after each
  breakpoint is cut to a tenth of the gap to the next one, so the transient took 1.5 points a ns
  (3104 points and 7732 iterations in its first 2 us). An event-domain clock (d_osc) cut the
  points sixfold, but the Icarus shim then reported time reversals, which void the run: the
  clock's events are taken before the analog step that may be rejected. A clock of four evenly
  spaced corners, two on the threshold, cut them by a third, but the sequencer stepped one clock
  early against the pulse clock (not traced). The clock is now a behavioural square wave, which
  sets no breakpoints; the bridge takes an edge at the first point after it, so the step is held
  to 5 ns and the edges moved to 12.5 ns + k 20 ns, so that each lands at least 2.5 ns from the
  10 ns record grid. With eleven other runs beside them the four runs took 1055 to 1123 s against
  1787 s; ramp read 26.074 dB and 0.3524 dB at tt (26.0745 and 0.3525 before) and 25.218 dB and
  0.3433 dB at ss_cold (25.22 and 0.3433 in CI's run at cab6e6a), offset_ramp 0.1780 uA at tt
  (0.1777) and 0.3151 uA at ss_cold (0.3151).
- Idle cores: in CI's run at e1fc311 the channel's spec rows took 115 minutes, the last 15
  with only the two offset_ramp runs, whose row came late in the list; the planted faults then
  run after the spec rows, the model bench at ss_cold (1136 s) the longest of them, and the five
  blocks' configurations after the channel's. A planted fault reruns its row's corners one after
  another, so fault dac_msb_half runs the model bench five times in a row. Row offset_ramp now
  comes first among the project's rows, and the model bench runs its two 64-code decks as
  quarters of 16 codes, eight decks at once (106 s at tt with few other runs, against 283 s with
  seven others beside it before, the same figures to the last digit). Bench startup, which the
  two start-up faults rerun corner after corner, records its 1 us ramp and its held start for
  21 us, twice the row's 10 us limit, in place of 41 us: t_start read 0.1613 to 0.2704 us over
  the five corners, as in CI's run, and on a copy patched with fault bias_startup_open it read
  7.21 us at tt and no time at ss_cold, where the held start never starts, so the fault is
  still caught there. Running the six
  configurations at once was tried and dropped: their KLayout runs would share the kit's
  temporary files (failure 68).

## 68. A planted fault's layout build lost the kit's PCell library
- Symptom: in CI's run at e1fc311 the build of fault dac_msb_half (`make netlists layout` in the
  fault's copy) stopped at layout/dac.py: "the kit's PCell library SG13_dev is not loaded", after
  a FileNotFoundError for /tmp/via_stack_code_pre.py in the kit's library. The faults' builds
  of bias_startup_open, bias_startup_stuck and omirror_boost_no_switch started within the same
  second and passed.
- Cause: the kit's PCell library preprocesses its modules into the temporary folder under fixed
  names and removes each after loading it, so KLayout runs that start together remove each
  other's files. Since failure 66 four faults build the layout, not three.
- Fix: each KLayout run of the Makefile gets a temporary folder of its own (TMPDIR from mktemp),
  removed after it. Five layout builds at once (`make -j 5` of the five GDS files) then passed,
  with the same pictures. Not yet through CI.

## 69. The servo lost its null over repeated lines and after a cold start
- Symptom: with a line every 100 us and AZ high for the 0.5 us hold of rate 24, hold 24 at
  50 MHz, bench thd_lines put the hold node at 1.23 V at ff_hot at 1.32 V, where the charge into
  it balances over a line, with 51.7 uA of offset at code 63 and THD -33.32 dBc against -34.
  After a 1 us supply ramp with nothing preset and that first hold, bench thd_cold found the node
  at 0.08 V at ff_cold, far below its null of 0.73 V, with 72.7 uA of offset and THD -29.17 dBc
  (-33.64 dBc at ff_hot). Every other bench held the node at its null or let the servo integrate
  without a break.
- Cause: while up, XSWE is on and HM is the hold node. XPHM (0.3u/0.13u), which lifts HM to VDD
  while down, put its off current into it: 0.92 nA of 1.17 nA at ff, 1.32 V, 85 C with H at
  0.8 V (schematic), and XSWE's own gate (0.5u/10u, at VDD) 0.22 nA. The servo draws back about
  0.26 uA per volt on H there, so a hold of 1/200 of the line balances 1.17 nA only 0.9 V from
  the null, past the steering's range. After a cold start nothing sets the node, and the OTA
  slews it at about 40 nA on 21 pF, so the null needs about 0.5 ms of AZ where the first hold
  gives 0.5 us.
- First fix tried: XPHM 0.3u/20u and XSWE 0.3u/0.3u, with the leakage at the null down to 17 pA.
  Row wake_offset then read 1.04 uA at ff_hot against 1 uA (0.77 before): with AZ high while
  down, XSW joined the OTA's output O, at 0.95 V, to HM at VDD, and at the wake-up XSWE closed
  that charge onto H, 4.5 mV once shared into the hold capacitors. The large old XSWE had taken
  part of it back with its own channel charge.
- Second fix tried: HM tied to VR while down, in place of VDD. VR, held only on XCR, sank to
  0.03 V within 0.5 ms at ff_hot; HM followed, XSWE leaked H down by 39 mV, and wake_offset read
  8.8 uA.
- Fix: XPHM 0.3u/10u to VDD and XSWE 0.3u/0.3u, and XSW's gate is AZ and EN (a NAND and an
  inverter in place of the AZ inverter), so XSW stays open while down and until EN starts the
  OTA, when the follower already holds O at H. The leakage into H at its null is 21 pA at ff_hot
  at 1.32 V and 28 pA at ff_hot (every block extracted, XTA's gate the largest part). The
  datasheet names a line every 100 us with hold 999 (20 us of AZ) and, after power-up, a first
  line with hold 49999 (1 ms of AZ). With these, bench thd_lines puts H within 0.5 mV of its null
  at every corner; at hold 24 the same balance would leave +4.5 uA at ff_hot.

## 70. Benches with the hold node free started it near VSS
- Symptom: after the servo change of failure 69, bench pd at ff_hot printed an offset move of
  0.66 uA, under its 1 uA, while the hold node sat at 0.07 V before the power-down, far from its
  null of 0.566 V, with the steering at its rail. Benches steps (ss_hot, ff_cold, ff_hot),
  rgc_loop (ff_cold) and ramp (ss_hot) also reached their operating points only by ngspice's
  transient fallback; ramp at ss_hot started with H at 0.020 V against 0.339 V, and
  boost_stability read 13.9 % at ff_cold against 11.1 % before.
- Cause: these benches took their operating point with H free and AZ high, so the integrator's
  own loop, with a DC gain near 1e5, was the only thing that set H. XPHM's old off current, 1 to
  3 nS of slope at H, had held that loop's gain to a few hundred, and gmin or source stepping
  solved it;
  without it both failed, and the transient fallback, which ramps the sources, left H near VSS
  and the servo off (failure 59). A steering at its rail also hides the move of H, so row
  wake_offset read low.
- Fix: benches pd, steps and rgc_loop find the servo's settled level with two DC sweeps, as
  thd.sp does, with its solver options, and hold H there through 1 ohm (steps and rgc_loop, at
  each code) or through switches on H and HC that open at 20 ns (pd). Bench ramp cannot sweep
  first, since the sequencer's co-simulation runs once a process, so a switch ties H to VR by
  10 Gohm through the operating point and lets go at 20 ns; at ss_hot H then starts at
  0.3388 V. Bench offset_ramp solved by gmin or source stepping at both its corners, with H at
  its null, and is unchanged. The sweep sweeps/offset_codes.sp, outside sign-off, now holds H at
  each code's settled level found the same way; with H free its code-63 operating point at
  ss_cold had put the held offset at code 0 at -13.1 uA against -11.1 uA.

## 71. The loop bench lost a point at one mismatch sample
- Symptom: in CI's run at commit a25ad2e, bench loop at tt, mismatch sample 7, gave no value:
  the operating point at code 47 found no solution by source stepping, and ngspice's transient
  fallback stopped with 'timestep too small', so rows loop_gain_mismatch and
  ff_fb_match_mismatch ended in error. The same run lost bench gain at ss_cold, samples 1 and 8
  (row monotonic_mismatch, listed).
- Cause: the redrawn servo (failure 69) is extracted with its devices in another order, so each
  fixed-seed sample gives them other draws, and sample 7's point at code 47 is one that source
  stepping alone did not solve. Why it fails there was not traced.
- Fix: bench loop tries gmin stepping ahead of source stepping at its 64 points. Rerun from that
  CI run's folder, codes 46 to 48 of sample 7 solved by source stepping after a failed gmin
  stepping; `signoff sim` of the bench at the five corners and eight samples then solved every
  point, with loop_gain_mismatch 0.6804 (tt, sample 1) and ff_fb_match_mismatch 1.444 % (tt,
  sample 6). Bench gain keeps source stepping alone, since it is CI's longest bench.
