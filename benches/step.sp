* step: ringing after a 5 mV input step with a 20 ps edge
.include ../spice/lna_top.spice
.include fixture.spice

* supplies, reference and enable
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* step at 2 ns through the 50 ohm source and pad
vs src 0 pwl(0 0 2n 0 2.02n 5m)
rs src rfin 50
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 1p 7.5n 0 1p
wrdata step.dat v(out)
.endc
.end
