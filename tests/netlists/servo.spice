* servo.spice  reference netlist of xschem/servo.sch, written by make netlist-refs
.subckt servo VDD VSS OUTP OUTN I3P I3N AZ VBN VBP PWRDN
*.PININFO VDD:B VSS:B OUTP:I OUTN:I I3P:O I3N:O AZ:I VBN:I VBP:I PWRDN:I
XRSP OUTP SP VSS rppd w=0.5u l=200u m=1 b=0
XRSN OUTN SN VSS rppd w=0.5u l=200u m=1 b=0
XSA DA SP TS VSS sg13_lv_nmos w=20u l=10u ng=1 m=1
XSB DB SN TS VSS sg13_lv_nmos w=20u l=10u ng=1 m=1
XST TS VBN TE VSS sg13_lv_nmos w=0.5u l=60u ng=1 m=1
XPA DA DA VDD VDD sg13_lv_pmos w=8u l=20u ng=1 m=1
XPB DB DB VDD VDD sg13_lv_pmos w=8u l=20u ng=1 m=1
XQA1 QA DA VDD VDD sg13_lv_pmos w=2u l=15u ng=1 m=1
XQA2 NA DA QA VDD sg13_lv_pmos w=8u l=5u ng=1 m=1
XQB1 QB DB VDD VDD sg13_lv_pmos w=2u l=15u ng=1 m=1
XQB2 O DB QB VDD sg13_lv_pmos w=8u l=5u ng=1 m=1
XNA2 NA NA NXA VSS sg13_lv_nmos w=4u l=10u ng=1 m=1
XNA1 NXA NA VSS VSS sg13_lv_nmos w=1u l=30u ng=1 m=1
XNB2 O NA NXB VSS sg13_lv_nmos w=4u l=10u ng=1 m=1
XNB1 NXB NA VSS VSS sg13_lv_nmos w=1u l=30u ng=1 m=1
XSW O AZG HM VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XRZ H HC VSS rppd w=0.5u l=193u m=1 b=0
XCH HC VSS cap_cmim w=80u l=80u m=1
XCH2 HC VSS cap_cmim w=80u l=80u m=1
XCF H VSS cap_cmim w=36u l=36u m=1
XRR VDD RR VSS rppd w=0.5u l=470u m=1 b=0
XRT VRD VR RR VDD sg13_lv_pmos w=2.6u l=0.5u ng=1 m=1
XRS VR VBN VSS VSS sg13_lv_nmos w=1u l=12u ng=1 m=1
XCR VR VSS cap_cmim w=40u l=40u m=1
XUA SA VBP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XUB SB VBP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XRD SA SB VSS rppd w=0.5u l=58u m=1 b=0
XTA I3N H SA VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
XTB I3P VR SB VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
XW1 I3N VSS cparasitic C=15f
XW2 I3P VSS cparasitic C=15f
XW3 SA VSS cparasitic C=5f
XW4 SB VSS cparasitic C=5f
XW5 H VSS cparasitic C=10f
XW6 O VSS cparasitic C=5f
XSTE TE EN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XDS DL VBP VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1 m=1
XDR DL PWRDN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XDC DL VSS cap_cmim w=20u l=20u m=1
XE1P DLB DL VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 m=1
XE1N DLB DL VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XE2P EN DLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XE2N EN DLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIVP PDB PWRDN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIVN PDB PWRDN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XHR VRD PDB VR VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSWE HM PDB H VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1
XPHM HM PDB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XDF DL DLB VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 m=1
XBT BS VBP VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 m=1
XBA BD H BS VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XBB OB OB BS VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XBM1 BD BD VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XBM2 OB BD VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XSWB OB AZB O VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XAIP AZB AZ VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XAIN AZB AZ AX VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XAEP AZB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XAEN AX EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XAGP AZG AZB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XAGN AZG AZB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
