v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dac_array.sch  DAC unit array, six binary groups} 0 -1300 0 0 0.45 0.45 {layer=4}
T {Written by xschem/dac_array.py; edit the script, not this file.
Each group's switch pair works as its cascode, and the skewed drivers turn a switch
on fast and off slowly, so a group never floats.} 0 -1240 0 0 0.25 0.25 {layer=8}
C {iopin.sym} 100 -900 0 1 {name=p0 lab=VDD}
C {iopin.sym} 100 0 0 1 {name=p1 lab=VSS}
C {ipin.sym} 100 -860 0 0 {name=p2 lab=PG}
C {ipin.sym} 100 -120 0 0 {name=p11 lab=PDB}
C {ipin.sym} 100 -400 0 0 {name=p3 lab=D0}
C {ipin.sym} 100 -360 0 0 {name=p4 lab=D1}
C {ipin.sym} 100 -320 0 0 {name=p5 lab=D2}
C {ipin.sym} 100 -280 0 0 {name=p6 lab=D3}
C {ipin.sym} 100 -240 0 0 {name=p7 lab=D4}
C {ipin.sym} 100 -200 0 0 {name=p8 lab=D5}
C {opin.sym} 5500 -560 0 0 {name=p9 lab=I2P}
C {opin.sym} 5500 -520 0 0 {name=p10 lab=I2N}
N 100 -900 5500 -900 {}
N 100 0 5500 0 {}
N 100 -860 5100 -860 {}
N 200 -900 200 -480 {}
N 200 -480 5500 -480 {}
N 400 -560 5500 -560 {}
N 400 -520 5500 -520 {}
T {bit 0, 1 unit} 320 -1000 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=U0 model=sg13_lv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 620 -800 0 1 {name=lb_u0 sig_type=std_logic lab=VDD}
N 620 -900 620 -830 {}
N 580 -800 560 -800 {}
N 560 -800 560 -860 {}
N 620 -770 620 -700 {}
N 520 -700 720 -700 {}
C {lab_wire.sym} 660 -700 0 0 {name=lw_c0 sig_type=std_logic lab=C0}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -640 0 0 {name=SP0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 520 -640 0 1 {name=lb_sp0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -640 0 0 {name=lg_sp0 sig_type=std_logic lab=GP0}
N 520 -700 520 -670 {}
N 520 -610 520 -560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -640 0 1 {name=SN0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.5u ng=1 m=1}
C {lab_pin.sym} 720 -640 0 0 {name=lb_sn0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -640 0 1 {name=lg_sn0 sig_type=std_logic lab=GN0}
N 720 -700 720 -670 {}
N 720 -610 720 -520 {}
T {unit 2u/4u: sigma 0.9%,
7% of an LSB at the
31 to 32 step} 690 -825 0 0 0.2 0.2 {layer=8}
T {0.5u/0.5u a unit: the pair
cascodes its group alike} 430 -655 0 1 0.2 0.2 {layer=8}
T {as XSP0} 810 -655 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -400 0 0 {name=IP0A model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 380 -400 0 1 {name=lb_ip0a sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -260 0 0 {name=IN0A model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 380 -260 0 1 {name=lb_in0a sig_type=std_logic lab=VSS}
N 380 -480 380 -430 {}
N 380 -370 380 -290 {}
N 340 -400 320 -400 {}
N 340 -260 320 -260 {}
N 320 -400 320 -260 {}
C {lab_pin.sym} 320 -330 0 0 {name=li_ip0a sig_type=std_logic lab=D0}
N 380 -230 380 0 {}
T {XIP0A: input
buffer, minimum
length
XIN0A: NMOS, half
the PMOS width} 390 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=IP0B model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 540 -400 0 1 {name=lb_ip0b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -260 0 0 {name=IN0B model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 540 -260 0 1 {name=lb_in0b sig_type=std_logic lab=VSS}
N 540 -480 540 -430 {}
N 540 -370 540 -290 {}
N 500 -400 480 -400 {}
N 500 -260 480 -260 {}
N 480 -400 480 -260 {}
N 380 -330 480 -330 {}
C {lab_wire.sym} 430 -330 0 0 {name=lw_ip0b sig_type=std_logic lab=B0}
N 540 -230 540 0 {}
T {XIP0B, XIN0B:
second inverter,
as the first} 550 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -260 0 0 {name=DN0P model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 700 -260 0 1 {name=lb_dn0p sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -400 0 0 {name=DP0P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.5u ng=1 m=1}
C {lab_pin.sym} 700 -400 0 1 {name=lb_dp0p sig_type=std_logic lab=VDD}
N 700 -480 700 -430 {}
N 700 -370 700 -290 {}
N 660 -400 640 -400 {}
N 660 -260 640 -260 {}
N 640 -400 640 -260 {}
N 540 -330 640 -330 {}
C {lab_wire.sym} 590 -330 0 0 {name=lw_dp0p sig_type=std_logic lab=A0}
C {lab_pin.sym} 700 -330 0 1 {name=lo_dp0p sig_type=std_logic lab=GP0}
C {lab_pin.sym} 700 -230 0 1 {name=lf_dp0p sig_type=std_logic lab=FGP0}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 150 0 0 {name=FN0P model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 700 120 0 1 {name=ld_fn0p sig_type=std_logic lab=FGP0}
C {lab_pin.sym} 660 150 0 0 {name=lg_fn0p sig_type=std_logic lab=PDB}
C {lab_pin.sym} 700 150 0 1 {name=lb_fn0p sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 180 0 1 {name=ls_fn0p sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 320 0 0 {name=FP0P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 700 290 0 1 {name=ls_fp0p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 320 0 0 {name=lg_fp0p sig_type=std_logic lab=PDB}
C {lab_pin.sym} 700 320 0 1 {name=lb_fp0p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 350 0 1 {name=ld_fp0p sig_type=std_logic lab=GP0}
T {XFN0P: footer, 2u so
the fall stays fast
XFP0P: holds GP0
high while down:
the unit is off at
its switch (R25)} 710 200 0 0 0.2 0.2 {layer=8}
T {XDN0P: fast fall,
a switch turns
on quickly
XDP0P: slow rise,
it turns off late,
make before break} 710 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -260 0 0 {name=DN0N model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 860 -260 0 1 {name=lb_dn0n sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -400 0 0 {name=DP0N model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.5u ng=1 m=1}
C {lab_pin.sym} 860 -400 0 1 {name=lb_dp0n sig_type=std_logic lab=VDD}
N 860 -480 860 -430 {}
N 860 -370 860 -290 {}
N 820 -400 800 -400 {}
N 820 -260 800 -260 {}
N 800 -400 800 -260 {}
C {lab_pin.sym} 800 -330 0 0 {name=li_dp0n sig_type=std_logic lab=B0}
C {lab_pin.sym} 860 -330 0 1 {name=lo_dp0n sig_type=std_logic lab=GN0}
C {lab_pin.sym} 860 -230 0 1 {name=lf_dp0n sig_type=std_logic lab=FGN0}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 150 0 0 {name=FN0N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 860 120 0 1 {name=ld_fn0n sig_type=std_logic lab=FGN0}
C {lab_pin.sym} 820 150 0 0 {name=lg_fn0n sig_type=std_logic lab=PDB}
C {lab_pin.sym} 860 150 0 1 {name=lb_fn0n sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 180 0 1 {name=ls_fn0n sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 320 0 0 {name=FP0N model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 860 290 0 1 {name=ls_fp0n sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 320 0 0 {name=lg_fp0n sig_type=std_logic lab=PDB}
C {lab_pin.sym} 860 320 0 1 {name=lb_fp0n sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 350 0 1 {name=ld_fp0n sig_type=std_logic lab=GN0}
T {XDN0N: as XDN0P
XDP0N: as XDP0P} 870 -200 0 0 0.2 0.2 {layer=8}
T {bit 1, 2 units} 1220 -1000 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -800 0 0 {name=U1 model=sg13_lv_pmos spiceprefix=X w=4u l=4u ng=2 m=1}
C {lab_pin.sym} 1520 -800 0 1 {name=lb_u1 sig_type=std_logic lab=VDD}
N 1520 -900 1520 -830 {}
N 1480 -800 1460 -800 {}
N 1460 -800 1460 -860 {}
N 1520 -770 1520 -700 {}
N 1420 -700 1620 -700 {}
C {lab_wire.sym} 1560 -700 0 0 {name=lw_c1 sig_type=std_logic lab=C1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -640 0 0 {name=SP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1420 -640 0 1 {name=lb_sp1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -640 0 0 {name=lg_sp1 sig_type=std_logic lab=GP1}
N 1420 -700 1420 -670 {}
N 1420 -610 1420 -560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -640 0 1 {name=SN1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1620 -640 0 0 {name=lb_sn1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 -640 0 1 {name=lg_sn1 sig_type=std_logic lab=GN1}
N 1620 -700 1620 -670 {}
N 1620 -610 1620 -520 {}
T {as bit 0, scaled
with the group} 1590 -825 0 0 0.2 0.2 {layer=8}
T {as bit 0, scaled
with the group} 1330 -655 0 1 0.2 0.2 {layer=8}
T {as bit 0, scaled
with the group} 1710 -655 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -400 0 0 {name=IP1A model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1280 -400 0 1 {name=lb_ip1a sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -260 0 0 {name=IN1A model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1280 -260 0 1 {name=lb_in1a sig_type=std_logic lab=VSS}
N 1280 -480 1280 -430 {}
N 1280 -370 1280 -290 {}
N 1240 -400 1220 -400 {}
N 1240 -260 1220 -260 {}
N 1220 -400 1220 -260 {}
C {lab_pin.sym} 1220 -330 0 0 {name=li_ip1a sig_type=std_logic lab=D1}
N 1280 -230 1280 0 {}
T {as bit 0} 1290 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -400 0 0 {name=IP1B model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1440 -400 0 1 {name=lb_ip1b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -260 0 0 {name=IN1B model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1440 -260 0 1 {name=lb_in1b sig_type=std_logic lab=VSS}
N 1440 -480 1440 -430 {}
N 1440 -370 1440 -290 {}
N 1400 -400 1380 -400 {}
N 1400 -260 1380 -260 {}
N 1380 -400 1380 -260 {}
N 1280 -330 1380 -330 {}
C {lab_wire.sym} 1330 -330 0 0 {name=lw_ip1b sig_type=std_logic lab=B1}
N 1440 -230 1440 0 {}
T {as bit 0} 1450 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -260 0 0 {name=DN1P model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1600 -260 0 1 {name=lb_dn1p sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -400 0 0 {name=DP1P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1600 -400 0 1 {name=lb_dp1p sig_type=std_logic lab=VDD}
N 1600 -480 1600 -430 {}
N 1600 -370 1600 -290 {}
N 1560 -400 1540 -400 {}
N 1560 -260 1540 -260 {}
N 1540 -400 1540 -260 {}
N 1440 -330 1540 -330 {}
C {lab_wire.sym} 1490 -330 0 0 {name=lw_dp1p sig_type=std_logic lab=A1}
C {lab_pin.sym} 1600 -330 0 1 {name=lo_dp1p sig_type=std_logic lab=GP1}
C {lab_pin.sym} 1600 -230 0 1 {name=lf_dp1p sig_type=std_logic lab=FGP1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 150 0 0 {name=FN1P model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1600 120 0 1 {name=ld_fn1p sig_type=std_logic lab=FGP1}
C {lab_pin.sym} 1560 150 0 0 {name=lg_fn1p sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1600 150 0 1 {name=lb_fn1p sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 180 0 1 {name=ls_fn1p sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 320 0 0 {name=FP1P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1600 290 0 1 {name=ls_fp1p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 320 0 0 {name=lg_fp1p sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1600 320 0 1 {name=lb_fp1p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 350 0 1 {name=ld_fp1p sig_type=std_logic lab=GP1}
T {as bit 0} 1610 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -260 0 0 {name=DN1N model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1760 -260 0 1 {name=lb_dn1n sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -400 0 0 {name=DP1N model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1760 -400 0 1 {name=lb_dp1n sig_type=std_logic lab=VDD}
N 1760 -480 1760 -430 {}
N 1760 -370 1760 -290 {}
N 1720 -400 1700 -400 {}
N 1720 -260 1700 -260 {}
N 1700 -400 1700 -260 {}
C {lab_pin.sym} 1700 -330 0 0 {name=li_dp1n sig_type=std_logic lab=B1}
C {lab_pin.sym} 1760 -330 0 1 {name=lo_dp1n sig_type=std_logic lab=GN1}
C {lab_pin.sym} 1760 -230 0 1 {name=lf_dp1n sig_type=std_logic lab=FGN1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 150 0 0 {name=FN1N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1760 120 0 1 {name=ld_fn1n sig_type=std_logic lab=FGN1}
C {lab_pin.sym} 1720 150 0 0 {name=lg_fn1n sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1760 150 0 1 {name=lb_fn1n sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 180 0 1 {name=ls_fn1n sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 320 0 0 {name=FP1N model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1760 290 0 1 {name=ls_fp1n sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 320 0 0 {name=lg_fp1n sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1760 320 0 1 {name=lb_fp1n sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 350 0 1 {name=ld_fp1n sig_type=std_logic lab=GN1}
T {as bit 0} 1770 -200 0 0 0.2 0.2 {layer=8}
T {bit 2, 4 units} 2120 -1000 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -800 0 0 {name=U2 model=sg13_lv_pmos spiceprefix=X w=8u l=4u ng=4 m=1}
C {lab_pin.sym} 2420 -800 0 1 {name=lb_u2 sig_type=std_logic lab=VDD}
N 2420 -900 2420 -830 {}
N 2380 -800 2360 -800 {}
N 2360 -800 2360 -860 {}
N 2420 -770 2420 -700 {}
N 2320 -700 2520 -700 {}
C {lab_wire.sym} 2460 -700 0 0 {name=lw_c2 sig_type=std_logic lab=C2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -640 0 0 {name=SP2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2320 -640 0 1 {name=lb_sp2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 -640 0 0 {name=lg_sp2 sig_type=std_logic lab=GP2}
N 2320 -700 2320 -670 {}
N 2320 -610 2320 -560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -640 0 1 {name=SN2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2520 -640 0 0 {name=lb_sn2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 -640 0 1 {name=lg_sn2 sig_type=std_logic lab=GN2}
N 2520 -700 2520 -670 {}
N 2520 -610 2520 -520 {}
T {as bit 0, scaled
with the group} 2490 -825 0 0 0.2 0.2 {layer=8}
T {as bit 0, scaled
with the group} 2230 -655 0 1 0.2 0.2 {layer=8}
T {as bit 0, scaled
with the group} 2610 -655 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -400 0 0 {name=IP2A model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2180 -400 0 1 {name=lb_ip2a sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -260 0 0 {name=IN2A model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2180 -260 0 1 {name=lb_in2a sig_type=std_logic lab=VSS}
N 2180 -480 2180 -430 {}
N 2180 -370 2180 -290 {}
N 2140 -400 2120 -400 {}
N 2140 -260 2120 -260 {}
N 2120 -400 2120 -260 {}
C {lab_pin.sym} 2120 -330 0 0 {name=li_ip2a sig_type=std_logic lab=D2}
N 2180 -230 2180 0 {}
T {as bit 0} 2190 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -400 0 0 {name=IP2B model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2340 -400 0 1 {name=lb_ip2b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -260 0 0 {name=IN2B model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2340 -260 0 1 {name=lb_in2b sig_type=std_logic lab=VSS}
N 2340 -480 2340 -430 {}
N 2340 -370 2340 -290 {}
N 2300 -400 2280 -400 {}
N 2300 -260 2280 -260 {}
N 2280 -400 2280 -260 {}
N 2180 -330 2280 -330 {}
C {lab_wire.sym} 2230 -330 0 0 {name=lw_ip2b sig_type=std_logic lab=B2}
N 2340 -230 2340 0 {}
T {as bit 0} 2350 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -260 0 0 {name=DN2P model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2500 -260 0 1 {name=lb_dn2p sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -400 0 0 {name=DP2P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2500 -400 0 1 {name=lb_dp2p sig_type=std_logic lab=VDD}
N 2500 -480 2500 -430 {}
N 2500 -370 2500 -290 {}
N 2460 -400 2440 -400 {}
N 2460 -260 2440 -260 {}
N 2440 -400 2440 -260 {}
N 2340 -330 2440 -330 {}
C {lab_wire.sym} 2390 -330 0 0 {name=lw_dp2p sig_type=std_logic lab=A2}
C {lab_pin.sym} 2500 -330 0 1 {name=lo_dp2p sig_type=std_logic lab=GP2}
C {lab_pin.sym} 2500 -230 0 1 {name=lf_dp2p sig_type=std_logic lab=FGP2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 150 0 0 {name=FN2P model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2500 120 0 1 {name=ld_fn2p sig_type=std_logic lab=FGP2}
C {lab_pin.sym} 2460 150 0 0 {name=lg_fn2p sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2500 150 0 1 {name=lb_fn2p sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 180 0 1 {name=ls_fn2p sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 320 0 0 {name=FP2P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2500 290 0 1 {name=ls_fp2p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2460 320 0 0 {name=lg_fp2p sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2500 320 0 1 {name=lb_fp2p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 350 0 1 {name=ld_fp2p sig_type=std_logic lab=GP2}
T {as bit 0} 2510 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -260 0 0 {name=DN2N model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2660 -260 0 1 {name=lb_dn2n sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -400 0 0 {name=DP2N model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.5u ng=1 m=1}
C {lab_pin.sym} 2660 -400 0 1 {name=lb_dp2n sig_type=std_logic lab=VDD}
N 2660 -480 2660 -430 {}
N 2660 -370 2660 -290 {}
N 2620 -400 2600 -400 {}
N 2620 -260 2600 -260 {}
N 2600 -400 2600 -260 {}
C {lab_pin.sym} 2600 -330 0 0 {name=li_dp2n sig_type=std_logic lab=B2}
C {lab_pin.sym} 2660 -330 0 1 {name=lo_dp2n sig_type=std_logic lab=GN2}
C {lab_pin.sym} 2660 -230 0 1 {name=lf_dp2n sig_type=std_logic lab=FGN2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 150 0 0 {name=FN2N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2660 120 0 1 {name=ld_fn2n sig_type=std_logic lab=FGN2}
C {lab_pin.sym} 2620 150 0 0 {name=lg_fn2n sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2660 150 0 1 {name=lb_fn2n sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 180 0 1 {name=ls_fn2n sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 320 0 0 {name=FP2N model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2660 290 0 1 {name=ls_fp2n sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 320 0 0 {name=lg_fp2n sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2660 320 0 1 {name=lb_fp2n sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2660 350 0 1 {name=ld_fp2n sig_type=std_logic lab=GN2}
T {as bit 0} 2670 -200 0 0 0.2 0.2 {layer=8}
T {bit 3, 8 units} 3020 -1000 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -800 0 0 {name=U3 model=sg13_lv_pmos spiceprefix=X w=16u l=4u ng=8 m=1}
C {lab_pin.sym} 3320 -800 0 1 {name=lb_u3 sig_type=std_logic lab=VDD}
N 3320 -900 3320 -830 {}
N 3280 -800 3260 -800 {}
N 3260 -800 3260 -860 {}
N 3320 -770 3320 -700 {}
N 3220 -700 3420 -700 {}
C {lab_wire.sym} 3360 -700 0 0 {name=lw_c3 sig_type=std_logic lab=C3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -640 0 0 {name=SP3 model=sg13_lv_pmos spiceprefix=X w=4u l=0.5u ng=2 m=1}
C {lab_pin.sym} 3220 -640 0 1 {name=lb_sp3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 -640 0 0 {name=lg_sp3 sig_type=std_logic lab=GP3}
N 3220 -700 3220 -670 {}
N 3220 -610 3220 -560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -640 0 1 {name=SN3 model=sg13_lv_pmos spiceprefix=X w=4u l=0.5u ng=2 m=1}
C {lab_pin.sym} 3420 -640 0 0 {name=lb_sn3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3460 -640 0 1 {name=lg_sn3 sig_type=std_logic lab=GN3}
N 3420 -700 3420 -670 {}
N 3420 -610 3420 -520 {}
T {as bit 0, scaled
with the group} 3390 -825 0 0 0.2 0.2 {layer=8}
T {as bit 0, scaled
with the group} 3130 -655 0 1 0.2 0.2 {layer=8}
T {as bit 0, scaled
with the group} 3510 -655 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 -400 0 0 {name=IP3A model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3080 -400 0 1 {name=lb_ip3a sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -260 0 0 {name=IN3A model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3080 -260 0 1 {name=lb_in3a sig_type=std_logic lab=VSS}
N 3080 -480 3080 -430 {}
N 3080 -370 3080 -290 {}
N 3040 -400 3020 -400 {}
N 3040 -260 3020 -260 {}
N 3020 -400 3020 -260 {}
C {lab_pin.sym} 3020 -330 0 0 {name=li_ip3a sig_type=std_logic lab=D3}
N 3080 -230 3080 0 {}
T {as bit 0} 3090 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -400 0 0 {name=IP3B model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3240 -400 0 1 {name=lb_ip3b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 -260 0 0 {name=IN3B model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3240 -260 0 1 {name=lb_in3b sig_type=std_logic lab=VSS}
N 3240 -480 3240 -430 {}
N 3240 -370 3240 -290 {}
N 3200 -400 3180 -400 {}
N 3200 -260 3180 -260 {}
N 3180 -400 3180 -260 {}
N 3080 -330 3180 -330 {}
C {lab_wire.sym} 3130 -330 0 0 {name=lw_ip3b sig_type=std_logic lab=B3}
N 3240 -230 3240 0 {}
T {as bit 0} 3250 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 -260 0 0 {name=DN3P model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3400 -260 0 1 {name=lb_dn3p sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 -400 0 0 {name=DP3P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.5u ng=1 m=1}
C {lab_pin.sym} 3400 -400 0 1 {name=lb_dp3p sig_type=std_logic lab=VDD}
N 3400 -480 3400 -430 {}
N 3400 -370 3400 -290 {}
N 3360 -400 3340 -400 {}
N 3360 -260 3340 -260 {}
N 3340 -400 3340 -260 {}
N 3240 -330 3340 -330 {}
C {lab_wire.sym} 3290 -330 0 0 {name=lw_dp3p sig_type=std_logic lab=A3}
C {lab_pin.sym} 3400 -330 0 1 {name=lo_dp3p sig_type=std_logic lab=GP3}
C {lab_pin.sym} 3400 -230 0 1 {name=lf_dp3p sig_type=std_logic lab=FGP3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 150 0 0 {name=FN3P model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3400 120 0 1 {name=ld_fn3p sig_type=std_logic lab=FGP3}
C {lab_pin.sym} 3360 150 0 0 {name=lg_fn3p sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3400 150 0 1 {name=lb_fn3p sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3400 180 0 1 {name=ls_fn3p sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 320 0 0 {name=FP3P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3400 290 0 1 {name=ls_fp3p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3360 320 0 0 {name=lg_fp3p sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3400 320 0 1 {name=lb_fp3p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3400 350 0 1 {name=ld_fp3p sig_type=std_logic lab=GP3}
T {as bit 0} 3410 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 -260 0 0 {name=DN3N model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3560 -260 0 1 {name=lb_dn3n sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -400 0 0 {name=DP3N model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.5u ng=1 m=1}
C {lab_pin.sym} 3560 -400 0 1 {name=lb_dp3n sig_type=std_logic lab=VDD}
N 3560 -480 3560 -430 {}
N 3560 -370 3560 -290 {}
N 3520 -400 3500 -400 {}
N 3520 -260 3500 -260 {}
N 3500 -400 3500 -260 {}
C {lab_pin.sym} 3500 -330 0 0 {name=li_dp3n sig_type=std_logic lab=B3}
C {lab_pin.sym} 3560 -330 0 1 {name=lo_dp3n sig_type=std_logic lab=GN3}
C {lab_pin.sym} 3560 -230 0 1 {name=lf_dp3n sig_type=std_logic lab=FGN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 150 0 0 {name=FN3N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3560 120 0 1 {name=ld_fn3n sig_type=std_logic lab=FGN3}
C {lab_pin.sym} 3520 150 0 0 {name=lg_fn3n sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3560 150 0 1 {name=lb_fn3n sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3560 180 0 1 {name=ls_fn3n sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 320 0 0 {name=FP3N model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3560 290 0 1 {name=ls_fp3n sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 320 0 0 {name=lg_fp3n sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3560 320 0 1 {name=lb_fp3n sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3560 350 0 1 {name=ld_fp3n sig_type=std_logic lab=GN3}
T {as bit 0} 3570 -200 0 0 0.2 0.2 {layer=8}
T {bit 4, 16 units} 3920 -1000 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -800 0 0 {name=U4 model=sg13_lv_pmos spiceprefix=X w=32u l=4u ng=16 m=1}
C {lab_pin.sym} 4220 -800 0 1 {name=lb_u4 sig_type=std_logic lab=VDD}
N 4220 -900 4220 -830 {}
N 4180 -800 4160 -800 {}
N 4160 -800 4160 -860 {}
N 4220 -770 4220 -700 {}
N 4120 -700 4320 -700 {}
C {lab_wire.sym} 4260 -700 0 0 {name=lw_c4 sig_type=std_logic lab=C4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -640 0 0 {name=SP4 model=sg13_lv_pmos spiceprefix=X w=8u l=0.5u ng=4 m=1}
C {lab_pin.sym} 4120 -640 0 1 {name=lb_sp4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4080 -640 0 0 {name=lg_sp4 sig_type=std_logic lab=GP4}
N 4120 -700 4120 -670 {}
N 4120 -610 4120 -560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 -640 0 1 {name=SN4 model=sg13_lv_pmos spiceprefix=X w=8u l=0.5u ng=4 m=1}
C {lab_pin.sym} 4320 -640 0 0 {name=lb_sn4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4360 -640 0 1 {name=lg_sn4 sig_type=std_logic lab=GN4}
N 4320 -700 4320 -670 {}
N 4320 -610 4320 -520 {}
T {as bit 0, scaled
with the group} 4290 -825 0 0 0.2 0.2 {layer=8}
T {as bit 0, scaled
with the group} 4030 -655 0 1 0.2 0.2 {layer=8}
T {as bit 0, scaled
with the group} 4410 -655 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 -400 0 0 {name=IP4A model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3980 -400 0 1 {name=lb_ip4a sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 -260 0 0 {name=IN4A model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3980 -260 0 1 {name=lb_in4a sig_type=std_logic lab=VSS}
N 3980 -480 3980 -430 {}
N 3980 -370 3980 -290 {}
N 3940 -400 3920 -400 {}
N 3940 -260 3920 -260 {}
N 3920 -400 3920 -260 {}
C {lab_pin.sym} 3920 -330 0 0 {name=li_ip4a sig_type=std_logic lab=D4}
N 3980 -230 3980 0 {}
T {as bit 0} 3990 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 -400 0 0 {name=IP4B model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4140 -400 0 1 {name=lb_ip4b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 -260 0 0 {name=IN4B model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4140 -260 0 1 {name=lb_in4b sig_type=std_logic lab=VSS}
N 4140 -480 4140 -430 {}
N 4140 -370 4140 -290 {}
N 4100 -400 4080 -400 {}
N 4100 -260 4080 -260 {}
N 4080 -400 4080 -260 {}
N 3980 -330 4080 -330 {}
C {lab_wire.sym} 4030 -330 0 0 {name=lw_ip4b sig_type=std_logic lab=B4}
N 4140 -230 4140 0 {}
T {as bit 0} 4150 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 -260 0 0 {name=DN4P model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4300 -260 0 1 {name=lb_dn4p sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 -400 0 0 {name=DP4P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.5u ng=1 m=1}
C {lab_pin.sym} 4300 -400 0 1 {name=lb_dp4p sig_type=std_logic lab=VDD}
N 4300 -480 4300 -430 {}
N 4300 -370 4300 -290 {}
N 4260 -400 4240 -400 {}
N 4260 -260 4240 -260 {}
N 4240 -400 4240 -260 {}
N 4140 -330 4240 -330 {}
C {lab_wire.sym} 4190 -330 0 0 {name=lw_dp4p sig_type=std_logic lab=A4}
C {lab_pin.sym} 4300 -330 0 1 {name=lo_dp4p sig_type=std_logic lab=GP4}
C {lab_pin.sym} 4300 -230 0 1 {name=lf_dp4p sig_type=std_logic lab=FGP4}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 150 0 0 {name=FN4P model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4300 120 0 1 {name=ld_fn4p sig_type=std_logic lab=FGP4}
C {lab_pin.sym} 4260 150 0 0 {name=lg_fn4p sig_type=std_logic lab=PDB}
C {lab_pin.sym} 4300 150 0 1 {name=lb_fn4p sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4300 180 0 1 {name=ls_fn4p sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 320 0 0 {name=FP4P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4300 290 0 1 {name=ls_fp4p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4260 320 0 0 {name=lg_fp4p sig_type=std_logic lab=PDB}
C {lab_pin.sym} 4300 320 0 1 {name=lb_fp4p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4300 350 0 1 {name=ld_fp4p sig_type=std_logic lab=GP4}
T {as bit 0} 4310 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 4440 -260 0 0 {name=DN4N model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4460 -260 0 1 {name=lb_dn4n sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4440 -400 0 0 {name=DP4N model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.5u ng=1 m=1}
C {lab_pin.sym} 4460 -400 0 1 {name=lb_dp4n sig_type=std_logic lab=VDD}
N 4460 -480 4460 -430 {}
N 4460 -370 4460 -290 {}
N 4420 -400 4400 -400 {}
N 4420 -260 4400 -260 {}
N 4400 -400 4400 -260 {}
C {lab_pin.sym} 4400 -330 0 0 {name=li_dp4n sig_type=std_logic lab=B4}
C {lab_pin.sym} 4460 -330 0 1 {name=lo_dp4n sig_type=std_logic lab=GN4}
C {lab_pin.sym} 4460 -230 0 1 {name=lf_dp4n sig_type=std_logic lab=FGN4}
C {sg13g2_pr/sg13_lv_nmos.sym} 4440 150 0 0 {name=FN4N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4460 120 0 1 {name=ld_fn4n sig_type=std_logic lab=FGN4}
C {lab_pin.sym} 4420 150 0 0 {name=lg_fn4n sig_type=std_logic lab=PDB}
C {lab_pin.sym} 4460 150 0 1 {name=lb_fn4n sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4460 180 0 1 {name=ls_fn4n sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4440 320 0 0 {name=FP4N model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4460 290 0 1 {name=ls_fp4n sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420 320 0 0 {name=lg_fp4n sig_type=std_logic lab=PDB}
C {lab_pin.sym} 4460 320 0 1 {name=lb_fp4n sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4460 350 0 1 {name=ld_fp4n sig_type=std_logic lab=GN4}
T {as bit 0} 4470 -200 0 0 0.2 0.2 {layer=8}
T {bit 5, 32 units} 4820 -1000 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -800 0 0 {name=U5 model=sg13_lv_pmos spiceprefix=X w=64u l=4u ng=32 m=1}
C {lab_pin.sym} 5120 -800 0 1 {name=lb_u5 sig_type=std_logic lab=VDD}
N 5120 -900 5120 -830 {}
N 5080 -800 5060 -800 {}
N 5060 -800 5060 -860 {}
N 5120 -770 5120 -700 {}
N 5020 -700 5220 -700 {}
C {lab_wire.sym} 5160 -700 0 0 {name=lw_c5 sig_type=std_logic lab=C5}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -640 0 0 {name=SP5 model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=8 m=1}
C {lab_pin.sym} 5020 -640 0 1 {name=lb_sp5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4980 -640 0 0 {name=lg_sp5 sig_type=std_logic lab=GP5}
N 5020 -700 5020 -670 {}
N 5020 -610 5020 -560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 -640 0 1 {name=SN5 model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=8 m=1}
C {lab_pin.sym} 5220 -640 0 0 {name=lb_sn5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5260 -640 0 1 {name=lg_sn5 sig_type=std_logic lab=GN5}
N 5220 -700 5220 -670 {}
N 5220 -610 5220 -520 {}
T {as bit 0, scaled
with the group} 5190 -825 0 0 0.2 0.2 {layer=8}
T {as bit 0, scaled
with the group} 4930 -655 0 1 0.2 0.2 {layer=8}
T {as bit 0, scaled
with the group} 5310 -655 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 -400 0 0 {name=IP5A model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4880 -400 0 1 {name=lb_ip5a sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4860 -260 0 0 {name=IN5A model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 4880 -260 0 1 {name=lb_in5a sig_type=std_logic lab=VSS}
N 4880 -480 4880 -430 {}
N 4880 -370 4880 -290 {}
N 4840 -400 4820 -400 {}
N 4840 -260 4820 -260 {}
N 4820 -400 4820 -260 {}
C {lab_pin.sym} 4820 -330 0 0 {name=li_ip5a sig_type=std_logic lab=D5}
N 4880 -230 4880 0 {}
T {as bit 0} 4890 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 5020 -400 0 0 {name=IP5B model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {lab_pin.sym} 5040 -400 0 1 {name=lb_ip5b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5020 -260 0 0 {name=IN5B model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 5040 -260 0 1 {name=lb_in5b sig_type=std_logic lab=VSS}
N 5040 -480 5040 -430 {}
N 5040 -370 5040 -290 {}
N 5000 -400 4980 -400 {}
N 5000 -260 4980 -260 {}
N 4980 -400 4980 -260 {}
N 4880 -330 4980 -330 {}
C {lab_wire.sym} 4930 -330 0 0 {name=lw_ip5b sig_type=std_logic lab=B5}
N 5040 -230 5040 0 {}
T {as bit 0} 5050 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 -260 0 0 {name=DN5P model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 5200 -260 0 1 {name=lb_dn5p sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5180 -400 0 0 {name=DP5P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.5u ng=1 m=1}
C {lab_pin.sym} 5200 -400 0 1 {name=lb_dp5p sig_type=std_logic lab=VDD}
N 5200 -480 5200 -430 {}
N 5200 -370 5200 -290 {}
N 5160 -400 5140 -400 {}
N 5160 -260 5140 -260 {}
N 5140 -400 5140 -260 {}
N 5040 -330 5140 -330 {}
C {lab_wire.sym} 5090 -330 0 0 {name=lw_dp5p sig_type=std_logic lab=A5}
C {lab_pin.sym} 5200 -330 0 1 {name=lo_dp5p sig_type=std_logic lab=GP5}
C {lab_pin.sym} 5200 -230 0 1 {name=lf_dp5p sig_type=std_logic lab=FGP5}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 150 0 0 {name=FN5P model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 5200 120 0 1 {name=ld_fn5p sig_type=std_logic lab=FGP5}
C {lab_pin.sym} 5160 150 0 0 {name=lg_fn5p sig_type=std_logic lab=PDB}
C {lab_pin.sym} 5200 150 0 1 {name=lb_fn5p sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5200 180 0 1 {name=ls_fn5p sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5180 320 0 0 {name=FP5P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 5200 290 0 1 {name=ls_fp5p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5160 320 0 0 {name=lg_fp5p sig_type=std_logic lab=PDB}
C {lab_pin.sym} 5200 320 0 1 {name=lb_fp5p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5200 350 0 1 {name=ld_fp5p sig_type=std_logic lab=GP5}
T {as bit 0} 5210 -200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 5340 -260 0 0 {name=DN5N model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 5360 -260 0 1 {name=lb_dn5n sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5340 -400 0 0 {name=DP5N model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.5u ng=1 m=1}
C {lab_pin.sym} 5360 -400 0 1 {name=lb_dp5n sig_type=std_logic lab=VDD}
N 5360 -480 5360 -430 {}
N 5360 -370 5360 -290 {}
N 5320 -400 5300 -400 {}
N 5320 -260 5300 -260 {}
N 5300 -400 5300 -260 {}
C {lab_pin.sym} 5300 -330 0 0 {name=li_dp5n sig_type=std_logic lab=B5}
C {lab_pin.sym} 5360 -330 0 1 {name=lo_dp5n sig_type=std_logic lab=GN5}
C {lab_pin.sym} 5360 -230 0 1 {name=lf_dp5n sig_type=std_logic lab=FGN5}
C {sg13g2_pr/sg13_lv_nmos.sym} 5340 150 0 0 {name=FN5N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 5360 120 0 1 {name=ld_fn5n sig_type=std_logic lab=FGN5}
C {lab_pin.sym} 5320 150 0 0 {name=lg_fn5n sig_type=std_logic lab=PDB}
C {lab_pin.sym} 5360 150 0 1 {name=lb_fn5n sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5360 180 0 1 {name=ls_fn5n sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5340 320 0 0 {name=FP5N model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 5360 290 0 1 {name=ls_fp5n sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5320 320 0 0 {name=lg_fp5n sig_type=std_logic lab=PDB}
C {lab_pin.sym} 5360 320 0 1 {name=lb_fp5n sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5360 350 0 1 {name=ld_fp5n sig_type=std_logic lab=GN5}
T {as bit 0} 5370 -200 0 0 0.2 0.2 {layer=8}
