v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rgc.sch  Regulated-cascode input summing node and VS driver} 0 -1060 0 0 0.45 0.45 {layer=4}
T {S is held at VGS of the common-source amplifier XMA. XSS sinks the cascode's 2 IB, since the
differential feedback brings no DC to S. VS is the input of a half-size replica of the same
regulated cascode, so it sits at the level of S. The source's whole current returns through VS,
so the replica runs class A at 90 uA, nine times the 10 uA peak. IB here is the bias cell's
1.5 times the pin, 45 uA (failure 28).
SA, the amplifier's input, is joined to S above, so a bench can open the local loop there.

Stack at ss_cold, 1.08 V: S 0.38, VS 0.38, XMC drain 0.50, gate of XMC 0.82.
Stack at ff_hot, 1.08 V: S 0.28, VS 0.28, XMC drain 0.62, gate of XMC 0.53.
Row window, extracted core: XMC 1.5 mV under its saturation voltage at code 0 and 13 mV over at
code 63 at ss_cold; XSS and XRS keep 31 to 32 mV at ff_hot (failure 38).
XRF carries no DC, so DF sits at DC and XP2 keeps 0.33 V over its saturation
voltage at ss_cold and 0.28 V at ff_hot.} 0 -1000 0 0 0.25 0.25 {layer=8}
T {cascode and error amplifier} 440 -40 0 0 0.3 0.3 {layer=4}
T {signal mirror} 1500 -680 0 0 0.3 0.3 {layer=4}
T {VS replica} 440 640 0 0 0.3 0.3 {layer=4}

C {iopin.sym} 0 -600 0 1 {name=p0 lab=VDD}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VSS}
C {ipin.sym} 100 -180 0 0 {name=p2 lab=S}
C {ipin.sym} 1140 -50 0 0 {name=p3 lab=SA}
C {ipin.sym} 100 420 0 0 {name=p4 lab=VS}
C {ipin.sym} 100 -300 0 0 {name=p5 lab=VBN}
C {ipin.sym} 100 -260 0 0 {name=p6 lab=VBTP}
C {opin.sym} 2400 -200 0 0 {name=p7 lab=IS1}
C {opin.sym} 2400 -250 0 0 {name=p8 lab=IS2}

N 0 -600 2400 -600 {}
N 0 0 2400 0 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 740 -240 0 1 {name=MC model=sg13_lv_nmos spiceprefix=X w=80u l=0.3u ng=16 m=1}
C {lab_pin.sym} 720 -240 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {90 uA; 80 um at 0.3 um: 12 mV over saturation
at ss_cold (5 mV at 40 um), XMAL keeps 0.26 V} 640 -265 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MA model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1220 -120 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {2.5 uA/um, sets S} 1290 -140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -290 0 0 {name=MAL model=sg13_lv_pmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 1220 -290 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -290 0 0 {name=l4 sig_type=std_logic lab=VBTP}
T {5 uA load, one PMOS unit} 1290 -310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 -210 0 0 {name=CC model=cap_cmim spiceprefix=X w=4u l=4u m=1}
T {dominant pole of the local
loop, with about 45 fF of drawn
wiring on GC: 4 um keeps 65
degrees at ff_cold and the
channel's bandwidth at ss_hot
over 15 MHz} 980 -370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -120 0 1 {name=SS model=sg13_lv_nmos spiceprefix=X w=12u l=1u ng=12 m=1}
C {lab_pin.sym} 720 -120 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -120 0 1 {name=l7 sig_type=std_logic lab=VBN}
T {2 IB, twelve NMOS units} 640 -145 0 1 0.2 0.2 {layer=8}

N 720 -270 720 -410 {}
N 720 -210 720 -150 {}
N 720 -90 720 0 {}
N 100 -180 720 -180 {}
N 760 -240 1220 -240 {}
N 1220 -260 1220 -150 {}
N 1220 -90 1220 0 {}
N 1220 -320 1220 -600 {}
N 1180 -120 1140 -120 {}
N 1140 -120 1140 -50 {}
N 1040 -180 1040 0 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 740 330 0 1 {name=RC model=sg13_lv_nmos spiceprefix=X w=40u l=0.3u ng=8 m=1}
C {lab_pin.sym} 720 330 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {40 um at 0.3 um, 90 uA; half of it
left 6 mV of VS swing at ss_hot} 640 305 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 460 0 0 {name=RA model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1220 460 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {equal to XMA, so VS equals S} 1290 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 230 0 0 {name=RL model=sg13_lv_pmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 1220 230 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 230 0 0 {name=l11 sig_type=std_logic lab=VBTP}
T {5 uA load, one PMOS unit} 1290 210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1000 360 0 0 {name=RCC model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 1000 390 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {puts the loop's unity gain
near 100 MHz, below the VS
pole with the source's 1 pF} 940 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 520 0 1 {name=RS model=sg13_lv_nmos spiceprefix=X w=12u l=1u ng=12 m=1}
C {lab_pin.sym} 720 520 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 520 0 1 {name=l14 sig_type=std_logic lab=VBN}
T {90 uA, twelve NMOS units} 640 495 0 1 0.2 0.2 {layer=8}

C {lab_pin.sym} 0 100 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 600 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 0 100 2400 100 {}
N 0 600 2400 600 {}
N 720 100 720 300 {}
N 720 360 720 490 {}
N 720 550 720 600 {}
N 100 420 720 420 {}
N 760 330 1220 330 {}
N 1220 260 1220 430 {}
N 1220 200 1220 100 {}
N 1220 490 1220 600 {}
N 1180 460 720 460 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 740 -520 0 1 {name=PR model=sg13_lv_pmos spiceprefix=X w=36u l=0.5u ng=6 m=1}
C {lab_pin.sym} 720 -520 0 0 {name=l17 sig_type=std_logic lab=VDD}
T {diode, 2 IB + i_s; 36 um: at 1.5 IB XMC keeps
0.12 V, 12 mV over saturation, at ss_cold} 640 -545 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 720 -440 0 0 {name=RPR model=rppd spiceprefix=X body=VSS w=1u l=5u m=1 b=0}
T {1.3 kohm in the diode's drain. XP1's
drain sits 0.2 to 0.3 V above the
diode's, which took 4 % off the half
copy at ss_cold; XRPR drops 0.1 V of
the diode's VSD to meet it.} 640 -470 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -520 0 0 {name=P1 model=sg13_lv_pmos spiceprefix=X w=18u l=0.5u ng=3 m=1}
C {lab_pin.sym} 1620 -520 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {half copy, IB + i_s/2
into the splitter} 1690 -545 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -520 0 0 {name=P2 model=sg13_lv_pmos spiceprefix=X w=36u l=0.5u ng=6 m=1}
C {lab_pin.sym} 2020 -520 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {full copy to OUTN} 2090 -545 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1760 -380 1 0 {name=RF model=rppd spiceprefix=X body=VSS w=1u l=48u m=1 b=0}
T {12.4 kohm on XP2's 0.12 pF gate puts a
pole near 105 MHz, where the multiplier's
copy rolls off, so at code 0 the direct copy
no longer outruns it (failure 39). At 44 um
the peak at ss_hot was 1.7 dB, at 48 um 1.0;
with the larger mirror units of failure 40
it is 2.1 dB at 48 um (row peaking, 3 dB).} 1660 -340 0 0 0.2 0.2 {layer=8}

N 720 -600 720 -550 {}
N 720 -490 720 -470 {}
N 720 -380 1730 -380 {}
N 1790 -380 1960 -380 {}
N 760 -520 800 -520 {}
N 800 -520 800 -380 {}
N 1580 -520 1560 -520 {}
N 1560 -520 1560 -380 {}
N 1980 -520 1960 -520 {}
N 1960 -520 1960 -380 {}
N 1620 -600 1620 -550 {}
N 2020 -600 2020 -550 {}
N 1620 -490 1620 -200 {}
N 1620 -200 2400 -200 {}
N 2020 -490 2020 -250 {}
N 2020 -250 2400 -250 {}

C {sg13g2_pr/cap_cpara.sym} 300 -150 0 0 {name=W1 model=cparasitic spiceprefix=X C=30f}
T {summing-node wiring} 320 -100 0 0 0.2 0.2 {layer=8}
N 300 -120 300 0 {}
C {sg13g2_pr/cap_cpara.sym} 1420 -350 0 0 {name=W2 model=cparasitic spiceprefix=X C=20f}
T {mirror gate line} 1430 -300 0 0 0.2 0.2 {layer=8}
N 1420 -320 1420 0 {}
C {sg13g2_pr/cap_cpara.sym} 880 -210 0 0 {name=W3 model=cparasitic spiceprefix=X C=5f}
T {amplifier output} 900 -150 0 0 0.2 0.2 {layer=8}
N 880 -180 880 0 {}
C {sg13g2_pr/cap_cpara.sym} 300 450 0 0 {name=W4 model=cparasitic spiceprefix=X C=20f}
T {reference line} 320 500 0 0 0.2 0.2 {layer=8}
N 300 480 300 600 {}
C {lab_wire.sym} 1100 -380 0 0 {name=l21 sig_type=std_logic lab=DC}
C {lab_wire.sym} 960 -240 0 0 {name=l22 sig_type=std_logic lab=GC}
C {lab_wire.sym} 880 330 0 0 {name=l23 sig_type=std_logic lab=GR}
C {lab_wire.sym} 720 -480 3 1 {name=l24 sig_type=std_logic lab=PRD}
C {lab_wire.sym} 1880 -380 0 0 {name=l25 sig_type=std_logic lab=DF}
T {power-down} 2600 -500 0 0 0.3 0.3 {layer=4}
C {ipin.sym} 2600 -420 0 0 {name=p9 lab=PWRDN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -250 0 0 {name=CGC model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2720 -280 0 1 {name=lpd11 sig_type=std_logic lab=GC}
C {lab_pin.sym} 2720 -220 0 1 {name=lpd12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 -250 0 0 {name=lpd13 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 2720 -250 0 1 {name=lpd14 sig_type=std_logic lab=VSS}
T {holds GC low while down: XMC off and the
loop wakes from a defined state; 0.5u/0.5u
leaks under 1 pA into GC when open} 2760 -275 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=CGR model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2720 70 0 1 {name=lpd15 sig_type=std_logic lab=GR}
C {lab_pin.sym} 2720 130 0 1 {name=lpd16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 100 0 0 {name=lpd17 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 2720 100 0 1 {name=lpd18 sig_type=std_logic lab=VSS}
T {as XCGC, for GR and XRC} 2760 75 0 0 0.2 0.2 {layer=8}
