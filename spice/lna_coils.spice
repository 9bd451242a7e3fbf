* Lumped coil and transformer models of the UWB LNA (kept outside the drawn core)

* Each winding: inductance l with its loss resistor rloss across it, in series
* with the stated DC resistance rdc, and the winding capacitance cw across the
* whole. rloss is set so that the winding's Q is 10 at 5 GHz with rdc and cw
* included (cw lowers Q by the factor 1 - w^2 l cw, which q0 makes up).
.subckt lna_coil a b l=1n rdc=1 cw=10f
.param wq = {2*3.14159265358979*5e9}
.param q0 = {10/(1 - wq*wq*l*cw)}
.param rpar = {wq*l/(1/q0 - rdc/(wq*l))}
lcoil a mid {l}
rloss a mid {rpar}
rseries mid b {rdc}
cwind a b {cw}
.ends lna_coil

* 1:1 transformer, coupling k. Dots on p1 and s1, so with the primary from
* the input to ground and s1 on the bias node, s2 moves by -k times the input.
* Each loss resistor also closes a loop with the other winding, which adds
* k^2 times its own loss, so rpar is raised by 1 + k^2 to keep Q at 10 with
* the other winding open.
.subckt lna_xfmr p1 p2 s1 s2 l=4.5n k=0.7 rdc=4.7 cw=10f
.param wq = {2*3.14159265358979*5e9}
.param q0 = {10/(1 - wq*wq*l*cw)}
.param rpar = {wq*l*(1 + k*k)/(1/q0 - rdc/(wq*l))}
lprimary p1 pmid {l}
rploss p1 pmid {rpar}
rprimary pmid p2 {rdc}
cpwind p1 p2 {cw}
lsecondary s1 smid {l}
rsloss s1 smid {rpar}
rsecondary smid s2 {rdc}
cswind s1 s2 {cw}
kwinding lprimary lsecondary {k}
.ends lna_xfmr
