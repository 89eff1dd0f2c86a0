ramp: whole channel ramped through 64 codes by tgc_seq in Icarus
* ---------------------------------------------------------------------------
* ramp.sp  whole channel ramped by tgc_seq through d_cosim
* ---------------------------------------------------------------------------
* Needs build/cosim/tgc_seq.vvp (make build/cosim/tgc_seq.vvp). rate = hold =
* 24: 0.5 us a code at 50 MHz; start once at 1 us, so the ramp runs 1.0125 to
* 32.5 us, 63 holds to 33.0 us, then code 0; the record ends in the hold, at
* 32.95 us, so it holds the ramp alone. Writes ramp.txt on a 10 ns grid:
* time d0..d5 iin iout; tools/measure.py judges it. Clock edges sit at
* least 2.5 ns off the grid, so no sample lands on a code edge.

.include spice/kitegain.spice

* supply
VDD vdd 0 {vdd}

* the channel
XDUT vdd 0 sig vs outp outn ib iref d0 d1 d2 d3 d4 d5 az pwrdn kitegain
VPWRDN pwrdn 0 0

* bias currents into the pins, 10 Mohm || 0.2 pF cascoded source
IIB vdd ib 30u
RIB ib 0 10meg
CIB ib 0 0.2p
IIREF vdd iref 30u
RIREF iref 0 10meg
CIREF iref 0 0.2p

* input: 2 uA at 4 MHz, 50 kohm || 1 pF, returned to VS
ISIG vs src SIN(0 2u 4meg)
RSRC src vs 50k
CSRC src vs 1p
VIIN src sig 0

* loads: 1 kohm || 0.5 pF to 0.6 V, current probes
VCM cm 0 0.6
VOP outp lp 0
RLP lp cm 1k
CLP lp cm 0.5p
VON outn ln 0
RLN ln cm 1k
CLN ln cm 0.5p

* clock 50 MHz, high from 12.5 ns + k 20 ns for 10 ns; reset, start at 1 us
* The clock is a behavioural square wave, which sets no breakpoints: as a
* pulse source its four corners a period held the transient to 1.5 points a
* ns (doc/failures.md 67). The bridge sees an edge at the first point after
* it, so the step is held to 5 ns and every edge lands 2.5 to 7.5 ns after a
* point of the 10 ns record grid.
BCLK clka 0 V = (time > 12.4n) && (sin(2*pi*50meg*(time - 12.5n)) > 0) ? {vdd} : 0
VRST rsta 0 PWL(0 0 100n 0 100.1n {vdd})
VSTART starta 0 PWL(0 0 1u 0 1.0001u {vdd} 1.1u {vdd} 1.1001u 0)
ABIN [clka rsta starta] [clk rst_n start] bin
.model bin adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* rate and hold: 24 each, tied
AONE one tiehi
.model tiehi d_pullup
AZERO zero tielo
.model tielo d_pulldown

* the sequencer; vectors enter MSB first, ports in declaration order:
* clk rst_n start rate[15:0] hold[15:0] -> code[5:0] busy az
ASEQ [clk rst_n start
+ zero zero zero zero zero zero zero zero zero zero zero one one zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero one one zero zero zero]
+ [c5 c4 c3 c2 c1 c0 busy daz] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tgc_seq.vvp"]

* code bits and az to the pins, code[0] -> D0. The sequencer's az is the
* digital node daz: an event node of the same name as the analog node az
* left the pin at half the supply while az was high (doc/failures.md 63).
ABOUT [c0 c1 c2 c3 c4 c5 daz] [q0 q1 q2 q3 q4 q5 qaz] bout
.model bout dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* Idle-held start. The operating point is taken at code 63 with the servo
* integrating, as after the last hold; PRE then hands the pins to the
* sequencer over 10 ns (a blend, not a switch: a step of all six bits in
* one instant leaves the drawn DAC's transient without a timestep), and the
* sequencer idles at code 0 with az low, so the hold capacitor keeps
* that state into the ramp. The record starts at 0.5 us, after the handover.
VPRE pre 0 pwl(0 1 10n 1 20n 0)
BD0 d0 0 V = V(q0) + ({vdd} - V(q0))*V(pre)
BD1 d1 0 V = V(q1) + ({vdd} - V(q1))*V(pre)
BD2 d2 0 V = V(q2) + ({vdd} - V(q2))*V(pre)
BD3 d3 0 V = V(q3) + ({vdd} - V(q3))*V(pre)
BD4 d4 0 V = V(q4) + ({vdd} - V(q4))*V(pre)
BD5 d5 0 V = V(q5) + ({vdd} - V(q5))*V(pre)
BAZ az 0 V = V(qaz) + ({vdd} - V(qaz))*V(pre)

* Through the operating point H is tied to the servo's reference VR by
* 10 Gohm, let go with PRE. With H free of any DC path but the integrator's
* own loop the operating point at ss_hot found no solution by gmin or source
* stepping, and ngspice's transient fallback leaves H where it started
* (doc/failures.md 70). The tie moves the settled level by under 0.1 mV, which
* the ramp's gain figures do not see. The sequencer's co-simulation runs once
* a process, so no DC search of the level can precede the ramp.
VTIE tie 0 dc 1 pwl(0 1 10n 1 20n 0)
STIE xdut.xservo.h xdut.xservo.vr tie 0 swtie
.model swtie sw vt=0.5 vh=0 ron=1e10 roff=1e16

.control
set wr_singlescale
set wr_vecnames
tran 10n 32.95u 0.5u 5n
let iin = i(viin)
let iout = (i(vop) - i(von)) / 2
linearize d0 d1 d2 d3 d4 d5 iin iout
wrdata ramp.txt d0 d1 d2 d3 d4 d5 iin iout
.endc

.end
