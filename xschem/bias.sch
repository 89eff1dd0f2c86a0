v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  Constant-gm bias and IB mirrors} -200 -1200 0 0 0.45 0.45 {layer=4}
T {The core runs in weak inversion, so its current is n kT/q ln 8 over R: one NMOS unit at VBT sinks 5.0 uA at tt,
3.8 uA at ss_cold, 6.6 uA at ff_hot. VBN and VBP follow IB: a unit on either line carries IB/4 = 7.5 uA, so the
channel's class-A currents are 1.5 times the pin's (failure 28). VBT and VBTP follow the core.
XSU only acts while VBT is low. In this kit the core also leaves its zero state on subthreshold current during any
supply ramp; the start-up covers leakage paths that the models leave out.

Stacks at ss_cold | ff_hot, both 1.08 V, in volts:
IB diode XNB: IB 0.52 | 0.41, its drain ND 0.45 | 0.35
VBP branch: VBP 0.39 | 0.49 (XNP VDS), XPP VSG 0.69 | 0.59
core: PG 0.49 | 0.54, N1 0.28 | 0.16, NR 0.06 | 0.09, XM2 VDS 0.43 | 0.45
outputs: VBT 0.45 | 0.39 (XP3 VSD 0.63 | 0.70), VBTP 0.48 | 0.52 (XN4 VDS)} -200 -1140 0 0 0.25 0.25 {layer=8}
T {IB mirror} 300 60 0 0 0.3 0.3 {layer=4}
T {constant-gm core} 1100 60 0 0 0.3 0.3 {layer=4}
T {start-up} 1650 60 0 0 0.3 0.3 {layer=4}
T {constant-gm outputs} 2200 60 0 0 0.3 0.3 {layer=4}

C {iopin.sym} -200 -700 0 1 {name=p0 lab=VDD}
C {iopin.sym} -200 0 0 1 {name=p1 lab=VSS}
C {ipin.sym} -200 -500 0 0 {name=p2 lab=IB}
C {opin.sym} 3000 -300 0 0 {name=p3 lab=VBN}
C {opin.sym} 3000 -260 0 0 {name=p4 lab=VBP}
C {opin.sym} 3000 -420 0 0 {name=p5 lab=VBT}
C {opin.sym} 3000 -520 0 0 {name=p6 lab=VBTP}

N -200 -700 3000 -700 {}
N -200 0 3000 0 {}

C {sg13g2_pr/rppd.sym} 400 -440 0 0 {name=RD model=rppd spiceprefix=X body=VSS w=1u l=9u m=1 b=0}
T {2.3 kohm, 70 mV: the diode's
drain nearer its copies' (S, L);
x read 3.4 % high at ss_cold
without it} 300 -465 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -200 0 0 {name=NB model=sg13_lv_nmos spiceprefix=X w=4u l=1u ng=4 m=1}
C {lab_pin.sym} 400 -200 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {IB diode, four NMOS units:
7.5 uA a unit, so the class-A
branches run at 1.5 IB
(failure 28)} 300 -225 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 560 -470 0 0 {name=RB model=rppd spiceprefix=X body=VSS w=1u l=2u m=1 b=0}
T {separates the pin
from the VBN line} 545 -545 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -200 0 0 {name=NP model=sg13_lv_nmos spiceprefix=X w=6u l=1u ng=6 m=1}
C {lab_pin.sym} 680 -200 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {six NMOS units, 45 uA
into the PMOS diode} 700 -150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -600 0 0 {name=PP model=sg13_lv_pmos spiceprefix=X w=12u l=1u ng=6 m=1}
C {lab_pin.sym} 680 -600 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {PMOS diode, six PMOS
units at 7.5 uA; their
noise is common to
every VBP source} 750 -625 0 0 0.2 0.2 {layer=8}

N -200 -500 560 -500 {}
N 400 -500 400 -470 {}
N 400 -410 400 -230 {}
N 400 -170 400 0 {}
N 360 -200 320 -200 {}
N 320 -200 320 -500 {}
N 560 -440 560 -200 {}
N 560 -200 640 -200 {}
N 680 -170 680 0 {}
N 680 -700 680 -630 {}
N 680 -570 680 -230 {}
N 640 -600 620 -600 {}
N 620 -600 620 -520 {}
N 620 -520 680 -520 {}
N 680 -400 800 -400 {}
C {lab_pin.sym} 560 -340 0 0 {name=l4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 800 -400 0 1 {name=l5 sig_type=std_logic lab=VBP}

C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -600 0 1 {name=P1 model=sg13_lv_pmos spiceprefix=X w=4u l=4u ng=2 m=1}
C {lab_pin.sym} 1100 -600 0 0 {name=l6 sig_type=std_logic lab=VDD}
T {long, so the 1:1 mirror
holds over VDD} 1030 -545 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -600 0 0 {name=P2 model=sg13_lv_pmos spiceprefix=X w=4u l=4u ng=2 m=1}
C {lab_pin.sym} 1400 -600 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {core PMOS diode} 1470 -625 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -300 0 1 {name=M1 model=sg13_lv_nmos spiceprefix=X w=16u l=2u ng=8 m=1}
C {lab_pin.sym} 1100 -300 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {weak inversion, so the
current follows kT/q over R} 1030 -325 0 1 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -300 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=128u l=2u ng=64 m=1}
C {lab_pin.sym} 1400 -300 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {eight times XM1,
finger for finger} 1470 -325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1400 -180 0 0 {name=R model=rppd spiceprefix=X body=VSS w=0.5u l=62u m=1 b=0}
T {32 kohm sets VBT for
5 uA per unit at tt} 1390 -110 0 1 0.2 0.2 {layer=8}

N 1100 -700 1100 -630 {}
N 1400 -700 1400 -630 {}
N 1140 -600 1360 -600 {}
N 1100 -570 1100 -330 {}
N 1400 -570 1400 -330 {}
N 1100 -270 1100 0 {}
N 1140 -300 1360 -300 {}
N 1400 -270 1400 -210 {}
N 1400 -150 1400 0 {}
N 1400 -500 1340 -500 {}
N 1340 -500 1340 -600 {}
N 1100 -400 1160 -400 {}
N 1160 -400 1160 -300 {}
N 1400 -450 2120 -450 {}
N 2120 -450 2120 -600 {}
N 2120 -600 2160 -600 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -600 0 0 {name=P3 model=sg13_lv_pmos spiceprefix=X w=8u l=4u ng=4 m=1}
C {lab_pin.sym} 2200 -600 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {twice the core current} 2270 -625 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -300 0 0 {name=N3 model=sg13_lv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 2200 -300 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {NMOS unit diode} 2270 -325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -300 0 0 {name=N4 model=sg13_lv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 2500 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {NMOS unit copy} 2570 -325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -600 0 0 {name=P4 model=sg13_lv_pmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 2500 -600 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {PMOS unit diode} 2570 -625 0 0 0.2 0.2 {layer=8}

N 2200 -700 2200 -630 {}
N 2200 -570 2200 -330 {}
N 2200 -270 2200 0 {}
N 2160 -300 2140 -300 {}
N 2140 -300 2140 -380 {}
N 2140 -380 2200 -380 {}
N 2200 -420 2420 -420 {}
N 2420 -420 2420 -300 {}
N 2420 -300 2460 -300 {}
N 2420 -420 3000 -420 {}
N 2500 -700 2500 -630 {}
N 2500 -570 2500 -330 {}
N 2500 -270 2500 0 {}
N 2460 -600 2440 -600 {}
N 2440 -600 2440 -520 {}
N 2440 -520 2500 -520 {}
N 2500 -520 3000 -520 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -600 0 0 {name=SP model=sg13_lv_pmos spiceprefix=X w=0.15u l=20u ng=1 m=1}
C {lab_pin.sym} 1800 -600 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 -600 0 0 {name=l15 sig_type=std_logic lab=VBP}
T {weak pull-up from the IB
mirror, about 30 nA} 1870 -625 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -300 0 0 {name=SN model=sg13_lv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {lab_pin.sym} 1800 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 -300 0 0 {name=l17 sig_type=std_logic lab=VBT}
T {holds SU low once
VBT is up} 1870 -325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -200 0 1 {name=SU model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {lab_pin.sym} 1600 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {pulls the core out
of its zero state} 1650 -160 0 0 0.2 0.2 {layer=8}

N 1800 -700 1800 -630 {}
N 1800 -570 1800 -330 {}
N 1800 -270 1800 0 {}
N 1800 -400 1700 -400 {}
N 1700 -400 1700 -200 {}
N 1700 -200 1640 -200 {}
N 1600 -170 1600 0 {}
N 1600 -230 1600 -450 {}

C {sg13g2_pr/cap_cpara.sym} 600 -170 0 0 {name=W1 model=cparasitic spiceprefix=X C=50f}
T {bias line} 610 -110 0 0 0.2 0.2 {layer=8}
N 600 -140 600 0 {}
C {sg13g2_pr/cap_cpara.sym} 760 -370 0 0 {name=W2 model=cparasitic spiceprefix=X C=50f}
T {bias line} 770 -310 0 0 0.2 0.2 {layer=8}
N 760 -340 760 -260 {}
C {lab_pin.sym} 760 -260 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 -390 0 0 {name=W3 model=cparasitic spiceprefix=X C=50f}
T {bias line} 2710 -330 0 0 0.2 0.2 {layer=8}
N 2700 -360 2700 0 {}
C {sg13g2_pr/cap_cpara.sym} 2850 -490 0 0 {name=W4 model=cparasitic spiceprefix=X C=50f}
T {bias line} 2860 -380 0 0 0.2 0.2 {layer=8}
N 2850 -460 2850 0 {}
C {sg13g2_pr/cap_cpara.sym} 2050 -420 0 0 {name=W8 model=cparasitic spiceprefix=X C=20f}
T {core gate line} 2060 -360 0 0 0.2 0.2 {layer=8}
N 2050 -390 2050 0 {}
C {sg13g2_pr/cap_cpara.sym} 1250 -270 0 0 {name=W9 model=cparasitic spiceprefix=X C=20f}
T {core gate line} 1240 -100 0 1 0.2 0.2 {layer=8}
N 1250 -240 1250 0 {}
C {sg13g2_pr/cap_cpara.sym} 1320 -210 0 0 {name=W10 model=cparasitic spiceprefix=X C=10f}
T {resistor node} 1310 -140 0 1 0.2 0.2 {layer=8}
N 1400 -240 1320 -240 {}
N 1320 -180 1320 0 {}
C {sg13g2_pr/cap_cpara.sym} 1750 -370 0 0 {name=W11 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1750 -340 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {start-up gate} 1660 -470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} -100 -470 0 0 {name=W12 model=cparasitic spiceprefix=X C=20f}
T {pin wiring} -90 -410 0 0 0.2 0.2 {layer=8}
N -100 -440 -100 0 {}
C {sg13g2_pr/cap_cpara.sym} 460 -330 0 0 {name=W13 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 460 -300 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {diode drain} 470 -270 0 0 0.2 0.2 {layer=8}
N 400 -360 460 -360 {}

C {lab_wire.sym} 430 -360 0 0 {name=l22 sig_type=std_logic lab=ND}
C {lab_wire.sym} 1250 -600 0 0 {name=l23 sig_type=std_logic lab=PG}
C {lab_wire.sym} 1300 -300 0 0 {name=l24 sig_type=std_logic lab=N1}
C {lab_wire.sym} 1400 -225 3 1 {name=l25 sig_type=std_logic lab=NR}
C {lab_wire.sym} 1800 -470 3 1 {name=l26 sig_type=std_logic lab=SU}
T {power-down} 3200 -900 0 0 0.3 0.3 {layer=4}
C {ipin.sym} 3200 -800 0 0 {name=p9 lab=PWRDN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -600 0 0 {name=IVP model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3320 -630 0 1 {name=lpd51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 -570 0 1 {name=lpd52 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3280 -600 0 0 {name=lpd53 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 3320 -600 0 1 {name=lpd54 sig_type=std_logic lab=VDD}
T {PWRDN inverted,
for the pull-ups} 3360 -625 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -300 0 0 {name=IVN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3320 -330 0 1 {name=lpd55 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3320 -270 0 1 {name=lpd56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 -300 0 0 {name=lpd57 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 3320 -300 0 1 {name=lpd58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -600 0 0 {name=OVP model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3720 -630 0 1 {name=lpd59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720 -570 0 1 {name=lpd60 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3680 -600 0 0 {name=lpd61 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3720 -600 0 1 {name=lpd62 sig_type=std_logic lab=VDD}
T {VBP to VDD while down:
every PMOS source on it off} 3760 -625 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -300 0 0 {name=OVN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3720 -330 0 1 {name=lpd63 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3720 -270 0 1 {name=lpd64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680 -300 0 0 {name=lpd65 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 3720 -300 0 1 {name=lpd66 sig_type=std_logic lab=VSS}
T {VBN (and IB through XRB)
to VSS: every NMOS source
on it off} 3760 -325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -600 0 0 {name=OGP model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4120 -630 0 1 {name=lpd67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4120 -570 0 1 {name=lpd68 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4080 -600 0 0 {name=lpd69 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 4120 -600 0 1 {name=lpd70 sig_type=std_logic lab=VDD}
T {PG to VDD: XP1 to XP3 off,
the constant-gm loop stopped} 4160 -625 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -300 0 0 {name=OTN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4120 -330 0 1 {name=lpd71 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 4120 -270 0 1 {name=lpd72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4080 -300 0 0 {name=lpd73 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 4120 -300 0 1 {name=lpd74 sig_type=std_logic lab=VSS}
T {VBT to VSS} 4160 -325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -600 0 0 {name=OTP model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4520 -630 0 1 {name=lpd75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4520 -570 0 1 {name=lpd76 sig_type=std_logic lab=VBTP}
C {lab_pin.sym} 4480 -600 0 0 {name=lpd77 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 4520 -600 0 1 {name=lpd78 sig_type=std_logic lab=VDD}
T {VBTP to VDD: the
rgc's amplifier loads off} 4560 -625 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -300 0 0 {name=OSN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4520 -330 0 1 {name=lpd79 sig_type=std_logic lab=SU}
C {lab_pin.sym} 4520 -270 0 1 {name=lpd80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4480 -300 0 0 {name=lpd81 sig_type=std_logic lab=PWRDN}
C {lab_pin.sym} 4520 -300 0 1 {name=lpd82 sig_type=std_logic lab=VSS}
T {SU held low, so XSU can't
fight XOGP; released with
PWRDN, the start-up works
as at power-on} 4560 -325 0 0 0.2 0.2 {layer=8}
