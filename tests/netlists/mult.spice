* mult.spice  reference netlist of xschem/mult.sch, written by make netlist-refs
.subckt mult VDD VSS IS1 VBN VBP VTN I2P I2N I3P I3N PD
*.PININFO VDD:B VSS:B IS1:I VBN:I VBP:I VTN:I I2P:I I2N:I I3P:O I3N:O PD:O
XD1 D1D IS1 L VSS sg13_lv_nmos w=162u l=0.3u ng=18 m=1
XC1 IS1 IS1 D1D VSS sg13_lv_nmos w=486u l=0.3u ng=54 m=1
XD2 D2D V2 L VSS sg13_lv_nmos w=162u l=0.3u ng=18 m=1
XC2 T2 V2 D2D VSS sg13_lv_nmos w=486u l=0.3u ng=54 m=1
XK2 PD VT2 T2 VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XPD PD PD VDD VDD sg13_lv_pmos w=18u l=0.5u ng=3 m=1
XML L VBN VSS VSS sg13_lv_nmos w=12u l=1u ng=12 m=1
XPV V2 VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=2 m=1
XDR DRD V2 LR VSS sg13_lv_nmos w=81u l=0.3u ng=9 m=1
XCR V2 V2 DRD VSS sg13_lv_nmos w=243u l=0.3u ng=27 m=1
XLR LR LR VSS VSS sg13_lv_nmos w=7.5u l=1u ng=1 m=1
XPV2 VT2 VBP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XK2R VT2 VT2 V2 VSS sg13_lv_nmos w=1.7u l=0.13u ng=1 m=1
XA1 I3N IS1 I2P VSS sg13_lv_nmos w=108u l=0.3u ng=12 m=1
XA2 I3P V2 I2P VSS sg13_lv_nmos w=108u l=0.3u ng=12 m=1
XB1 I3P IS1 I2N VSS sg13_lv_nmos w=108u l=0.3u ng=12 m=1
XB2 I3N V2 I2N VSS sg13_lv_nmos w=108u l=0.3u ng=12 m=1
XTA I2P VTN VSS VSS sg13_lv_nmos w=12u l=1u ng=12 m=1
XTB I2N VTN VSS VSS sg13_lv_nmos w=12u l=1u ng=12 m=1
XW1 IS1 VSS cparasitic C=20f
XW2 V2 VSS cparasitic C=20f
XW3 I2P VSS cparasitic C=10f
XW4 I2N VSS cparasitic C=10f
XW5 L VSS cparasitic C=10f
XW6 PD VSS cparasitic C=10f
.ends
