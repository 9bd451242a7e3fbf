* The cells of bench noise
* lna_core, extracted by Magic
.subckt lna_core in g1 vb1 x y pk out en iref vdd vss
X0 out__label3xt1 vb4 vss vss sg13_lv_nmos w=2.5u l=0.13u
Rw0 out out__label3xn0 0.84
