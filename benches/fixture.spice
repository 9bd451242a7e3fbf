* Bench fixture: the chip's bias generator as a PMOS mirror output on vdd
* The reference branch runs from its own supply so that only the mirror
* output, which is the IP's reference current, is counted in i(vdd).
.subckt bench_reference iref vdd vddref vss
igen pref vss 50u
xdiode pref pref vddref vddref sg13_lv_pmos w=4u l=1u ng=2
xmirror iref pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2
.ends bench_reference
