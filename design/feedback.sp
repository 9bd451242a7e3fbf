* feedback: input match with and without the feedback device M3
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

* M3 is taken out by scaling its multiplier to nothing, which leaves the
* bias of every other device as it was.
.control
set wr_singlescale
set wr_vecnames
ac lin 59 3.1e9 6e9
wrdata feedback_on.dat v(src) v(rfin) v(out)
alter @n.xdut.xcore.xfeedback.xm3.nsg13_lv_nmos[mult]=1e-9
ac lin 59 3.1e9 6e9
wrdata feedback_off.dat v(src) v(rfin) v(out)
.endc
.end
