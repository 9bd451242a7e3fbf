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
