v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower into the mixer} -240 -300 0 0 0.35 0.35 {}
T {27.5u/0.13u, 11 fingers at 1.6 mA: gm4 near
18 mA/V against 150 fF and its own load at 6 GHz.} 60 -60 0 0 0.2 0.2 {}
T {30u/0.4u sink: long enough to keep its
noise current below the follower's.} 60 60 0 0 0.2 0.2 {}
T {0.5 pF with 10 kohm: 5 ns.} -330 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=outd}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=vb4}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=vbn}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -60 0 0 {name=M4 l=0.13u w=27.5u ng=11 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=g4}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M5 l=0.4u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -120 -120 0 0 {name=CC4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 -150 0 0 {name=l9 lab=outd}
C {lab_pin.sym} -120 -90 0 0 {name=l10 lab=g4}
C {sg13g2_pr/rppd.sym} -200 -60 0 0 {name=RB4 w=0.5e-6 l=19.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -90 0 0 {name=l11 lab=g4}
C {lab_pin.sym} -200 -30 0 0 {name=l12 lab=vb4}
