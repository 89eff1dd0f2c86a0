* ---------------------------------------------------------------------------
* omirror.cir  Folded differential feedback and feed-forward mirrors
* ---------------------------------------------------------------------------
* The pair drains fold into FN = J - I3N and FP = J - I3P, so FP - FN = x i_s.
* Every copy is of the difference. The feedback into S is a sink of FN and a
* source of FP turned by XTN/XTP, at 1:1. Each output takes a 1:2 sink of one
* side, so OUTP - OUTN holds 2 (FP - FN) and the common part of FN and FP
* (tail common mode, bias-line noise, even-order terms) cancels. The 2 IB
* sources at the outputs, XP2 in rgc at OUTN and XOP here at OUTP, carry
* +i_s and -i_s and balance the 2 FN and 2 FP sinks by symmetry.
* Mirrors run in strong inversion, where matched area costs the least speed.
* Stack at ss_cold, 1.08 V: I3N 0.72, GN 0.55, S 0.33, OUTP 0.6 over FQ 0.3.
* Stack at ff_hot, 1.08 V: I3N 0.80, GN 0.45, S 0.27.
.subckt omirror VDD VSS I3P I3N S PD OUTP OUTN VBN VBP
* folded inputs
XJN  I3N VBP  VDD VDD sg13_lv_pmos w=22u l=1u ng=11 m=1   ; J = 55 uA, eleven PMOS units: FN 30 uA with the pair's 24.3
XJP  I3P VBP  VDD VDD sg13_lv_pmos w=22u l=1u ng=11 m=1   ; as XJN
XCN  GN  GCN  I3N VDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1 ; common gate, boosted below
XCP  GP  GCP  I3P VDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1 ; as XCN
* gain boost
* The pair devices have gm/gds near 12; a plain common gate would let the folded
* nodes swing enough to cost a fifth of x.
XAN  GCN I3N VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1   ; sense, 5 uA, VSG about 0.35 V
XAP  GCP I3P VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1   ; as XAN
XLN  GCN VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1      ; load, one NMOS unit
XLP  GCP VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1      ; as XLN
* feedback into S
XMN  GN  GN  VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1      ; FN diode, 30 uA, 5 um2 for a 1.2% copy at gm/I near 7
XFN  S   GN  VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1      ; sinks FN from S
XMP  GP  GP  VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1      ; FP diode, as XMN
XTN  TP  GP  VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1      ; turns FP
XTP  TP  TP  VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1    ; PMOS diode of FP, 3 um2: PMOS matches twice as well
XFP  S   TP  VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1    ; sources FP into S
* feed-forward to the outputs
XON  FON GN  VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1     ; 2 FN, two fingers of the diode's size
XKN  OUTP VK FON VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1  ; cascode
XOP  FOP GP  VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1     ; 2 FP
XKP  OUTN VK FOP VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1  ; cascode
XQP  OUTP PD VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4 m=1   ; 2 IB - i_s, twice XPD in mult
* cascode gate
XPK  VK  VBP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1      ; 5 uA, one PMOS unit
XKC  VK  VK  KM  VSS sg13_lv_nmos w=3.3u l=0.13u ng=1 m=1 ; cascode density
XKM  KM  KM  VSS VSS sg13_lv_nmos w=0.83u l=1u ng=1 m=1   ; mirror density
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
