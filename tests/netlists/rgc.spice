* rgc.spice  reference netlist of xschem/rgc.sch, written by make netlist-refs
.subckt rgc VDD VSS S SA VS VBN VBTP IS1 IS2 PWRDN
*.PININFO VDD:B VSS:B S:I SA:I VS:I VBN:I VBTP:I IS1:O IS2:O PWRDN:I
XMC DC GC S VSS sg13_lv_nmos w=80u l=0.3u ng=16 m=1
XMA GC SA VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMAL GC VBTP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XCC GC VSS cap_cmim w=4u l=4u m=1
XSS S VBN VSS VSS sg13_lv_nmos w=12u l=1u ng=12 m=1
XRC VDD GR VS VSS sg13_lv_nmos w=40u l=0.3u ng=8 m=1
XRA GR VS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XRL GR VBTP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XRCC GR VSS cap_cmim w=10u l=10u m=1
XRS VS VBN VSS VSS sg13_lv_nmos w=12u l=1u ng=12 m=1
XPR PRD DC VDD VDD sg13_lv_pmos w=36u l=0.5u ng=6 m=1
XRPR PRD DC VSS rppd w=1u l=5u m=1 b=0
XP1 IS1 DC VDD VDD sg13_lv_pmos w=18u l=0.5u ng=3 m=1
XP2 IS2 DF VDD VDD sg13_lv_pmos w=36u l=0.5u ng=6 m=1
XRF DF DC VSS rppd w=1u l=48u m=1 b=0
XW1 S VSS cparasitic C=30f
XW2 DC VSS cparasitic C=20f
XW3 GC VSS cparasitic C=5f
XW4 VS VSS cparasitic C=20f
XCGC GC PWRDN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XCGR GR PWRDN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
.ends
