v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-gate input device and its gate damping} -240 -260 0 0 0.35 0.35 {}
T {5 x 16u/0.13u, 6 fingers: about 25 mA/V at 1.45 mA.
The kit's RF card puts about 40 ohm of gate
resistance on each device whatever its finger
count, so M1 is five devices in parallel to keep
that noise down.} 60 -140 0 0 0.2 0.2 {}
T {27 ohm damps the leakage-inductance and Cgs
resonance of the secondary (about 10 GHz),
which would otherwise turn the input
conductance negative above it.} -330 40 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=g1}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=x}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=16u ng=6 m=5 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=x}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=in}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rsil.sym} -120 0 0 0 {name=RG w=1e-6 l=2.7e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -30 0 0 {name=l5 lab=gate}
C {lab_pin.sym} -120 30 0 0 {name=l6 lab=g1}
