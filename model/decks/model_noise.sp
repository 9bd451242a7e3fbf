* model check: the fitted model, input-referred noise at 290 K in every gain setting
.include header.spice
* .noise runs only on Sparse 1.3, not on the KLU solver of the header
.option sparse
.include fixture.spice
.include sg13g2_stdcell.spice
.include lna_model.card

vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
cpad rfin 0 80f
nmodel rfin out en iref gs1 gs0 vdd 0 lna_fitted
cmix out 0 150f

.control
pre_osdi lna_model.osdi
set wr_singlescale
set wr_vecnames
noise v(out) vs lin 30 3.1e9 6e9
setplot noise1
wrdata model_noise_full.dat inoise_spectrum

alterparam gs0_level=1
reset
noise v(out) vs lin 30 3.1e9 6e9
setplot noise3
wrdata model_noise_step1.dat inoise_spectrum

alterparam gs1_level=1
alterparam gs0_level=0
reset
noise v(out) vs lin 30 3.1e9 6e9
setplot noise5
wrdata model_noise_step2.dat inoise_spectrum

alterparam gs0_level=1
reset
noise v(out) vs lin 30 3.1e9 6e9
setplot noise7
wrdata model_noise_step3.dat inoise_spectrum
.endc
.end
