* iip3: two tones at 5.15 and 5.25 GHz, two input levels at once
.include ../spice/lna_top.spice
.include fixture.spice

* supplies, reference and enable
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1

* Two amplifiers in one run, one for each level, so the same time grid serves
* both. Open-circuit amplitude of each tone is sqrt(8 Rs P): -35 dBm is
* 11.2 mV, -25 dBm is 35.6 mV.
vlow1 srclow1 0 dc 0 sin(0 11.247m 5.15g)
vlow2 srclow srclow1 dc 0 sin(0 11.247m 5.25g)
rlow srclow rflow 50
cpadlow rflow 0 80f
xlow rflow outlow en iref vdd 0 lna_top
cmixlow outlow 0 150f

vhigh1 srchigh1 0 dc 0 sin(0 35.566m 5.15g)
vhigh2 srchigh srchigh1 dc 0 sin(0 35.566m 5.25g)
rhigh srchigh rfhigh 50
cpadhigh rfhigh 0 80f
xhigh rfhigh outhigh en irefhigh vdd 0 lna_top
cmixhigh outhigh 0 150f
xrefhigh irefhigh vdd vddref 0 bench_reference

.control
set wr_singlescale
set wr_vecnames
save v(outlow) v(outhigh)
tran 1p 30n 0 1p
let out = v(outlow)
wrdata iip3_low.dat out
let out = v(outhigh)
wrdata iip3_high.dat out
.endc
.end
