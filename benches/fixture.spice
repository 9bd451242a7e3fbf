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

* Gain setting pins, driven like en through the kit's buffer. Full gain unless
* a deck sets gs1_level or gs0_level to 1.
.param gs1_level=0 gs0_level=0
.subckt bench_setting gs1 gs0 vdd
vgs1 gs1_drive 0 {gs1_level*vdd}
vgs0 gs0_drive 0 {gs0_level*vdd}
xgs1buf gs1 gs1_drive vdd 0 sg13g2_buf_1
xgs0buf gs0 gs0_drive vdd 0 sg13g2_buf_1
.ends bench_setting
