v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Positive feedback device with its matching extender} -240 -300 0 0 0.35 0.35 {}
T {7.5u/0.2u, 3 fingers at 0.40 mA: gm/Id near 10,
so gm3 tracks gm1 over corners and stays linear
with (A - 1) vin across it.} 60 -40 0 0 0.2 0.2 {}
T {RD3 2 kohm, near the output resistance of M3:
it weakens the feedback at low frequency and is
shorted by CD3 and the drain capacitance as the
gain of the CG stage falls.} 60 -230 0 0 0.2 0.2 {}
T {0.6 pF with 8 kohm: 4.8 ns, inside the
5 ns that the wake budget allows.} -330 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=outd}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=in}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=vb3}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M3 l=0.2u w=7.5u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d3}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g3}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -150 0 0 {name=RD3 w=1e-6 l=7.56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l6 lab=d3}
C {sg13g2_pr/cap_cmim.sym} 160 -120 0 0 {name=CD3 model=cap_cmim w=3.4e-6 l=3.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -150 0 0 {name=l7 lab=d3}
C {lab_pin.sym} 160 -90 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -120 -60 0 0 {name=CC3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 -90 0 0 {name=l9 lab=outd}
C {lab_pin.sym} -120 -30 0 0 {name=l10 lab=g3}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RB3 w=0.5e-6 l=15.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l11 lab=g3}
C {lab_pin.sym} -200 30 0 0 {name=l12 lab=vb3}
