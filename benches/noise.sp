* noise: noise figure at 290 K, 3.1 to 6 GHz
.include ../spice/lna_top.spice
.include fixture.spice

* supplies, reference and enable
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
xref iref vdd vddref 0 bench_reference
ven en_drive 0 {vdd}
xenbuf en en_drive vdd 0 sg13g2_buf_1
xset gs1 gs0 vdd bench_setting

* The source resistor is noiseless: F is taken against 4kT0Rs at 290 K in
* the post script, whatever the corner's temperature.
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
cpad rfin 0 80f
xdut rfin out en iref gs1 gs0 vdd 0 lna_top
cmix out 0 150f

.control
set wr_singlescale
set wr_vecnames
* .noise runs only on Sparse 1.3, which finds its own operating point; under
* signoff scripts/two_pass.py gives it the node voltages of an op of the netlist
* with its wires shorted as nodesets
op
option sparse
noise v(out) vs lin 30 3.1e9 6e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
