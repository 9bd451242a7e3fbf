* gainstep_sp: two-port S-parameters in each gain setting, 0.1 to 20 GHz
.include ../spice/lna_top.spice
.include fixture.spice

* supplies, reference and enable
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* ports as in sparam.sp
vport1 rfin 0 dc 0 ac 1 portnum=1 z0=50
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f
cblock out port2 20p
vport2 port2 0 dc 0 ac 0 portnum=2 z0=50

* settings 00, 01, 10 and 11 into gainstep_sp0.dat to gainstep_sp3.dat
.control
set wr_singlescale
set wr_vecnames
sp lin 200 0.1e9 20e9
wrdata gainstep_sp0.dat S_1_1 S_2_1 S_1_2 S_2_2
alterparam gs0_level=1
reset
sp lin 200 0.1e9 20e9
wrdata gainstep_sp1.dat S_1_1 S_2_1 S_1_2 S_2_2
alterparam gs1_level=1
alterparam gs0_level=0
reset
sp lin 200 0.1e9 20e9
wrdata gainstep_sp2.dat S_1_1 S_2_1 S_1_2 S_2_2
alterparam gs0_level=1
reset
sp lin 200 0.1e9 20e9
wrdata gainstep_sp3.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
