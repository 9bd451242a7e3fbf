* The cells of bench ac
* lna_core, extracted by Mag
.subckt lna_core in g1 vb1 x y pk out en iref vdd vss
