v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower into the mixer} 100 -140 0 0 0.35 0.35 {}
T {60u/0.13u, 24 fingers at 2.6 mA. A large gm4 keeps
the follower's noise small against the 150 fF load.} 560 120 0 0 0.2 0.2 {}
T {37 ohm. Without the RF card's gate resistance the
follower driven from LD2 shows negative resistance.} 260 20 0 0 0.2 0.2 {}
T {30u/0.4u sink, long enough to keep its noise
current below that of the follower.} 560 300 0 0 0.2 0.2 {}
T {CC4 and RB4: 0.46 pF with 10.7 kohm gives 5 ns.} 100 430 0 0 0.2 0.2 {}
C {iopin.sym} 100 100 0 1 {name=p1 lab=outd}
C {iopin.sym} 680 200 0 0 {name=p2 lab=out}
C {iopin.sym} 100 190 0 1 {name=p3 lab=vb4}
C {iopin.sym} 100 270 0 1 {name=p4 lab=vbn}
C {iopin.sym} 100 -60 0 1 {name=p5 lab=vdd}
C {iopin.sym} 100 400 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 100 0 0 {name=M4 l=0.13u w=60u ng=24 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 270 0 0 {name=M5 l=0.4u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 100 3 0 {name=CC4 model=cap_cmim w=17.6e-6 l=17.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 130 0 0 {name=RB4 w=0.5e-6 l=20.64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 260 100 0 0 {name=l1 lab=g4}
C {sg13g2_pr/rppd.sym} 340 100 1 0 {name=RG4 w=9e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 378 100 0 0 {name=l3 lab=g4r}
C {lab_pin.sym} 520 100 0 1 {name=l2 lab=vss}
N 100 -60 420 -60 {lab=vdd}
N 420 -60 420 70 {lab=vdd}
N 100 100 170 100 {lab=outd}
N 230 100 300 100 {lab=g4}
N 300 100 310 100 {lab=g4}
N 370 100 380 100 {lab=g4r}
N 420 100 520 100 {lab=vss}
N 300 160 300 190 {lab=vb4}
N 100 190 300 190 {lab=vb4}
N 420 130 420 200 {lab=out}
N 420 200 420 240 {lab=out}
N 420 200 680 200 {lab=out}
N 100 270 380 270 {lab=vbn}
N 420 270 430 270 {lab=vss}
N 430 270 430 300 {lab=vss}
N 420 300 430 300 {lab=vss}
N 420 300 420 400 {lab=vss}
N 100 400 420 400 {lab=vss}
