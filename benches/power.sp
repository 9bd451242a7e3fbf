* power: total supply power, enabled, reference current included
.include ../spice/lna_top.spice
.include fixture.spice

* supplies, reference and enable
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* quiet 50 ohm source
vs src 0 dc 0
rs src rfin 50
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f

.control
save i(vdd) v(vdd) v(out)
tran 0.1n 100n
meas tran idd avg i(vdd) from=80n to=100n
meas tran vsupply avg v(vdd) from=80n to=100n
meas tran out_v avg v(out) from=80n to=100n
let p_mw = -idd*vsupply*1e3
print p_mw
.endc
.end
