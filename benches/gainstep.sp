* gainstep: gain and input match in each gain setting, 3.1 to 6 GHz
.include ../spice/lna_top.spice
.include fixture.spice

* supplies, reference and enable
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* 50 ohm source, pad and mixer load
vs src 0 dc 0 ac 1
rs src rfin 50
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f

* settings 00, 01, 10 and 11 into gainstep0.dat to gainstep3.dat
.control
set wr_singlescale
set wr_vecnames
ac lin 59 3.1e9 6e9
wrdata gainstep0.dat v(src) v(rfin) v(out)
alterparam gs0_level=1
reset
ac lin 59 3.1e9 6e9
wrdata gainstep1.dat v(src) v(rfin) v(out)
alterparam gs1_level=1
alterparam gs0_level=0
reset
ac lin 59 3.1e9 6e9
wrdata gainstep2.dat v(src) v(rfin) v(out)
alterparam gs0_level=1
reset
ac lin 59 3.1e9 6e9
wrdata gainstep3.dat v(src) v(rfin) v(out)
.endc
.end
