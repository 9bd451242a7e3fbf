# Layout of lna_core

The core is drawn by one Magic script, `layout/lna_core.tcl`, from the kit's own device generators. It holds every device of the five leaf netlists in `build/xschem/`: M1 to M5, RG, RD2, RD3, RB3, RB4, CD3, CC3, CC4 and the whole bias cell. The coils and the transformer stay outside, and each of their ends has a pin on the edge that faces it.

![lna_core](lna_core_layout.png)

## Floorplan

Devices sit in rows, listed from the bottom up: the one-shot and enable logic (NMOS, then PMOS), the PMOS mirror with its legs, four rows of PMOS boost legs, the NMOS mirror, the NMOS replicas, two rows of bias resistors, the RF resistors (RG, RG2, RG4, RB3, RB4), M3 with M1 and the follower M5 and M4, then M2 above M1, and RD2 and RD3 at the top. Every MOS row has a tap row below and above it, so each RF device has substrate ties on both sides. Each PMOS row has its own n-well with ntap rows to vdd.

The MIMs stand in two columns beside the rows. The left one holds CC3, CC4, CD3 and CD1 next to the RF rows and the `in`, `g1` and `vb1` pins. The right one holds the bias decoupling (CD2, CD3B, CD4B, CDn) and the one-shot's CDLY, near the bottom.

| Edge | Pins | On layer |
|---|---|---|
| left | `in`, `g1`, `vb1` | metal3 |
| top | `x`, `y`, `pk` | metal4 |
| right | `out` | metal3 |
| bottom | `en`, `iref` | metal4 |
| bottom | `vdd`, `vss` | TopMetal1 |

## Wiring

Between two rows lies a channel of horizontal metal3 tracks, one for each net. Its lower half takes the source and drain strips and the top resistor terminals of the row below, which rise in metal2, and its upper half takes the gates and bottom terminals of the row above, which drop in metal2. A stub therefore never crosses another one. Where a net has tracks in more than one half channel, a metal4 column joins them at a free place near the middle of its terminals. RF nets get the tracks next to their rows, which keeps their strips short.

Tracks and columns are 0.3 um wide, except for the nets that carry the signal, M1's current or the supply, and the two bias nodes whose decoupling closes a gate loop: vss, vdd, `in`, `x`, `y`, `outd`, `pk`, `out`, M1's gate, `g1`, vb1 and vb2 have 1.5 um, and their via2 and via3 are columns of cuts across the track. vss and vdd rise in TopMetal1 columns 4 um wide at each end of the rows, with via3, via4 and TopVia1 onto each of their tracks, and reach the bottom edge there. The reason is the wire resistance: `doc/failures.md` gives the figures of the first drawing, whose wiring was all 0.3 um.

Each MIM has its own pair of metal4 lanes, 1.5 um wide, between its column and the rows. The bottom plate reaches its lane with a metal5 tab, the top plate with a TopMetal1 tab onto a metal5 island, and each lane runs to the nearest track of its net.

The gates of a cell are joined by a metal1 bar under the fingers, with the via to metal2 on a tab below it. The generator's own gate via comes closer than 0.21 um to the drain and source metal2 of fingers under 1 um, so it is turned off.

## Matching

The mirror devices that set the currents of M1 and M3 are each drawn as one cell with every finger on its own diffusion. `interdigitate` spreads the fingers of each device evenly over the cell and turns every other one:

| Cell | Devices | Fingers (2 um / 0.3 um) |
|---|---|---|
| XMN | MN0 (reference diode), MN1 | dummy, MN0, MN1, MN0, dummy |
| XMP | MP0 (diode), MP1 (leg of M1), MP3 (leg of M3) | dummy, then 5, 24 and 13 fingers interleaved, dummy |

The dummies have gate, source and drain on the cell's gate net, so LVS drops them.

## Changing a size

A size is one line of the device table, and the placement follows from the widths that the generator draws. For example, M1 at 96 um in 36 fingers is

    {M1     nmos  96     0.13 36  rf_a    1  gate    {in x}}

For a MOS, `w` is the total width as in the netlist and `nf` the finger count. For a matched cell, the finger counts are the first numbers of the `interdigitate` arguments. Fingers are rounded to 10 nm, because a finger of an odd number of 5 nm steps grows by 5 nm in the generator, which is over 1 % at 0.66 um.

The generator names its cells by a hash of the parameter values, and that hash collides (a 3 um finger and a five-finger 4 um device once got one name, and the second was drawn into the first cell). The script adds the device name as an extra parameter and stops if two devices still share a cell.

## Build and checks

`make layout` runs the script in `build/layout` (about 5 s, Magic's DRC included) and then `layout/extblock.py`, which covers the SalBlock and the body pSD of each rppd with EXTBlock (111/0), as the kit's own rppd cell does. That GDS is what `signoff/lna_core.toml` judges, and `signoff/lna.toml` simulates the netlist extracted from it. `make doc/lna_core_layout.png` redraws the picture above.

Magic's default DRC style reads zero inside the script, and the kit's KLayout deck reads zero in `signoff run signoff/lna_core.toml`. Magic's full style adds two findings that the deck does not make:

- Slt.c on the TopMetal1 of CD1, CD2 and CDn, which are wider than 30 um. The generator itself stops at 30 um a side, so the script lifts that limit to draw them as netlisted.
- MIM.e where the TopMetal1 tab leaves each MIM. Magic checks the tab apart from the MIM's own cell and takes it for unrelated metal.

The planted fault `tests/faults/layout_mirror.patch` wires one finger of MP1 to the drain of the MP3 finger next to it, and LVS reports MP1 at 46 um and MP3 at 28 um.

## Results

`signoff run -j 1 signoff/lna_core.toml` on this drawing (commit 4ef1fa8) gives SIGNOFF PASS: zero errors in the kit's KLayout deck, an LVS match, and `gain_core` met at every corner with the core extracted (capacitance only) and the lumped coils outside it:

| Corner | Gain, least in band (dB) |
|---|---|
| tt | 12.97 |
| ss_cold | 12.17 |
| ff_hot | 13.06 |

The cell is 265.1 x 472.0 um (125130 um2 by signoff's figure). The whole amplifier's figures on this drawing, on the schematic and with wire resistance are in the README's results table.

The extracted core is quieter than the schematic (NF at tt 3.96 dB against 4.31 dB) because extraction writes M1 finger by finger, without the RF card's lumped gate resistance of about 40 ohm a device (finding 17 of the design review). The gain is lower (12.97 dB against 17.57 dB): extraction adds the wiring capacitance, largest on `outd` and `out`, and the junctions of the drawn fingers; the share of each was not run apart on this drawing. On the first drawing, leaving the wiring capacitance of the RF nets out of the extracted netlist gave back most of the S11 that it had lost against the schematic, and the capacitance of `outd` alone about 0.4 dB of it; those runs were not repeated on this drawing. Lc and LD2, which lie outside the core, were set again on the extracted core (Lc 3 nH, LD2 11 nH).

With its wire resistance extracted as well (`make wiring`), the core misses the gain and noise rows (gain 10.00 dB and NF 6.15 dB at tt). signoff judges the capacitance-only netlist, its default; the reasons and the open item are in `signoff/pending` and `doc/failures.md`.

The wake transient on the extracted core needs `abstol=1e-10`: at the default, ngspice stopped at its first step ("Timestep too small" at 20 fs, node `vddref#branch`), because the sleeping core has nodes held only by leakage. With that, `trtol=30` and a 12 ps step limit, the wake bench gives 21.0 / 28.8 / 17.2 ns at tt / ss_cold / ff_hot in the extracted run (`signoff run signoff/lna.toml` on the sources of commit 8707440, whose deck lasts 150 ns).

<!-- wiring table: generated by design/wiring_table.py -->

This section is written by `make wiring-table` from the run of `make wiring` on commit a34b5fd (`design/wiring.toml`, signoff 1.6c). Its rc netlist holds 5067 wire resistors.

Resistance comes from a DC solve on the wire resistors, from the pin (or the device named in the row) to the terminals of each device on the net, with every finger of a device in parallel. Where a row crosses RG, RG2 or RG4, the wiring on both sides is added and the resistor itself left out. Where it reaches several devices, the worst one is given. Capacitance is everything the net carries, less what its devices carry when each is generated and extracted alone. The last two columns are what we get back by setting the row's wire resistors to 1 mohm, in the least gain and the greatest NF over the band, from 10.00 dB and 6.15 dB at tt and 10.24 dB and 6.55 dB at ff_hot.

| Net | Resistance (ohm) | Budget (ohm) | Capacitance (fF) | Budget (fF) | Gain back tt / ff_hot (dB) | NF back tt / ff_hot (dB) | Status |
|---|---|---|---|---|---|---|---|
| `in` | 15.207 | 0.5 | 27.4 | 30 | 0.65 / 0.62 | 0.33 / 0.33 | over (R) |
| `x` | 6.773 | 0.5 | 23.9 | 15 | 0.21 / 0.19 | 0.08 / 0.07 | over (R, C) |
| `y` | 6.070 | 0.5 | 19.0 | 15 | 0.20 / 0.19 | 0.07 / 0.07 | over (R, C) |
| M1's gate (`g1`, RG, fingers) | 56.793 | 1 | 17.9 | 20 | 0.83 / 0.79 | 1.05 / 1.01 | over (R) |
| vb1 (pin to CD1) | 16.412 | 0.5 |  |  | 0.29 / 0.28 | 0.31 / 0.32 | over (R) |
| vb2 (CD2, RG2, M2's gate) | 115.006 | 5 |  |  | 0.42 / 0.41 | 0.22 / 0.11 | over (R) |
| g3 (CC3 to M3) | 54.308 | 5 | 16.2 | 10 | 0.01 / 0.01 | 0.00 / 0.00 | over (R, C) |
| g4 (CC4, RG4, M4) | 148.087 | 5 | 31.1 | 10 | 0.08 / 0.08 | 0.25 / 0.25 | over (R, C) |
| `outd` (M2 to RD2, CC3, CC4) | 16.609 | 2 | 30.0 | 10 | 0.11 / 0.14 | 0.04 / 0.04 | over (R, C) |
| `out` | 10.619 | 2 | 51.0 | 15 | 0.21 / 0.20 | 0.06 / 0.07 | over (R, C) |
| vss (RF devices, CD1, CD2, CD3) | 12.135 | 0.3 |  |  | 0.14 / 0.14 | 0.16 / 0.17 | over (R) |
| vdd (RD3, M4) | 20.255 | 0.3 |  |  | 0.10 / 0.09 | 0.02 / 0.02 | over (R) |
| every net above at once | | | | | 3.00 / 2.90 | 2.28 / 2.31 | |

Alone, M1 has 19.35 fF from `in` to `x`, M2 13.50 fF from `outd` to `y`, and M4 and M5 together 23.47 fF from `out` to their other strips, as finding 29 of the design review has them. The table below lists each pair of at least 0.2 fF in the netlist's net names (vss includes the substrate).

| Device | Capacitance alone (fF) |
|---|---|
| M1 | in to x 19.35, vss to xcg_gate 2.03, in to vss 0.79, x to xcg_gate 0.59, in to xcg_gate 0.59, vss to x 0.32 |
| M2 | outd to y 13.50, vss to xcascode_g2 1.57, vss to y 0.67, xcascode_g2 to y 0.42, outd to xcascode_g2 0.42, outd to vss 0.26 |
| M3 | in to xfeedback_d3 0.46, in to vss 0.26, vss to xfeedback_d3 0.26, vss to xfeedback_g3 0.25 |
| M4 | out to vdd 19.21, vss to xfollower_g4r 2.30, out to vss 0.78, vdd to xfollower_g4r 0.61, out to xfollower_g4r 0.61, vdd to vss 0.39 |
| M5 | out to vss 4.47, vbn to vss 2.83, out to vbn 0.62 |
| RG | g1 to vss 1.68, vss to xcg_gate 1.68, body to vss 0.99, g1 to xcg_gate 0.68, body to g1 0.40, body to xcg_gate 0.40 |
| RG2 | vb2 to vss 0.70, vss to xcascode_g2 0.70, body to vss 0.44, vb2 to xcascode_g2 0.26 |
| RG4 | vss to xfollower_g4 1.48, vss to xfollower_g4r 1.48, body to vss 0.88, xfollower_g4 to xfollower_g4r 0.60, body to xfollower_g4r 0.35, body to xfollower_g4 0.35 |
| RB3 | body to vss 8.23 |
| RB4 | body to vss 2.74 |
| RD2 | body to vss 0.64, outd to vss 0.55, pk to vss 0.55 |
| RD3 | body to vss 5.42, vss to xfeedback_d3 0.25, vdd to vss 0.25 |
| CC3 | vss to xfeedback_g3 2.13, outd to vss 1.37, outd to xfeedback_g3 0.97 |
| CC4 | vss to xfollower_g4 4.59, outd to vss 2.46, outd to xfollower_g4 1.73 |
| CD1 | vb1 to vss 15.57 |
| CD2 | vb2 to vss 7.60 |
| CD3 | vss to xfeedback_d3 0.58 |

`make wiring-hr` extracts the same GDS in the `ngspice(hrhc)` style of the kit's Magic rules, where vias 1 to 4 take 20 ohm a cut instead of 9 and the metals 17 to 36 % more a square, and runs ac and noise at ff_hot on it. That netlist holds 10 % more capacitance as well. The same flow at the typical style is checked against the netlist of `make wiring`.

| Netlist at ff_hot | Gain (dB) | S11 (dB) | NF (dB) |
|---|---|---|---|
| `make wiring` | 10.24 | -8.14 | 6.55 |
| typical style | 10.27 | -8.14 | 6.57 |
| hrhc style | 7.46 | -7.42 | 8.44 |

<!-- end of wiring table -->
