# Layout of lna_core

The core is drawn by one Magic script, `layout/lna_core.tcl`, from the kit's own device generators. It holds every device of the five leaf netlists in `build/xschem/`. The coils and the transformer stay outside, and each of their ends has a pin on the edge that faces it. The cell is 179.6 x 505.5 um, in two regions: the RF region along the top, 131.5 um tall, and the bias region below it.

![lna_core](lna_core_layout.png)

| Edge | Pins | On layer |
|---|---|---|
| left | `in`, `g1`, `vb1` | TopMetal1 |
| top | `x`, `pk`, `y` | TopMetal1 |
| right | `out` | TopMetal1 |
| bottom | `en`, `iref`, `gs1`, `gs0` | metal4 |
| bottom | `vdd`, `vss` | TopMetal2 |

## RF region

The RF devices are placed one by one, in the order the signal flows, and the floorplan in the script reads that way: a line for each device with its place, then its straps. Along the top edge lie RG, M1, RD2, the groups of M2, RG4, M4 and M5. Under M1 lie M3 with CD3 and the coupling capacitors CC3 and CC4, and under M2's groups their gate resistors, the MIMs of the six gate lines and the drivers of the lines. RB3 and RD3 run across below them, and CD1 fills the lower left next to the `vb1` pin, with CD2 and CD3B to its right. CD2 lies just under the drivers that take vb2 from it, CD3B is reached from the far end of RB3 by a metal4 lane under CD2, and CD4B sits at the far end of RB4, so every bias node that closes a gate loop has its decoupling at the RF end of its line.

Each MOS is drawn as a block by `rf_mos`:

- The gate pads at both ends of the fingers are joined by metal1 bars, each strapped by metal2 through a row of via1. Metal2-metal3 links at the two sides close the bars into a ring, or a single link on one side for the small blocks of M2's groups. M1's straps are 0.8 um wide, the others 0.3 um.
- Every source and drain strip carries a metal3 finger through a column of via2. The fingers of one net run up past the gate bar to a bus above the device, those of the other down to a bus below it. Each bus is 2 um tall and stacked through via3, via4 and TopVia1 to a TopMetal1 strap.
- A tap ring on vss goes round the block, with a stack to metal5 at each corner. Blocks in a row share the ring between them, and only the row's outer corners have stacks.

The gate loop of M1 runs from the `g1` pin on TopMetal1 onto RG's far pad, through RG (20 um by 0.5 um, 10 ohm) and in metal2 and metal3 onto the left link of M1's gate ring. RG stands on end beside M1, and its near pad is strapped up to metal4 along its whole width. `in` is a TopMetal1 strap from the pin across M1's source bus and M3's source bus. M1's drain bus rises straight to the `x` pin. The sources of M4 and M5 share the `out` strap to the right edge. The bottom plates of CC3 and CC4 (`g3`, `g4`) leave the MIMs by metal5 tabs, with via4 kept 0.81 um from the MIM (MIM.i). `g4` runs on metal3 under the tap rings of M2's groups to RG4 and RB4.

M2 is drawn as its four groups to `outd` (M2A to M2D) and the three dump devices to vdd (M2DD, M2CD, M2BD), seven blocks side by side in one row. Each block takes its place from its drawn size and reaches as far as the tallest one, so the buses and rings line up and a group can be trimmed up to 20 % wider with no change to the floorplan. The sources rise to a TopMetal1 bar over the blocks, with a 10 um strap to the `y` pin. The drains of the groups meet in an `outd` bar, which lands on the top plate of CC4, bridged to CC3, and carries RD2 on its left end, with the `pk` pin above it. The drains of the dump devices meet in a vdd bar that rises beside the row to the TopMetal2 strap of M4's drain. The dump devices carry no current in the full setting, so their metal3 fingers cover only the half of each strip toward their bus, which takes about 5 fF off `y`.

Each block's gate link feeds a metal2 drop under the drain bus and across the tap ring to its gate resistor below the block. The six MIMs of the gate lines lie in one row under the resistors, and the six drivers on a band under the MIMs, each an NMOS and a PMOS side by side with their gate pads on one bar and a p-tap beside them. The lines of M2B, M2C and M2D drop from their resistors onto their MIMs on TopMetal1. Those of the dump devices reach MIMs further right, so they cross over the row on TopMetal2, nested so that none crosses another. Each driver's output rises to the bottom of its MIM on TopMetal1. The drivers take vb2 from a TopMetal2 rail fed from CD2's top plate, which also feeds RG2A, and vdd for their n-wells from a metal1 rail along their n-taps, tied to the dump devices' vdd bar.

vss is a metal5 plane under the whole RF region. It joins the bottom plates of every decoupling MIM, those of the gate lines included, the drivers' p-taps and the tied corners of the tap rings. Every other net that reaches metal5 cuts a hole 0.6 um wider than itself, and so do the signal straps on TopMetal1, so that `in`, `x`, `y`, `outd`, `out`, `g1`, `pk` and d3 have no plane just under them. Square slots every 16 um keep the plane under the 30 um that the kit allows without slits (Slt.c). The plane is fed from the `vss` pin by a TopMetal2 spine up the left edge and by the right vss column of the bias region. vdd reaches M4's drain bus, the dump devices' bar and RD3 by TopMetal2 straps from a spine above the bias region's right vdd column.

## Bias region

The bias cell keeps its rows with a channel of horizontal metal3 tracks between them, one for each net, and metal4 columns where a net needs tracks in more than one channel. Its devices are listed row by row in the device table, from the bottom up: the one-shot and enable logic with the gain step's decoder and change detector, the PMOS mirror, four rows of PMOS boost legs (the first also holds the two vb2 clamps), the NMOS mirror, the replicas and two rows of bias resistors. Each MOS row has a tap row below and above it, and each PMOS row its own n-well. vdd and vss rise in TopMetal1 columns 4 um wide at both ends of the rows. vss, vdd, vb1 and vb2 have 1.5 um tracks. The one-shot's CDLY, the vbn decoupling CDn and the change detector's CE1 and CE0 stand in a MIM column on the right, each with its own pair of metal4 lanes.

vb1, vb2, vb3, vb4 and vbn leave the top of the bias region in metal4 columns, and so do the six select lines of the gate-line drivers (`ob_n` to `dd_n`). In the RF region each rises on metal4, crosses on metal3 where it must, and lands on the top plate of its decoupling MIM through a stack, on M5's gate link for vbn, or on its driver's gate bar for a select line. The select lines rise under CD3B and CD2 and run along the bottom of the drivers' band on metal3 tracks. These lines carry DC only. The MIMs they pass under have no via4 near them.

## Matching

The mirror devices that set the currents of M1 and M3 are each drawn as one cell with every finger on its own diffusion. `interdigitate` spreads the fingers of each device evenly over the cell and turns every other one:

| Cell | Devices | Fingers (2 um / 0.3 um) |
|---|---|---|
| XMN | MN0 (reference diode), MN1 | dummy, MN0, MN1, MN0, dummy |
| XMP | MP0 (diode), MP1 (leg of M1), MP3 (leg of M3) | dummy, then 5, 24 and 13 fingers interleaved, dummy |

The dummies have gate, source and drain on the cell's gate net, so LVS drops them.

## Changing a size

A size is one line of a device table: `devices` for the bias rows and `rf_devices` for the RF region. For example, M1 at 96 um in 36 fingers is

    {M1     nmos  96     0.13 36  rf - gate    {in x}}

For a MOS, `w` is the total width as in the netlist and `nf` the finger count. For a matched cell, the finger counts are the first numbers of the `interdigitate` arguments. Fingers are rounded to 10 nm, because a finger of an odd number of 5 nm steps grows by 5 nm in the generator, which is over 1 % at 0.66 um. In the bias region the placement follows from the widths that the generator draws. In the RF region a device that grows may need its neighbours moved in the floorplan, and Magic's DRC in the script says where. M2's groups are the exception, since they are placed from their drawn sizes and have room to grow by 20 %.

The generator names its cells by a hash of the parameter values, and that hash collides (a 3 um finger and a five-finger 4 um device once got one name, and the second was drawn into the first cell). The script adds the device name as an extra parameter and stops if two devices still share a cell. It also lists every device with its parameters in `build/layout/devices.tsv`, which the wiring table reads.

## Build and checks

`make layout` runs the script in `build/layout` (about 30 s, Magic's DRC included) and then `layout/extblock.py`, which covers the SalBlock and the body pSD of each rppd with EXTBlock (111/0), as the kit's own rppd cell does. That GDS is what `signoff/lna_core.toml` judges, and `signoff/lna.toml` simulates the netlist extracted from it. `make doc/lna_core_layout.png` redraws the picture above.

Magic's default DRC style reads zero inside the script, and the kit's KLayout deck reads zero in `signoff run signoff/lna_core.toml`. Magic's full style adds findings that the deck does not make, for the TopMetal1 of MIMs wider than 30 um (Slt.c, since the generator stops at 30 um a side and the script lifts that limit) and for TopMetal1 tabs leaving a MIM (MIM.e, because Magic checks the tab apart from the MIM's own cell). The vss plane is built in a cell of its own, `rf_plane`, so that its holes and slots can be cut without touching anything else, and the slivers that two close holes leave are erased where Magic's width rule finds them.

Two layout faults are planted in `signoff/lna_core.toml`. `tests/faults/layout_mirror.patch` wires one finger of MP1 to the drain of the MP3 finger next to it, and LVS reports MP1 at 46 um and MP3 at 28 um. `tests/faults/vb1_lane.patch` draws the `vb1` pin on a 0.2 um metal2 lane along the bottom of the RF region to the bias line's landing at CD1, in place of the TopMetal1 tab onto CD1's top plate. LVS still matches, and the `nf_core` row fails at ff_hot (5.14 dB against 4.5 in a noise run on a patched copy).

## Results

`signoff run signoff/lna_core.toml` on the drawing before the gain step (commit fc35df4) gives SIGNOFF PASS: zero errors in the kit's KLayout deck, an LVS match, both layout faults caught, and the specification's rows on the core extracted with its wire resistance (`parasitics = "rc"`, about 5,400 wire resistors) and the lumped coils outside it:

| Corner | Gain, least (dB) | S11, greatest (dB) | NF, greatest (dB) | mu, least |
|---|---|---|---|---|
| tt | 13.93 | -9.24 | 3.50 | 1.543 |
| ss_cold | 13.46 | -10.39 | 3.08 | 1.552 |
| ff_hot | 13.40 | -9.07 | 3.92 | 1.546 |

signoff extracts one rc netlist for every corner, with the kit's typical sheet and via resistances and no temperature coefficient. The same drawing extracted once in Magic's high-resistance, high-capacitance style (`make wiring-hr`, `design/wiring_hr.py`) reads at ff_hot:

| Netlist | Gain (dB) | S11 (dB) | NF (dB) |
|---|---|---|---|
| signoff's rc netlist (typical) | 13.40 | -9.07 | 3.92 |
| own flow, typical style | 13.42 | -9.05 | 3.92 |
| own flow, high-resistance style | 12.10 | -9.03 | 4.11 |

The high-resistance style raises the rows' wire resistance by 17 to 81 % (vias 1 to 4 go from 9 to 20 ohm a cut there), and costs 1.3 dB of gain and 0.19 dB of NF, which leaves NF at ff_hot 0.39 dB under its 4.5 dB row. Note that Magic counts the contact rows in the heads of the rppd resistors as wiring, although the kit's rppd model includes them, so every rc netlist reads the gate loops a little worse than they are.

That cell was 171.6 x 449.1 um (77,079 um2 by signoff's figure), the drawing with the gain step was 179.6 x 501.5 um (90,069 um2), and with the vb2 clamp it is 179.6 x 505.5 um (90,795 um2). The whole amplifier's figures, with capacitance only and on the schematic, are in the README's results table.

<!-- wiring table: generated by design/wiring_table.py -->

This section is written by `make wiring-table` from the run of `make wiring` on commit fc35df4 with uncommitted changes (`signoff/lna_core.toml`, signoff 1.6c). Its rc netlist holds 5538 wire resistors.

Resistance comes from a DC solve on the wire resistors, from the pin (or the device named in the row) to the terminals of each device on the net, with every finger of a device in parallel. Where a row crosses RG, RG2 or RG4, the wiring on both sides is added and the resistor itself left out. Where it reaches several devices, the worst one is given. Capacitance is everything the net carries, less what its devices carry when each is generated and extracted alone. The last two columns are what we get back by setting the row's wire resistors to 1 mohm, in the least gain and the greatest NF over the band, from 13.93 dB and 3.50 dB at tt and 13.40 dB and 3.92 dB at ff_hot.

| Net | Resistance (ohm) | Budget (ohm) | Capacitance (fF) | Budget (fF) | Gain back tt / ff_hot (dB) | NF back tt / ff_hot (dB) | Status |
|---|---|---|---|---|---|---|---|
| `in` | 8.523 | 0.5 | 24.7 | 30 | 0.00 / -0.05 | 0.06 / 0.06 | over (R) |
| `x` | 1.120 | 0.5 | 18.5 | 15 | 0.03 / 0.02 | 0.00 / 0.00 | over (R, C) |
| `y` | 1.351 | 0.5 | 16.3 | 15 | 0.05 / 0.04 | 0.00 / 0.00 | over (R, C) |
| M1's gate (`g1`, RG, fingers) | 3.300 | 1 | 24.1 | 20 | 0.04 / 0.03 | 0.08 / 0.08 | over (R, C) |
| vb1 (pin to CD1) | 0.012 | 0.5 |  |  | 0.00 / 0.00 | 0.00 / 0.00 | met |
| vb2 (CD2, RG2, M2's gate) | 8.269 | 5 |  |  | 0.05 / 0.04 | 0.00 / 0.00 | over (R) |
| g3 (CC3 to M3) | 12.098 | 5 | 12.2 | 10 | 0.00 / 0.00 | 0.00 / 0.00 | over (R, C) |
| g4 (CC4, RG4, M4) | 10.085 | 5 | 25.0 | 10 | -0.00 / 0.00 | 0.01 / 0.01 | over (R, C) |
| `outd` (M2 to RD2, CC3, CC4) | 7.303 | 2 | 21.1 | 10 | 0.15 / 0.23 | 0.01 / 0.02 | over (R, C) |
| `out` | 2.290 | 2 | 32.6 | 15 | 0.11 / 0.10 | 0.01 / 0.01 | over (R, C) |
| vss (RF devices, CD1, CD2, CD3) | 12.579 | 0.3 |  |  | 0.10 / 0.18 | 0.01 / 0.02 | over (R) |
| vdd (RD3, M4) | 13.819 | 0.3 |  |  | 0.01 / -0.00 | 0.00 / 0.00 | over (R) |
| every net above at once | | | | | 0.56 / 0.61 | 0.20 / 0.22 | |

Alone, M1 has 19.35 fF from `in` to `x`, M2 13.50 fF from `outd` to `y`, and M4 and M5 together 23.47 fF from `out` to their other strips, as finding 29 of the design review has them. The table below lists each pair of at least 0.2 fF in the netlist's net names (vss includes the substrate).

| Device | Capacitance alone (fF) |
|---|---|
| M1 | in to x 19.35, vss to xcg_gate 2.69, in to vss 0.77, in to xcg_gate 0.73, x to xcg_gate 0.73, vss to x 0.30 |
| M2 | outd to y 13.50, vss to xcascode_g2 2.09, vss to y 0.65, outd to xcascode_g2 0.53, xcascode_g2 to y 0.53, outd to vss 0.25 |
| M3 | in to xfeedback_d3 0.46, vss to xfeedback_g3 0.29, vss to xfeedback_d3 0.26, in to vss 0.26 |
| M4 | out to vdd 19.21, vss to xfollower_g4r 3.07, vdd to xfollower_g4r 0.77, out to xfollower_g4r 0.77, vdd to vss 0.76, out to vss 0.37 |
| M5 | out to vss 4.47, vbn to vss 3.15, out to vbn 0.62 |
| RG | g1 to vss 3.19, vss to xcg_gate 3.19, g1 to xcg_gate 2.44, body to vss 0.92, body to xcg_gate 0.50, body to g1 0.50 |
| RG2 | vb2 to vss 0.70, vss to xcascode_g2 0.70, body to vss 0.44, vb2 to xcascode_g2 0.26 |
| RG4 | vss to xfollower_g4 1.48, vss to xfollower_g4r 1.48, body to vss 0.88, xfollower_g4 to xfollower_g4r 0.60, body to xfollower_g4r 0.35, body to xfollower_g4 0.35 |
| RB3 | body to vss 8.23 |
| RB4 | body to vss 2.74 |
| RD2 | body to vss 1.24, outd to vss 0.55, pk to vss 0.55 |
| RD3 | body to vss 5.42, vss to xfeedback_d3 0.25, vdd to vss 0.25 |
| CC3 | vss to xfeedback_g3 2.13, outd to vss 1.37, outd to xfeedback_g3 0.97 |
| CC4 | vss to xfollower_g4 4.59, outd to vss 2.46, outd to xfollower_g4 1.73 |
| CD1 | vb1 to vss 15.57 |
| CD2 | vb2 to vss 7.60 |
| CD3 | vss to xfeedback_d3 0.58 |

`make wiring-hr` has not been run on this netlist, so the high-resistance figures are missing.

<!-- end of wiring table -->
