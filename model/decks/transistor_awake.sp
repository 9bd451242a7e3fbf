* model fit: transistors, enabled supply and reference currents and the output level
.include header.spice
* Sparse 1.3 in place of KLU, which reports a singular matrix at the one-shot's
* nodes in power-down and which this bench takes for a failed run
.option sparse
.include cells.spice
.include lna_top.spice
.include fixture.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vddcore vddcore 0 {vdd}
vddref vddref 0 {vdd}
xref irefsrc vddcore vddref 0 bench_reference
vmeter irefsrc iref 0
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

vs src 0 dc 0
rs src rfin 50
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vddcore 0 lna_top
cmix out 0 150f

.control
save i(vddcore) i(vmeter) v(iref) v(out)
tran 0.1n 100n
meas tran idd avg i(vddcore) from=80n to=100n
meas tran iref_pin avg i(vmeter) from=80n to=100n
meas tran vref_pin avg v(iref) from=80n to=100n
meas tran vout avg v(out) from=80n to=100n
.endc
.end
