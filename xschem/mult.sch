v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {mult.sch  Weak-inversion translinear four-quadrant multiplier} 0 -1280 0 0 0.45 0.45 {layer=4}
T {IB here is the bias cell's 1.5 times the pin, 45 uA (failure 28).
XD1 takes IB + i_s/2 at IS1 from the rgc's half copy. XML sinks 2 IB at L, so XD2, its gate held at V2,
takes IB - i_s/2: the pair D1/D2 is the splitter. The cross-coupled pairs A and B see V(IS1) - V(V2) and
split their tails in the same ratio, so I3N - I3P = (TB - TA) i_s/(2 IB) with TB - TA = I2N - I2P set by
the DAC. The six translinear devices share one length and one finger width and stay at IC <= 0.2 at the
peak of the cycle.
In weak inversion a drain pulls the current by 30 to 50 mV/V, so XD1 and XD2 must see the same drain.
Each sits under a stacked device on its own gate (XC1, XC2), which holds the lower drain a few UT above L
whatever the top does; the stack acts as one long device with a small drain pull. XK2 keeps XC2's drain
near V(IS1) when VDD, and with it PD, is high; at low VDD its gate runs into the rail and it is only a
switch. XPD carries IB - i_s/2; its gate line PD gives the complementary copy of i_s for OUTP.

Stack at ss_cold, 1.08 V: IS1 0.73, V2 0.74, L 0.35, PD 0.49, tails 0.37 to 0.43.
Stack at ff_hot, 1.08 V: IS1 0.49, V2 0.49, L 0.29, PD 0.63, tails 0.32 to 0.38.
Row window, extracted core, codes 0 and 63: XC2 54 mV under vdss at ss_cold and 6 mV under at ff_hot; at ff_hot XC1
and XCR keep 13 to 16 mV and XML 40 mV. XK2 and XPV2 are switches at low VDD (failures 36 and 38).} 0 -1220 0 0 0.25 0.25 {layer=8}
T {splitter} 420 -60 0 0 0.3 0.3 {layer=4}
T {gain cell} 1720 -60 0 0 0.3 0.3 {layer=4}
T {V2 replica} 420 740 0 0 0.3 0.3 {layer=4}

C {iopin.sym} 0 -700 0 1 {name=p0 lab=VDD}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VSS}
C {ipin.sym} 100 -480 0 0 {name=p2 lab=IS1}
C {ipin.sym} 100 -340 0 0 {name=p3 lab=VBN}
C {ipin.sym} 100 -300 0 0 {name=p4 lab=VBP}
C {ipin.sym} 100 -260 0 0 {name=p5 lab=VTN}
C {ipin.sym} 1300 -200 0 0 {name=p6 lab=I2P}
C {ipin.sym} 1900 -200 0 0 {name=p7 lab=I2N}
C {opin.sym} 2600 -560 0 0 {name=p8 lab=I3P}
C {opin.sym} 2600 -520 0 0 {name=p9 lab=I3N}
C {opin.sym} 2600 -590 0 0 {name=p10 lab=PD}

N 0 -700 2600 -700 {}
N 0 0 2600 0 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=D1 model=sg13_lv_nmos spiceprefix=X w=162u l=0.3u ng=18 m=1}
C {lab_pin.sym} 420 -300 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {9 um fingers: IC 0.16 at
58.5 uA, the peak of
IB + i_s/2} 490 -320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -420 0 0 {name=C1 model=sg13_lv_nmos spiceprefix=X w=486u l=0.3u ng=54 m=1}
C {lab_pin.sym} 420 -420 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {stacked on XD1; three times
as wide, so x is within 1.5 %
of the law} 490 -440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=D2 model=sg13_lv_nmos spiceprefix=X w=162u l=0.3u ng=18 m=1}
C {lab_pin.sym} 820 -300 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {as XD1} 890 -320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -420 0 0 {name=C2 model=sg13_lv_nmos spiceprefix=X w=486u l=0.3u ng=54 m=1}
C {lab_pin.sym} 820 -420 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {as XC1} 890 -440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -540 0 0 {name=K2 model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
C {lab_pin.sym} 820 -540 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -540 0 0 {name=l6 sig_type=std_logic lab=VT2}
T {cascode, takes up to 0.4 V
of PD's rise at ff_cold} 890 -560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -640 0 0 {name=PD model=sg13_lv_pmos spiceprefix=X w=18u l=0.5u ng=3 m=1}
C {lab_pin.sym} 820 -640 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {IB - i_s/2, the density
of XPR in rgc} 890 -665 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -120 0 0 {name=ML model=sg13_lv_nmos spiceprefix=X w=12u l=1u ng=12 m=1}
C {lab_pin.sym} 680 -120 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -120 0 0 {name=l9 sig_type=std_logic lab=VBN}
T {2 IB = 90 uA, twelve
NMOS units} 750 -145 0 0 0.2 0.2 {layer=8}

N 100 -480 420 -480 {}
N 420 -480 420 -450 {}
N 380 -420 340 -420 {}
N 380 -300 340 -300 {}
N 340 -480 340 -300 {}
N 420 -390 420 -330 {}
N 420 -270 420 -200 {}
N 420 -200 820 -200 {}
N 820 -270 820 -200 {}
N 680 -150 680 -200 {}
N 680 -90 680 0 {}
N 820 -390 820 -330 {}
N 820 -510 820 -450 {}
N 780 -300 740 -300 {}
N 780 -420 740 -420 {}
N 740 -420 740 -300 {}
C {lab_pin.sym} 740 -360 0 0 {name=l10 sig_type=std_logic lab=V2}
N 820 -700 820 -670 {}
N 820 -610 820 -570 {}
N 780 -640 760 -640 {}
N 760 -640 760 -590 {}
N 760 -590 820 -590 {}
N 820 -590 2600 -590 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 180 0 0 {name=PV model=sg13_lv_pmos spiceprefix=X w=4u l=1u ng=2 m=1}
C {lab_pin.sym} 420 180 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 180 0 0 {name=l12 sig_type=std_logic lab=VBP}
T {15 uA, two PMOS units} 320 155 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=DR model=sg13_lv_nmos spiceprefix=X w=81u l=0.3u ng=9 m=1}
C {lab_pin.sym} 420 420 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {half of XD1 at half its
current with XK2R's share} 320 400 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=CR model=sg13_lv_nmos spiceprefix=X w=243u l=0.3u ng=27 m=1}
C {lab_pin.sym} 420 300 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {half of XC1} 320 290 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=LR model=sg13_lv_nmos spiceprefix=X w=7.5u l=1u ng=1 m=1}
C {lab_pin.sym} 420 540 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {lifts L and the tails to
0.26 V at ff_hot, where
XML needs 0.22 V} 320 520 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 180 0 0 {name=PV2 model=sg13_lv_pmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 820 180 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 180 0 0 {name=l17 sig_type=std_logic lab=VBP}
T {7.5 uA, one PMOS unit; falls
out of saturation at low VDD,
as meant} 890 155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=K2R model=sg13_lv_nmos spiceprefix=X w=1.7u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 300 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {a sixth of XK2, sets its
gate one VGS above V2} 890 280 0 0 0.2 0.2 {layer=8}

C {lab_pin.sym} 0 100 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 700 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 0 100 1200 100 {}
N 0 700 1200 700 {}
N 420 100 420 150 {}
N 420 210 420 270 {}
N 380 300 360 300 {}
N 360 240 420 240 {}
N 380 420 360 420 {}
N 360 240 360 420 {}
N 420 330 420 390 {}
N 420 450 420 510 {}
N 380 540 360 540 {}
N 360 540 360 480 {}
N 360 480 420 480 {}
N 420 570 420 700 {}
N 820 100 820 150 {}
N 820 210 820 270 {}
N 780 300 760 300 {}
N 760 300 760 240 {}
N 760 240 820 240 {}
N 820 330 820 360 {}
N 820 360 640 360 {}
N 640 360 640 240 {}
N 640 240 420 240 {}
C {lab_wire.sym} 620 240 0 0 {name=l21 sig_type=std_logic lab=V2}
C {lab_wire.sym} 820 230 3 1 {name=l22 sig_type=std_logic lab=VT2}
C {lab_wire.sym} 420 360 3 1 {name=l23 sig_type=std_logic lab=DRD}
C {lab_wire.sym} 420 465 3 1 {name=l24 sig_type=std_logic lab=LR}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=A1 model=sg13_lv_nmos spiceprefix=X w=108u l=0.3u ng=12 m=1}
C {lab_pin.sym} 1420 -300 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -300 0 0 {name=l26 sig_type=std_logic lab=IS1}
T {pair A; IC 0.19 at 46 uA,
the largest device current} 1430 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -300 0 1 {name=A2 model=sg13_lv_nmos spiceprefix=X w=108u l=0.3u ng=12 m=1}
C {lab_pin.sym} 1720 -300 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 -300 0 1 {name=l28 sig_type=std_logic lab=V2}
T {as XA1} 1710 -260 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=B1 model=sg13_lv_nmos spiceprefix=X w=108u l=0.3u ng=12 m=1}
C {lab_pin.sym} 2020 -300 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 -300 0 0 {name=l30 sig_type=std_logic lab=IS1}
T {pair B, drains crossed} 2030 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -300 0 1 {name=B2 model=sg13_lv_nmos spiceprefix=X w=108u l=0.3u ng=12 m=1}
C {lab_pin.sym} 2320 -300 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 -300 0 1 {name=l32 sig_type=std_logic lab=V2}
T {as XB1} 2310 -260 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -120 0 0 {name=TA model=sg13_lv_nmos spiceprefix=X w=12u l=1u ng=12 m=1}
C {lab_pin.sym} 1640 -120 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -120 0 0 {name=l34 sig_type=std_logic lab=VTN}
T {I_T0 = 72 Iu = 64.8 uA from
IREF, twelve tail units} 1710 -145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -120 0 0 {name=TB model=sg13_lv_nmos spiceprefix=X w=12u l=1u ng=12 m=1}
C {lab_pin.sym} 2240 -120 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 -120 0 0 {name=l36 sig_type=std_logic lab=VTN}
T {as XTA} 2310 -145 0 0 0.2 0.2 {layer=8}

N 1420 -270 1420 -200 {}
N 1720 -270 1720 -200 {}
N 1300 -200 1720 -200 {}
N 1640 -150 1640 -200 {}
N 1640 -90 1640 0 {}
N 2020 -270 2020 -200 {}
N 2320 -270 2320 -200 {}
N 1900 -200 2320 -200 {}
N 2240 -150 2240 -200 {}
N 2240 -90 2240 0 {}
N 1420 -330 1420 -520 {}
N 1420 -520 2600 -520 {}
N 2320 -330 2320 -520 {}
N 1720 -330 1720 -560 {}
N 2020 -330 2020 -560 {}
N 1720 -560 2600 -560 {}

C {sg13g2_pr/cap_cpara.sym} 200 -450 0 0 {name=W1 model=cparasitic spiceprefix=X C=20f}
T {IS1 line to three gates} 210 -400 0 0 0.2 0.2 {layer=8}
N 200 -420 200 0 {}
C {sg13g2_pr/cap_cpara.sym} 560 270 0 0 {name=W2 model=cparasitic spiceprefix=X C=20f}
T {V2 line} 570 320 0 0 0.2 0.2 {layer=8}
N 560 300 560 700 {}
C {sg13g2_pr/cap_cpara.sym} 1480 -170 0 0 {name=W3 model=cparasitic spiceprefix=X C=10f}
T {tail A} 1490 -120 0 0 0.2 0.2 {layer=8}
N 1480 -140 1480 0 {}
C {sg13g2_pr/cap_cpara.sym} 2080 -170 0 0 {name=W4 model=cparasitic spiceprefix=X C=10f}
T {tail B} 2090 -120 0 0 0.2 0.2 {layer=8}
N 2080 -140 2080 0 {}
C {sg13g2_pr/cap_cpara.sym} 500 -170 0 0 {name=W5 model=cparasitic spiceprefix=X C=10f}
T {shared source} 510 -120 0 0 0.2 0.2 {layer=8}
N 500 -140 500 0 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -560 0 0 {name=W6 model=cparasitic spiceprefix=X C=10f}
T {complementary copy line} 1210 -510 0 0 0.2 0.2 {layer=8}
N 1200 -530 1200 0 {}

C {lab_wire.sym} 420 -360 3 1 {name=l37 sig_type=std_logic lab=D1D}
C {lab_wire.sym} 820 -360 3 1 {name=l38 sig_type=std_logic lab=D2D}
C {lab_wire.sym} 820 -480 3 1 {name=l39 sig_type=std_logic lab=T2}
C {lab_wire.sym} 760 -200 0 0 {name=l40 sig_type=std_logic lab=L}
