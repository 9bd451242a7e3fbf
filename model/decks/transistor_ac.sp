* model fit: transistors, input and gain from .ac in every gain setting, and the output impedance
.include header.spice
* Sparse 1.3 in place of KLU, which reports a singular matrix at the one-shot's
* nodes in power-down and which this bench takes for a failed run
.option sparse
.include cells.spice
.include lna_top.spice
.include fixture.spice
.include sg13g2_stdcell.spice

* supplies, reference and enable
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* 50 ohm source, pad and mixer load, and a probe current into out
vs src 0 dc 0 ac 1
rs src rfin 50
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f
iprobe 0 out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac lin 59 3.1e9 6e9
wrdata gain_full.dat v(src) v(rfin) v(out)
alter vs acmag=0
alter iprobe acmag=1
ac lin 59 3.1e9 6e9
wrdata zout.dat v(out)
alter vs acmag=1
alter iprobe acmag=0

alterparam gs0_level=1
reset
ac lin 59 3.1e9 6e9
wrdata gain_step1.dat v(src) v(rfin) v(out)

alterparam gs1_level=1
alterparam gs0_level=0
reset
ac lin 59 3.1e9 6e9
wrdata gain_step2.dat v(src) v(rfin) v(out)

alterparam gs0_level=1
reset
ac lin 59 3.1e9 6e9
wrdata gain_step3.dat v(src) v(rfin) v(out)
.endc
.end
