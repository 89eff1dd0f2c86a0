* ---------------------------------------------------------------------------
* omirror.cir  Folded differential feedback and feed-forward mirrors
* ---------------------------------------------------------------------------
* The pair drains fold into FN = J - I3N and FP = J - I3P, so FP - FN = x i_s.
* Every copy is of the difference. The feedback into S is a sink of FN and a
* source of FP turned by XTN/XTP, at 1:1. Each output takes a 1:2 sink of one
* side, so OUTP - OUTN holds 2 (FP - FN) and the common part of FN and FP
* (tail common mode, bias-line noise, even-order terms) cancels. The 2 IB
* sources at the outputs, XP2 in rgc at OUTN and XQP here at OUTP, carry
* +i_s and -i_s and balance the 2 FN and 2 FP sinks by symmetry.
* A diode's drain follows its gate while a copy's drain sits still, which
* cost a copy 4 to 10 % at 1 kHz (gm/gds near 27), and more where the copy's
* drain moved with the turning diode. XMN and XMP therefore sit under
* cascodes on VK, and so do all their copies except XFN, whose drain is S.
* VK is one cascode VGS above a resistor drop, so the copies' drains sit at
* about 0.25 V, near S, at every corner.
* The gain boost has a resistor load: a current-source load ran out of room
* at ss_cold, where the sense VSG and the common gate's VSG leave the load
* under 0.1 V.
* Stack at ss_cold, 1.08 V: I3N 0.66, GCN 0.09, GN 0.44, MN 0.28, VK 0.87, FON 0.34, TP 0.35.
* Stack at ff_hot, 1.08 V: I3N 0.75, GCN 0.32, GN 0.35, MN 0.25, VK 0.71, FON 0.33, TP 0.47.
* At 1.5 IB, XMNC and XMPC still run in triode (VDS 0.05 to 0.09 V at ss_cold), and XPK,
* the VK source, is 35 mV short of saturation at ss_cold.
.subckt omirror VDD VSS I3P I3N S PD OUTP OUTN VBP
* folded inputs
XJN  I3N VBP  VDD VDD sg13_lv_pmos w=22u l=1u ng=11 m=1   ; J = 82 uA, eleven PMOS units: FN 45 uA with the pair's 36
XJP  I3P VBP  VDD VDD sg13_lv_pmos w=22u l=1u ng=11 m=1   ; as XJN
XCN  GN  GCN  I3N VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1  ; common gate, boosted below; wide and 0.3 um for a low VSG at ss_cold
XCP  GP  GCP  I3P VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1  ; as XCN
* gain boost
* The pair devices have gm/gds near 15, so the folded nodes must stay still
* to keep both devices of a pair at one drain voltage.
XAN  GCN I3N VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1   ; sense, 2 to 6 uA over the corners
XAP  GCP I3P VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1   ; as XAN
XLN  GCN VSS VSS rppd w=0.5u l=118u m=1 b=0               ; 60 kohm load, gain 3 to 10
XLP  GCP VSS VSS rppd w=0.5u l=118u m=1 b=0               ; as XLN
* feedback into S
XMNC GN  VK   MN  VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ; cascode of the diode, the density of XKN
XMN  MN  GN   VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1    ; FN diode, 45 uA, 10 um2 for a 0.9 % copy
XFN  S   GN   VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1    ; sinks FN from S
XMPC GP  VK   MP  VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ; as XMNC
XMP  MP  GP   VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1    ; FP diode, as XMN
XTNC TP  VK   TNC VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ; keeps the turning diode's swing off XTN
XTN  TNC GP   VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1    ; turns FP
XTP  TP  TP   VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1   ; PMOS diode of FP, 3 um2: PMOS matches twice as well
XFP  S   TP   VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1   ; sources FP into S
* feed-forward to the outputs
XON  FON GN   VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1    ; 2 FN, two of the diode
XKN  OUTP VK  FON VSS sg13_lv_nmos w=40u l=0.13u ng=4 m=1 ; cascode; 10 um fingers: its lower VGS lifts FON to S, so the output copy meets the feedback copy (failure 30)
XOP  FOP GP   VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1    ; 2 FP
XKP  OUTN VK  FOP VSS sg13_lv_nmos w=40u l=0.13u ng=4 m=1 ; cascode; 10 um fingers: its lower VGS lifts FON to S, so the output copy meets the feedback copy (failure 30)
XQP  OUTP PD  VDD VDD sg13_lv_pmos w=36u l=0.5u ng=6 m=1  ; 2 IB - i_s, twice XPD in mult
* cascode gate
XPK  VK  VBP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1      ; 7.5 uA, one PMOS unit
XKC  VK  VK  KM  VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1 ; the density of XKN, so its VGS matches
XKM  KM  VSS VSS rppd w=0.5u l=78u m=1 b=0                ; 39 kohm, 0.29 V under the cascodes' sources at 7.5 uA; sets the copies' drains and so x (failure 27)
* wire loads
XW1  GN  VSS cparasitic C=15f                             ; mirror gate line N
XW2  GP  VSS cparasitic C=15f                             ; mirror gate line P
XW3  I3N VSS cparasitic C=15f                             ; folded node N
XW4  I3P VSS cparasitic C=15f                             ; folded node P
XW5  OUTP VSS cparasitic C=30f                            ; output line
XW6  OUTN VSS cparasitic C=30f                            ; output line
XW7  TP  VSS cparasitic C=10f                             ; turning gate line
XW8  VK  VSS cparasitic C=10f                             ; cascode gate line
.ends
