* records_twotone: two tones at 5.15 and 5.25 GHz at the level pin (dBm per tone)
.include ../spice/lna_top.spice
.include ../benches/fixture.spice

.param pin=-45

* supplies, reference and enable
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* Time window, step and tolerances as in benches/iip3.sp, so its floor
* margins hold here too.
va srca 0 dc 0 sin(0 {sqrt(8*50*1e-3*pow(10, pin/10))} 5.15g)
vb src srca dc 0 sin(0 {sqrt(8*50*1e-3*pow(10, pin/10))} 5.25g)
rs src rfin 50
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 2p 30n 0 2p
wrdata twotone.dat v(out)
.endc
.end
