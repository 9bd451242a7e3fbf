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
| bottom | `en`, `iref`, `vdd`, `vss` | metal4 |

## Wiring

Between two rows lies a channel of horizontal metal3 tracks, one for each net. Its lower half takes the source and drain strips and the top resistor terminals of the row below, which rise in metal2, and its upper half takes the gates and bottom terminals of the row above, which drop in metal2. A stub therefore never crosses another one. Where a net has tracks in more than one half channel, a metal4 column joins them at a free place near the middle of its terminals. vss and vdd have a column at each end of the row zone and reach the bottom edge. RF nets get the tracks next to their rows, which keeps their strips short.

Each MIM has its own pair of metal4 lanes between its column and the rows. The bottom plate reaches its lane with a metal5 tab, the top plate with a TopMetal1 tab onto a metal5 island, and each lane runs to the nearest track of its net.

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

`make layout` runs the script in `build/layout` (about 6 s, Magic's DRC included) and then `layout/extblock.py`, which covers the SalBlock and the body pSD of each rppd with EXTBlock (111/0), as the kit's own rppd cell does. That GDS is what `signoff/lna_core.toml` judges, and `signoff/lna.toml` simulates the netlist extracted from it. `make doc/lna_core_layout.png` redraws the picture above.

Magic's default DRC style reads zero inside the script, and the kit's KLayout deck reads zero in `signoff run signoff/lna_core.toml`. Magic's full style adds two findings that the deck does not make:

- Slt.c on the TopMetal1 of CD1, CD2 and CDn, which are wider than 30 um. The generator itself stops at 30 um a side, so the script lifts that limit to draw them as netlisted.
- MIM.e where the TopMetal1 tab leaves each MIM. Magic checks the tab apart from the MIM's own cell and takes it for unrelated metal.

The planted fault `tests/faults/layout_mirror.patch` wires one finger of MP1 to the drain of the MP3 finger next to it, and LVS reports MP1 at 46 um and MP3 at 28 um.

## Results

Extracted from the GDS of this script and simulated with the lumped coils (`signoff run signoff/lna_core.toml`, ac bench):

| Corner | Gain, least in band (dB) | S11, greatest in band (dB) |
|---|---|---|
| tt | 14.11 | -7.61 |
| ss_cold | 13.09 | -7.22 |
| ff_hot | 13.51 | -8.06 |

At tt, from `signoff sim signoff/lna.toml ac` and `noise` with `--corner tt --samples 0`:

| Netlist | Gain (dB) | S11 (dB) | NF (dB) |
|---|---|---|---|
| schematic with the former wire-load estimates (`signoff run signoff/lna.toml`, in the README) | 14.26 | -7.60 | 5.04 |
| schematic without wire loads (`--schematic`) | 14.22 | -8.85 | 5.00 |
| extracted | 14.11 | -7.61 | 4.65 |

The extracted M1 is simulated finger by finger, with much less gate resistance than the RF card gives five whole devices (finding 17 of the design review), which is the likely reason why the noise figure falls. This was not run apart. S11 loses 1.2 dB against the schematic without wire loads. The following runs were made on the extracted netlist of the layout before its columns were kept clear of the resistor bodies, whose ac figures differ from the present ones by under 0.01 dB. With every wiring capacitance of the RF nets left out of the extracted netlist, S11 is -8.50 dB, so the devices as drawn cost about 0.35 dB and the wiring about 0.9 dB. Most of the wiring's share is on `outd` (33 fF in all, 18.5 fF of it to `y` between the strips of M2): without the capacitances of `outd`, S11 is -8.06 dB. The 36 fF between `in` and `x` (the interleaved strips of M1 and their tracks) helps the match (-6.89 dB without it), and so do the capacitances of `g3` and `d3` (-7.36 dB without them).

The whole amplifier configuration on the extracted core (`signoff run -j 2 signoff/lna.toml`, same layout revision as above, 23 minutes) met every row but three. The noise figure misses 4.5 dB at ff_hot, the model row has no bench yet, and the wake bench gave no value at any corner:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain (dB) | 14.10 | 13.08 | 13.50 |
| S11 (dB) | -7.61 | -7.22 | -8.07 |
| NF (dB) | 4.65 | 3.98 | 5.29 |
| mu, least | 1.399 | 1.390 | 1.399 |
| ringing (dB) | -108.0 | -108.1 | -108.4 |
| IIP3 (dBm) | -12.8 | | |
| power (mW) | 4.53 | | |
| power-down current (uA) | | | 0.450 |
| wake | no value | no value | no value |

Under mismatch (20 samples at tt) the least gain was 13.73 dB and the greatest S11 -7.39 dB.

The wake transient stops at its first step on the extracted core ("Timestep too small" at 20 fs, node `vddref#branch`), while the schematic gives 21.8 ns at tt (`signoff sim signoff/lna.toml wake --corner tt --samples 0 --schematic`). Its operating point in power-down needs gmin stepping on this netlist, and the first step then fails or passes on small changes. On copies of the decks run by hand, it went through with the nodes that extraction gives the resistor bodies left out, and with ngspice's abstol at 1e-11 in place of 1e-12 at tt and ff_hot, but at ss_cold only with 1e-10. It still stopped with those nodes tied to vss, with every capacitance under 0.02 fF left out, with the dummies left out, with rshunt and with a 1 ps step limit. The tt deck with abstol at 1e-11 ran its full 200 ns and gave 20.6 ns (`scripts/measure.py wake`), but took 37 minutes on one thread, because this netlist has 1084 MOS fingers in place of 96 devices.
