v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac.sch  6-bit PMOS current-steering DAC for the multiplier tails} 0 -1300 0 0 0.45 0.45 {layer=4}
T {IREF (30 uA in) sets Iu = 0.9 uA through 50:6 NMOS and 4:1 PMOS unit ratios, 1.5 IREF/50, so x = I2/(2 IB)
holds with the bias cell's 1.5 IB (failure 28). The NMOS mirror is a self-cascode: the wide upper device holds the
long lower one at a fixed drain voltage, so the ratio stays within 1% while PG moves with the supply. Each group's
switch pair works as its cascode, and the skewed drivers turn a switch on fast and off slowly, so a group never floats.
VTN is the gate line of the multiplier's pair tails: an NMOS tail unit (w=1u l=1u) on it sinks 6 Iu, so a tail of
12 units carries I_T0 = 72 Iu. The diode's noise and mismatch reach both tails alike, which the differential readout
cancels, so it is small; its line is filtered at 80 kHz.
The unit array is xschem/dac_array.sch, written by xschem/dac_array.py.

Unit stack at ss_cold, 1.08 V, output 0.45 V: PG 0.53, C 0.61, unit VSD 0.47.
Unit stack at ff_hot, 1.08 V, output 0.45 V: PG 0.66, C 0.52, unit VSD 0.56.
Iu moves under 0.1% as the outputs go from 0.30 to 0.45 V, at every corner.
XST, always on, runs 17 mV (ss_cold) and 43 mV (ff_hot) under vdss as a switch; XNR and XNM sit under their
self-cascode by design (failure 36).} 0 -1240 0 0 0.25 0.25 {layer=8}
T {reference} 300 -60 0 0 0.3 0.3 {layer=4}
T {unit array} 1420 -60 0 0 0.3 0.3 {layer=4}
T {tail line} 1500 740 0 0 0.3 0.3 {layer=4}

C {iopin.sym} 0 -900 0 1 {name=p0 lab=VDD}
C {iopin.sym} 0 -100 0 1 {name=p1 lab=VSS}
C {ipin.sym} 100 -500 0 0 {name=p2 lab=IREF}
C {ipin.sym} 100 -340 0 0 {name=p3 lab=D0}
C {ipin.sym} 100 -300 0 0 {name=p4 lab=D1}
C {ipin.sym} 100 -260 0 0 {name=p5 lab=D2}
C {ipin.sym} 100 -220 0 0 {name=p6 lab=D3}
C {ipin.sym} 100 -180 0 0 {name=p7 lab=D4}
C {ipin.sym} 100 -140 0 0 {name=p8 lab=D5}
C {opin.sym} 2400 -490 0 0 {name=p9 lab=I2P}
C {opin.sym} 2400 -410 0 0 {name=p10 lab=I2N}
C {opin.sym} 2400 510 0 0 {name=p11 lab=VTN}

N 0 -900 2400 -900 {}
N 0 -100 2400 -100 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 380 -250 0 0 {name=NR model=sg13_lv_nmos spiceprefix=X w=75u l=9u ng=50 m=1}
C {lab_pin.sym} 400 -250 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {50 units of 0.6 uA, 13.5 um2
each for ratio matching} 470 -275 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -400 0 0 {name=NRC model=sg13_lv_nmos spiceprefix=X w=400u l=2u ng=50 m=1}
C {lab_pin.sym} 400 -400 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {upper self-cascode, 24 times
the W/L of the lower} 470 -425 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -250 0 0 {name=NM model=sg13_lv_nmos spiceprefix=X w=9u l=9u ng=6 m=1}
C {lab_pin.sym} 800 -250 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {6 units: 3.6 uA into the PMOS
diode, 0.9 uA a PMOS unit} 870 -275 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -400 0 0 {name=NMC model=sg13_lv_nmos spiceprefix=X w=48u l=2u ng=6 m=1}
C {lab_pin.sym} 800 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {holds NY at NX over a 0.5 to
0.9 V swing of PG; 8 um a unit,
as XNM's} 870 -425 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -800 0 0 {name=PD model=sg13_lv_pmos spiceprefix=X w=8u l=4u ng=4 m=1}
C {lab_pin.sym} 800 -800 0 1 {name=l5 sig_type=std_logic lab=VDD}
T {4 units like the array's,
sets the shared gate line} 870 -825 0 0 0.2 0.2 {layer=8}

N 100 -500 720 -500 {}
N 400 -500 400 -430 {}
N 360 -400 320 -400 {}
N 360 -250 320 -250 {}
N 320 -500 320 -250 {}
N 400 -370 400 -280 {}
N 400 -220 400 -100 {}
N 760 -400 720 -400 {}
N 760 -250 720 -250 {}
N 720 -500 720 -250 {}
N 800 -370 800 -280 {}
N 800 -220 800 -100 {}
N 800 -900 800 -830 {}
N 800 -770 800 -430 {}
N 760 -800 740 -800 {}
N 740 -800 740 -700 {}
N 900 -610 1380 -610 {}

C {dac_array.sym} 1500 -450 0 0 {name=xarray}
C {lab_pin.sym} 1380 -530 0 0 {name=l6 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1380 -490 0 0 {name=l7 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1380 -450 0 0 {name=l8 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1380 -410 0 0 {name=l9 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1380 -370 0 0 {name=l10 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1380 -330 0 0 {name=l11 sig_type=std_logic lab=D5}
N 1500 -900 1500 -670 {}
N 1500 -230 1500 -100 {}
N 1620 -490 2400 -490 {}
N 1620 -410 2400 -410 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1580 200 0 0 {name=UT model=sg13_lv_pmos spiceprefix=X w=24u l=4u ng=12 m=1}
C {lab_pin.sym} 1600 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 200 0 0 {name=l13 sig_type=std_logic lab=PG}
T {12 units, 12 Iu into
the tail diode} 1670 175 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 330 0 0 {name=ST model=sg13_lv_pmos spiceprefix=X w=6u l=0.5u ng=3 m=1}
C {lab_pin.sym} 1600 330 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 330 0 0 {name=l15 sig_type=std_logic lab=PWRDN}
T {an on switch of 12 units,
so CT sits where the
array's C nodes do} 1670 305 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 520 0 0 {name=NT model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=2 m=1}
C {lab_pin.sym} 1600 520 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {two tail units at 6 Iu
each; 2.8 mV sigma,
common to both tails} 1620 590 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1900 430 0 0 {name=RT model=rppd spiceprefix=X body=VSS w=0.5u l=960u m=1 b=0}
T {490 kohm, with XCT
an 80 kHz corner} 1920 330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1900 590 0 0 {name=CT model=cap_cmim spiceprefix=X w=52u l=52u m=1}
T {4.1 pF} 1920 640 0 0 0.2 0.2 {layer=8}

C {lab_pin.sym} 1300 100 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 700 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 1300 100 2400 100 {}
N 1300 700 2400 700 {}
N 1600 100 1600 170 {}
N 1600 230 1600 300 {}
N 1600 360 1600 490 {}
N 1600 550 1600 700 {}
N 1560 520 1540 520 {}
N 1540 520 1540 440 {}
N 1540 440 1600 440 {}
N 1600 400 1700 400 {}
N 1900 460 1900 560 {}
N 1900 620 1900 700 {}
N 1900 510 2400 510 {}

C {sg13g2_pr/cap_cpara.sym} 1250 -580 0 0 {name=W1 model=cparasitic spiceprefix=X C=50f}
T {gate line across
80 units} 1240 -640 0 1 0.2 0.2 {layer=8}
N 1250 -550 1250 -100 {}
C {sg13g2_pr/cap_cpara.sym} 1900 -460 0 0 {name=W2 model=cparasitic spiceprefix=X C=20f}
T {output line to tail A} 1910 -520 0 0 0.2 0.2 {layer=8}
N 1900 -430 1900 -100 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -380 0 0 {name=W3 model=cparasitic spiceprefix=X C=20f}
T {output line to tail B} 2110 -320 0 0 0.2 0.2 {layer=8}
N 2100 -350 2100 -100 {}
C {sg13g2_pr/cap_cpara.sym} 200 -470 0 0 {name=W4 model=cparasitic spiceprefix=X C=10f}
T {reference pin line} 210 -410 0 0 0.2 0.2 {layer=8}
N 200 -440 200 -100 {}
C {sg13g2_pr/cap_cpara.sym} 1480 410 0 0 {name=W5 model=cparasitic spiceprefix=X C=5f}
T {tail diode} 1470 470 0 1 0.2 0.2 {layer=8}
N 1600 380 1480 380 {}
N 1480 440 1480 700 {}
C {sg13g2_pr/cap_cpara.sym} 2200 540 0 0 {name=W6 model=cparasitic spiceprefix=X C=50f}
T {tail line to the core} 2210 600 0 0 0.2 0.2 {layer=8}
N 2200 570 2200 700 {}

C {lab_wire.sym} 400 -320 3 1 {name=l19 sig_type=std_logic lab=NX}
C {lab_wire.sym} 800 -320 3 1 {name=l20 sig_type=std_logic lab=NY}
C {lab_wire.sym} 1100 -610 0 0 {name=l21 sig_type=std_logic lab=PG}
C {lab_wire.sym} 1600 265 3 1 {name=l22 sig_type=std_logic lab=CT}
C {lab_wire.sym} 1750 400 0 0 {name=l23 sig_type=std_logic lab=TD}
C {lab_pin.sym} 740 -700 0 0 {name=lpd83 sig_type=std_logic lab=PG}
C {lab_pin.sym} 900 -610 0 0 {name=lpd84 sig_type=std_logic lab=PG}
C {lab_pin.sym} 800 -770 0 1 {name=lpd85 sig_type=std_logic lab=PGD}
C {lab_pin.sym} 1700 400 0 1 {name=lpd86 sig_type=std_logic lab=TD}
C {lab_pin.sym} 1900 400 0 1 {name=lpd87 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1380 -290 0 0 {name=lpd88 sig_type=std_logic lab=PDB}
T {power-down and wake-up} 2700 -1100 0 0 0.3 0.3 {layer=4}
C {ipin.sym} 2700 -1000 0 0 {name=p12 lab=PWRDN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -800 0 0 {name=IVP model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2820 -830 0 1 {name=lpd89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -770 0 1 {name=lpd90 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2780 -800 0 0 {name=lpd91 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 2820 -800 0 1 {name=lpd92 sig_type=std_logic lab=VDD}
T {PWRDN inverted} 2860 -825 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -550 0 0 {name=IVN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2820 -580 0 1 {name=lpd93 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2820 -520 0 1 {name=lpd94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 -550 0 0 {name=lpd95 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 2820 -550 0 1 {name=lpd96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -800 0 0 {name=HP model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3220 -830 0 1 {name=lpd97 sig_type=std_logic lab=PGD}
C {lab_pin.sym} 3220 -770 0 1 {name=lpd98 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3180 -800 0 0 {name=lpd99 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3220 -800 0 1 {name=lpd100 sig_type=std_logic lab=VSS}
T {closes XPD's diode: open while down, so PG
holds on the units' 640 um2 of gate while
the units are off at their switches (R25)} 3260 -825 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -550 0 0 {name=HT model=sg13_lv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 3220 -580 0 1 {name=lpd101 sig_type=std_logic lab=TD}
C {lab_pin.sym} 3220 -520 0 1 {name=lpd102 sig_type=std_logic lab=TR}
C {lab_pin.sym} 3180 -550 0 0 {name=lpd103 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3220 -550 0 1 {name=lpd104 sig_type=std_logic lab=VSS}
T {opens the tail line's filter while
down: VTN holds on XCT (R25); 1 um
long, so it leaks little from VTN} 3260 -575 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -300 0 0 {name=BT model=sg13_lv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 3220 -330 0 1 {name=lpd105 sig_type=std_logic lab=TD}
C {lab_pin.sym} 3220 -270 0 1 {name=lpd106 sig_type=std_logic lab=VTN}
C {lab_pin.sym} 3180 -300 0 0 {name=lpd107 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 3220 -300 0 1 {name=lpd108 sig_type=std_logic lab=VSS}
T {bypasses XRT for about 2 us after
PWRDN falls, so VTN follows TD at once
(R25); long, as XHT} 3260 -325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=OSS model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2820 -130 0 1 {name=lpd109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -70 0 1 {name=lpd110 sig_type=std_logic lab=OS1}
C {lab_pin.sym} 2780 -100 0 0 {name=lpd111 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 2820 -100 0 1 {name=lpd112 sig_type=std_logic lab=VDD}
T {cuts XOS while down} 2860 -125 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 100 0 0 {name=OS model=sg13_lv_pmos spiceprefix=X w=0.5u l=20u ng=1 m=1}
C {lab_pin.sym} 2820 70 0 1 {name=lpd113 sig_type=std_logic lab=OS1}
C {lab_pin.sym} 2820 130 0 1 {name=lpd114 sig_type=std_logic lab=DL}
C {lab_pin.sym} 2780 100 0 0 {name=lpd115 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2820 100 0 1 {name=lpd116 sig_type=std_logic lab=VDD}
T {about 60 nA from the held PG
charges XOC after PWRDN falls} 2860 75 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 350 0 0 {name=OR model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2820 320 0 1 {name=lpd117 sig_type=std_logic lab=DL}
C {lab_pin.sym} 2820 380 0 1 {name=lpd118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 350 0 0 {name=lpd119 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 2820 350 0 1 {name=lpd120 sig_type=std_logic lab=VSS}
T {empties XOC while down} 2860 325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 3200 100 0 0 {name=OC model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 3200 70 0 1 {name=lpd121 sig_type=std_logic lab=DL}
C {lab_pin.sym} 3200 130 0 1 {name=lpd122 sig_type=std_logic lab=VSS}
T {0.15 pF: about
1.5 us at tt} 3240 75 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -100 0 0 {name=O1P model=sg13_lv_pmos spiceprefix=X w=0.3u l=1u ng=1 m=1}
C {lab_pin.sym} 3620 -130 0 1 {name=lpd123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 -70 0 1 {name=lpd124 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 3580 -100 0 0 {name=lpd125 sig_type=std_logic lab=DL}
C {lab_pin.sym} 3620 -100 0 1 {name=lpd126 sig_type=std_logic lab=VDD}
T {long: the slow ramp
at DL draws little} 3660 -125 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 150 0 0 {name=O1N model=sg13_lv_nmos spiceprefix=X w=0.3u l=1u ng=1 m=1}
C {lab_pin.sym} 3620 120 0 1 {name=lpd127 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 3620 180 0 1 {name=lpd128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 150 0 0 {name=lpd129 sig_type=std_logic lab=DL}
C {lab_pin.sym} 3620 150 0 1 {name=lpd130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 -100 0 0 {name=O2P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3970 -130 0 1 {name=lpd131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3970 -70 0 1 {name=lpd132 sig_type=std_logic lab=DLK}
C {lab_pin.sym} 3930 -100 0 0 {name=lpd133 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 3970 -100 0 1 {name=lpd134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 150 0 0 {name=O2N model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3970 120 0 1 {name=lpd135 sig_type=std_logic lab=DLK}
C {lab_pin.sym} 3970 180 0 1 {name=lpd136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3930 150 0 0 {name=lpd137 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 3970 150 0 1 {name=lpd138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -250 0 0 {name=N1P model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4320 -280 0 1 {name=lpd139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4320 -220 0 1 {name=lpd140 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 4280 -250 0 0 {name=lpd141 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 4320 -250 0 1 {name=lpd142 sig_type=std_logic lab=VDD}
T {BYP = NOR(PWRDN, DLK): high from
PWRDN falling until DL crosses} 4360 -275 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -50 0 0 {name=N2P model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4320 -80 0 1 {name=lpd143 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 4320 -20 0 1 {name=lpd144 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 4280 -50 0 0 {name=lpd145 sig_type=std_logic lab=DLK}
C {lab_pin.sym} 4320 -50 0 1 {name=lpd146 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 200 0 0 {name=N1N model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4320 170 0 1 {name=lpd147 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 4320 230 0 1 {name=lpd148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4280 200 0 0 {name=lpd149 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 4320 200 0 1 {name=lpd150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4650 200 0 0 {name=N2N model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4670 170 0 1 {name=lpd151 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 4670 230 0 1 {name=lpd152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4630 200 0 0 {name=lpd153 sig_type=std_logic lab=DLK}
C {lab_pin.sym} 4670 200 0 1 {name=lpd154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 350 0 0 {name=OF model=sg13_lv_pmos spiceprefix=X w=0.3u l=2u ng=1 m=1}
C {lab_pin.sym} 3220 320 0 1 {name=lpd195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 380 0 1 {name=lpd196 sig_type=std_logic lab=DL}
C {lab_pin.sym} 3180 350 0 0 {name=lpd197 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 3220 350 0 1 {name=lpd198 sig_type=std_logic lab=VDD}
T {latches DL high once it crosses, so DL
is a firm node in the operating point;
weak, so XOR still empties XOC} 3260 325 0 0 0.2 0.2 {layer=8}
