* records_wide_noise: noise figure at 290 K, 0.1 to 20 GHz
.include ../spice/lna_top.spice
.include ../benches/fixture.spice

* supplies, reference and enable
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* The source resistor is noiseless, so F can be taken against 4kT0Rs at
* 290 K whatever the corner's temperature.
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f

* The sweeps run to 21 GHz because .noise stops at the last point of its
* decade under the stop frequency, 19.95 GHz for a stop at 20 GHz.
.control
set wr_singlescale
set wr_vecnames
* .noise runs only on Sparse 1.3, which starts from KLU's operating point
op
option sparse
noise v(out) vs dec 50 0.1e9 21e9
setplot noise1
wrdata wide_noise.dat inoise_spectrum
.endc
.end
