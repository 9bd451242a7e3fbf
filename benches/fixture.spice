* Bench fixture: the chip's bias generator as a PMOS mirror output on vdd
* The reference branch runs from its own supply so that only the mirror
* output, which is the IP's reference current, is counted in i(vdd).

* Reference current in uA. A corner's params can set iref_ua, and signoff
* places its .param after this one, so the corner's value wins.
.param iref_ua=50

.subckt bench_reference iref vdd vddref vss
igen pref vss {iref_ua*1e-6}
xdiode pref pref vddref vddref sg13_lv_pmos w=4u l=1u ng=2
xmirror iref pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2
.ends bench_reference
