* UWB LNA top level: drawn core, transformer, interstage coil and peaking coil
.include lna_coils.spice

* The 3 nH primary from the input to ground resonates with the pad and the
* source capacitance of M1 and M3 inside the band, and carries their DC
* current (3.1 ohm, about 5 mV at the input). LD2 is mostly what loads outd
* at 6 GHz, with RD2 in series.
.subckt lna_top rfin out en iref vdd vss
xcore rfin g1 vb1 x y pk out en iref vdd vss lna_core
xinput rfin vss vb1 g1 lna_xfmr l=3n k=0.7 rdc=3.1 cw=12f
xlc x y lna_coil l=3n rdc=1.8 cw=6f
xld2 pk vdd lna_coil l=11n rdc=11.4 cw=20f
.ends lna_top
