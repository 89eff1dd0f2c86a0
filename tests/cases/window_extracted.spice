* ---------------------------------------------------------------------------
* window_extracted.spice  Made-up run netlist, core extracted, for test_window.py
* ---------------------------------------------------------------------------
* X0/X1 are XD1, X2/X3 XA1, X4/X5 XML and X6/X7 XMNC, each pair drawn with
* its drain and source swapped in one finger; X10 is a shorted dummy.
.subckt core VDD VSS IS1 S VBN VK
X0 xmult_d1d IS1 xmult_l VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=9u l=0.3u
X1 xmult_l IS1 xmult_d1d VSS sg13_lv_nmos w=9u l=0.3u
X2 i3n IS1 xmult_l VSS sg13_lv_nmos w=9u l=0.3u
X3 xmult_l IS1 i3n VSS sg13_lv_nmos w=9u l=0.3u
X4 xmult_l VBN VSS VSS sg13_lv_nmos w=1u l=1u
X5 VSS VBN xmult_l VSS sg13_lv_nmos w=1u l=1u
X6 i3n VK xomirror_mn VSS sg13_lv_nmos w=5u l=0.13u
X7 xomirror_mn VK i3n VSS sg13_lv_nmos w=5u l=0.13u
X8 xomirror_mn i3n VSS VSS sg13_lv_nmos w=5u l=1u
X9 S i3n VSS VSS sg13_lv_nmos w=5u l=1u
X10 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u
C0 i3n VSS 1.2f
.ends core

.subckt rgc VDD VSS S VS VBN IS1
XMC DC GC S VSS sg13_lv_nmos w=8u l=0.3u ng=2 m=1
XMA GC S VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XSS S VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
XPR DC DC VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XRPR DC VSS VSS rppd w=1u l=5u m=1 b=0
XP1 IS1 DC VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 m=1
.ends rgc
