* frame: the fitted model over two radar frames of 1 us, EN from the chip's logic through a buffer
.include header.spice
.include fixture.spice
.include sg13g2_stdcell.spice
.include lna_model.card
.include frame.param

vdd vdd 0 {vdd}
vddcore vddcore 0 {vdd}
vddref vddref 0 {vdd}
xref irefsrc vddcore vddref 0 bench_reference
vmeter irefsrc iref 0
ven en_drive 0 pulse(0 {vdd} {t_period - t_enabled} 0.1n 0.1n {t_enabled} {t_period})
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

vs src 0 dc 0
rs src rfin 50
cpad rfin 0 80f
nmodel rfin out en iref gs1 gs0 vddcore 0 lna_fitted
cmix out 0 150f

.control
pre_osdi lna_model.osdi
set wr_singlescale
set wr_vecnames
save v(en) i(vddcore)
tran 0.1n 2u 0 0.2n
wrdata frame.dat v(en) i(vddcore)
.endc
.end
