v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-gate input device and gate damping} 100 -100 0 0 0.35 0.35 {}
T {Five devices of 12u/0.13u, 4 fingers, at about
1.6 mA. A small M1 keeps Cgs down, and with it the
rise of the gate boost toward 6 GHz.} 560 140 0 0 0.2 0.2 {}
T {10 ohm damps the resonance of the secondary's
leakage inductance with Cgs, which would turn the
input conductance negative above it. With Lc at
5.5 nH the Miller load of M1 no longer pulls that
resonance into the band at the fast corner at -40 C,
so RG holds 0.1 of F - 1 instead of 0.35. rppd, 20u
by 0.5u: rsil loses a fifth of its value at -40 C.} 100 10 0 0 0.2 0.2 {}
C {iopin.sym} 100 200 0 1 {name=p1 lab=in}
C {iopin.sym} 100 100 0 1 {name=p2 lab=g1}
C {iopin.sym} 600 0 0 0 {name=p3 lab=x}
C {iopin.sym} 520 100 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 100 0 0 {name=M1 l=0.13u w=12u ng=4 m=5 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 100 1 0 {name=RG w=20e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 370 100 0 0 {name=l1 lab=gate}
N 420 70 420 0 {lab=x}
N 420 0 600 0 {lab=x}
N 100 100 270 100 {lab=g1}
N 330 100 380 100 {lab=gate}
N 420 130 420 200 {lab=in}
N 100 200 420 200 {lab=in}
N 420 100 520 100 {lab=vss}
