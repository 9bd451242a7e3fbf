* model fit: transistors, input-referred noise at 290 K in every gain setting
.include header.spice
* Sparse 1.3 in place of KLU, which reports a singular matrix at the one-shot's
* nodes and which this bench takes for a failed run
.option sparse
.include cells.spice
.include lna_top.spice
.include fixture.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* noiseless source resistor, so F = 1 + inoise^2 / (4 k 290 K 50 ohm)
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f

.control
set wr_singlescale
set wr_vecnames
noise v(out) vs lin 30 3.1e9 6e9
setplot noise1
wrdata noise_full.dat inoise_spectrum

alterparam gs0_level=1
reset
noise v(out) vs lin 30 3.1e9 6e9
setplot noise3
wrdata noise_step1.dat inoise_spectrum

alterparam gs1_level=1
alterparam gs0_level=0
reset
noise v(out) vs lin 30 3.1e9 6e9
setplot noise5
wrdata noise_step2.dat inoise_spectrum

alterparam gs0_level=1
reset
noise v(out) vs lin 30 3.1e9 6e9
setplot noise7
wrdata noise_step3.dat inoise_spectrum
.endc
.end
