* The cells of bench ac
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends
* lna_core
.subckt lna_core in g1 vb1 x y pk out en iref vdd vss
XM4 vdd g4 out vss sg13_lv_nmos w=60u l=0.13u ng=24
.ends
