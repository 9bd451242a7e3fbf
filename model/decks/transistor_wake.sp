* model fit: transistors, wake from a long sleep with a -40 dBm tone at 5 GHz
.include header.spice
* Sparse 1.3 in place of KLU, which reports a singular matrix at the one-shot's
* nodes in power-down and which this bench takes for a failed run
.option sparse
.include cells.spice
.include lna_top.spice
.include fixture.spice
.include sg13g2_stdcell.spice

* The core and its reference are metered apart from the enable driver
vdd vdd 0 {vdd}
vddcore vddcore 0 {vdd}
vddref vddref 0 {vdd}
xref irefsrc vddcore vddref 0 bench_reference
vmeter irefsrc iref 0
ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

vs src 0 dc 0 sin(0 6.325m 5g)
rs src rfin 50
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vddcore 0 lna_top
cmix out 0 150f

* as the wake bench: the sleeping extracted core needs the looser abstol
.options abstol=1e-10 trtol=30

.control
set wr_singlescale
set wr_vecnames
save v(out) v(en) v(iref) i(vddcore) i(vmeter)
tran 2p 60n 0 12p
wrdata wake.dat v(out) v(en) v(iref) i(vddcore) i(vmeter)
.endc
.end
