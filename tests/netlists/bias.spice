* bias.spice  reference netlist of xschem/bias.sch, written by make netlist-refs
.subckt bias VDD VSS IB VBN VBP VBT VBTP PWRDN
*.PININFO VDD:B VSS:B IB:I VBN:O VBP:O VBT:O VBTP:O PWRDN:I
XRD IB ND VSS rppd w=1u l=9u m=1 b=0
XNB ND IB VSS VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
XRB IB VBN VSS rppd w=1u l=2u m=1 b=0
XNP VBP VBN VSS VSS sg13_lv_nmos w=6u l=1u ng=6 m=1
XPP VBP VBP VDD VDD sg13_lv_pmos w=12u l=1u ng=6 m=1
XP1 N1 PG VDD VDD sg13_lv_pmos w=4u l=4u ng=2 m=1
XP2 PG PG VDD VDD sg13_lv_pmos w=4u l=4u ng=2 m=1
XM1 N1 N1 VSS VSS sg13_lv_nmos w=16u l=2u ng=8 m=1
XM2 PG N1 NR VSS sg13_lv_nmos w=128u l=2u ng=64 m=1
XR NR VSS VSS rppd w=0.5u l=62u m=1 b=0
XP3 VBT PG VDD VDD sg13_lv_pmos w=8u l=4u ng=4 m=1
XN3 VBT VBT VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XN4 VBTP VBT VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XP4 VBTP VBTP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XSP SU VBP VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 m=1
XSN SU VBT VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XSU PG SU VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XW1 VBN VSS cparasitic C=50f
XW2 VBP VSS cparasitic C=50f
XW3 VBT VSS cparasitic C=50f
XW4 VBTP VSS cparasitic C=50f
XW8 PG VSS cparasitic C=20f
XW9 N1 VSS cparasitic C=20f
XW10 NR VSS cparasitic C=10f
XW11 SU VSS cparasitic C=5f
XW12 IB VSS cparasitic C=20f
XW13 ND VSS cparasitic C=5f
XIVP PDB PWRDN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIVN PDB PWRDN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XOVP VBP PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XOVN VBN PWRDN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XOGP PG PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XOTN VBT PWRDN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XOTP VBTP PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XOSN SU PWRDN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
