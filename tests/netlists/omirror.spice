* omirror.spice  reference netlist of xschem/omirror.sch, written by make netlist-refs
.subckt omirror VDD VSS I3P I3N S PD OUTP OUTN VBP PWRDN
*.PININFO VDD:B VSS:B I3P:I I3N:I S:O PD:I OUTP:O OUTN:O VBP:I PWRDN:I
XJN I3N VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=10 m=1
XJP I3P VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=10 m=1
XCN GN GCN I3N VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1
XCP GP GCP I3P VDD sg13_lv_pmos w=40u l=0.3u ng=8 m=1
XAN GCN I3N BSN VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XAP GCP I3P BSP VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XLN GCN VSS VSS rppd w=0.5u l=118u m=1 b=0
XLP GCP VSS VSS rppd w=0.5u l=118u m=1 b=0
XMNC GN VK MN VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XMN MN GN VSS VSS sg13_lv_nmos w=11.2u l=1.12u ng=2 m=1
XFN S GN VSS VSS sg13_lv_nmos w=11.2u l=1.12u ng=2 m=1
XMPC GP VK MP VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XMP MP GP VSS VSS sg13_lv_nmos w=11.2u l=1.12u ng=2 m=1
XTNC TP VK TNC VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XTN TNC GP VSS VSS sg13_lv_nmos w=11.2u l=1.12u ng=2 m=1
XTP TP TP VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 m=1
XFP S TP VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 m=1
XON FON GN VSS VSS sg13_lv_nmos w=22.4u l=1.12u ng=4 m=1
XKN OUTP VK FON VSS sg13_lv_nmos w=80u l=0.13u ng=8 m=1
XOP FOP GP VSS VSS sg13_lv_nmos w=22.4u l=1.12u ng=4 m=1
XKP OUTN VK FOP VSS sg13_lv_nmos w=80u l=0.13u ng=8 m=1
XQP OUTP PD VDD VDD sg13_lv_pmos w=36u l=0.5u ng=6 m=1
XPK VK VBP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XKC VK VK KM VSS sg13_lv_nmos w=3.2u l=0.13u ng=1 m=1
XKM KM VSS VSS rppd w=0.5u l=84u m=1 b=0
XW1 GN VSS cparasitic C=15f
XW2 GP VSS cparasitic C=15f
XW3 I3N VSS cparasitic C=15f
XW4 I3P VSS cparasitic C=15f
XW5 OUTP VSS cparasitic C=30f
XW6 OUTN VSS cparasitic C=30f
XW7 TP VSS cparasitic C=10f
XW8 VK VSS cparasitic C=10f
XSAN BSN PWRDN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XSAP BSP PWRDN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends
