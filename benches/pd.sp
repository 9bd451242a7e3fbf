* pd: supply current in power-down, taken late in a transient
.include ../spice/lna_top.spice
.include fixture.spice

* supplies, reference and enable
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 0
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* quiet 50 ohm source
vs src 0 dc 0
rs src rfin 50
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f

* The current drawn from vdd by the IP, the enable buffer and the bench
* mirror output, printed positive.
* The sleeping core has nodes held only by leakage. At the default abstol of
* 1 pA the transient once ran past its 30 minutes at tt with IREF at 55 uA;
* 0.1 nA is still 5000 times finer than the 0.5 uA that is measured.
.options abstol=1e-10

.control
save i(vdd)
tran 1n 2u
meas tran idd avg i(vdd) from=1.5u to=2u
let i_pd_ua = -idd*1e6
print i_pd_ua
.endc
.end
