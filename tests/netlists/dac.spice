* dac.spice  reference netlist of xschem/dac.sch, written by make netlist-refs
.subckt dac VDD VSS IREF D0 D1 D2 D3 D4 D5 I2P I2N VTN PWRDN
*.PININFO VDD:B VSS:B IREF:I D0:I D1:I D2:I D3:I D4:I D5:I I2P:O I2N:O VTN:O PWRDN:I
XNR NX IREF VSS VSS sg13_lv_nmos w=75u l=9u ng=50 m=1
XNRC IREF IREF NX VSS sg13_lv_nmos w=400u l=2u ng=50 m=1
XNM NY IREF VSS VSS sg13_lv_nmos w=9u l=9u ng=6 m=1
XNMC PGD IREF NY VSS sg13_lv_nmos w=48u l=2u ng=6 m=1
XPD PGD PG VDD VDD sg13_lv_pmos w=8u l=4u ng=4 m=1
xarray VDD VSS PG D0 D1 D2 D3 D4 D5 PDB I2P I2N dac_array
XUT CT PG VDD VDD sg13_lv_pmos w=24u l=4u ng=12 m=1
XST TD PWRDN CT VDD sg13_lv_pmos w=6u l=0.5u ng=3 m=1
XNT TD TD VSS VSS sg13_lv_nmos w=2u l=1u ng=2 m=1
XRT TR VTN VSS rppd w=0.5u l=960u m=1 b=0
XCT VTN VSS cap_cmim w=52u l=52u m=1
XW1 PG VSS cparasitic C=50f
XW2 I2P VSS cparasitic C=20f
XW3 I2N VSS cparasitic C=20f
XW4 IREF VSS cparasitic C=10f
XW5 TD VSS cparasitic C=5f
XW6 VTN VSS cparasitic C=50f
XIVP PDB PWRDN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIVN PDB PWRDN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XHP PGD PDB PG VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XHT TD PDB TR VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XBT TD BYP VTN VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XOSS OS1 PWRDN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XOS DL PG OS1 VDD sg13_lv_pmos w=0.5u l=20u ng=1 m=1
XOR DL PWRDN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XOC DL VSS cap_cmim w=10u l=10u m=1
XO1P DLB DL VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 m=1
XO1N DLB DL VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XO2P DLK DLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XO2N DLK DLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN1P NB1 PWRDN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN2P BYP DLK NB1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN1N BYP PWRDN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN2N BYP DLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XOF DL DLB VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 m=1
.ends

* expanding   symbol:  dac_array.sym # of pins=12
.subckt dac_array VDD VSS PG D0 D1 D2 D3 D4 D5 PDB I2P I2N
*.PININFO VDD:B VSS:B PG:I PDB:I D0:I D1:I D2:I D3:I D4:I D5:I I2P:O I2N:O
XU0 C0 PG VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=1
XSP0 I2P GP0 C0 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XSN0 I2N GN0 C0 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XIP0A B0 D0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIN0A B0 D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP0B A0 B0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIN0B A0 B0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDN0P GP0 A0 FGP0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDP0P GP0 A0 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XFN0P FGP0 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XFP0P GP0 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XDN0N GN0 B0 FGN0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDP0N GN0 B0 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XFN0N FGN0 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XFP0N GN0 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XU1 C1 PG VDD VDD sg13_lv_pmos w=4u l=4u ng=2 m=1
XSP1 I2P GP1 C1 VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XSN1 I2N GN1 C1 VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XIP1A B1 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIN1A B1 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP1B A1 B1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIN1B A1 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDN1P GP1 A1 FGP1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDP1P GP1 A1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XFN1P FGP1 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XFP1P GP1 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XDN1N GN1 B1 FGN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDP1N GN1 B1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XFN1N FGN1 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XFP1N GN1 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XU2 C2 PG VDD VDD sg13_lv_pmos w=8u l=4u ng=4 m=1
XSP2 I2P GP2 C2 VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XSN2 I2N GN2 C2 VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XIP2A B2 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIN2A B2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP2B A2 B2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIN2B A2 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDN2P GP2 A2 FGP2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDP2P GP2 A2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XFN2P FGP2 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XFP2P GP2 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XDN2N GN2 B2 FGN2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDP2N GN2 B2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XFN2N FGN2 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XFP2N GN2 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XU3 C3 PG VDD VDD sg13_lv_pmos w=16u l=4u ng=8 m=1
XSP3 I2P GP3 C3 VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XSN3 I2N GN3 C3 VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XIP3A B3 D3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIN3A B3 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP3B A3 B3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIN3B A3 B3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDN3P GP3 A3 FGP3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDP3P GP3 A3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XFN3P FGP3 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XFP3P GP3 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XDN3N GN3 B3 FGN3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDP3N GN3 B3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XFN3N FGN3 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XFP3N GN3 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XU4 C4 PG VDD VDD sg13_lv_pmos w=32u l=4u ng=16 m=1
XSP4 I2P GP4 C4 VDD sg13_lv_pmos w=8u l=0.5u ng=4 m=1
XSN4 I2N GN4 C4 VDD sg13_lv_pmos w=8u l=0.5u ng=4 m=1
XIP4A B4 D4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIN4A B4 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP4B A4 B4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIN4B A4 B4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDN4P GP4 A4 FGP4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDP4P GP4 A4 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XFN4P FGP4 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XFP4P GP4 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XDN4N GN4 B4 FGN4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDP4N GN4 B4 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XFN4N FGN4 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XFP4N GN4 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XU5 C5 PG VDD VDD sg13_lv_pmos w=64u l=4u ng=32 m=1
XSP5 I2P GP5 C5 VDD sg13_lv_pmos w=16u l=0.5u ng=8 m=1
XSN5 I2N GN5 C5 VDD sg13_lv_pmos w=16u l=0.5u ng=8 m=1
XIP5A B5 D5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIN5A B5 D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP5B A5 B5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIN5B A5 B5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDN5P GP5 A5 FGP5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDP5P GP5 A5 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XFN5P FGP5 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XFP5P GP5 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XDN5N GN5 B5 FGN5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDP5N GN5 B5 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XFN5N FGN5 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XFP5N GN5 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends

