* lna_core in the form of signoff's rc netlist, small enough to solve by hand
.subckt lna_core in g1 vb1 x y pk out en iref vdd vss
X0 in__a_1_1t0 xcg_gate__a_2_2t0 x__a_3_3t0 vss__a_4_4t0 sg13_lv_nmos ad=0.57p w=3u l=0.13u pre_layout=0 rfmode=1
X1 x__a_3_3t0 xcg_gate__a_2_2t1 in__a_1_1t1 vss__a_4_4t1 sg13_lv_nmos ad=0.57p w=3u l=0.13u pre_layout=0 rfmode=1
X2 xcg_gate__a_2_2t2 g1__a_5_5t0 vss rppd l=1u w=10.31u postsim=1
X3 in__a_1_1t2 xfeedback_g3 xfeedback_d3 vss sg13_lv_nmos w=3.2u
+ l=0.4u pre_layout=0 rfmode=1
Rw0 in in__a_1_1n0 1
Rw1 in__a_1_1n0 in__a_1_1t0 2
Rw2 in__a_1_1n0 in__a_1_1t1 2
Rw3 in__a_1_1n0 in__a_1_1t2 4
Rw4 xcg_gate__a_2_2t2 xcg_gate__a_2_2n0 3
Rw5 xcg_gate__a_2_2n0 xcg_gate__a_2_2t0 6
Rw6 xcg_gate__a_2_2n0 xcg_gate__a_2_2t1 6
Rw7 g1 g1__a_5_5t0 0.5
Rw8 x x__a_3_3t0 1.5
Rw9 vss vss__a_4_4t0 0.2
Rw10 vss vss__a_4_4t1 0.2
Cw0 in__a_1_1t0 x__a_3_3t0 1e-15
Cw1 in__a_1_1n0 vss 2e-15
Cw2 in__a_1_1t1 in__a_1_1t2 5e-15
Cw3 x vss 3e-15
Cw4 xcg_gate__a_2_2n0 in 0.5f
Rfloat0 net_1 0 1e15
.ends lna_core
