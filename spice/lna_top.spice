* UWB LNA top level: drawn core, transformer, interstage coil and peaking coil
.include lna_coils.spice

* Primary 4.5 nH from the input to ground sets the input resonance near 4.3 GHz
* with the pad and the source capacitance of M1 and M3, and carries their DC
* current (4.7 ohm, about 9 mV at the input).
.subckt lna_top rfin out en iref vdd vss
xcore rfin g1 vb1 x y pk out en iref vdd vss lna_core
xinput rfin vss vb1 g1 lna_xfmr l=4.5n k=0.7 rdc=4.7 cw=12f
xlc x y lna_coil l=0.3n rdc=0.4 cw=3f
xld2 pk vdd lna_coil l=5n rdc=5.2 cw=12f
.ends lna_top
