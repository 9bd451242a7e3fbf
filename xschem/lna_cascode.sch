v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode and drain load} -240 -260 0 0 0.35 0.35 {}
T {40u/0.13u, 16 fingers: wide enough that vb2 stays
near 1.05 V with x at 0.35 V, so M1 keeps its
Vdsat at 1.08 V.} 60 -30 0 0 0.2 0.2 {}
T {200 ohm: about 0.3 V drop at 1.45 mA, and with
LD2 the peaking that holds the gain at 6 GHz.} 60 -200 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=y}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vb2}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=outd}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=pk}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=40u ng=16 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vb2}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=y}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -150 0 0 {name=RD2 w=3e-6 l=2.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=pk}
C {lab_pin.sym} 20 -120 0 0 {name=l6 lab=outd}
