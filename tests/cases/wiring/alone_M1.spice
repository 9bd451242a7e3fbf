* two fingers, three strips
.subckt flat_M1
X0 M1.D0 M1.G0 M1.S1 sub sg13_lv_nmos w=1.5u l=0.13u
X1 M1.S1 M1.G1 a_200_74# sub sg13_lv_nmos w=1.5u l=0.13u
C0 M1.D0 M1.S1 1f
C1 M1.S1 a_200_74# 1f
C2 M1.G0 M1.G1 0.05f
C3 M1.G0 sub 0.3f
C4 M1.D0 sub 0.1f
.ends
