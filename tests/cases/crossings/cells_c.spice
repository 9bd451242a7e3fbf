* The cells of bench wake
* lna_core, extracted by Magic
.subckt lna_core in g1 vb1 x y pk out en iref vdd vss
X0 out vb4 vss vss sg13_lv_nmos w=2.5u l=0.13u
Rfloat0 net_13_241_15 0 1e15
C0 out vss 12.5f
.ends
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
Rw0 X A 1.0
.ends
