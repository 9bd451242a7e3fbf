* UWB LNA core: the five leaf cells and wire-load estimates
* Wire loads are cparasitic estimates of the routing until the core is drawn.
.subckt lna_core in g1 vb1 x y pk out en iref vdd vss
xcg in g1 x vss lna_cg
xcascode y vb2 outd pk vss lna_cascode
xfeedback outd in vb3 vdd vss lna_feedback
xfollower outd out vb4 vbn vdd vss lna_follower
xbias iref en vb1 vb2 vb3 vb4 vbn vdd vss lna_bias

* wire-load estimates
xwire_in in vss cparasitic c=15f
xwire_g1 g1 vss cparasitic c=8f
xwire_x x vss cparasitic c=6f
xwire_y y vss cparasitic c=6f
xwire_outd outd vss cparasitic c=12f
xwire_pk pk vss cparasitic c=4f
xwire_out out vss cparasitic c=10f
.ends lna_core
