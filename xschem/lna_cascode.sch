v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode and drain load} 100 -160 0 0 0.35 0.35 {}
T {330 ohm with the 13 nH of LD2: the resistor sets
the gain at the top of the band and LD2 the rise below
it, which keeps the ripple under 4 dB. 0.46 V of drop
at ss_cold.} 560 -90 0 0 0.2 0.2 {}
T {42u/0.13u, 16 fingers. Its low source impedance
keeps the swing at x, and with it the Miller load on
M1's gate, small toward 6 GHz.} 640 140 0 0 0.2 0.2 {}
T {82 ohm. Drawn finger by finger, M2 loses the
gate resistance of the RF card, and the fast corner
at -40 C oscillates near 11.5 GHz without it.} 100 -10 0 0 0.2 0.2 {}
C {iopin.sym} 100 200 0 1 {name=p1 lab=y}
C {iopin.sym} 100 100 0 1 {name=p2 lab=vb2}
C {iopin.sym} 640 40 0 0 {name=p3 lab=outd}
C {iopin.sym} 420 -100 3 0 {name=p4 lab=pk}
C {iopin.sym} 520 100 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 100 0 0 {name=M2 l=0.13u w=42u ng=16 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 100 1 0 {name=RG2 w=4e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 360 100 0 0 {name=l1 lab=g2}
C {sg13g2_pr/rppd.sym} 420 -20 0 0 {name=RD2 w=3e-6 l=3.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 420 -100 420 -50 {lab=pk}
N 420 10 420 40 {lab=outd}
N 420 40 420 70 {lab=outd}
N 420 40 640 40 {lab=outd}
N 100 100 270 100 {lab=vb2}
N 330 100 380 100 {lab=g2}
N 420 100 520 100 {lab=vss}
N 420 130 420 200 {lab=y}
N 100 200 420 200 {lab=y}
