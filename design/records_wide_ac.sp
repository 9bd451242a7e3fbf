* records_wide_ac: voltage gain and input match, 0.1 to 20 GHz
.include ../spice/lna_top.spice
.include ../benches/fixture.spice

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

.control
set wr_singlescale
set wr_vecnames
ac dec 50 0.1e9 21e9
wrdata wide_ac.dat v(src) v(rfin) v(out)
.endc
.end
