* noise shares: each device's part of F - 1 at the band edges
.include ../spice/lna_top.spice
.include ../benches/fixture.spice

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
* .noise runs only on Sparse 1.3, which starts from KLU's operating point
op
option sparse
noise v(out) vs lin 1 3.1e9 3.1e9 1
setplot noise1
echo band edge 3.1 GHz
print all
noise v(out) vs lin 1 6e9 6e9 1
setplot noise2
echo band edge 6 GHz
print all
.endc
.end
