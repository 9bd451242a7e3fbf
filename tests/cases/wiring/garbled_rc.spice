* a wire resistor that joins two nets
.subckt lna_core in x vss
X0 in__a_1_1t0 xcg_gate x__a_3_3t0 vss sg13_lv_nmos w=3u l=0.13u
Rw0 in x__a_3_3t0 1
Cw0 in x 1e-15
.ends lna_core
