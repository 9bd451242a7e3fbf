* UWB LNA top level: drawn core, transformer, interstage coil and peaking coil
.include lna_coils.spice

* The 2.9 nH primary from the input to ground resonates with the pad and the
* source capacitance of M1 and M3 inside the band, and carries their DC
* current (3.0 ohm, about 5 mV at the input). Lc with the drain of M1 and the
* source of M2 sets the gain at 6 GHz. At 5.5 nH it kept the gate resonance
* of M1 out of reach with a 10 ohm RG; the gain step's dump twins add their
* capacitance at y, and 7.0 nH brings the full setting's gain back to within
* 0.3 dB of the core without them (rc netlist, tt and ff_hot). LD2 lifts the
* gain below the middle of the band, where the noise is worst.
.subckt lna_top rfin out en iref gs1 gs0 vdd vss
xcore rfin g1 vb1 x y pk out en iref gs1 gs0 vdd vss lna_core
xinput rfin vss vb1 g1 lna_xfmr l=2.9n k=0.7 rdc=3.0 cw=12f
xlc x y lna_coil l=7.0n rdc=3.3 cw=11f
xld2 pk vdd lna_coil l=13n rdc=13.5 cw=23f
.ends lna_top
