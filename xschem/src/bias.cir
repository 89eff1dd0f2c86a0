* ---------------------------------------------------------------------------
* bias.cir  Constant-gm bias and IB mirrors
* ---------------------------------------------------------------------------
* The core runs in weak inversion, so its current is n kT/q ln 8 over R:
* one NMOS unit at VBT sinks 5.0 uA at tt, 3.8 uA at ss_cold, 6.6 uA at ff_hot.
* VBN and VBP follow IB: a unit on either line carries IB/4 = 7.5 uA, so the
* channel's class-A currents are 1.5 times the pin's (failure 28). VBT and VBTP
* follow the core.
* XSU only acts while VBT is low. In this kit the core also leaves its zero
* state on subthreshold current during any supply ramp; the start-up covers
* leakage paths that the models leave out.
* Stacks at ss_cold | ff_hot, both 1.08 V, in volts:
* IB diode XNB: IB 0.52 | 0.41, its drain ND 0.45 | 0.35
* VBP branch: VBP 0.39 | 0.49 (XNP VDS), XPP VSG 0.69 | 0.59
* core: PG 0.49 | 0.54, N1 0.28 | 0.16, NR 0.06 | 0.09, XM2 VDS 0.43 | 0.45
* outputs: VBT 0.45 | 0.39 (XP3 VSD 0.63 | 0.70), VBTP 0.48 | 0.52 (XN4 VDS)
.subckt bias VDD VSS IB VBN VBP VBT VBTP
* IB mirror
XRD  IB   ND   VSS  rppd w=1u l=9u  m=1 b=0                  ; 2.3 kohm, 70 mV: the diode's drain nearer its copies' (S, L); x read 3.4 % high at ss_cold without it
XNB  ND   IB   VSS  VSS sg13_lv_nmos w=4u l=1u ng=4 m=1     ; IB diode, four NMOS units: 7.5 uA a unit, so the class-A branches run at 1.5 IB (failure 28)
XRB  IB   VBN  VSS  rppd w=1u l=2u m=1 b=0                   ; separates the pin from the VBN line
XNP  VBP  VBN  VSS  VSS sg13_lv_nmos w=6u l=1u ng=6 m=1     ; six NMOS units, 45 uA into the PMOS diode
XPP  VBP  VBP  VDD  VDD sg13_lv_pmos w=12u l=1u ng=6 m=1    ; PMOS diode, six PMOS units at 7.5 uA; their noise is common to every VBP source
* constant-gm core
XP1  N1   PG   VDD  VDD sg13_lv_pmos w=4u l=4u ng=2 m=1     ; long, so the 1:1 mirror holds over VDD
XP2  PG   PG   VDD  VDD sg13_lv_pmos w=4u l=4u ng=2 m=1     ; core PMOS diode
XM1  N1   N1   VSS  VSS sg13_lv_nmos w=16u l=2u ng=8 m=1    ; weak inversion, so the current follows kT/q over R
XM2  PG   N1   NR   VSS sg13_lv_nmos w=128u l=2u ng=64 m=1  ; eight times XM1, finger for finger
XR   NR   VSS  VSS  rppd w=0.5u l=62u m=1 b=0                ; 32 kohm sets VBT for 5 uA per unit at tt
* constant-gm outputs
XP3  VBT  PG   VDD  VDD sg13_lv_pmos w=8u l=4u ng=4 m=1     ; twice the core current
XN3  VBT  VBT  VSS  VSS sg13_lv_nmos w=1u l=1u ng=1 m=1     ; NMOS unit diode
XN4  VBTP VBT  VSS  VSS sg13_lv_nmos w=1u l=1u ng=1 m=1     ; NMOS unit copy
XP4  VBTP VBTP VDD  VDD sg13_lv_pmos w=2u l=1u ng=1 m=1     ; PMOS unit diode
* start-up
XSP  SU   VBP  VDD  VDD sg13_lv_pmos w=0.15u l=20u ng=1 m=1 ; weak pull-up from the IB mirror, about 30 nA
XSN  SU   VBT  VSS  VSS sg13_lv_nmos w=1u l=1u ng=1 m=1     ; holds SU low once VBT is up
XSU  PG   SU   VSS  VSS sg13_lv_nmos w=1u l=2u ng=1 m=1     ; pulls the core out of its zero state
* wire loads
XW1  VBN  VSS  cparasitic C=50f                              ; bias line
XW2  VBP  VSS  cparasitic C=50f                              ; bias line
XW3  VBT  VSS  cparasitic C=50f                              ; bias line
XW4  VBTP VSS  cparasitic C=50f                              ; bias line
XW8  PG   VSS  cparasitic C=20f                              ; core gate line
XW9  N1   VSS  cparasitic C=20f                              ; core gate line
XW10 NR   VSS  cparasitic C=10f                              ; resistor node
XW11 SU   VSS  cparasitic C=5f                               ; start-up gate
XW12 IB   VSS  cparasitic C=20f                              ; pin wiring
XW13 ND   VSS  cparasitic C=5f                               ; diode drain
.ends
