* model check: the fitted model, input-referred noise at 290 K
.include header.spice
.include fixture.spice
.include sg13g2_stdcell.spice
.include lna_model.card

vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1

vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
cpad rfin 0 80f
nmodel rfin out en iref vdd 0 lna_fitted
cmix out 0 150f

.control
pre_osdi lna_model.osdi
set wr_singlescale
set wr_vecnames
noise v(out) vs lin 30 3.1e9 6e9
setplot noise1
wrdata model_noise.dat inoise_spectrum
.endc
.end
