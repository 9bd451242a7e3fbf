* wake: 5 GHz tone, enable from a long sleep and again after a 10 ns gap
.include ../spice/lna_top.spice
.include fixture.spice

* supplies and reference
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference

* The operating point is found with EN low, which stands for a long sleep.
* EN rises at 5 ns, falls at 75 ns and rises again at 85 ns. Each segment
* lasts at least 65 ns, past the 60 ns limit and the 5 ns final window, so any
* wake that meets the row is measured in it, and one that ends unsettled
* reads over 60 ns. With a dead one-shot, vb2 charges without the boost and
* the first segment reads about 65 ns at tt and ends unsettled at ss_cold.
ven en_drive 0 pwl(0 0 5n 0 5.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd})
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* -40 dBm tone from the 50 ohm source
vs src 0 dc 0 sin(0 6.325m 5g)
rs src rfin 50
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f

* The extracted core sleeps with nodes held only by leakage, and the first
* step after the power-down operating point fails at the default abstol.
* The step is held by its 12 ps limit (about 17 points a period of the tone),
* so trtol is loosened to keep the error control from cutting it further.
* Against 8 ps, the wake time moved by 0.2 ns at ss_cold and not at tt, and
* the envelope reads 0.65 dB lower through gear's damping; the row judges each
* run against its own final envelope.
.options abstol=1e-10 trtol=30

.control
set wr_singlescale
set wr_vecnames
save v(out) v(en)
tran 2p 150n 0 12p
wrdata wake.dat v(out) v(en)
.endc
.end
