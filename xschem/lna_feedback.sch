v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Positive feedback device and matching extender} 100 -220 0 0 0.35 0.35 {}
T {3.2u/0.4u at about 85 uA. The match needs only
about 0.6 mA/V, and the long gate keeps M3 saturated
and its mismatch small.} 560 130 0 0 0.2 0.2 {}
T {RD3 (8 kohm) drops about 0.7 V. CD3 grounds d3
above about 1.3 GHz, so M3 works with its whole gm
in band and RD3 weakens the feedback only below.} 560 -130 0 0 0.2 0.2 {}
T {CC3 and RB3: 0.15 pF with 32 kohm gives 4.8 ns,
inside the 5 ns of the wake budget. CC3 is about
ten times M3's gate capacitance (by estimate), so
it passes nearly all of outd's swing to g3.} 100 370 0 0 0.2 0.2 {}
C {iopin.sym} 100 100 0 1 {name=p1 lab=outd}
C {iopin.sym} 600 260 0 0 {name=p2 lab=in}
C {iopin.sym} 100 240 0 1 {name=p3 lab=vb3}
C {iopin.sym} 100 -140 0 1 {name=p4 lab=vdd}
C {iopin.sym} 100 340 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 100 0 0 {name=M3 l=0.4u w=3.2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 420 -40 0 0 {name=RD3 w=1e-6 l=30.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 820 50 0 0 {name=CD3 model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 100 3 0 {name=CC3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 160 0 0 {name=RB3 w=0.5e-6 l=62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 360 100 0 0 {name=l1 lab=g3}
C {lab_wire.sym} 600 20 0 0 {name=l2 lab=d3}
C {lab_pin.sym} 520 100 0 1 {name=l3 lab=vss}
N 100 -140 420 -140 {lab=vdd}
N 420 -140 420 -70 {lab=vdd}
N 420 -10 420 20 {lab=d3}
N 420 20 420 70 {lab=d3}
N 420 20 820 20 {lab=d3}
N 820 80 820 340 {lab=vss}
N 100 100 170 100 {lab=outd}
N 230 100 300 100 {lab=g3}
N 300 100 380 100 {lab=g3}
N 300 100 300 130 {lab=g3}
N 300 190 300 240 {lab=vb3}
N 100 240 300 240 {lab=vb3}
N 420 100 520 100 {lab=vss}
N 420 130 420 260 {lab=in}
N 420 260 600 260 {lab=in}
N 100 340 820 340 {lab=vss}
