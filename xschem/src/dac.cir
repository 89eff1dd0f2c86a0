* ---------------------------------------------------------------------------
* dac.cir  6-bit PMOS current-steering DAC for the multiplier tails
* ---------------------------------------------------------------------------
* IREF (30 uA in) sets Iu = 0.9 uA through 50:6 NMOS and 4:1 PMOS unit ratios,
* 1.5 IREF/50, so x = I2/(2 IB) holds with the bias cell's 1.5 IB (failure 28).
* The NMOS mirror is a self-cascode: the wide upper device holds the long lower
* one at a fixed drain voltage, so the ratio stays within 1% while PG moves with
* the supply. Each group's switch pair works as its cascode, and the skewed
* drivers turn a switch on fast and off slowly, so a group never floats.
* Unit stack at ss_cold, 1.08 V, output 0.45 V: PG 0.53, C 0.61, unit VSD 0.47.
* Unit stack at ff_hot, 1.08 V, output 0.45 V: PG 0.66, C 0.52, unit VSD 0.56.
* Iu moves under 0.1% as the outputs go from 0.30 to 0.45 V, at every corner.
* VTN is the gate line of the multiplier's pair tails: an NMOS tail unit
* (w=1u l=1u) on it sinks 6 Iu, so a tail of 12 units carries I_T0 = 72 Iu.
* The diode's noise and mismatch reach both tails alike, which the differential
* readout cancels, so it is small; its line is filtered at 80 kHz.
.subckt dac VDD VSS IREF D0 D1 D2 D3 D4 D5 I2P I2N VTN
* reference
XNR  NX  IREF VSS VSS sg13_lv_nmos w=75u l=9u ng=50 m=1    ; 50 units of 0.6 uA, 13.5 um2 each for ratio matching
XNRC IREF IREF NX VSS sg13_lv_nmos w=400u l=2u ng=50 m=1   ; upper self-cascode, 24 times the W/L of the lower
XNM  NY  IREF VSS VSS sg13_lv_nmos w=9u l=9u ng=6 m=1      ; 6 units: 3.6 uA into the PMOS diode, 0.9 uA a PMOS unit
XNMC PG  IREF NY  VSS sg13_lv_nmos w=48u l=2u ng=6 m=1     ; holds NY at NX over a 0.5 to 0.9 V swing of PG; 8 um a unit, as XNM's
XPD  PG  PG  VDD VDD sg13_lv_pmos w=8u l=4u ng=4 m=1      ; 4 units like the array's, sets the shared gate line
* bit 0, 1 unit
XU0  C0  PG  VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=1       ; unit 2u/4u: sigma 0.9%, 7% of an LSB at the 31 to 32 step
XSP0 I2P GP0 C0 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1    ; 0.5u/0.5u a unit: the pair cascodes its group alike
XSN0 I2N GN0 C0 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1    ; as XSP0
XIP0A B0  D0  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; input buffer, minimum length
XIN0A B0  D0  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; input buffer NMOS, half the PMOS width
XIP0B A0  B0  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; second inverter, as the first
XIN0B A0  B0  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; second inverter, as the first
XDN0P GP0 A0  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1   ; fast fall: a switch turns on quickly
XDP0P GP0 A0  VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1  ; slow rise: it turns off late, make before break
XDN0N GN0 B0  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1   ; as XDN0P
XDP0N GN0 B0  VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1  ; as XDP0P
* bit 1, 2 units
XU1  C1  PG  VDD VDD sg13_lv_pmos w=4u l=4u ng=2 m=1       ; as bit 0, scaled with the group
XSP1 I2P GP1 C1 VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1      ; as bit 0, scaled with the group
XSN1 I2N GN1 C1 VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1      ; as bit 0, scaled with the group
XIP1A B1  D1  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; as bit 0
XIN1A B1  D1  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; as bit 0
XIP1B A1  B1  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; as bit 0
XIN1B A1  B1  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; as bit 0
XDN1P GP1 A1  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1   ; as bit 0
XDP1P GP1 A1  VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1  ; as bit 0
XDN1N GN1 B1  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1   ; as bit 0
XDP1N GN1 B1  VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1  ; as bit 0
* bit 2, 4 units
XU2  C2  PG  VDD VDD sg13_lv_pmos w=8u l=4u ng=4 m=1       ; as bit 0, scaled with the group
XSP2 I2P GP2 C2 VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1      ; as bit 0, scaled with the group
XSN2 I2N GN2 C2 VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1      ; as bit 0, scaled with the group
XIP2A B2  D2  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; as bit 0
XIN2A B2  D2  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; as bit 0
XIP2B A2  B2  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; as bit 0
XIN2B A2  B2  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; as bit 0
XDN2P GP2 A2  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1   ; as bit 0
XDP2P GP2 A2  VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1  ; as bit 0
XDN2N GN2 B2  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1   ; as bit 0
XDP2N GN2 B2  VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1  ; as bit 0
* bit 3, 8 units
XU3  C3  PG  VDD VDD sg13_lv_pmos w=16u l=4u ng=8 m=1      ; as bit 0, scaled with the group
XSP3 I2P GP3 C3 VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1      ; as bit 0, scaled with the group
XSN3 I2N GN3 C3 VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1      ; as bit 0, scaled with the group
XIP3A B3  D3  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; as bit 0
XIN3A B3  D3  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; as bit 0
XIP3B A3  B3  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; as bit 0
XIN3B A3  B3  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; as bit 0
XDN3P GP3 A3  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1   ; as bit 0
XDP3P GP3 A3  VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1  ; as bit 0
XDN3N GN3 B3  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1   ; as bit 0
XDP3N GN3 B3  VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1  ; as bit 0
* bit 4, 16 units
XU4  C4  PG  VDD VDD sg13_lv_pmos w=32u l=4u ng=16 m=1     ; as bit 0, scaled with the group
XSP4 I2P GP4 C4 VDD sg13_lv_pmos w=8u l=0.5u ng=4 m=1      ; as bit 0, scaled with the group
XSN4 I2N GN4 C4 VDD sg13_lv_pmos w=8u l=0.5u ng=4 m=1      ; as bit 0, scaled with the group
XIP4A B4  D4  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; as bit 0
XIN4A B4  D4  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; as bit 0
XIP4B A4  B4  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; as bit 0
XIN4B A4  B4  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; as bit 0
XDN4P GP4 A4  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1   ; as bit 0
XDP4P GP4 A4  VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1  ; as bit 0
XDN4N GN4 B4  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1   ; as bit 0
XDP4N GN4 B4  VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1  ; as bit 0
* bit 5, 32 units
XU5  C5  PG  VDD VDD sg13_lv_pmos w=64u l=4u ng=32 m=1     ; as bit 0, scaled with the group
XSP5 I2P GP5 C5 VDD sg13_lv_pmos w=16u l=0.5u ng=8 m=1     ; as bit 0, scaled with the group
XSN5 I2N GN5 C5 VDD sg13_lv_pmos w=16u l=0.5u ng=8 m=1     ; as bit 0, scaled with the group
XIP5A B5  D5  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; as bit 0
XIN5A B5  D5  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; as bit 0
XIP5B A5  B5  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; as bit 0
XIN5B A5  B5  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; as bit 0
XDN5P GP5 A5  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1   ; as bit 0
XDP5P GP5 A5  VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1  ; as bit 0
XDN5N GN5 B5  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1   ; as bit 0
XDP5N GN5 B5  VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1  ; as bit 0
* tail line
XUT  CT  PG  VDD VDD sg13_lv_pmos w=24u l=4u ng=12 m=1     ; 12 units, 12 Iu into the tail diode
XST  TD  VSS CT  VDD sg13_lv_pmos w=6u l=0.5u ng=3 m=1     ; an on switch of 12 units, so CT sits where the array's C nodes do
XNT  TD  TD  VSS VSS sg13_lv_nmos w=2u l=1u ng=2 m=1       ; two tail units at 6 Iu each; 2.8 mV sigma, common to both tails
XRT  TD  VTN VSS rppd w=0.5u l=960u m=1 b=0                ; 490 kohm, with XCT an 80 kHz corner
XCT  VTN VSS cap_cmim w=52u l=52u m=1                      ; 4.1 pF
* wire loads
XW1  PG  VSS cparasitic C=50f                              ; gate line across 80 units
XW2  I2P VSS cparasitic C=20f                              ; output line to tail A
XW3  I2N VSS cparasitic C=20f                              ; output line to tail B
XW4  IREF VSS cparasitic C=10f                             ; reference pin line
XW5  TD  VSS cparasitic C=5f                               ; tail diode
XW6  VTN VSS cparasitic C=50f                              ; tail line to the core
.ends
