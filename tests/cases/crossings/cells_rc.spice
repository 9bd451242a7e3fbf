* The cells of bench ac
* lna_core, extracted by Magic
.subckt lna_core in g1 vb1 x y pk out en iref vdd vss
X0 out__label3xt1 vb4 vss vss sg13_lv_nmos w=2.5u l=0.13u
Rw0 out out__label3xn0 0.84
Rw1 out__label3xn0 out__label3xt1 1.12
C0 out vss 12.5f
.ends
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends
