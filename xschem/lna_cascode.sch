v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 140 0 1 {name=p1 lab=y}
C {iopin.sym} 150 0 0 1 {name=p2 lab=vb2}
C {iopin.sym} 3180 -120 0 0 {name=p3 lab=outd}
C {iopin.sym} 3060 -280 3 0 {name=p4 lab=pk}
C {iopin.sym} 1260 -70 3 0 {name=p5 lab=vdd}
C {iopin.sym} 100 840 0 1 {name=p6 lab=vss}
C {iopin.sym} 240 640 0 1 {name=p7 lab=ob_n}
C {iopin.sym} 1080 640 0 1 {name=p8 lab=oc_n}
C {iopin.sym} 1920 640 0 1 {name=p9 lab=od_n}
C {iopin.sym} 660 640 0 1 {name=p10 lab=db_n}
C {iopin.sym} 1500 640 0 1 {name=p11 lab=dc_n}
C {iopin.sym} 2340 640 0 1 {name=p12 lab=dd_n}
T {Cascode groups and drain load} 100 -440 0 0 0.35 0.35 {}
T {M2 is split into four groups, 42u and 16 fingers in all. Group a always drives outd. Groups b, c and d
hand their current to a dump twin into vdd as the gain is stepped down, so y always sees 42u of
conducting device and the input match holds. The 42u keep the swing at x, and with it the Miller load
on M1's gate, small toward 6 GHz. The group widths set the steps at 5 GHz: equal units gave too
little attenuation (the off groups still load y), so a is 4.3u, b 5u, c 9.92u and d 22.8u, which
put the steps at about -6.1, -12.1 and -18.1 dB at tt and within 0.6 dB of nominal at ss_cold
and ff_hot (extracted core, Lc 7 nH). Each twin must keep the width of its group. Groups b to d
and the twins take the kit's plain card (rfmode=0). On the RF card an off device whose source
moves held ngspice's transient to steps of a few ps, and the twins stalled its operating point at
ss_cold. In the full setting the plain card moves NF by 0.01 dB and each step by about 0.1 dB.} 100 -380 0 0 0.2 0.2 {}
T {group a} 150 -200 0 0 0.3 0.3 {}
T {group b} 570 -200 0 0 0.3 0.3 {}
T {group c} 1410 -200 0 0 0.3 0.3 {}
T {group d} 2250 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 0 0 0 {name=M2A l=0.13u w=4.3u ng=2 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 0 1 0 {name=RG2A w=0.5e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 330 0 380 0 {lab=g2a}
C {lab_wire.sym} 360 0 0 0 {name=l1 lab=g2a}
N 150 0 270 0 {lab=vb2}
N 420 0 460 0 {lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l2 lab=vss}
N 420 -30 420 -120 {lab=outd}
N 420 30 420 140 {lab=y}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 820 0 0 0 {name=M2B l=0.13u w=5u ng=2 m=1 rfmode=0 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 0 1 0 {name=RG2B w=0.5e-6 l=1.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 750 0 800 0 {lab=g2b}
C {lab_wire.sym} 780 0 0 0 {name=l3 lab=g2b}
N 570 0 630 0 {lab=ob}
N 630 0 690 0 {lab=ob}
C {lab_pin.sym} 570 0 0 0 {name=l4 lab=ob}
C {sg13g2_pr/cap_cmim.sym} 630 30 0 0 {name=COB model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
N 630 0 630 0 {lab=ob}
N 630 60 630 80 {lab=vss}
C {lab_pin.sym} 630 80 3 0 {name=l5 lab=vss}
N 840 0 880 0 {lab=vss}
C {lab_pin.sym} 880 0 0 1 {name=l6 lab=vss}
N 840 -30 840 -120 {lab=outd}
N 840 30 840 140 {lab=y}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1240 0 0 0 {name=M2BD l=0.13u w=5u ng=2 m=1 rfmode=0 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1140 0 1 0 {name=RG2BD w=0.5e-6 l=1.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1170 0 1220 0 {lab=g2bd}
C {lab_wire.sym} 1200 0 0 0 {name=l7 lab=g2bd}
N 990 0 1050 0 {lab=db}
N 1050 0 1110 0 {lab=db}
C {lab_pin.sym} 990 0 0 0 {name=l8 lab=db}
C {sg13g2_pr/cap_cmim.sym} 1050 30 0 0 {name=CDB model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
N 1050 0 1050 0 {lab=db}
N 1050 60 1050 80 {lab=vss}
C {lab_pin.sym} 1050 80 3 0 {name=l9 lab=vss}
N 1260 0 1300 0 {lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l10 lab=vss}
N 1260 -30 1260 -70 {lab=vdd}
N 1260 30 1260 140 {lab=y}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1660 0 0 0 {name=M2C l=0.13u w=9.92u ng=4 m=1 rfmode=0 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1560 0 1 0 {name=RG2C w=1e-6 l=1.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1590 0 1640 0 {lab=g2c}
C {lab_wire.sym} 1620 0 0 0 {name=l11 lab=g2c}
N 1410 0 1470 0 {lab=oc}
N 1470 0 1530 0 {lab=oc}
C {lab_pin.sym} 1410 0 0 0 {name=l12 lab=oc}
C {sg13g2_pr/cap_cmim.sym} 1470 30 0 0 {name=COC model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
N 1470 0 1470 0 {lab=oc}
N 1470 60 1470 80 {lab=vss}
C {lab_pin.sym} 1470 80 3 0 {name=l13 lab=vss}
N 1680 0 1720 0 {lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l14 lab=vss}
N 1680 -30 1680 -120 {lab=outd}
N 1680 30 1680 140 {lab=y}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2080 0 0 0 {name=M2CD l=0.13u w=9.92u ng=4 m=1 rfmode=0 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1980 0 1 0 {name=RG2CD w=1e-6 l=1.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2010 0 2060 0 {lab=g2cd}
C {lab_wire.sym} 2040 0 0 0 {name=l15 lab=g2cd}
N 1830 0 1890 0 {lab=dc}
N 1890 0 1950 0 {lab=dc}
C {lab_pin.sym} 1830 0 0 0 {name=l16 lab=dc}
C {sg13g2_pr/cap_cmim.sym} 1890 30 0 0 {name=CDC model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
N 1890 0 1890 0 {lab=dc}
N 1890 60 1890 80 {lab=vss}
C {lab_pin.sym} 1890 80 3 0 {name=l17 lab=vss}
N 2100 0 2140 0 {lab=vss}
C {lab_pin.sym} 2140 0 0 1 {name=l18 lab=vss}
N 2100 -30 2100 -70 {lab=vdd}
C {lab_pin.sym} 2100 -70 1 0 {name=l19 lab=vdd}
N 2100 30 2100 140 {lab=y}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 0 0 0 {name=M2D l=0.13u w=22.8u ng=8 m=1 rfmode=0 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2400 0 1 0 {name=RG2D w=2e-6 l=1.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2430 0 2480 0 {lab=g2d}
C {lab_wire.sym} 2460 0 0 0 {name=l20 lab=g2d}
N 2250 0 2310 0 {lab=od}
N 2310 0 2370 0 {lab=od}
C {lab_pin.sym} 2250 0 0 0 {name=l21 lab=od}
C {sg13g2_pr/cap_cmim.sym} 2310 30 0 0 {name=COD model=cap_cmim w=12.5e-6 l=12.5e-6 m=1 spiceprefix=X}
N 2310 0 2310 0 {lab=od}
N 2310 60 2310 80 {lab=vss}
C {lab_pin.sym} 2310 80 3 0 {name=l22 lab=vss}
N 2520 0 2560 0 {lab=vss}
C {lab_pin.sym} 2560 0 0 1 {name=l23 lab=vss}
N 2520 -30 2520 -120 {lab=outd}
N 2520 30 2520 140 {lab=y}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2920 0 0 0 {name=M2DD l=0.13u w=22.8u ng=8 m=1 rfmode=0 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2820 0 1 0 {name=RG2DD w=2e-6 l=1.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2850 0 2900 0 {lab=g2dd}
C {lab_wire.sym} 2880 0 0 0 {name=l24 lab=g2dd}
N 2670 0 2730 0 {lab=dd}
N 2730 0 2790 0 {lab=dd}
C {lab_pin.sym} 2670 0 0 0 {name=l25 lab=dd}
C {sg13g2_pr/cap_cmim.sym} 2730 30 0 0 {name=CDD model=cap_cmim w=12.5e-6 l=12.5e-6 m=1 spiceprefix=X}
N 2730 0 2730 0 {lab=dd}
N 2730 60 2730 80 {lab=vss}
C {lab_pin.sym} 2730 80 3 0 {name=l26 lab=vss}
N 2940 0 2980 0 {lab=vss}
C {lab_pin.sym} 2980 0 0 1 {name=l27 lab=vss}
N 2940 -30 2940 -70 {lab=vdd}
C {lab_pin.sym} 2940 -70 1 0 {name=l28 lab=vdd}
N 2940 30 2940 140 {lab=y}
N 420 -120 840 -120 {lab=outd}
N 840 -120 1680 -120 {lab=outd}
N 1680 -120 2520 -120 {lab=outd}
N 2520 -120 3060 -120 {lab=outd}
N 3060 -120 3180 -120 {lab=outd}
N 100 140 420 140 {lab=y}
N 420 140 840 140 {lab=y}
N 840 140 1260 140 {lab=y}
N 1260 140 1680 140 {lab=y}
N 1680 140 2100 140 {lab=y}
N 2100 140 2520 140 {lab=y}
N 2520 140 2940 140 {lab=y}
C {sg13g2_pr/rppd.sym} 3060 -190 0 0 {name=RD2 w=3e-6 l=3.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3060 -160 3060 -120 {lab=outd}
N 3060 -280 3060 -220 {lab=pk}
T {330 ohm with the 13 nH of LD2: the resistor sets
the gain at the top of the band and LD2 the rise below
it, which keeps the ripple under 4 dB. 0.46 V of drop
at ss_cold.} 3090 -300 0 0 0.2 0.2 {}
T {The gate resistors scale 82 ohm on 42u to the width
of each group (757, 705, 354 and 178 ohm for groups
a to d). Drawn finger by finger, M2 loses the gate
resistance of the RF card, and the fast corner at
-40 C oscillates near 11.5 GHz without it.} 100 180 0 0 0.2 0.2 {}
T {COB to CDD hold each line at AC ground beside its devices, so the on-resistance
of the line switch stays out of M2's gate loop. About 10.7 fF per um of group width,
0.80 pF over the six lines. Keep the total between 0.5 and 1.1 pF.} 1240 180 0 0 0.2 0.2 {}
T {Gate line switches} 100 320 0 0 0.35 0.35 {}
T {A low input puts the line on vb2 and a high one on vss. The PMOS width
follows the line capacitance of the group.} 700 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 510 0 0 {name=MOBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 770 0 0 {name=MOBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 510 440 510 {lab=vdd}
C {lab_pin.sym} 440 510 0 1 {name=l29 lab=vdd}
N 380 770 390 770 {lab=vss}
N 390 770 390 800 {lab=vss}
N 390 800 380 800 {lab=vss}
N 380 440 380 480 {lab=vb2}
N 380 800 380 840 {lab=vss}
N 380 540 380 640 {lab=ob}
N 380 640 380 740 {lab=ob}
N 380 640 480 640 {lab=ob}
C {lab_pin.sym} 480 640 0 1 {name=l30 lab=ob}
N 340 510 320 510 {lab=ob_n}
N 320 510 320 640 {lab=ob_n}
N 320 640 320 770 {lab=ob_n}
N 320 770 340 770 {lab=ob_n}
N 240 640 320 640 {lab=ob_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 510 0 0 {name=MDBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 770 0 0 {name=MDBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 510 860 510 {lab=vdd}
C {lab_pin.sym} 860 510 0 1 {name=l31 lab=vdd}
N 800 770 810 770 {lab=vss}
N 810 770 810 800 {lab=vss}
N 810 800 800 800 {lab=vss}
N 800 440 800 480 {lab=vb2}
N 800 800 800 840 {lab=vss}
N 800 540 800 640 {lab=db}
N 800 640 800 740 {lab=db}
N 800 640 900 640 {lab=db}
C {lab_pin.sym} 900 640 0 1 {name=l32 lab=db}
N 760 510 740 510 {lab=db_n}
N 740 510 740 640 {lab=db_n}
N 740 640 740 770 {lab=db_n}
N 740 770 760 770 {lab=db_n}
N 660 640 740 640 {lab=db_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 510 0 0 {name=MOCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 770 0 0 {name=MOCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 510 1280 510 {lab=vdd}
C {lab_pin.sym} 1280 510 0 1 {name=l33 lab=vdd}
N 1220 770 1230 770 {lab=vss}
N 1230 770 1230 800 {lab=vss}
N 1230 800 1220 800 {lab=vss}
N 1220 440 1220 480 {lab=vb2}
N 1220 800 1220 840 {lab=vss}
N 1220 540 1220 640 {lab=oc}
N 1220 640 1220 740 {lab=oc}
N 1220 640 1320 640 {lab=oc}
C {lab_pin.sym} 1320 640 0 1 {name=l34 lab=oc}
N 1180 510 1160 510 {lab=oc_n}
N 1160 510 1160 640 {lab=oc_n}
N 1160 640 1160 770 {lab=oc_n}
N 1160 770 1180 770 {lab=oc_n}
N 1080 640 1160 640 {lab=oc_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 510 0 0 {name=MDCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 770 0 0 {name=MDCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1640 510 1700 510 {lab=vdd}
C {lab_pin.sym} 1700 510 0 1 {name=l35 lab=vdd}
N 1640 770 1650 770 {lab=vss}
N 1650 770 1650 800 {lab=vss}
N 1650 800 1640 800 {lab=vss}
N 1640 440 1640 480 {lab=vb2}
N 1640 800 1640 840 {lab=vss}
N 1640 540 1640 640 {lab=dc}
N 1640 640 1640 740 {lab=dc}
N 1640 640 1740 640 {lab=dc}
C {lab_pin.sym} 1740 640 0 1 {name=l36 lab=dc}
N 1600 510 1580 510 {lab=dc_n}
N 1580 510 1580 640 {lab=dc_n}
N 1580 640 1580 770 {lab=dc_n}
N 1580 770 1600 770 {lab=dc_n}
N 1500 640 1580 640 {lab=dc_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 510 0 0 {name=MODP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 770 0 0 {name=MODN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2060 510 2120 510 {lab=vdd}
C {lab_pin.sym} 2120 510 0 1 {name=l37 lab=vdd}
N 2060 770 2070 770 {lab=vss}
N 2070 770 2070 800 {lab=vss}
N 2070 800 2060 800 {lab=vss}
N 2060 440 2060 480 {lab=vb2}
N 2060 800 2060 840 {lab=vss}
N 2060 540 2060 640 {lab=od}
N 2060 640 2060 740 {lab=od}
N 2060 640 2160 640 {lab=od}
C {lab_pin.sym} 2160 640 0 1 {name=l38 lab=od}
N 2020 510 2000 510 {lab=od_n}
N 2000 510 2000 640 {lab=od_n}
N 2000 640 2000 770 {lab=od_n}
N 2000 770 2020 770 {lab=od_n}
N 1920 640 2000 640 {lab=od_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 510 0 0 {name=MDDP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 770 0 0 {name=MDDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2480 510 2540 510 {lab=vdd}
C {lab_pin.sym} 2540 510 0 1 {name=l39 lab=vdd}
N 2480 770 2490 770 {lab=vss}
N 2490 770 2490 800 {lab=vss}
N 2490 800 2480 800 {lab=vss}
N 2480 440 2480 480 {lab=vb2}
N 2480 800 2480 840 {lab=vss}
N 2480 540 2480 640 {lab=dd}
N 2480 640 2480 740 {lab=dd}
N 2480 640 2580 640 {lab=dd}
C {lab_pin.sym} 2580 640 0 1 {name=l40 lab=dd}
N 2440 510 2420 510 {lab=dd_n}
N 2420 510 2420 640 {lab=dd_n}
N 2420 640 2420 770 {lab=dd_n}
N 2420 770 2440 770 {lab=dd_n}
N 2340 640 2420 640 {lab=dd_n}
N 100 440 380 440 {lab=vb2}
N 380 440 800 440 {lab=vb2}
N 800 440 1220 440 {lab=vb2}
N 1220 440 1640 440 {lab=vb2}
N 1640 440 2060 440 {lab=vb2}
N 2060 440 2480 440 {lab=vb2}
C {lab_pin.sym} 100 440 0 0 {name=l41 lab=vb2}
N 100 840 380 840 {lab=vss}
N 380 840 800 840 {lab=vss}
N 800 840 1220 840 {lab=vss}
N 1220 840 1640 840 {lab=vss}
N 1640 840 2060 840 {lab=vss}
N 2060 840 2480 840 {lab=vss}
