* ---------------------------------------------------------------------------
* mult.cir  Weak-inversion translinear four-quadrant multiplier
* ---------------------------------------------------------------------------
* XD1 takes IB - i_s/2 at IS1; XD2, gate held at V2, takes the rest of the 2 IB
* tail at L, so the pair D1/D2 is the splitter and both diodes share one source.
* Pairs A and B are cross-coupled; their tails are I_T0 less the DAC currents.
* I_T0 comes from IB, not the constant-gm cell: that cell's 0.76 to 1.32 spread
* would starve pair A below the DAC's 37.8 uA at ss_cold. The tails
* take the DAC currents at I2P and I2N, so I3N - I3P = x i_s, x = (I2N - I2P)/(2 IB).
* Stack at ss_cold, 1.08 V: V1 0.70, L 0.28, tails 0.30, drains at omirror 0.85.
* Stack at ff_hot, 1.08 V: V1 0.52, L 0.20, tails 0.17 (VBT unit VDsat 0.10).
.subckt mult VDD VSS IS1 VBN VBP I2P I2N I3P I3N
* input diode and splitter
* XD1's quiescent current is XPF2's; omirror removes the quiescent part of the
* rgc's half copy at IS1 below 10 kHz, so the loop has no gain at DC.
XD1  IS1 IS1 L   VSS sg13_lv_nmos w=80u l=0.3u ng=16 m=1  ; pair density at twice l, which halves DIBL
XD2  N2  V2  L   VSS sg13_lv_nmos w=60u l=0.3u ng=12 m=1  ; splitter side; narrower by the DIBL of its higher VDS
XPD  N2  N2  VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1   ; holds the XD2 drain near V1, so both see one DIBL
XML  L   VBN VSS VSS sg13_lv_nmos w=12u l=1u ng=12 m=1    ; 2 IB = 60 uA, twelve NMOS units
* quiescent feed of XD1, half the L tail
XFS  FR  VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=2 m=1      ; two NMOS units, a sixth of XML
XFC  FP2 V2  FR  VSS sg13_lv_nmos w=20u l=0.3u ng=4 m=1   ; a third of XD2, so XFS sees the VDS of XML
XPF1 FP2 FP2 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1    ; PMOS diode, 10 uA
XPF2 IS1 FP2 VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6 m=1   ; 1:3 copy into IS1; l=0.5u keeps IS1 light
* V2 replica
XPV  V2  VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=2 m=1      ; 10 uA, two PMOS units
XDR  V2  V2  LR  VSS sg13_lv_nmos w=26.7u l=0.3u ng=4 m=1 ; a third of XD1 at a third of its current
XLR  LR  LR  VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1   ; lifts L, and with it the tails, to about 0.25 V
* gain cell
XA1  I3N IS1 I2P VSS sg13_lv_nmos w=40u l=0.15u ng=8 m=1  ; pair A
XA2  I3P V2  I2P VSS sg13_lv_nmos w=40u l=0.15u ng=8 m=1   ; as XA1
XB1  I3P IS1 I2N VSS sg13_lv_nmos w=40u l=0.15u ng=8 m=1  ; pair B, drains crossed
XB2  I3N V2  I2N VSS sg13_lv_nmos w=40u l=0.15u ng=8 m=1   ; as XB1
XTA  I2P VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=10 m=1    ; I_T0 = 50 uA from IB; at 0.2 V it must still exceed the DAC's 37.8 uA
XTB  I2N VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=10 m=1     ; as XTA
* wire loads
XW1  IS1 VSS cparasitic C=20f                             ; V1 line to three gates
XW2  V2  VSS cparasitic C=20f                             ; V2 line
XW3  I2P VSS cparasitic C=10f                             ; tail A
XW4  I2N VSS cparasitic C=10f                             ; tail B
XW5  L   VSS cparasitic C=10f                             ; shared source
.ends
