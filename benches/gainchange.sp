* gainchange: full to the lowest setting and back while enabled
.include ../spice/lna_top.spice
.include fixture.spice

* supplies and reference
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference

* Enabled from the operating point in setting 00. The setting goes to 11 at
* 5 ns and back to 00 at 70 ns, and each segment lasts 65 ns, past the 60 ns
* limit and the 5 ns final window.
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
vgs1 gs1_drive 0 pwl(0 0 5n 0 5.1n {vdd} 70n {vdd} 70.1n 0)
vgs0 gs0_drive 0 pwl(0 0 5n 0 5.1n {vdd} 70n {vdd} 70.1n 0)
xgs1buf gs1 gs1_drive vdd 0 sg13g2_buf_1
xgs0buf gs0 gs0_drive vdd 0 sg13g2_buf_1

* -40 dBm tone from the 50 ohm source
vs src 0 dc 0 sin(0 6.325m 5g)
rs src rfin 50
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f

* time step and tolerances as in wake.sp
.options abstol=1e-10 trtol=30

.control
set wr_singlescale
set wr_vecnames
save v(out) v(en) v(gs1) v(gs0)
tran 2p 135n 0 12p
wrdata gainchange.dat v(out) v(en) v(gs1) v(gs0)
.endc
.end
