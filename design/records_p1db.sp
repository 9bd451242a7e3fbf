* records_p1db: one tone at 5.2 GHz at the input level pin (dBm available)
.include ../spice/lna_top.spice
.include ../benches/fixture.spice

.param pin=-40

* supplies, reference and enable
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* The open-circuit amplitude behind 50 ohm is sqrt(8 Rs P).
vs src 0 dc 0 sin(0 {sqrt(8*50*1e-3*pow(10, pin/10))} 5.2g)
rs src rfin 50
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f

.control
set wr_singlescale
set wr_vecnames
save v(src) v(out)
tran 2p 20n 0 2p
wrdata p1db.dat v(src) v(out)
.endc
.end
