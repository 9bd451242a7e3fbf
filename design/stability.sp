* stability: two-port S-parameters to 40 GHz, past the gate resonance
.include ../spice/lna_top.spice
.include ../benches/fixture.spice

* supplies, reference and enable
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* Port 2 sits behind a DC block, so the follower keeps its bias and the
* mixer's 150 fF stays on the output.
vport1 rfin 0 dc 0 ac 1 portnum=1 z0=50
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f
cblock out port2 20p
vport2 port2 0 dc 0 ac 0 portnum=2 z0=50

.control
set wr_singlescale
set wr_vecnames
sp lin 400 0.1e9 40e9
wrdata stability.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
