* The cells of bench sparam
* lna_core
.subckt lna_core in g1 vb1 x y pk out en iref vdd vss
x1 in g1 vb1 x vss lna_cg
.ends
