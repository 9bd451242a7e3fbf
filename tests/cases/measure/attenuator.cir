Matched 3 dB T attenuator, reference data for the measurement tests
* Regenerate with: ngspice -b attenuator.cir (from this folder)
.param r1=8.578643762690485 r3=141.4213562373095

* ac: 80 fF pad at the input
vsrc src 0 dc 0 ac 1
rs src rfin 50 noisy=0
cpad rfin 0 80f
ra1 rfin mid {r1}
ra3 mid 0 {r3}
ra2 mid out {r1}
rl out 0 50 noisy=0

* noise: no pad
vnoise nsrc 0 dc 0 ac 1
rns nsrc nin 50 noisy=0
rn1 nin nmid {r1}
rn3 nmid 0 {r3}
rn2 nmid nout {r1}
rnl nout 0 50 noisy=0

* sp: no pad
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
rp1 p1 pmid {r1}
rp3 pmid 0 {r3}
rp2 pmid p2 {r1}

.options temp=16.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 8 3.0e9 6.1e9
wrdata attenuator_ac.txt v(src) v(rfin) v(out)
noise v(nout) vnoise lin 6 3.1e9 6e9
setplot noise1
wrdata attenuator_noise.txt inoise_spectrum
sp lin 6 0.1e9 20e9
wrdata attenuator_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
