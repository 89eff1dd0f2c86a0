v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {servo.sch  Auto-zeroed DC servo on the output offset} 0 -1300 0 0 0.45 0.45 {layer=4}
T {The pair senses OUTP and OUTN through XRSP and XRSN. Its drain currents are copied at about 1/4
and meet at O through the NMOS mirror, so O carries their difference. XSW closes while AZ is high
and the OTA is on, in the hold at code 63, and the difference integrates on XCH and XCH2 through XRZ.
With XSW open, H holds its level, and XSWB ties O to the follower's output OB, which sits at H:
O neither rails nor shares its charge with H when XSW closes. Every device on H or HM leaks into it
between the holds, 21 pA at ff, 1.32 V, 85 C as drawn, so a hold of 20 us a 100 us line keeps H
within 1 mV of its null.
H and the reference VR drive a degenerated PMOS pair that steers one fold-source unit a side
between I3N and I3P, which trims the offset at the folded nodes. VR sits one steering VSG below
the 0.25 V drop of XRR, so with H equal to VR each unit stays on its own side.

Stack at ss_cold, 1.08 V, code 63: I3N 0.665, SA 0.713, SB 0.768, H 0.159, VR 0.266.
Stack at ff_hot, 1.08 V, code 63: I3N 0.745, SA 0.900, SB 0.891, H 0.564, VR 0.546.
In the THD transient the units sit 0.10 to 0.11 V inside triode at ff_hot and XTA 82 mV at ss_cold
(failure 46); a unit and its steering device share VDD less the fold node, 0.33 to 0.42 V.} 0 -1240 0 0 0.25 0.25 {layer=8}
T {sense resistors} 160 40 0 0 0.3 0.3 {layer=4}
T {sensing pair and loads} 520 40 0 0 0.3 0.3 {layer=4}
T {output copies and mirror} 1140 40 0 0 0.3 0.3 {layer=4}
T {integrate switch and hold} 1700 40 0 0 0.3 0.3 {layer=4}
T {reference} 2040 40 0 0 0.3 0.3 {layer=4}
T {fold-source slice steering} 2460 40 0 0 0.3 0.3 {layer=4}

C {iopin.sym} 0 -1000 0 1 {name=p0 lab=VDD}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VSS}
C {ipin.sym} 100 -760 0 0 {name=p2 lab=OUTP}
C {ipin.sym} 100 -800 0 0 {name=p3 lab=OUTN}
C {opin.sym} 2840 -600 0 0 {name=p4 lab=I3P}
C {opin.sym} 2520 -600 0 0 {name=p5 lab=I3N}
C {ipin.sym} 7300 -1000 0 0 {name=p6 lab=AZ}
C {ipin.sym} 100 -300 0 0 {name=p7 lab=VBN}
C {ipin.sym} 100 -260 0 0 {name=p8 lab=VBP}

N 0 -1000 3000 -1000 {}
N 0 0 3000 0 {}

C {sg13g2_pr/rppd.sym} 300 -680 0 0 {name=RSP model=rppd spiceprefix=X body=VSS w=0.5u l=200u m=1 b=0}
T {about 100 kohm, so the pair's gate
adds under 0.1 % to the load
at 100 kHz} 280 -720 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 400 -680 0 0 {name=RSN model=rppd spiceprefix=X body=VSS w=0.5u l=200u m=1 b=0}
T {as XRSP, on OUTN} 420 -720 0 0 0.2 0.2 {layer=8}
N 100 -760 300 -760 {}
N 300 -760 300 -710 {}
N 100 -800 400 -800 {}
N 400 -800 400 -710 {}
N 300 -650 300 -500 {}
N 300 -500 580 -500 {}
N 400 -650 400 -600 {}
N 400 -600 840 -600 {}
N 840 -600 840 -500 {}
N 840 -500 880 -500 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=SA model=sg13_lv_nmos spiceprefix=X w=20u l=10u ng=1 m=1}
C {lab_pin.sym} 620 -500 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {200 um2 in weak inversion, so the
mismatch (3.9 mV um) is near 0.4 mV
sigma, 0.2 uA at the output} 640 -460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -500 0 0 {name=SB model=sg13_lv_nmos spiceprefix=X w=20u l=10u ng=1 m=1}
C {lab_pin.sym} 920 -500 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {as XSA} 960 -525 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -300 0 0 {name=ST model=sg13_lv_nmos spiceprefix=X w=0.5u l=60u ng=1 m=1}
C {lab_pin.sym} 780 -300 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {tail, about 120 nA at tt. Its gm sets
the servo corner, about 1 to 4 kHz over
the corners at code 63 (row limit 10 kHz)} 850 -325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=PA model=sg13_lv_pmos spiceprefix=X w=8u l=20u ng=1 m=1}
C {lab_pin.sym} 620 -900 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {diode load,
long for matching} 640 -960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -900 0 1 {name=PB model=sg13_lv_pmos spiceprefix=X w=8u l=20u ng=1 m=1}
C {lab_pin.sym} 920 -900 0 0 {name=l5 sig_type=std_logic lab=VDD}
T {as XPA} 880 -960 0 1 0.2 0.2 {layer=8}
N 100 -300 740 -300 {}
N 620 -470 620 -400 {}
N 620 -400 780 -400 {}
N 780 -400 920 -400 {}
N 920 -400 920 -470 {}
N 780 -400 780 -330 {}
C {lab_pin.sym} 780 -270 0 1 {name=lpd120 sig_type=std_logic lab=TE}
N 620 -930 620 -1000 {}
N 920 -930 920 -1000 {}
N 580 -900 560 -900 {}
N 560 -900 560 -840 {}
N 560 -840 620 -840 {}
N 620 -870 620 -840 {}
N 620 -840 620 -530 {}
N 960 -900 980 -900 {}
N 980 -900 980 -820 {}
N 980 -820 920 -820 {}
N 920 -870 920 -820 {}
N 920 -820 920 -530 {}
N 620 -840 1160 -840 {}
N 980 -820 1460 -820 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=QA1 model=sg13_lv_pmos spiceprefix=X w=2u l=15u ng=1 m=1}
C {lab_pin.sym} 1220 -900 0 1 {name=l6 sig_type=std_logic lab=VDD}
T {self-cascoded copy at about 1/4. The
OTA's gain near 600 keeps its input
error under 1 mV wherever H sits} 1260 -960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -760 0 0 {name=QA2 model=sg13_lv_pmos spiceprefix=X w=8u l=5u ng=1 m=1}
C {lab_pin.sym} 1220 -760 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {cascode half of the copy} 1240 -700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -900 0 0 {name=QB1 model=sg13_lv_pmos spiceprefix=X w=2u l=15u ng=1 m=1}
C {lab_pin.sym} 1520 -900 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {as XQA1} 1560 -925 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -760 0 0 {name=QB2 model=sg13_lv_pmos spiceprefix=X w=8u l=5u ng=1 m=1}
C {lab_pin.sym} 1520 -760 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {as XQA2} 1560 -785 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=NA2 model=sg13_lv_nmos spiceprefix=X w=4u l=10u ng=1 m=1}
C {lab_pin.sym} 1220 -300 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {diode, cascode half} 1260 -325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=NA1 model=sg13_lv_nmos spiceprefix=X w=1u l=30u ng=1 m=1}
C {lab_pin.sym} 1220 -160 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {self-cascoded mirror,
long for the same gain} 1260 -185 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=NB2 model=sg13_lv_nmos spiceprefix=X w=4u l=10u ng=1 m=1}
C {lab_pin.sym} 1520 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {as XNA2, into O} 1560 -325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -160 0 0 {name=NB1 model=sg13_lv_nmos spiceprefix=X w=1u l=30u ng=1 m=1}
C {lab_pin.sym} 1520 -160 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {as XNA1} 1560 -185 0 0 0.2 0.2 {layer=8}
N 1220 -930 1220 -1000 {}
N 1220 -870 1220 -790 {}
N 1180 -900 1160 -900 {}
N 1160 -900 1160 -840 {}
N 1160 -840 1160 -760 {}
N 1160 -760 1180 -760 {}
N 1520 -930 1520 -1000 {}
N 1520 -870 1520 -790 {}
N 1480 -900 1460 -900 {}
N 1460 -900 1460 -820 {}
N 1460 -820 1460 -760 {}
N 1460 -760 1480 -760 {}
N 1220 -730 1220 -400 {}
N 1220 -400 1220 -330 {}
N 1220 -400 1160 -400 {}
N 1160 -400 1160 -300 {}
N 1160 -300 1160 -160 {}
N 1160 -160 1180 -160 {}
N 1160 -300 1180 -300 {}
N 1220 -400 1460 -400 {}
N 1460 -400 1460 -300 {}
N 1460 -300 1460 -160 {}
N 1460 -160 1480 -160 {}
N 1460 -300 1480 -300 {}
N 1220 -270 1220 -190 {}
N 1220 -130 1220 0 {}
N 1520 -270 1520 -190 {}
N 1520 -130 1520 0 {}
N 1520 -730 1520 -620 {}
N 1520 -620 1520 -330 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -560 0 0 {name=SW model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1820 -560 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {integrates while AZ is high and
the OTA is on (AZG). Small, so its
charge moves H under 0.1 mV} 1860 -585 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1820 -390 0 0 {name=RZ model=rppd spiceprefix=X body=VSS w=0.5u l=193u m=1 b=0}
C {sg13g2_pr/cap_cmim.sym} 1820 -300 0 0 {name=CH model=cap_cmim spiceprefix=X w=80u l=80u m=1}
C {sg13g2_pr/cap_cmim.sym} 1900 -300 0 0 {name=CH2 model=cap_cmim spiceprefix=X w=80u l=80u m=1}
C {lab_wire.sym} 1860 -330 0 0 {name=l50 sig_type=std_logic lab=HC}
C {sg13g2_pr/cap_cmim.sym} 1960 -390 0 0 {name=CF model=cap_cmim spiceprefix=X w=36u l=36u m=1}
T {2 pF: XRZ's
noise filter} 1975 -170 0 0 0.2 0.2 {layer=8}
T {about 100 kohm: a zero near 80 kHz
on the OTA's mirror poles, so the
gain at 100 kHz moves under 0.04 dB} 1795 -435 0 1 0.2 0.2 {layer=8}
T {XCH and XCH2, 20 pF: hold
the correction between holds} 1795 -255 0 1 0.2 0.2 {layer=8}
N 1520 -620 1820 -620 {}
N 1820 -620 1820 -590 {}
C {lab_pin.sym} 1780 -560 0 0 {name=l14g sig_type=std_logic lab=AZG}
N 1820 -480 1820 -420 {}
N 1820 -360 1820 -330 {}
N 1820 -270 1820 0 {}
N 1820 -330 1900 -330 {}
N 1900 -270 1900 0 {}
N 1960 -480 1960 -420 {}
N 1960 -360 1960 0 {}
N 1820 -480 1960 -480 {}
N 1960 -480 1960 -640 {}
N 1960 -640 2440 -640 {}
N 2440 -640 2440 -700 {}
N 2440 -700 2480 -700 {}

C {sg13g2_pr/rppd.sym} 2120 -900 0 0 {name=RR model=rppd spiceprefix=X body=VSS w=0.5u l=470u m=1 b=0}
T {about 240 kohm, drops 0.25 V,
the room the slice units keep} 2100 -935 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -780 0 0 {name=RT model=sg13_lv_pmos spiceprefix=X w=2.6u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2120 -780 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {replica of XTB at its density,
so VR tracks one steering VSG
below the drop at every corner} 2040 -800 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=RS model=sg13_lv_nmos spiceprefix=X w=1u l=12u ng=1 m=1}
C {lab_pin.sym} 2080 -300 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 -300 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {about 1 uA} 2160 -325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2240 -450 0 0 {name=CR model=cap_cmim spiceprefix=X w=40u l=40u m=1}
T {filters the reference's
noise ahead of XTB} 2270 -460 0 0 0.2 0.2 {layer=8}
N 2120 -930 2120 -1000 {}
N 2120 -870 2120 -810 {}
N 2080 -780 2060 -780 {}
N 2060 -780 2060 -700 {}
N 2060 -700 2120 -700 {}
N 2120 -700 2120 -520 {}
N 2120 -520 2120 -330 {}
N 2120 -270 2120 0 {}
N 2120 -520 2240 -520 {}
N 2240 -520 2240 -480 {}
N 2240 -420 2240 0 {}
N 2240 -520 2780 -520 {}
N 2780 -520 2780 -700 {}
N 2780 -700 2800 -700 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -900 0 0 {name=UA model=sg13_lv_pmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 2480 -900 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2520 -900 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {one unit from XJN} 2460 -950 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 -900 0 0 {name=UB model=sg13_lv_pmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 2800 -900 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2840 -900 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {one unit from XJP} 2880 -925 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2680 -800 3 0 {name=RD model=rppd spiceprefix=X body=VSS w=0.5u l=58u m=1 b=0}
T {about 30 kohm, about +-5 uA for
+-0.2 V on H, with less noise
than an undegenerated pair} 2600 -790 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -700 0 0 {name=TA model=sg13_lv_pmos spiceprefix=X w=20u l=0.5u ng=4 m=1}
C {lab_pin.sym} 2520 -700 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {steers into I3N (FN), wide
to need under 0.1 V} 2460 -760 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 -700 0 0 {name=TB model=sg13_lv_pmos spiceprefix=X w=20u l=0.5u ng=4 m=1}
C {lab_pin.sym} 2840 -700 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {as XTA, into I3P} 2880 -725 0 0 0.2 0.2 {layer=8}
N 2520 -930 2520 -1000 {}
N 2840 -930 2840 -1000 {}
N 2520 -870 2520 -800 {}
N 2520 -800 2520 -730 {}
N 2840 -870 2840 -800 {}
N 2840 -800 2840 -730 {}
N 2520 -800 2650 -800 {}
N 2710 -800 2840 -800 {}
N 2520 -670 2520 -600 {}
N 2840 -670 2840 -600 {}

C {lab_wire.sym} 440 -500 0 0 {name=l24 sig_type=std_logic lab=SP}
C {lab_wire.sym} 500 -600 0 0 {name=l25 sig_type=std_logic lab=SN}
C {lab_wire.sym} 700 -400 0 0 {name=l26 sig_type=std_logic lab=TS}
C {lab_wire.sym} 620 -640 3 0 {name=l27 sig_type=std_logic lab=DA}
C {lab_wire.sym} 920 -640 3 0 {name=l28 sig_type=std_logic lab=DB}
C {lab_wire.sym} 1220 -850 3 0 {name=l29 sig_type=std_logic lab=QA}
C {lab_wire.sym} 1520 -850 3 0 {name=l30 sig_type=std_logic lab=QB}
C {lab_wire.sym} 1220 -560 3 0 {name=l31 sig_type=std_logic lab=NA}
C {lab_wire.sym} 1220 -220 3 0 {name=l32 sig_type=std_logic lab=NXA}
C {lab_wire.sym} 1520 -220 3 0 {name=l33 sig_type=std_logic lab=NXB}
C {lab_wire.sym} 1660 -620 0 0 {name=l34 sig_type=std_logic lab=O}
C {lab_wire.sym} 2060 -640 0 0 {name=l35 sig_type=std_logic lab=H}
C {lab_wire.sym} 2400 -520 0 0 {name=l36 sig_type=std_logic lab=VR}
C {lab_wire.sym} 2120 -840 3 0 {name=l37 sig_type=std_logic lab=RR}
C {lab_wire.sym} 2580 -800 0 0 {name=l38 sig_type=std_logic lab=SA}
C {lab_wire.sym} 2780 -800 0 0 {name=l39 sig_type=std_logic lab=SB}
T {wire loads} 3100 40 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 3120 -200 0 0 {name=W1 model=cparasitic spiceprefix=X C=15f}
C {lab_pin.sym} 3120 -260 0 0 {name=lw1 sig_type=std_logic lab=I3N}
N 3120 -260 3120 -230 {}
C {lab_pin.sym} 3120 -140 0 0 {name=lv1 sig_type=std_logic lab=VSS}
N 3120 -170 3120 -140 {}
T {route to the core} 3130 -330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 3290 -200 0 0 {name=W2 model=cparasitic spiceprefix=X C=15f}
C {lab_pin.sym} 3290 -260 0 0 {name=lw2 sig_type=std_logic lab=I3P}
N 3290 -260 3290 -230 {}
C {lab_pin.sym} 3290 -140 0 0 {name=lv2 sig_type=std_logic lab=VSS}
N 3290 -170 3290 -140 {}
T {as W1} 3300 -360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 3460 -200 0 0 {name=W3 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 3460 -260 0 0 {name=lw3 sig_type=std_logic lab=SA}
N 3460 -260 3460 -230 {}
C {lab_pin.sym} 3460 -140 0 0 {name=lv3 sig_type=std_logic lab=VSS}
N 3460 -170 3460 -140 {}
T {steering source} 3470 -330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 3630 -200 0 0 {name=W4 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 3630 -260 0 0 {name=lw4 sig_type=std_logic lab=SB}
N 3630 -260 3630 -230 {}
C {lab_pin.sym} 3630 -140 0 0 {name=lv4 sig_type=std_logic lab=VSS}
N 3630 -170 3630 -140 {}
T {as W3} 3640 -360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 3800 -200 0 0 {name=W5 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 3800 -260 0 0 {name=lw5 sig_type=std_logic lab=H}
N 3800 -260 3800 -230 {}
C {lab_pin.sym} 3800 -140 0 0 {name=lv5 sig_type=std_logic lab=VSS}
N 3800 -170 3800 -140 {}
T {hold node} 3810 -330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 3970 -200 0 0 {name=W6 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 3970 -260 0 0 {name=lw6 sig_type=std_logic lab=O}
N 3970 -260 3970 -230 {}
C {lab_pin.sym} 3970 -140 0 0 {name=lv6 sig_type=std_logic lab=VSS}
N 3970 -170 3970 -140 {}
T {OTA output} 3980 -360 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1820 -530 0 1 {name=lpd131 sig_type=std_logic lab=HM}
C {lab_pin.sym} 1820 -480 0 1 {name=lpd132 sig_type=std_logic lab=H}
T {power-down and wake-up} 4200 -1100 0 0 0.3 0.3 {layer=4}
C {ipin.sym} 4200 -1000 0 0 {name=p9 lab=PWRDN}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -800 0 0 {name=STE model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 4320 -830 0 1 {name=lpd21 sig_type=std_logic lab=TE}
C {lab_pin.sym} 4320 -770 0 1 {name=lpd22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4280 -800 0 0 {name=lpd23 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4320 -800 0 1 {name=lpd24 sig_type=std_logic lab=VSS}
T {switch in XST's source: the OTA stays off while
down and until DL crosses, about 2 us after PWRDN
falls, and XSW stays open with it (AZG), so the
channel's wake-up transient never reaches H. The
OTA then wakes slowly on its own 120 nA tail.} 4360 -825 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -500 0 0 {name=DS model=sg13_lv_pmos spiceprefix=X w=0.5u l=20u ng=1 m=1}
C {lab_pin.sym} 4320 -530 0 1 {name=lpd25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4320 -470 0 1 {name=lpd26 sig_type=std_logic lab=DL}
C {lab_pin.sym} 4280 -500 0 0 {name=lpd27 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4320 -500 0 1 {name=lpd28 sig_type=std_logic lab=VDD}
T {about 0.1 uA from VBP charges XDC once
the bias is back; off while down (VBP at VDD)} 4360 -525 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -250 0 0 {name=DR model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 4320 -280 0 1 {name=lpd29 sig_type=std_logic lab=DL}
C {lab_pin.sym} 4320 -220 0 1 {name=lpd30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4280 -250 0 0 {name=lpd31 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 4320 -250 0 1 {name=lpd32 sig_type=std_logic lab=VSS}
T {empties XDC while down} 4360 -275 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 4800 -400 0 0 {name=DC model=cap_cmim spiceprefix=X w=20u l=20u m=1}
C {lab_pin.sym} 4800 -430 0 1 {name=lpd33 sig_type=std_logic lab=DL}
C {lab_pin.sym} 4800 -370 0 1 {name=lpd34 sig_type=std_logic lab=VSS}
T {0.6 pF: DL reaches the
inverter's threshold about
2 us after PWRDN falls, once
the channel's offset is back
under 0.3 uA} 4840 -425 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -800 0 0 {name=E1P model=sg13_lv_pmos spiceprefix=X w=0.3u l=1u ng=1 m=1}
C {lab_pin.sym} 5220 -830 0 1 {name=lpd35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5220 -770 0 1 {name=lpd36 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 5180 -800 0 0 {name=lpd37 sig_type=std_logic lab=DL}
C {lab_pin.sym} 5220 -800 0 1 {name=lpd38 sig_type=std_logic lab=VDD}
T {XE1P, XE1N: long, so the slow ramp at DL
draws little through the pair} 5260 -825 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -500 0 0 {name=E1N model=sg13_lv_nmos spiceprefix=X w=0.3u l=1u ng=1 m=1}
C {lab_pin.sym} 5220 -530 0 1 {name=lpd39 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 5220 -470 0 1 {name=lpd40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5180 -500 0 0 {name=lpd41 sig_type=std_logic lab=DL}
C {lab_pin.sym} 5220 -500 0 1 {name=lpd42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -800 0 0 {name=E2P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 5620 -830 0 1 {name=lpd43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5620 -770 0 1 {name=lpd44 sig_type=std_logic lab=EN}
C {lab_pin.sym} 5580 -800 0 0 {name=lpd45 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 5620 -800 0 1 {name=lpd46 sig_type=std_logic lab=VDD}
T {XE2P, XE2N: restores
the edge, drives XSTE} 5660 -825 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -500 0 0 {name=E2N model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 5620 -530 0 1 {name=lpd47 sig_type=std_logic lab=EN}
C {lab_pin.sym} 5620 -470 0 1 {name=lpd48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5580 -500 0 0 {name=lpd49 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 5620 -500 0 1 {name=lpd50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -750 0 1 {name=lpd101 sig_type=std_logic lab=VRD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -250 0 0 {name=IVP model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 5220 -280 0 1 {name=lpd102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5220 -220 0 1 {name=lpd103 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 5180 -250 0 0 {name=lpd104 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 5220 -250 0 1 {name=lpd105 sig_type=std_logic lab=VDD}
T {PWRDN inverted} 5260 -275 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 0 0 0 {name=IVN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 5220 -30 0 1 {name=lpd106 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 5220 30 0 1 {name=lpd107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5180 0 0 0 {name=lpd108 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 5220 0 0 1 {name=lpd109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -250 0 0 {name=HR model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 5620 -280 0 1 {name=lpd110 sig_type=std_logic lab=VRD}
C {lab_pin.sym} 5620 -220 0 1 {name=lpd111 sig_type=std_logic lab=VR}
C {lab_pin.sym} 5580 -250 0 0 {name=lpd112 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 5620 -250 0 1 {name=lpd113 sig_type=std_logic lab=VSS}
T {closes XRT's diode: open while down, so VR
holds on XCR; without it VR starts at VDD and
its 1 uA takes 2 us to bring it down} 5660 -275 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 0 0 0 {name=SWE model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.3u ng=1 m=1}
C {lab_pin.sym} 5620 -30 0 1 {name=lpd133 sig_type=std_logic lab=HM}
C {lab_pin.sym} 5620 30 0 1 {name=lpd134 sig_type=std_logic lab=H}
C {lab_pin.sym} 5580 0 0 0 {name=lpd135 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 5620 0 0 1 {name=lpd136 sig_type=std_logic lab=VSS}
T {hold switch for power-down, in series with XSW
(R28); XPHM holds its other side at VDD. Small:
while up its gate sits at VDD and leaks into H
by its area, about 3 pA at ff, 1.32 V, 85 C} 5660 -25 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 0 0 0 {name=PHM model=sg13_lv_pmos spiceprefix=X w=0.3u l=10u ng=1 m=1}
C {lab_pin.sym} 6020 -30 0 1 {name=lpd151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6020 30 0 1 {name=lpd152 sig_type=std_logic lab=HM}
C {lab_pin.sym} 5980 0 0 0 {name=lpd153 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 6020 0 0 1 {name=lpd154 sig_type=std_logic lab=VDD}
T {lifts HM to VDD while down, so XSWE sees
-0.5 V at its gate and leaks nothing from H.
XSW is open then (AZG), so O stays off HM.
Long: while up its off current flows into H,
about 10 pA at ff, 1.32 V, 85 C} 6060 -25 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -800 0 0 {name=DF model=sg13_lv_pmos spiceprefix=X w=0.3u l=2u ng=1 m=1}
C {lab_pin.sym} 4820 -830 0 1 {name=lpd191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 -770 0 1 {name=lpd192 sig_type=std_logic lab=DL}
C {lab_pin.sym} 4780 -800 0 0 {name=lpd193 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 4820 -800 0 1 {name=lpd194 sig_type=std_logic lab=VDD}
T {latches DL high once it crosses, so DL
is a firm node in the operating point;
weak, so XDR still empties XDC} 4860 -825 0 0 0.2 0.2 {layer=8}
T {O held at H while XSW is open} 6400 -1100 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 6700 -900 0 0 {name=BT model=sg13_lv_pmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_pin.sym} 6720 -930 0 1 {name=lb1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6680 -900 0 0 {name=lb2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 6720 -900 0 1 {name=lb3 sig_type=std_logic lab=VDD}
T {tail, about 0.2 uA from VBP: more than the
OTA's output current at O, so the follower
holds O wherever the OTA pushes; off while
down (VBP at VDD)} 6760 -925 0 0 0.2 0.2 {layer=8}
N 6720 -870 6720 -800 {}
N 6620 -800 6720 -800 {}
N 6720 -800 6820 -800 {}
N 6620 -800 6620 -730 {}
N 6820 -800 6820 -730 {}
C {lab_wire.sym} 6670 -800 0 0 {name=lb4 sig_type=std_logic lab=BS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -700 0 0 {name=BA model=sg13_lv_pmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 6580 -700 0 0 {name=lb5 sig_type=std_logic lab=H}
C {lab_pin.sym} 6620 -700 0 1 {name=lb6 sig_type=std_logic lab=VDD}
T {PMOS pair, so its input reaches H at 0.16 V
(ss_cold); its offset of a few mV leaves
O's 20 fF, shared into 21 pF, under 10 uV} 6300 -690 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 6840 -700 0 1 {name=BB model=sg13_lv_pmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 6820 -700 0 0 {name=lb7 sig_type=std_logic lab=VDD}
T {as XBA, its gate on its drain:
a unity-gain follower} 6920 -725 0 0 0.2 0.2 {layer=8}
N 6620 -670 6620 -520 {}
N 6620 -520 6620 -430 {}
N 6720 -520 6620 -520 {}
N 6720 -400 6720 -520 {}
C {lab_wire.sym} 6670 -520 0 0 {name=lb8 sig_type=std_logic lab=BD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6640 -400 0 1 {name=BM1 model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {lab_pin.sym} 6620 -400 0 0 {name=lb9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6620 -370 0 0 {name=lb10 sig_type=std_logic lab=VSS}
T {mirror load, short enough that
its pole stays above the
follower's own} 6300 -390 0 1 0.2 0.2 {layer=8}
N 6660 -400 6720 -400 {}
N 6720 -400 6780 -400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 -400 0 0 {name=BM2 model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {lab_pin.sym} 6820 -400 0 1 {name=lb11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6820 -370 0 1 {name=lb12 sig_type=std_logic lab=VSS}
T {as XBM1} 6860 -375 0 0 0.2 0.2 {layer=8}
N 6820 -670 6820 -560 {}
N 6820 -560 6820 -430 {}
N 6860 -700 6900 -700 {}
N 6900 -700 6900 -560 {}
N 6900 -560 6820 -560 {}
N 6900 -560 7120 -560 {}
N 7120 -560 7120 -530 {}
C {lab_wire.sym} 7000 -560 0 0 {name=lb13 sig_type=std_logic lab=OB}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 -500 0 0 {name=SWB model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 7120 -470 0 1 {name=lb14 sig_type=std_logic lab=O}
C {lab_pin.sym} 7080 -500 0 0 {name=lb15 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 7120 -500 0 1 {name=lb16 sig_type=std_logic lab=VSS}
T {ties O to OB while XSW is open;
as XSW, small} 7160 -525 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 7500 -800 0 0 {name=AIP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 7520 -830 0 1 {name=lb17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7480 -800 0 0 {name=lb18 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 7520 -800 0 1 {name=lb19 sig_type=std_logic lab=VDD}
T {AZB = not (AZ and EN): XSWB's gate.
XSW closes only once EN has started
the OTA and the follower holds O at H,
so O never joins H while down and
none of its charge reaches H at the
wake-up. Minimum size} 7560 -825 0 0 0.2 0.2 {layer=8}
N 7520 -770 7520 -650 {}
N 7520 -650 7520 -530 {}
C {lab_pin.sym} 7520 -650 0 1 {name=lb20 sig_type=std_logic lab=AZB}
C {sg13g2_pr/sg13_lv_nmos.sym} 7500 -500 0 0 {name=AIN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 7480 -500 0 0 {name=lb21 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 7520 -500 0 1 {name=lb23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 -800 0 0 {name=AEP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 7720 -830 0 1 {name=lb24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7680 -800 0 0 {name=lb25 sig_type=std_logic lab=EN}
C {lab_pin.sym} 7720 -800 0 1 {name=lb26 sig_type=std_logic lab=VDD}
N 7720 -770 7720 -650 {}
N 7520 -650 7720 -650 {}
N 7520 -470 7520 -330 {}
C {lab_wire.sym} 7520 -400 0 0 {name=lb27 sig_type=std_logic lab=AX}
C {sg13g2_pr/sg13_lv_nmos.sym} 7500 -300 0 0 {name=AEN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 7480 -300 0 0 {name=lb28 sig_type=std_logic lab=EN}
C {lab_pin.sym} 7520 -270 0 1 {name=lb29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7520 -300 0 1 {name=lb30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7900 -800 0 0 {name=AGP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 7920 -830 0 1 {name=lb31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7880 -800 0 0 {name=lb32 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 7920 -800 0 1 {name=lb33 sig_type=std_logic lab=VDD}
N 7920 -770 7920 -530 {}
C {lab_pin.sym} 7920 -650 0 1 {name=lb34 sig_type=std_logic lab=AZG}
C {sg13g2_pr/sg13_lv_nmos.sym} 7900 -500 0 0 {name=AGN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 7880 -500 0 0 {name=lb35 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 7920 -470 0 1 {name=lb36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7920 -500 0 1 {name=lb37 sig_type=std_logic lab=VSS}
T {AZG: XSW's gate,
minimum size: it drives
one 0.25 um2 gate} 7960 -675 0 0 0.2 0.2 {layer=8}
