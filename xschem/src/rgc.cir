* ---------------------------------------------------------------------------
* rgc.cir  Regulated-cascode input summing node
* ---------------------------------------------------------------------------
* S is held at VGS of the common-source amplifier XMA. VS is the input of a
* scaled replica of the same regulated cascode, so it sits at the level of S
* and is low impedance for the source's return current.
* SA, the amplifier's input, is joined to S above, so a bench can open the
* local loop there. The feedback copy in omirror sinks the quiescent current of the cascode from S.
* Stack at ss_cold, 1.08 V: S 0.30, XMC drain 0.50 (VSG of XPR 0.58), gate of XMC 0.68.
* Stack at ff_hot, 1.08 V: S 0.24, XMC drain 0.62 (VSG of XPR 0.46), gate of XMC 0.55.
.subckt rgc VDD VSS S SA VS VBN VBTP IS1 IS2 IS3
* cascode and error amplifier
XMC  DC  GC  S   VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1 ; 112 uA, wide for gm 1.7 mS and low VDsat into the diode
XMA  GC  SA  VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1   ; 2.5 uA/um, the density of the omirror diodes
XMAL GC  VBTP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1     ; 5 uA load, one PMOS unit
XCC  GC  VSS cap_cmim w=6u l=6u m=1                       ; dominant pole of the local loop, 45 deg with 1.2 pF on S
* VS replica
XRC  VDD GR  VS  VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1   ; quarter-size cascode, drain at VDD
XRA  GR  VS  VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1    ; equal to XMA, so VS equals S
XRL  GR  VBTP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1     ; 5 uA load, one PMOS unit
XRCC GR  VSS cap_cmim w=6u l=6u m=1                       ; same compensation as the main loop
XRS  VS  VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=2 m=1      ; 10 uA sink, two NMOS units
* signal mirror
XPR  DC  DC  VDD VDD sg13_lv_pmos w=48u l=0.5u ng=8 m=1   ; diode; l=0.5u keeps copy error near 1% per 0.1 V of VSD
XP1  IS1 DC  VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4 m=1   ; half copy to the multiplier input
XP2  IS2 DC  VDD VDD sg13_lv_pmos w=48u l=0.5u ng=8 m=1   ; full copy to OUTN
XP3  IS3 DC  VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4 m=1   ; half copy to the OUTP inverter, which doubles it
* wire loads
XW1  S   VSS cparasitic C=30f                              ; summing-node wiring
XW2  DC  VSS cparasitic C=20f                              ; mirror gate line
XW3  GC  VSS cparasitic C=5f                               ; amplifier output
XW4  VS  VSS cparasitic C=20f                              ; reference line
.ends
