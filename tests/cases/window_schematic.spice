* ---------------------------------------------------------------------------
* window_schematic.spice  Made-up rgc and core schematics for test_window.py
* ---------------------------------------------------------------------------
.subckt rgc VDD VSS S VS VBN IS1
XMC DC GC S VSS sg13_lv_nmos w=8u l=0.3u ng=2 m=1
XMA GC S VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XSS S VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
XPR DC DC VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
XRPR DC VSS VSS rppd w=1u l=5u m=1 b=0
XP1 IS1 DC VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 m=1
.ends

.subckt core VDD VSS IS1 S VBN VK
xmult VDD VSS IS1 VBN I3N mult
xomirror VDD VSS I3N S VK omirror
.ends core

.subckt mult VDD VSS IS1 VBN I3N
XD1 D1D IS1 L VSS sg13_lv_nmos w=18u l=0.3u ng=2 m=1
XA1 I3N IS1 L VSS sg13_lv_nmos w=18u l=0.3u ng=2 m=1
XML L VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=2 m=1
XW1 L VSS cparasitic C=10f
.ends

.subckt omirror VDD VSS I3N S VK
XMNC I3N VK MN VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMN MN I3N VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1
XFN S I3N VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1
.ends
