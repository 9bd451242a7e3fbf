v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode and drain load} 100 -160 0 0 0.35 0.35 {}
T {200 ohm drops about 0.3 V at 1.45 mA and,
with LD2, gives the peaking that holds the
gain at 6 GHz.} 560 -90 0 0 0.2 0.2 {}
T {40u/0.13u, 16 fingers. Wide enough that vb2
stays near 1.05 V with x at 0.35 V, which keeps
M1 above its Vdsat at a 1.08 V supply.} 640 140 0 0 0.2 0.2 {}
C {iopin.sym} 100 200 0 1 {name=p1 lab=y}
C {iopin.sym} 100 100 0 1 {name=p2 lab=vb2}
C {iopin.sym} 640 40 0 0 {name=p3 lab=outd}
C {iopin.sym} 420 -100 3 0 {name=p4 lab=pk}
C {iopin.sym} 520 100 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 100 0 0 {name=M2 l=0.13u w=40u ng=16 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 420 -20 0 0 {name=RD2 w=3e-6 l=2.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 420 -100 420 -50 {lab=pk}
N 420 10 420 40 {lab=outd}
N 420 40 420 70 {lab=outd}
N 420 40 640 40 {lab=outd}
N 100 100 380 100 {lab=vb2}
N 420 100 520 100 {lab=vss}
N 420 130 420 200 {lab=y}
N 100 200 420 200 {lab=y}
