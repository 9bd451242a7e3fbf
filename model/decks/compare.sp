* model check: the fitted model beside the transistors, -40 dBm at 5 GHz
.include header.spice
* Sparse 1.3 in place of KLU, which reports a singular matrix at the one-shot's
* nodes and which this bench takes for a failed run
.option sparse
.include cells.spice
.include lna_top.spice
.include fixture.spice
.include sg13g2_stdcell.spice
.include lna_model.card

vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting
vs src 0 dc 0 sin(0 6.325m 5g)

* transistors
rs_core src rfin_core 50
cpad_core rfin_core 0 80f
xref_core iref_core vdd vddref 0 bench_reference
xdut rfin_core out_core en iref_core gs1 gs0 vdd 0 lna_top
cmix_core out_core 0 150f

* model, from its own source resistor and pad, so an input error shows in its gain
rs_model src rfin_model 50
cpad_model rfin_model 0 80f
xref_model iref_model vdd vddref 0 bench_reference
nmodel rfin_model out_model en iref_model gs1 gs0 vdd 0 lna_fitted
cmix_model out_model 0 150f

.control
pre_osdi lna_model.osdi
set wr_singlescale
set wr_vecnames
save v(src) v(out_core) v(out_model)
* a 2 ps step limit, 100 points a period: against 1 ps the transistors' and the
* model's 5 GHz gains each moved by 0.008 dB and their difference by under
* 0.0001 dB, in half the time (320 s against 640 s at tt)
tran 1p 12n 0 2p
wrdata compare.dat v(src) v(out_core) v(out_model)
.endc
.end
