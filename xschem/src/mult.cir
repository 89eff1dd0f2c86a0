* ---------------------------------------------------------------------------
* mult.cir  Weak-inversion translinear four-quadrant multiplier
* ---------------------------------------------------------------------------
* IB here is the bias cell's 1.5 times the pin, 45 uA (failure 28).
* XD1 takes IB + i_s/2 at IS1 from the rgc's half copy. XML sinks 2 IB at L,
* so XD2, its gate held at V2, takes IB - i_s/2: the pair D1/D2 is the
* splitter. The cross-coupled pairs A and B see V(IS1) - V(V2) and split their
* tails in the same ratio, so I3N - I3P = (TB - TA) i_s/(2 IB) with
* TB - TA = I2N - I2P set by the DAC. The six translinear devices share one
* length and one finger width and stay at IC <= 0.2 at the peak of the cycle.
* In weak inversion a drain pulls the current by 30 to 50 mV/V, so XD1 and
* XD2 must see the same drain. Each sits under a stacked device on its own
* gate (XC1, XC2), which holds the lower drain a few UT above L whatever the
* top does; the stack acts as one long device with a small drain pull. XK2
* keeps XC2's drain near V(IS1) when VDD, and with it PD, is high; at low VDD
* its gate runs into the rail and it is only a switch.
* XPD carries IB - i_s/2; its gate line PD gives the complementary copy of
* i_s for OUTP.
* Stack at ss_cold, 1.08 V: IS1 0.73, V2 0.74, L 0.35, PD 0.49, tails 0.37 to 0.43.
* Stack at ff_hot, 1.08 V: IS1 0.49, V2 0.49, L 0.29, PD 0.63, tails 0.32 to 0.38.
.subckt mult VDD VSS IS1 VBN VBP VTN I2P I2N I3P I3N PD
* splitter
XD1  D1D IS1 L   VSS sg13_lv_nmos w=162u l=0.3u ng=18 m=1 ; 9 um fingers: IC 0.16 at 58.5 uA, the peak of IB + i_s/2
XC1  IS1 IS1 D1D VSS sg13_lv_nmos w=486u l=0.3u ng=54 m=1 ; stacked on XD1; three times as wide, so x is within 1.5 % of the law
XD2  D2D V2  L   VSS sg13_lv_nmos w=162u l=0.3u ng=18 m=1 ; as XD1
XC2  T2  V2  D2D VSS sg13_lv_nmos w=486u l=0.3u ng=54 m=1 ; as XC1
XK2  PD  VT2 T2  VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1  ; cascode, takes up to 0.4 V of PD's rise at ff_cold
XPD  PD  PD  VDD VDD sg13_lv_pmos w=18u l=0.5u ng=3 m=1   ; IB - i_s/2, the density of XPR in rgc
XML  L   VBN VSS VSS sg13_lv_nmos w=12u l=1u ng=12 m=1    ; 2 IB = 90 uA, twelve NMOS units
* V2 replica
XPV  V2  VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=2 m=1      ; 15 uA, two PMOS units
XDR  DRD V2  LR  VSS sg13_lv_nmos w=81u l=0.3u ng=9 m=1   ; half of XD1 at half its current with XK2R's share
XCR  V2  V2  DRD VSS sg13_lv_nmos w=243u l=0.3u ng=27 m=1 ; half of XC1
XLR  LR  LR  VSS VSS sg13_lv_nmos w=7.5u l=1u ng=1 m=1    ; lifts L and the tails to 0.26 V at ff_hot, where XML needs 0.22 V
XPV2 VT2 VBP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1      ; 7.5 uA, one PMOS unit; falls out of saturation at low VDD, as meant
XK2R VT2 VT2 V2  VSS sg13_lv_nmos w=1.7u l=0.13u ng=1 m=1 ; a sixth of XK2, sets its gate one VGS above V2
* gain cell
XA1  I3N IS1 I2P VSS sg13_lv_nmos w=108u l=0.3u ng=12 m=1 ; pair A; IC 0.19 at 46 uA, the largest device current
XA2  I3P V2  I2P VSS sg13_lv_nmos w=108u l=0.3u ng=12 m=1 ; as XA1
XB1  I3P IS1 I2N VSS sg13_lv_nmos w=108u l=0.3u ng=12 m=1 ; pair B, drains crossed
XB2  I3N V2  I2N VSS sg13_lv_nmos w=108u l=0.3u ng=12 m=1 ; as XB1
XTA  I2P VTN VSS VSS sg13_lv_nmos w=12u l=1u ng=12 m=1    ; I_T0 = 72 Iu = 64.8 uA from IREF, twelve tail units
XTB  I2N VTN VSS VSS sg13_lv_nmos w=12u l=1u ng=12 m=1    ; as XTA
* wire loads
XW1  IS1 VSS cparasitic C=20f                             ; IS1 line to three gates
XW2  V2  VSS cparasitic C=20f                             ; V2 line
XW3  I2P VSS cparasitic C=10f                             ; tail A
XW4  I2N VSS cparasitic C=10f                             ; tail B
XW5  L   VSS cparasitic C=10f                             ; shared source
XW6  PD  VSS cparasitic C=10f                             ; complementary copy line
.ends
