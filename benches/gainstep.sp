* gainstep: gain, input match and noise in each gain setting, 3.1 to 6 GHz
.include ../spice/lna_top.spice
.include fixture.spice

* supplies, reference and enable
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* 50 ohm source, pad and mixer load. The source resistor is noiseless, as in
* noise.sp.
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f

* settings 00, 01, 10 and 11 into gainstep0.dat to gainstep3.dat and
* gainstep_noise0.dat to gainstep_noise3.dat. Each noise run makes two plots,
* so the spectra are noise1, noise3, noise5 and noise7.
.control
set wr_singlescale
set wr_vecnames
ac lin 59 3.1e9 6e9
wrdata gainstep0.dat v(src) v(rfin) v(out)
* .noise runs only on Sparse 1.3, which starts from KLU's operating point
op
option sparse
noise v(out) vs lin 30 3.1e9 6e9
setplot noise1
wrdata gainstep_noise0.dat inoise_spectrum
alterparam gs0_level=1
option klu
reset
ac lin 59 3.1e9 6e9
wrdata gainstep1.dat v(src) v(rfin) v(out)
op
option sparse
noise v(out) vs lin 30 3.1e9 6e9
setplot noise3
wrdata gainstep_noise1.dat inoise_spectrum
alterparam gs1_level=1
alterparam gs0_level=0
option klu
reset
ac lin 59 3.1e9 6e9
wrdata gainstep2.dat v(src) v(rfin) v(out)
op
option sparse
noise v(out) vs lin 30 3.1e9 6e9
setplot noise5
wrdata gainstep_noise2.dat inoise_spectrum
alterparam gs0_level=1
option klu
reset
ac lin 59 3.1e9 6e9
wrdata gainstep3.dat v(src) v(rfin) v(out)
op
option sparse
noise v(out) vs lin 30 3.1e9 6e9
setplot noise7
wrdata gainstep_noise3.dat inoise_spectrum
.endc
.end
