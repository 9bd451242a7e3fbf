* iip3: two tones at 5.15 and 5.25 GHz at one input level
* scripts/two_tone.py runs this deck once for each level, each run in its own
* folder and its own ngspice, and sets pin_dbm in each; the three runs share
* the time grid's settings, so their spectra compare.
.include ../spice/lna_top.spice
.include fixture.spice

* Available power of each tone in dBm; the open-circuit amplitude of each tone
* is sqrt(8 Rs P): 3.557 mV at -45 dBm, 6.325 mV at -40 dBm, 11.247 mV at -35 dBm.
.param pin_dbm=-40
.param tone_v={sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}

* supplies, reference and enable
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* 50 ohm source with both tones, pad and mixer load
va srca 0 dc 0 sin(0 {tone_v} 5.15g)
vb src srca dc 0 sin(0 {tone_v} 5.25g)
rs src rfin 50
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f

* IM3 at -45 dBm is about 2 uV on a node near 0.3 V. At the configuration's
* reltol=1e-4 and a 3 ps step it still stands about 90 dB over the floor of
* the windowed spectrum, which the measurement checks. The intercept moved by
* less than 0.03 dB from a 2 ps step to 3 ps (about -11.0 dBm at tt, extracted).

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 2p 30n 0 3p
let out = v(out)
wrdata iip3.dat out
.endc
.end
