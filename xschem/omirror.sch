v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {omirror.sch  Folded differential feedback and feed-forward mirrors} -400 -1500 0 0 0.45 0.45 {layer=4}
T {The pair drains fold into FN = J - I3N and FP = J - I3P, so FP - FN = x i_s. Every copy is of the difference.
The feedback into S is a sink of FN and a source of FP turned by XTN/XTP, at 1:1. Each output takes a 1:2 sink of
one side, so OUTP - OUTN holds 2 (FP - FN) and the common part of FN and FP (tail common mode, bias-line noise,
even-order terms) cancels. The 2 IB sources at the outputs, XP2 in rgc at OUTN and XQP here at OUTP, carry +i_s
and -i_s and balance the 2 FN and 2 FP sinks by symmetry.
A diode's drain follows its gate while a copy's drain sits still, which cost a copy 4 to 10 % at 1 kHz (gm/gds near
27), and more where the copy's drain moved with the turning diode. XMN and XMP therefore sit under cascodes on VK,
and so do all their copies except XFN, whose drain is S. VK is one cascode VGS above a resistor drop, so the
copies' drains sit at about 0.25 V, near S, at every corner.
The gain boost has a resistor load: a current-source load ran out of room at ss_cold, where the sense VSG and the
common gate's VSG leave the load under 0.1 V.

Stack at ss_cold, 1.08 V: I3N 0.66, GCN 0.09, GN 0.44, MN 0.30, VK 0.85, FON 0.35, TP 0.44.
Stack at ff_hot, 1.08 V: I3N 0.75, GCN 0.32, GN 0.35, MN 0.27, VK 0.68, FON 0.34, TP 0.57.
Margins over vdss under 50 mV (row window, extracted core, codes 0 and 63; XPK from its list of other devices):
at ss_cold XPK -19, XMNC 18 and XMPC 27 mV; at ff_hot XMNC -90 and XMPC -93 mV, inside their diodes, XJN and XJP 45
and XTN 46 mV. Such a diode needs VGS above both devices' vdss, 0.35 against
0.38 V at ff_hot (failures 27 and 36).} -400 -1440 0 0 0.25 0.25 {layer=8}
T {cascode gate} -320 -200 0 0 0.3 0.3 {layer=4}
T {folded input and gain boost, N} 300 -200 0 0 0.3 0.3 {layer=4}
T {feedback and feed-forward, N} 1050 -200 0 0 0.3 0.3 {layer=4}
T {folded input and gain boost, P} 1800 -200 0 0 0.3 0.3 {layer=4}
T {feedback and feed-forward, P} 2550 -200 0 0 0.3 0.3 {layer=4}
T {The pair devices have gm/gds near 15, so the folded
nodes must stay still to keep both devices of a pair
at one drain voltage.} 520 -1010 0 0 0.2 0.2 {layer=8}

C {iopin.sym} -400 -900 0 1 {name=p0 lab=VDD}
C {iopin.sym} -400 -260 0 1 {name=p1 lab=VSS}
C {ipin.sym} 1700 -730 0 0 {name=p2 lab=I3P}
C {ipin.sym} 0 -730 0 0 {name=p3 lab=I3N}
C {opin.sym} 3600 -690 0 0 {name=p4 lab=S}
C {ipin.sym} 1300 -800 0 0 {name=p5 lab=PD}
C {opin.sym} 3600 -640 0 0 {name=p6 lab=OUTP}
C {opin.sym} 3600 -600 0 0 {name=p7 lab=OUTN}
C {ipin.sym} 0 -360 0 0 {name=p8 lab=VBP}

N -400 -900 3600 -900 {}
N -400 -260 3600 -260 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 380 -800 0 0 {name=JN model=sg13_lv_pmos spiceprefix=X w=20u l=1u ng=10 m=1}
C {lab_pin.sym} 400 -800 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -800 0 0 {name=l2 sig_type=std_logic lab=VBP}
T {J = 77 uA, ten PMOS units; the
servo steers an eleventh a side:
FN 45 uA with the pair's 36} 470 -825 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -800 0 0 {name=JP model=sg13_lv_pmos spiceprefix=X w=20u l=1u ng=10 m=1}
C {lab_pin.sym} 1900 -800 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 -800 0 0 {name=l4 sig_type=std_logic lab=VBP}
T {as XJN} 1970 -825 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -660 0 1 {name=CN model=sg13_lv_pmos spiceprefix=X w=40u l=0.3u ng=8 m=1}
C {lab_pin.sym} 400 -660 0 0 {name=l5 sig_type=std_logic lab=VDD}
T {common gate, boosted
below; wide and 0.3 um
for a low VSG at ss_cold} 290 -690 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -660 0 1 {name=CP model=sg13_lv_pmos spiceprefix=X w=40u l=0.3u ng=8 m=1}
C {lab_pin.sym} 1900 -660 0 0 {name=l6 sig_type=std_logic lab=VDD}
T {as XCN} 1960 -650 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -800 0 0 {name=AN model=sg13_lv_pmos spiceprefix=X w=10u l=0.5u ng=2 m=1}
C {lab_pin.sym} 800 -800 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {sense, 2 to 6 uA
over the corners} 870 -825 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -800 0 0 {name=AP model=sg13_lv_pmos spiceprefix=X w=10u l=0.5u ng=2 m=1}
C {lab_pin.sym} 2300 -800 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {as XAN} 2370 -825 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 800 -600 0 0 {name=LN model=rppd spiceprefix=X body=VSS w=0.5u l=118u m=1 b=0}
T {60 kohm load,
gain 3 to 10} 780 -625 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2300 -600 0 0 {name=LP model=rppd spiceprefix=X body=VSS w=0.5u l=118u m=1 b=0}
T {as XLN} 2280 -615 0 1 0.2 0.2 {layer=8}

N 400 -900 400 -830 {}
N 400 -770 400 -690 {}
N 0 -730 400 -730 {}
N 400 -730 740 -730 {}
N 740 -730 740 -800 {}
N 740 -800 760 -800 {}
N 800 -770 800 -630 {}
N 440 -660 800 -660 {}
N 800 -570 800 -260 {}
N 1900 -900 1900 -830 {}
N 1900 -770 1900 -690 {}
N 1700 -730 1900 -730 {}
N 1900 -730 2240 -730 {}
N 2240 -730 2240 -800 {}
N 2240 -800 2260 -800 {}
N 2300 -770 2300 -630 {}
N 1940 -660 2300 -660 {}
N 2300 -570 2300 -260 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 420 -500 0 1 {name=MNC model=sg13_lv_nmos spiceprefix=X w=20u l=0.13u ng=4 m=1}
C {lab_pin.sym} 400 -500 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -500 0 1 {name=l10 sig_type=std_logic lab=VK}
T {cascode of the diode; 20 um,
the density of XKC, so VK
sits 35 mV lower for XPK} 290 -520 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -380 0 0 {name=MN model=sg13_lv_nmos spiceprefix=X w=11.2u l=1.12u ng=2 m=1}
C {lab_pin.sym} 400 -380 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {FN diode, 45 uA; 12.5 um2 (1.12 um
long) so the copies' mismatch keeps
b within 2 % at the worst of 8
samples (failures 40)} 470 -400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -380 0 0 {name=FN model=sg13_lv_nmos spiceprefix=X w=11.2u l=1.12u ng=2 m=1}
C {lab_pin.sym} 1100 -380 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {sinks FN from S} 1170 -400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -500 0 1 {name=MPC model=sg13_lv_nmos spiceprefix=X w=20u l=0.13u ng=4 m=1}
C {lab_pin.sym} 1900 -500 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 -500 0 1 {name=l14 sig_type=std_logic lab=VK}
T {as XMNC} 1960 -485 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -380 0 0 {name=MP model=sg13_lv_nmos spiceprefix=X w=11.2u l=1.12u ng=2 m=1}
C {lab_pin.sym} 1900 -380 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {FP diode, as XMN} 1970 -400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 -500 0 1 {name=TNC model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
C {lab_pin.sym} 2600 -500 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 -500 0 1 {name=l17 sig_type=std_logic lab=VK}
T {keeps the turning diode's
swing off XTN; half XMPC's
width, so TNC sits lower and
XTNC keeps 50 mV at ss_cold} 2490 -440 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -380 0 0 {name=TN model=sg13_lv_nmos spiceprefix=X w=11.2u l=1.12u ng=2 m=1}
C {lab_pin.sym} 2600 -380 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {turns FP} 2670 -400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -800 0 0 {name=TP model=sg13_lv_pmos spiceprefix=X w=12u l=0.5u ng=2 m=1}
C {lab_pin.sym} 2600 -800 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {PMOS diode of FP, 6 um2,
two fingers: a lower VSG
leaves TP room for XTNC} 2670 -825 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -800 0 0 {name=FP model=sg13_lv_pmos spiceprefix=X w=12u l=0.5u ng=2 m=1}
C {lab_pin.sym} 2900 -800 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {sources FP into S} 2970 -825 0 0 0.2 0.2 {layer=8}

N 400 -630 400 -530 {}
N 400 -470 400 -410 {}
N 400 -350 400 -260 {}
N 360 -380 300 -380 {}
N 300 -380 300 -550 {}
N 300 -550 400 -550 {}
N 400 -550 1340 -550 {}
N 1060 -380 1040 -380 {}
N 1040 -380 1040 -550 {}
N 1100 -350 1100 -260 {}
N 1100 -410 1100 -450 {}
C {lab_pin.sym} 1100 -450 0 1 {name=l21 sig_type=std_logic lab=S}
N 1900 -630 1900 -530 {}
N 1900 -470 1900 -410 {}
N 1900 -350 1900 -260 {}
N 1860 -380 1800 -380 {}
N 1800 -380 1800 -550 {}
N 1800 -550 1900 -550 {}
N 1900 -550 3140 -550 {}
N 2560 -380 2540 -380 {}
N 2540 -380 2540 -550 {}
N 2600 -350 2600 -260 {}
N 2600 -470 2600 -410 {}
N 2600 -900 2600 -830 {}
N 2600 -770 2600 -530 {}
N 2560 -800 2540 -800 {}
N 2540 -800 2540 -720 {}
N 2540 -720 2600 -720 {}
N 2600 -720 2840 -720 {}
N 2840 -720 2840 -800 {}
N 2840 -800 2860 -800 {}
N 2900 -900 2900 -830 {}
N 2900 -770 2900 -690 {}
N 2900 -690 3600 -690 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -380 0 0 {name=ON model=sg13_lv_nmos spiceprefix=X w=22.4u l=1.12u ng=4 m=1}
C {lab_pin.sym} 1400 -380 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {2 FN, two of the diode} 1470 -400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -500 0 1 {name=KN model=sg13_lv_nmos spiceprefix=X w=80u l=0.13u ng=8 m=1}
C {lab_pin.sym} 1400 -500 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 -500 0 1 {name=l24 sig_type=std_logic lab=VK}
T {cascode, 80 um in 10 um
fingers, half XMNC's density:
its lower VGS lifts FON
to S, so the output copy
meets the feedback copy
(failures 30 and 36)} 1320 -530 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -380 0 0 {name=OP model=sg13_lv_nmos spiceprefix=X w=22.4u l=1.12u ng=4 m=1}
C {lab_pin.sym} 3200 -380 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {2 FP} 3270 -400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 -500 0 1 {name=KP model=sg13_lv_nmos spiceprefix=X w=80u l=0.13u ng=8 m=1}
C {lab_pin.sym} 3200 -500 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3240 -500 0 1 {name=l27 sig_type=std_logic lab=VK}
T {cascode, 80 um in 10 um
fingers, half XMNC's density:
its lower VGS lifts FOP
to S, so the output copy
meets the feedback copy
(failures 30 and 36)} 3120 -530 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -800 0 0 {name=QP model=sg13_lv_pmos spiceprefix=X w=36u l=0.5u ng=6 m=1}
C {lab_pin.sym} 1400 -800 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {2 IB - i_s, twice
XPD in mult} 1470 -825 0 0 0.2 0.2 {layer=8}

N 1360 -380 1340 -380 {}
N 1340 -380 1340 -550 {}
N 1400 -350 1400 -260 {}
N 1400 -470 1400 -410 {}
N 1400 -900 1400 -830 {}
N 1400 -770 1400 -530 {}
N 1300 -800 1360 -800 {}
N 3160 -380 3140 -380 {}
N 3140 -380 3140 -550 {}
N 3200 -350 3200 -260 {}
N 3200 -470 3200 -410 {}
N 3200 -530 3200 -600 {}
N 3200 -600 3600 -600 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -220 -800 0 0 {name=PK model=sg13_lv_pmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} -200 -800 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 -800 0 0 {name=l30 sig_type=std_logic lab=VBP}
T {7.5 uA, one
PMOS unit} -130 -825 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -600 0 0 {name=KC model=sg13_lv_nmos spiceprefix=X w=3.2u l=0.13u ng=1 m=1}
C {lab_pin.sym} -200 -600 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {the density of XMNC,
so MN sits at KM} -130 -625 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} -200 -480 0 0 {name=KM model=rppd spiceprefix=X body=VSS w=0.5u l=84u m=1 b=0}
T {about 40 kohm, 0.3 V at
7.7 uA under the cascodes' sources;
sets the copies' drains and
so x (failure 27)} -220 -505 0 1 0.2 0.2 {layer=8}

N -200 -900 -200 -830 {}
N -200 -770 -200 -630 {}
N -240 -600 -260 -600 {}
N -260 -600 -260 -700 {}
N -260 -700 -200 -700 {}
N -200 -570 -200 -510 {}
N -200 -450 -200 -260 {}

C {sg13g2_pr/cap_cpara.sym} 700 -520 0 0 {name=W1 model=cparasitic spiceprefix=X C=15f}
T {mirror gate line N} 710 -470 0 0 0.2 0.2 {layer=8}
N 700 -490 700 -260 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -520 0 0 {name=W2 model=cparasitic spiceprefix=X C=15f}
T {mirror gate line P} 2210 -470 0 0 0.2 0.2 {layer=8}
N 2200 -490 2200 -260 {}
C {sg13g2_pr/cap_cpara.sym} 80 -700 0 0 {name=W3 model=cparasitic spiceprefix=X C=15f}
T {folded node N} 90 -640 0 0 0.2 0.2 {layer=8}
N 80 -670 80 -260 {}
C {sg13g2_pr/cap_cpara.sym} 1780 -700 0 0 {name=W4 model=cparasitic spiceprefix=X C=15f}
T {folded node P} 1790 -590 0 0 0.2 0.2 {layer=8}
N 1780 -670 1780 -260 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -620 0 0 {name=W5 model=cparasitic spiceprefix=X C=30f}
T {output line} 1510 -570 0 0 0.2 0.2 {layer=8}
N 1400 -650 1500 -650 {}
N 1500 -590 1500 -260 {}
C {lab_wire.sym} 1460 -650 0 0 {name=l32 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cpara.sym} 3400 -570 0 0 {name=W6 model=cparasitic spiceprefix=X C=30f}
T {output line} 3410 -520 0 0 0.2 0.2 {layer=8}
N 3400 -540 3400 -260 {}
C {sg13g2_pr/cap_cpara.sym} 2720 -690 0 0 {name=W7 model=cparasitic spiceprefix=X C=10f}
T {turning gate line} 2730 -640 0 0 0.2 0.2 {layer=8}
N 2720 -660 2720 -260 {}
C {sg13g2_pr/cap_cpara.sym} -100 -710 0 0 {name=W8 model=cparasitic spiceprefix=X C=10f}
T {cascode gate line} -90 -650 0 0 0.2 0.2 {layer=8}
N -200 -740 -100 -740 {}
N -100 -680 -100 -260 {}

C {lab_wire.sym} -150 -740 0 0 {name=l33 sig_type=std_logic lab=VK}
C {lab_wire.sym} 600 -660 0 0 {name=l34 sig_type=std_logic lab=GCN}
C {lab_wire.sym} 2100 -660 0 0 {name=l35 sig_type=std_logic lab=GCP}
C {lab_wire.sym} 900 -550 0 0 {name=l36 sig_type=std_logic lab=GN}
C {lab_wire.sym} 2400 -550 0 0 {name=l37 sig_type=std_logic lab=GP}
C {lab_wire.sym} 400 -440 3 1 {name=l38 sig_type=std_logic lab=MN}
C {lab_wire.sym} 1900 -440 3 1 {name=l39 sig_type=std_logic lab=MP}
C {lab_wire.sym} 1400 -440 3 1 {name=l40 sig_type=std_logic lab=FON}
C {lab_wire.sym} 3200 -440 3 1 {name=l41 sig_type=std_logic lab=FOP}
C {lab_wire.sym} 2600 -440 3 1 {name=l42 sig_type=std_logic lab=TNC}
C {lab_wire.sym} 2600 -620 3 1 {name=l43 sig_type=std_logic lab=TP}
C {lab_wire.sym} -200 -540 3 1 {name=l44 sig_type=std_logic lab=KM}
C {lab_pin.sym} 800 -830 0 1 {name=lpd1 sig_type=std_logic lab=BSN}
C {lab_pin.sym} 2300 -830 0 1 {name=lpd2 sig_type=std_logic lab=BSP}
T {power-down} 3800 -1100 0 0 0.3 0.3 {layer=4}
C {ipin.sym} 3800 -1000 0 0 {name=p9 lab=PWRDN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -800 0 0 {name=SAN model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3920 -830 0 1 {name=lpd3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3920 -770 0 1 {name=lpd4 sig_type=std_logic lab=BSN}
C {lab_pin.sym} 3880 -800 0 0 {name=lpd5 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 3920 -800 0 1 {name=lpd6 sig_type=std_logic lab=VDD}
T {switch in XAN's source (R26): open while
down, so XAN can't turn on into XLN when
the fold nodes sag; 5 mV at 6 uA} 3960 -825 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -500 0 0 {name=SAP model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3920 -530 0 1 {name=lpd7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3920 -470 0 1 {name=lpd8 sig_type=std_logic lab=BSP}
C {lab_pin.sym} 3880 -500 0 0 {name=lpd9 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 3920 -500 0 1 {name=lpd10 sig_type=std_logic lab=VDD}
T {as XSAN, for XAP} 3960 -525 0 0 0.2 0.2 {layer=8}
