* iip3: two tones at 5.15 and 5.25 GHz, three input levels at once
.include ../spice/lna_top.spice
.include fixture.spice

* supplies and enable
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* One amplifier for each level, so the same time grid serves all three. The
* open-circuit amplitude of each tone is sqrt(8 Rs P): 3.557 mV at -45 dBm,
* 6.325 mV at -40 dBm and 11.247 mV at -35 dBm.
v45a src45a 0 dc 0 sin(0 3.5566m 5.15g)
v45b src45 src45a dc 0 sin(0 3.5566m 5.25g)
rs45 src45 rf45 50
cpad45 rf45 0 80f
xref45 iref45 vdd vddref 0 bench_reference
xdut45 rf45 out45 en iref45 gs1 gs0 vdd 0 lna_top
cmix45 out45 0 150f

v40a src40a 0 dc 0 sin(0 6.3246m 5.15g)
v40b src40 src40a dc 0 sin(0 6.3246m 5.25g)
rs40 src40 rf40 50
cpad40 rf40 0 80f
xref40 iref40 vdd vddref 0 bench_reference
xdut40 rf40 out40 en iref40 gs1 gs0 vdd 0 lna_top
cmix40 out40 0 150f

v35a src35a 0 dc 0 sin(0 11.247m 5.15g)
v35b src35 src35a dc 0 sin(0 11.247m 5.25g)
rs35 src35 rf35 50
cpad35 rf35 0 80f
xref35 iref35 vdd vddref 0 bench_reference
xdut35 rf35 out35 en iref35 gs1 gs0 vdd 0 lna_top
cmix35 out35 0 150f

* IM3 at -45 dBm is about 2 uV on a node near 0.3 V. At the configuration's
* reltol=1e-4 and a 3 ps step it still stands about 90 dB over the floor of
* the windowed spectrum, which the measurement checks. The intercept moved by
* less than 0.03 dB from a 2 ps step to 3 ps (about -11.0 dBm at tt, extracted),
* and a 2 ps step made this the longest run of the sign-off.

.control
set wr_singlescale
set wr_vecnames
save v(out45) v(out40) v(out35)
tran 2p 30n 0 3p
let out = v(out45)
wrdata iip3_45.dat out
let out = v(out40)
wrdata iip3_40.dat out
let out = v(out35)
wrdata iip3_35.dat out
.endc
.end
