* ---------------------------------------------------------------------------
* omirror.cir  Folded feedback and feed-forward output mirrors
* ---------------------------------------------------------------------------
* Folded inputs: J = I_T0 + 20 uA, so XMN and XMP each carry 20 uA + 31.5 Iu,
* set by the pins alone. I3P + I3N carries no signal, so a 2:1 copy of one side
* is the whole difference: the feedback copy into S and the OUTP copy come from
* XMN, the OUTN copy from XMP, all on one mirror ratio.
* The NMOS mirrors run at the density of the rgc amplifier XMA, so their diodes
* sit at the voltage of S and the feedback copy sees the diode's VDS. Output
* copies are cascoded from VK = VGS(mirror) + VGS(cascode) for the same VDS.
* OUTP = +(i_s + i3): XQR mirrors the half copy IS3 1:2 and XJO restores the level.
* OUTN = -(i_s + i3): the rgc's copy, wired to OUTN above, less the copy of XMP.
.subckt omirror VDD VSS I3P I3N S IS1 IS3 OUTP OUTN VBN VBP
* folded inputs
XJN1 I3N VBP  VDD VDD sg13_lv_pmos w=20u l=1u ng=10 m=1  ; I_T0 replica, ten PMOS units
XJN2 I3N VBP  VDD VDD sg13_lv_pmos w=8u l=1u ng=4 m=1    ; 20 uA from IB
XJP1 I3P VBP  VDD VDD sg13_lv_pmos w=20u l=1u ng=10 m=1    ; as XJN1
XJP2 I3P VBP  VDD VDD sg13_lv_pmos w=8u l=1u ng=4 m=1      ; as XJN2
XCN  GN  GCN  I3N VDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1 ; common gate, boosted below
XCP  GP  GCP  I3P VDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1  ; as XCN
* gain boost
* The pair devices have gm/gds near 12; a plain common gate would let the folded
* nodes swing enough to cost a fifth of x. Each node is held by a PMOS amplifier,
* which also sets it at VDD less one VSG.
XAN  GCN I3N VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1   ; sense, 5 uA, VSG about 0.35 V
XAP  GCP I3P VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1    ; as XAN
XLN  GCN VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1      ; load, one NMOS unit
XLP  GCP VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1       ; as XLN
* mirrors, 1:2.45
* The ratio is 2.45, not 2: the single-sided copy loses about a sixth of i3 to the
* common mode of the pair tails and to moderate inversion; the extra 0.45 restores x.
XMN  GN  GN  VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 m=1   ; 39 uA diode, 2.4 uA/um like XMA
XFB  S   GN  VSS VSS sg13_lv_nmos w=39.2u l=0.5u ng=8 m=1   ; feedback copy into S, 112 uA
XFP  FP  GN  VSS VSS sg13_lv_nmos w=39.2u l=0.5u ng=8 m=1   ; feed-forward copy to OUTP
XKP  OUTP VK FP  VSS sg13_lv_nmos w=39.2u l=0.13u ng=8 m=1  ; cascode
XMP  GP  GP  VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 m=1   ; 39 uA diode
XFN  FN  GP  VSS VSS sg13_lv_nmos w=39.2u l=0.5u ng=8 m=1   ; feed-forward copy to OUTN
XKN  OUTN VK FN  VSS sg13_lv_nmos w=39.2u l=0.13u ng=8 m=1  ; cascode
* OUTP inverter of the rgc copy
XQR  IS3 IS3 VSS VSS sg13_lv_nmos w=19.6u l=0.5u ng=4 m=1   ; 56 uA diode, half copy in, 1:2 out
XQO  FQ  IS3 VSS VSS sg13_lv_nmos w=39.2u l=0.5u ng=8 m=1   ; sinks 112 uA - i_s at OUTP
XKQ  OUTP VK FQ  VSS sg13_lv_nmos w=39.2u l=0.13u ng=8 m=1  ; cascode
XJO  OUTP VBP VDD VDD sg13_lv_pmos w=84u l=1u ng=42 m=1   ; 224 uA, forty-two PMOS units, balances OUTP
* quiescent part of the half copy at IS1
* XQD copies XMN at 1.225, half of the feedback ratio, through a 10 kHz low-pass,
* so it takes from IS1 the quiescent current that the rgc's half copy brings,
* and a tenth or less of the signal from 100 kHz up. The loop then has no gain
* at DC and its DC errors are not multiplied by 1/(1 - x). The corner is not
* lower because the multiplier's DC output moves with the code, and the replica
* must follow the ramp bench's 0.5 us steps.
XRL  GN  GL  VSS rhigh w=0.5u l=250u m=1 b=0               ; 740 kohm, short so GN carries little substrate capacitance
XCL  GL  VSS cap_cmim w=115u l=115u m=1                   ; 20 pF, 10 kHz with XRL
XQD  FD  GL  VSS VSS sg13_lv_nmos w=19.6u l=0.5u ng=4 m=1  ; 1.225 times XMN
XKD  IS1 VK  FD  VSS sg13_lv_nmos w=19.6u l=0.13u ng=4 m=1 ; cascode, so XQD sees the VDS of XMN
* cascode gate
XPK  VK  VBP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1      ; 5 uA, one PMOS unit
XKC  VK  VK  KM  VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 m=1   ; cascode density
XKM  KM  KM  VSS VSS sg13_lv_nmos w=1.75u l=0.5u ng=1 m=1    ; mirror density
* wire loads
XW1  GN  VSS cparasitic C=20f                             ; mirror gate line N
XW2  GP  VSS cparasitic C=20f                             ; mirror gate line P
XW3  I3N VSS cparasitic C=15f                             ; folded node N
XW4  I3P VSS cparasitic C=15f                             ; folded node P
XW5  OUTP VSS cparasitic C=30f                            ; output line
XW6  OUTN VSS cparasitic C=30f                            ; output line
XW7  IS3 VSS cparasitic C=10f                             ; inverter gate line
XW8  VK  VSS cparasitic C=10f                             ; cascode gate line
.ends
