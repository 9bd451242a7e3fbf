* UWB LNA core: the five leaf cells, drawn in layout/lna_core.tcl
.subckt lna_core in g1 vb1 x y pk out en iref gs1 gs0 vdd vss
xcg in g1 x vss lna_cg
xcascode y vb2 outd pk vdd vss ob_n oc_n od_n db_n dc_n dd_n lna_cascode
xfeedback outd in vb3 vdd vss lna_feedback
xfollower outd out vb4 vbn vdd vss lna_follower
xbias iref en gs1 gs0 vb1 vb2 vb3 vb4 vbn ob_n oc_n od_n db_n dc_n dd_n vdd vss lna_bias
.ends lna_core
