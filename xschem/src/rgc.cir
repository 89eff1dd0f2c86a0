* ---------------------------------------------------------------------------
* rgc.cir  Regulated-cascode input summing node and VS driver
* ---------------------------------------------------------------------------
* S is held at VGS of the common-source amplifier XMA. XSS sinks the cascode's
* 2 IB, since the differential feedback brings no DC to S. VS is the input of
* a half-size replica of the same regulated cascode, so it sits at the level
* of S. The source's whole current returns through VS, so the replica runs
* class A at 90 uA, nine times the 10 uA peak. IB here is the bias cell's
* 1.5 times the pin, 45 uA (failure 28).
* SA, the amplifier's input, is joined to S above, so a bench can open the
* local loop there.
* Stack at ss_cold, 1.08 V: S 0.38, VS 0.38, XMC drain 0.50, gate of XMC 0.85.
* Stack at ff_hot, 1.08 V: S 0.28, VS 0.28, XMC drain 0.62, gate of XMC 0.56.
* At 1.5 IB XMC keeps only 7 mV over its saturation voltage at ss_cold.
.subckt rgc VDD VSS S SA VS VBN VBTP IS1 IS2
* cascode and error amplifier
XMC  DC  GC  S   VSS sg13_lv_nmos w=40u l=0.3u ng=8 m=1   ; 90 uA; wide and 0.3 um for a low VGS, so XMAL keeps 0.2 V at ss_cold
XMA  GC  SA  VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1    ; 2.5 uA/um, sets S
XMAL GC  VBTP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1     ; 5 uA load, one PMOS unit
XCC  GC  VSS cap_cmim w=9u l=9u m=1                       ; dominant pole of the local loop; 6 um left 44 degrees at ff_cold
XSS  S   VBN VSS VSS sg13_lv_nmos w=12u l=1u ng=12 m=1    ; 2 IB, twelve NMOS units
* VS replica
XRC  VDD GR  VS  VSS sg13_lv_nmos w=40u l=0.3u ng=8 m=1   ; as XMC at its current; half of it left 6 mV of VS swing at ss_hot
XRA  GR  VS  VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1    ; equal to XMA, so VS equals S
XRL  GR  VBTP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1     ; 5 uA load, one PMOS unit
XRCC GR  VSS cap_cmim w=10u l=10u m=1                     ; puts the loop's unity gain near 100 MHz, below the VS pole with the source's 1 pF
XRS  VS  VBN VSS VSS sg13_lv_nmos w=12u l=1u ng=12 m=1    ; 90 uA, twelve NMOS units
* signal mirror
* XP1's drain sits 0.2 to 0.3 V above the diode's, which took 4 % off the
* half copy at ss_cold; XRPR drops 0.1 V of the diode's VSD to meet it.
XPR  PRD DC  VDD VDD sg13_lv_pmos w=36u l=0.5u ng=6 m=1   ; diode, 2 IB + i_s; 36 um for a VSG that leaves XMC 0.15 V at ss_cold
XRPR PRD DC  VSS rppd w=1u l=5u m=1 b=0                   ; 1.3 kohm in the diode's drain
XP1  IS1 DC  VDD VDD sg13_lv_pmos w=18u l=0.5u ng=3 m=1   ; half copy, IB + i_s/2 into the splitter
XP2  IS2 DC  VDD VDD sg13_lv_pmos w=36u l=0.5u ng=6 m=1   ; full copy to OUTN
* wire loads
XW1  S   VSS cparasitic C=30f                             ; summing-node wiring
XW2  DC  VSS cparasitic C=20f                             ; mirror gate line
XW3  GC  VSS cparasitic C=5f                              ; amplifier output
XW4  VS  VSS cparasitic C=20f                             ; reference line
.ends
