* model check: the fitted model, wake from a long sleep with a -40 dBm tone at 5 GHz
.include header.spice
.include fixture.spice
.include sg13g2_stdcell.spice
.include lna_model.card

vdd vdd 0 {vdd}
vddcore vddcore 0 {vdd}
vddref vddref 0 {vdd}
xref irefsrc vddcore vddref 0 bench_reference
vmeter irefsrc iref 0
ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

vs src 0 dc 0 sin(0 6.325m 5g)
rs src rfin 50
cpad rfin 0 80f
nmodel rfin out en iref gs1 gs0 vddcore 0 lna_fitted
cmix out 0 150f

.control
pre_osdi lna_model.osdi
set wr_singlescale
set wr_vecnames
save v(out) v(en) v(iref) i(vddcore) i(vmeter)
tran 2p 60n 0 12p
wrdata model_wake.dat v(out) v(en) v(iref) i(vddcore) i(vmeter)
.endc
.end
