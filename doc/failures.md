# Design failures

Short notes on what went wrong while the amplifier was designed, why, and what was done about it. Figures are from schematic runs at tt, each named in its note, unless a note says otherwise. Runs on earlier sizings can't be repeated on the present circuit.

## Feedback turned against the match above 5 GHz

The first sizing used a wide M1 (about 160 um) and let the feedback carry most of the match. The gain from `in` to `outd` lagged by 90 to 125 degrees at 5 to 6 GHz (the gate network of the transformer, the pole at `x` and the LD2 peaking each added to it), so the current that M3 returned was no longer in phase and added input conductance instead of removing it. S11 was -6 dB at 6 GHz and NF near 7 dB (`ac` and `noise` benches on that sizing).

Fix: M1 came down to 80 um, Lc to 0.3 nH and LD2 to 5 nH so that the lag stays small in the lower half of the band, and M3 drives the extender RD3 with CD3 across it. The feedback then took the mid-band input resistance from 27.4 ohm to 45.6 ohm (the `feedback` design run on that sizing; the present figures are in the README).

## Gate resistance of the kit's RF transistor

With `rfmode=1` the kit's card adds about 40 ohm of gate resistance to each device, whatever its finger count. A single 80 um M1 then gave 0.47 of F - 1 in gate-resistance noise alone (`noise_shares` design run).

Fix: M1 is five devices in parallel (`m=5`), which brings that part down to about 8 ohm (40 ohm over five devices, by calculation).

## Replica noise on the sink's gate

A 1:16 replica diode driving `vbn` with nothing else on the node put 16 times its own noise current into `out`, and the follower sink alone took a third of the output noise (`noise_shares` design run).

Fix: every bias node that reaches a gate directly carries an RC filter and decoupling.

## RC snubber on the gate

An RC snubber from `g1` to `vb1` damped the gate resonance well but cost 0.47 of F - 1 at 6 GHz, more than the series resistor (`noise_shares` design run).

Fix: the snubber was removed. The series gate resistor RG (27 ohm at the time, 32 ohm now) and the device's own gate resistance kept mu above 1.1 to 40 GHz (1.16 in the `stability` design run then, 1.146 on the present extracted core).

## Transformer windings read Q of 7.4

Each winding's loss resistor closes a loop with the other winding through the coupling, so with the secondary open the primary's Q was 7.4, not 10 (the winding Q case of `tests/test_circuit.py` before the fix).

Fix: the loss resistor of each winding is raised by 1 + k^2, and `tests/test_circuit.py` holds each winding's Q at 10 within 5 %.

## Wake envelope read across the falling edge

The wake measurement's final window ended exactly at the falling edge of EN, so the last cycle caught the bias shutting down and the segment read as unsettled by 4 dB (`wake` bench at tt).

Fix: the final window stops 0.5 ns before EN falls.

## M1 in triode at ss_cold

The first bias cell set vb2 from a plain diode replica of M2 with its source at 0 V. At ss_cold vb2 came out at 0.755 V, which left 0.15 V at `x`, so M1 went into triode and the gain at ss_cold fell to 3 dB (`ac` bench at ss_cold on that bias cell, schematic). The wake envelope at ss_cold did not settle either.

Fix: the replica of M2 carries a source resistor that lifts it to the level of `x`, and the replica of M1 stands under a copy of M2 at the same current density, so M1's replica sees the core's drain voltage. At ss_cold vb2 is now 0.99 V and `x` sits at 0.25 V (power bench operating point), and the gain at ss_cold is 13.7 dB in `signoff run signoff/lna.toml`.

## Noise figure of the first cut

The first cut gave NF of 5.04 dB at tt and 5.67 dB at ff_hot against the 4.5 dB row (`signoff run signoff/lna.toml`, schematic). In the `noise_shares` design run the largest shares of F - 1 at 3.1 GHz were RD2 with its loop term (0.63), M1 (0.52), the follower's M4 and M5 (0.39) and RG (0.28), and at 6 GHz M2 added 0.39. Lowering RG to 15 ohm gave 4.8 dB but S11 of -6.5 dB, and raising RD2 to 300 ohm lost gain at 6 GHz (`noise` and `ac` benches at tt with an ideal bias stand-in used only for these trials).

The attempts below were trial runs of the `ac`, `noise` and `sparam` decks at tt, ss_cold and ff_hot on edited copies of the leaf netlists (schematic, sizes only, not drawn, not kept). Figures are tt / ss_cold / ff_hot.

### Attempt 1: more M1 current, M3 in triode

M1 at 1.86 mA, RG 10 ohm, RD2 300 ohm with LD2 at 6.5 nH, Lc 1.2 nH, and M3 at 15 um with RD3 at 3.1 kohm gave NF 3.66 / 3.29 / 4.20 dB and S11 -8.24 / -7.70 / -8.55 dB. M3 then sat 190 mV below its Vdsat, so the match hung on the drop across RD3, and M1 kept only 34 mV over Vdsat at ss_cold. Rejected for both.

### Attempt 2: the same with M3 saturated

M3 at 5 um and about 0.2 mA, saturated, took S11 at 6 GHz to -4.9 dB. The input impedance at 6 GHz was 14 - 6j ohm. Probing the nodes showed why: the gate boost (vgs over vin) rose from 1.93 at 3.1 GHz to 3.54 at 6 GHz, because Lc let `x` swing 3 to 6 times the input and the Miller load of M1's gate-drain capacitance pulled the gate resonance down, and the gain from `in` to `outd` lagged by 93 degrees at 6 GHz, so M3 no longer cancelled conductance there.

### Attempt 3: a sizing search without stability

A search over M1's width and current, RG, RD2, LD2, Lc, the transformer, M2, M3, RD3, the coupling capacitors and the follower, held to the noise, match, gain, power and headroom targets, reached NF 3.61 / 3.11 / 4.11 dB and S11 -9.3 dB with a small M1 (five devices of 9 um). Its mu was -2.3: with RG at 4.8 ohm and the gate resonance moved up to 10 to 15 GHz, the input resistance fell to -96 ohm at 14.9 GHz (`stability` deck). Even RG at 45 ohm left mu at -1.9 at that M1 current.

### Attempt 4: the search with mu, and the extracted devices

With mu held above 1.1 in the search, the best point gave NF 3.98 / 3.40 / 4.45 dB, S11 -9.5 dB and mu 1.18. The same point with M1 to M4 split into single fingers, as extraction simulates them, lost the kit RF card's lumped gate resistance of about 40 ohm a device. The cascode M2 then showed negative input resistance near 12 GHz (mu -2.0) and the follower M4, driven from the inductive `outd`, mu -0.15. This is the failure that the gate resistors RG2 and RG4 fix.

### Attempt 5: the search on finger-by-finger devices, with RG2 and RG4

The search was rerun with every RF device split into single fingers (junction areas as the multi-finger devices have them), RG2 and RG4 as free values, and mu also held at ss, -40 C with bcs passives and at ss, 85 C, 1.08 V. The design taken from it has five M1 devices of 12 um, RG 22 ohm, a 3 nH transformer, Lc 1.5 nH, RD2 180 ohm with LD2 at 11 nH, M2 at 42 um with RG2, M3 at 3.2 um / 0.4 um and 85 uA with RD3 at 8 kohm, and M4 at 60 um with RG4. Split finger by finger it gives NF 3.76 / 3.21 / 4.23 dB, S11 -9.34 / -9.55 / -9.32 dB, gain at least 13.35 dB and mu 1.54. RG2 at 22 ohm let mu fall to 0.43 with IREF at 55 uA, so RG2 is 35 ohm. On the schematic netlists, where the RF card still lumps about 40 ohm into each device's gate, the same circuit gives NF 4.06 / 3.48 / 4.56 dB (`signoff sim signoff/lna.toml noise`), so the schematic reads about 0.3 dB worse than the extracted core will.

The trade that remains is the one between the noise at 3.1 GHz and the match at 6 GHz. A larger M1 or more of its current lowers the noise but raises the gate boost near 6 GHz and the negative conductance above the gate resonance, and the damping that holds mu costs noise in RG.

### Attempt 6: the fast corner at -40 C, and the extracted core

The design review of attempt 5 pointed out that RG, RG2 and RG4 were rsil, which loses about a fifth of its value at -40 C, and that the fast corner at -40 C had never been run. There (ff, 1.32 V, -40 C, bcs passives) the trial circuit had mu of -2.0 near 12.5 GHz. The gate resistors became rppd, whose value hardly moves with temperature, and RG went to 32 ohm, which cost NF at ff_hot about 0.1 dB (trial, finger by finger).

The drawn core then behaved as the finger-by-finger trial did on noise (NF 3.99 / 3.54 / 4.37 dB extracted against 3.99 / 3.54 / 4.36 dB in the trial) but lost 1.2 dB of gain at 6 GHz to the wiring, mostly on `outd` (19 fF to `y` between the strips of M2) and `out` (36 fF to vdd between the strips of M4), and it oscillated again at the fast corner at -40 C (mu -1.2 near 11.5 GHz). Raising RG alone to 44 ohm cured it but took NF at ff_hot to 4.61 dB. RG2 at 82 ohm and RG4 at 37 ohm with Lc at 2 nH cured it at no cost in noise, and RG4 also lifted the gain at 6 GHz by about 0.7 dB. LD2 at 13 nH then traded gain for noise (`signoff sim` of `ac`, `noise` and `sparam` on the extracted core, and of `sparam` at the crossings). The figures of the design as it stands are in the README.

## Wake bench stopped at its first step on the extracted core

On the extracted core the `wake` transient stopped at its first step at every corner ("Timestep too small" at 20 fs, node `vddref#branch`), while the schematic ran. The core sleeps with several nodes held only by leakage (the `iref` pin with its path open, and the bodies of the poly resistors, which extraction writes as nodes of their own with capacitance only), and the first step after the power-down operating point did not converge at the default abstol of 1 pA. Fix: the wake deck sets `abstol=1e-10`, which passed the first steps at tt in a run by hand, and the bench runs on the extracted core at every corner.

## Slow transients on the extracted core

The first drawing had 1084 MOS fingers against 96 devices in the schematic, because every finger of the boost mirror (2 um fingers, up to 168 of them a device) is a device of its own in the extracted netlist. One wake transient took 37 minutes at tt. Fix: the boost PMOS devices and the switches have fingers of about 8 um, which leaves 532 fingers and about 3 s of CPU for each ns of the wake transient.

## Wire resistance of the first drawing

signoff extracts the core with capacitance only unless a cell asks for `parasitics = "rc"`. With the wire resistance extracted as well, the first drawing, where every track, column and MIM lane was 0.3 um wide and vdd and vss climbed the 415 um of the rows in one 0.3 um metal4 column each, gave a gain of 2.41 dB and NF of 10.64 dB at tt, against 12.62 dB and 3.80 dB with capacitance only (`signoff sim` of `ac` and `noise` at tt and ff_hot on a copy of the configuration with `parasitics = "rc"`). Setting the resistors of chosen nets to 1 mohm in that netlist and rerunning `ac` at tt split the loss: the supply nets 3.3 dB, the signal nets 7.6 dB, and the bias nodes, of which vb1 and vb2 close the gate loops of M1 and M2 through their decoupling MIMs, about 1.2 dB more.

Fix, in part: vdd and vss rise in TopMetal1 columns 4 um wide at both ends of the rows, with stacked vias onto each of their tracks; vss, vdd, `in`, `x`, `y`, `outd`, `pk`, `out`, M1's gate, `g1`, vb1 and vb2 have 1.5 um tracks and columns, with via2 and via3 as columns of cuts; every MIM lane is 1.5 um. With wire resistance, the gain at tt rose from 2.41 dB to 8.71 dB before Lc and LD2 were set again. The wider wiring added capacitance, which took the capacitance-only gain at tt from 12.62 dB to 11.30 dB and at ss_cold to 10.55 dB, with S11 improved to -10.57 dB. Lc at 3 nH and LD2 at 11 nH (with their DC resistance and winding capacitance scaled) brought it back (figures in the README). The same shorting runs on the wide wiring still gave 0.75 dB to M1's gate net and `g1`, 0.66 dB to `in`, 0.33 dB to `x` and `y`, 0.32 dB to vb2 with M2's gate, 0.26 dB to vb1, 0.22 dB to the supplies and 0.2 dB to `out`. Much of what is left lies inside the devices as drawn: the metal1 gate bar of each device with a single via1 on its tab, and the metal2 strips of the fingers. That part is not mended; the item is listed in `signoff/pending`.

## Power-down transient that did not finish

At the crossing tt with IREF at 55 uA, the `pd` transient on the extracted core ran past the 30 minutes that signoff allows, after its operating point had been found (`make crossings`). The sleeping core has nodes held only by leakage, as in the wake deck. Fix: the `pd` deck sets `abstol=1e-10`, 5000 times finer than the 0.5 uA it measures; the crossing then ran in under 30 s, and the figure at ff_hot stayed 0.4855 uA.

## Slow wake transient at a 4 ps step

With `abstol=1e-10` the wake transient on the extracted core took 11.5 minutes at tt and 14.6 minutes at ss_cold with the one-shot fault planted, which left the whole sign-off run over 25 minutes. The step was already held by its limit, and the error control still cut it. Fix: `trtol=30` and a 12 ps step limit (about 17 points a period of the 5 GHz tone). The wake time read 21 ns at tt at 4, 8, 12 and 16 ps, and 29.2, 29.0 and 28.8 ns at ss_cold at 8, 12 and 16 ps, while the final envelope read 0.65 dB lower at 12 ps than at 8 ps and 1.5 dB lower at 16 ps, through gear's damping (`signoff sim signoff/lna.toml wake` at tt and ss_cold on copies of the deck). The run at tt took 4.5 minutes.

## Model noise that ignored its own shaping

The first cut of `lna_model` read an NF of 15.6 dB, flat over the band, where the fit asked for 3.3 to 4.0 dB. Runs of single sources showed that every noise source on an internal node of the module reached the output as if it sat on another node, and that a source shaped by a `ddt` on its own node came out white. Small modules compiled by OpenVAF and run in ngspice 45 `.noise` narrowed it down: a noise current on an internal node written with one node, `I(n) <+ white_noise(...)`, lands on the wrong node, while the same source written against an explicit ground terminal, `I(n, vss)`, rolls off as its RC says. Fix: every internal node of the model is written against `vss`; the model's NF then matches the transistors' within 0.001 dB over the band at tt (model bench).

## Model transient that stopped on its enable state

The first enable state set its lag as a time constant that switched with the direction of the edge and multiplied `ddt`, and the model's transient stopped with "Timestep too small" near the end of the boost pulse. Fix: each lag is a fixed unit capacitance with a conductance that switches smoothly with the direction, and the threshold of the gain fraction is a smooth function in place of `max`.

## Model that drew current asleep

The first smooth threshold of the model's gain fraction, a softplus with a width of 1e-4, left a fraction of about 1.2e-4 when asleep. Times the enabled current, that read 0.68 uW of sleep power in the first frame run, against 10 nW of the transistors. Fix: the threshold subtracts its own value at zero, so the fraction is exactly 0 asleep and 1 awake, and the fit's Python copy of it (`fit.smooth_threshold`) does the same; the frame run then read 10 nW asleep (`make frame`).

## Layout rebuilt after every new venv

`make` rebuilt the GDS, and with it Magic's timestamp, after any clone had made its venv, because the venv rule touched `.venv/bin/python`, a link whose target is the interpreter that every venv on the machine links to. The datasheet then refused the sign-off run, whose recorded GDS hash no longer matched. Fix: a stamp file in `.venv` stands for the venv.

## CI at the edge of its 30 minutes

With the model bench added, `.ci/run` on a fresh clone took 29 min 50 s. The sign-off's faults stage waited on the one-shot fault's wake transient at ss_cold (14.3 minutes, 70 000 time points against 17 000 without the fault, most of them late in the 200 ns run). Fix: the wake deck's first segment lasts 70 ns instead of 120 ns and the deck 150 ns. Each segment still lasts 65 ns or more, past the 60 ns limit and the final window. The wake times read 21.0 / 28.8 / 17.2 ns at tt / ss_cold / ff_hot (29.0 ns at ss_cold before, through the earlier final window), and with the one-shot fault planted 64.9 ns at tt and 69.5 ns at ss_cold, a lower bound, in 4.2 minutes (`signoff sim signoff/lna.toml wake` on the tree and on a patched copy).

## Channel tracks for the RF nets

The first two drawings ran every net, RF and bias alike, on channel tracks across the whole 265 x 472 um cell. Extracted with its wire resistance (`parasitics = "rc"`), the second drawing held 5,088 wire resistors, 1,795 of them on vss, and gave gain 10.00 / 8.75 / 10.24 dB and NF 6.15 / 5.83 / 6.55 dB at tt / ss_cold / ff_hot, against 12.97 / 12.17 / 13.06 dB and 3.96 / 3.52 / 4.33 dB with capacitance only. The long tracks cost gain in capacitance alone as well, which is why LD2 had grown to 11 nH, and the gain then fell by 7 dB across the band (19.97 dB near 4 GHz, 13.0 dB at 6 GHz at tt). The cause was the topology of the drawing, not the width of the wires: a strip of M1 reached its pin through a stub, a track of the channel, a column and another track, each with its via cuts, and every RF node carried the capacitance of a track as long as the cell.

Fix: the RF devices now stand in their own region along the top edge, each next to its pins, with straps on TopMetal1 and TopMetal2 and a metal5 vss plane under them (`doc/layout.md`). Only DC bias lines cross from the bias region. On the first cut of that drawing, with the old Lc and LD2, the rc netlist already gave gain 13.07 / 12.01 / 13.25 dB and NF 4.15 / 3.73 / 4.53 dB (`signoff sim signoff/lna_core.toml ac noise sparam`). Three smaller faults of that cut are in the notes below, and the values that the shorter wiring allowed are in "Noise at the slow hot crossing".

## MIM bottom plate shorted to the vss plane

In the first cut of the RF drawing LVS put M3's gate on vss. The metal5 tab that takes `g3` off CC3's bottom plate reached 0.2 um past the hole that the tab's own via stack cut in the plane, and touched the plane there. Fix: every such tab is drawn by `plate_tab`, which cuts its own hole, 0.6 um wider than the tab.

## Bias lines drawn at the width of the wide nets

vb2, vb4 and vbn came out as one net. The risers that carry the bias lines up from the bias region were drawn 1.5 um wide whatever the width of their column, and vb4's 0.3 um column lies 1.4 um from vb2's. Fix: each riser takes the width of its own column.

## Gate resistor fed at one point

With wire resistance, the shorting of M1's gate net gave back 0.11 dB of NF at ff_hot, and a DC solve put 4.3 ohm between RG and the fingers. Most of it was the via2 column on RG's 0.37 um pad, through which the current reached the metal3 link. Joining the pad to the gate ring in metal2 as well, and strapping the whole pad up to metal4, took that to 2.0 ohm and NF at ff_hot from 4.53 dB to 4.45 dB (`signoff sim signoff/lna_core.toml noise --corner ff_hot`, rc netlist, with the old Lc and LD2). About 1.3 ohm of what is left lies in the contact row of RG's own head, which Magic's extraction counts as wire although the kit's rppd model includes its contacts, so the rc netlist reads the gate loop slightly worse than the device is.

## Noise at the slow hot crossing

At ss, 85 C, 1.08 V with wcs passives the extracted core gave gain 10.63 dB and NF 4.94 dB, and 10.46 dB and 5.09 dB once the wire resistance was extracted. Trial runs on copies of the extracted decks (85 of them with capacitance only, recorded in `design/crossing_trials.md`, then about 30 on the rc netlist) found the lever in RG: at 32 ohm it held 0.44 of F - 1 at 3.1 GHz there. RG could not come down at Lc 3 nH, because the fast corner at -40 C then oscillated near 9 to 10 GHz, but above about 4.5 nH that mode is gone. The design now has Lc 5.5 nH, LD2 13 nH, RD2 330 ohm and RG 10 ohm (rppd, 20 um by 0.5 um), and the primary of the transformer at 2.9 nH to hold S11 at -9 dB at tt and ff_hot. On the rc netlist the crossing reads 11.61 dB and 4.48 dB (`make crossings`), and the gain ripple at tt came down from 6.8 dB to 3.5 dB. The price is 4 dB of IIP3 (-11.8 dBm at tt, extracted with capacitance only), 0.2 V more drop on RD2 at ss_cold, and the match at the fast cold crossing (next note).

## Match at the fast cold crossing

At ff, -40 C, 1.32 V with bcs passives, where gm1 is largest, the input resistance at 6 GHz falls to about 18 ohm with the values above, and S11 reads -6.42 dB against the -7 dB row (`make crossings`, rc netlist). It read -7.70 dB before the change. Three attempts, each a trial on the rc decks at that crossing and at ss, 85 C, 1.08 V:

1. The primary at 2.7 nH: S11 -7.15 dB, but NF at the slow hot crossing 4.65 dB, over its row.
2. Lc at 4.5 nH: S11 -7.10 dB, but the gain at the slow hot crossing 10.58 dB, under its row.
3. M3's current 1.3 and 1.6 times larger, and CD3 at 4 um: S11 moved by less than 0.1 dB, because the feedback through M3 is weak at 6 GHz.

The row stays open in `signoff/pending` with its figure. A bias whose current falls at the cold corner (constant gm rather than constant current) would take gm1 down where it is largest and is the next thing to try.

## Transients on the netlist with wire resistance

One wake transient at tt on the rc netlist took 1,753 s (`signoff sim` of `wake` on a copy of `signoff/lna.toml` with `parasitics = "rc"`, with other runs sharing the machine), against about 4.5 minutes with capacitance only, and read 26.2 ns against 21 ns. With three corners and the one-shot fault that would take CI far past its 30 minutes, so `signoff/lna.toml` keeps the capacitance-only netlist, and the rows of the extracted core are judged with the wire resistance in `signoff/lna_core.toml`.

## Follower bias at the slow cold corner

The budget asks for vb4 at least 0.2 V under vdd at ss_cold, so that the PMOS mirror leg that feeds vb4 stays saturated. The drawn core has vb4 0.097 V under vdd there, and MP4 has 65 mV across it against a Vdsat of 131 mV (operating point of the `power` deck at ss_cold, capacitance only, found while the crossings were run). vb4 then follows the supply and MP4's current more than the mirror. No row fails on it (gain, wake and ringing hold at ss_cold and at ss, -40 C with bcs passives), and it is not mended yet.

## Gain steps short of nominal

With the first widths of M2's groups (a 4.62u, b 5.14u, c 10.2u, d 22.04u, close to the finger counts of equal units) the steps at 5 GHz on the core extracted with capacitance only read -5.90, -11.88 and -17.70 dB at tt, and the lowest setting -17.13 dB at ff_hot, 0.13 dB from the edge of its row (`signoff sim signoff/lna.toml gainstep` at tt, ss_cold and ff_hot, Lc 5.5 nH). The off groups and the dump twins still load `y`, so a group's share of the current is a little more than its share of the width, and more so at ff_hot. Fix: each step is centred between ss_cold and ff_hot by the width of the group that it turns on or off, with the total held at 42u. A first trim (a 4.44u, c 10.04u, d 22.4u) centred them at Lc 5.5 nH, and Lc at 7.0 nH (next notes) then gave about 0.2 dB back, so they were trimmed again to a 4.3u, b 5.0u, c 9.92u and d 22.8u, each twin as its group. With groups b to d on the plain device card (next note) the steps read -6.12 / -12.14 / -18.16 dB at tt, -6.41 / -12.47 / -18.51 dB at ss_cold and -5.72 / -11.69 / -17.67 dB at ff_hot (same runs, Lc 7.0 nH).

## Switched devices on the RF card

With the dump twins M2BD to M2DD on the kit's RF card (rfmode=1, as the signal groups), ngspice's operating point of the extracted core at ss_cold spent about 19 minutes in gmin stepping, and a transient there stalled on steps of about 40 fs. With the twins on the plain card, the wake in setting 11 at ss_cold still stalled: after about 25 ns its steps fell to 1 to 2 ps, where the off groups b to d sit on the RF card while their source `y` moves. A 45 ns run with those groups on the plain card ended in 137 s with 3,941 time points, when the same run on the RF card had reached 29.9 ns. Fix: groups b to d and the twins take the plain card (rfmode=0), and group a, which is always on, keeps the RF card. In the full setting at tt this moved NF from 3.549 dB to 3.541 dB and each step by 0.07 to 0.12 dB (`signoff sim signoff/lna.toml gainstep --corner tt`, capacitance-only extraction).

## Operating point of the rc netlist at ss_cold

With the gain step drawn, ngspice's default solver (Sparse 1.3) found no operating point for the core extracted with its wire resistance at ss_cold: dynamic gmin, true gmin and source stepping all failed, and the transient operating point that follows did not end within 20 minutes. More iterations (itl1 1000), more gmin steps and shunts on the floating metal pieces did not help; a shunt of 1 Tohm on every node (rshunt) did, after 134 s of gmin stepping. The KLU solver finds the same point (y at 0.2465 V) in 6 s. Fix: every configuration chooses KLU, which also ran a 20 ns transient of the extracted core in 78 s against 176 s (both while other runs shared the machine). ngspice does not run `.noise` with KLU, so the decks that run it switch to Sparse (`option sparse`) before `noise`, and on the capacitance-only netlist Sparse finds its own operating point there. On the rc netlist it still stalled in gmin stepping, so the `noise` bench of `signoff/lna_core.toml` runs `scripts/noise_bench.py` (since renamed `scripts/two_pass.py`, next notes), which finds the operating point with KLU first and gives its 2,548 node voltages to the noise deck as nodesets for Sparse, which then converges at once: NF 3.698 / 3.271 / 4.122 dB at tt / ss_cold / ff_hot, 39 s of wall time for the three corners on three workers (`signoff sim signoff/lna_core.toml noise --corner tt,ss_cold,ff_hot --samples 0 -j 3`).

## Noise of the full setting with the dump twins

The twins double the device capacitance on `y`. With Lc at 5.5 nH the full setting on the rc netlist read gain 12.51 / 11.95 dB and NF 3.77 / 4.19 dB at tt / ff_hot, against 13.93 / 13.40 dB and 3.50 / 3.92 dB without the gain step (`signoff run signoff/lna_core.toml` on commit fc35df4, the core without it). The aim is the gain within 0.3 dB and NF within 0.1 dB of those. Three attempts, each on the rc netlist at tt and ff_hot (`signoff sim signoff/lna_core.toml ac noise` on copies of the tree):

1. Lc from 4.5 to 8.5 nH. The gain comes back (13.68 / 13.08 dB at 6.5 nH, 14.20 / 13.57 dB at 7.0 nH, 14.67 / 14.03 dB at 7.5 nH), but NF only to 3.70 / 4.12 dB at 7.0 nH and 3.68 / 4.10 dB at 7.5 nH, 0.18 to 0.20 dB over.
2. Less wiring on `y` in the drawing: each group keeps only the gate link that carries its drop and ties its ring to the plane on the outer sides of the row only, `y` becomes a bar over the source buses with a 10 um strap to the pin, and the twins' fingers cover only the half of each strip toward their bus. NF at Lc 5.5 nH went from 3.83 / 4.26 dB on the first drawing to 3.77 / 4.19 dB, measured together with the width trim above.
3. Every group and twin at 0.85 of its width, to take a sixth of the capacitance off `y`: at Lc 7.0 nH gain 14.42 / 14.13 dB and NF 3.68 / 4.08 dB, 0.02 to 0.04 dB better than at full width, for 0.3 dB of headroom at `x` at ss_cold.

The design keeps full width and Lc 7.0 nH: gain 14.20 / 13.33 / 13.57 dB and NF 3.70 / 4.12 dB at ff_hot and tt, within the rows of `signoff/lna_core.toml` (NF at ff_hot at most 4.45 dB) but 0.2 dB over the noise aim. The item stays in `signoff/pending`. A twin that shares its source strip with its group, or a group switched at its gate alone with its current taken by a separate bleed, would take the second capacitance off `y`.

## Operating point of the rc netlist at ss_cold, again

On the extraction of commit 80662f0 KLU found no operating point of the rc netlist at ss_cold either, for the ac and sparam decks (dynamic and true gmin, source stepping and the transient operating point all failed), while the first pass of the noise bench, the same circuit, converged. KLU with a 1 Tohm shunt on every node converged at ss_cold and ff_hot in 62 s and 22 s and failed in gmin stepping at tt. The operating point of this netlist depends on the order in which Magic writes its devices, and the vss plane's mesh carries resistors from 2 mohm to 1e14 ohm, which is the likely cause. On the next run (commit 277e54f, the same drawing) the noise bench's first pass failed there too, so the outcome changes from run to run. gain_core, s11_core, nf_core and mu_core at ss_cold are open in `signoff/pending`. The next step is to run the ac and sparam decks through the two passes of `scripts/noise_bench.py` as well, with the shunt as a fallback for the first pass.

## CI past its 30 minutes with the gain step

`.ci/run` on 80662f0 took 31 min 14 s (139 CPU-minutes), against 25 min 56 s before the gain step. The main sign-off's length is set by a few long transients: the two-tone bench (three amplifiers in one 30 ns run, 1,043 s at 2 ps steps) and the wake at ss_cold (720 to 985 s), then the one-shot fault's wakes, which signoff ran two corners at a time. The settling run was cut from 215 ns to a 75 ns wake in setting 11 and a 135 ns change run started enabled (266 s for both at ss_cold), the two-tone bench went to 3 ps steps (the intercept moved by less than 0.03 dB), and the rc sign-off now runs beside the main one on two more cores. The extra load made the long transients slower, so the run still ends about a minute past 30 minutes. Splitting the two-tone bench into three one-amplifier runs is the next step.

In `.ci/run` on f1f9aef (31 min 28 s) the spec stage of `signoff/lna.toml` was set by the two-tone bench (861 s) and the model bench at tt (855 s, started 228 s late behind the runs of the rows before it, of which 464 s in `compare.sp` on Sparse at a 1 ps step), read from the times of the files in its run folders. The project's CI run of 9ca5c93 took 2,299 s. Fix, in three parts: the two-tone bench runs each level as a one-amplifier deck in an ngspice of its own, side by side (`scripts/two_tone.py`; 7 min 51 s wall for the three at tt while two other sign-off runs shared the machine, IIP3 -10.994 dBm against -10.9945 dBm); `compare.sp` steps at most 2 ps (335 s against 640 s, the same gain error to 0.0001 dB); and `make test` runs the unit tests beside the sign-off instead of before it.

## Model bench on KLU

With KLU chosen in the configurations, `model_gain` gave no value at any corner in `.ci/run` on 80662f0 and 277e54f: the model bench refuses a run whose log has a "singular matrix" line, and KLU printed "Warning: singular matrix: check node xdut.xcore.xbias_bst0" in the transistor runs and in `compare.sp`, although those runs went on to the end. Fix: every deck of the model bench that holds the transistors, and the model's noise deck, runs on Sparse 1.3 (`.option sparse` after the header). The bench at tt then read gain_error_db 0.3211 dB (`signoff sim signoff/lna.toml model --corner tt`, on f1f9aef).

## Model fit at ff_hot with Lc at 7.0 nH

In `.ci/run` on f1f9aef the model bench refused its own fit at ff_hot: the fitted gain is off the transistors' by 1.02 dB in band, over the fit's 1.0 dB limit, so `model_gain` has no value there. It read 0.32 dB at tt. The two-pole response with a zero was fitted at Lc 5.5 nH, where the fit already moved the excess phase into a left-out delay of about 65 ps (`doc/model.md`), and Lc at 7.0 nH adds more. Not mended yet. A third pole or an explicit delay in the fitted response is the next step, and the row stays in `signoff/pending`.

Fix: the fitted numerator is second-order (a second zero pair, `fz2`), which follows the mid-band dip and the rise towards 6 GHz: the fit's worst gain error in band is 0.19 to 0.33 dB over the settings at the three corners, and the bench at ff_hot reads gain_error_db 0.116 dB (0.086 dB at tt) (`signoff sim signoff/lna.toml model --corner ff_hot,tt` on a32fb7c with the change; `doc/model.md`).

On the same run the ac and sparam decks of the rc netlist found their operating point at ss_cold (gain 13.01 dB, S11 -10.34 dB, mu 1.554), which they had not on 80662f0 and 277e54f with the same drawing, while the noise bench's first pass did not.

## Operating point of the rc netlist at ss_cold, mended

In `.ci/run` on 9ca5c93 every bench of the rc netlist found its operating point at ss_cold, so the pending rows for `nf_core` and the `vb1_lane` fault failed signoff as rows with nothing open. On the extraction of f1f9aef the noise bench's first pass had failed there: its log shows the Newton steps running the kit resistors past their vmax, every node voltage NaN, and dynamic gmin, true gmin, source stepping and the transient op all failing. The same op on six copies of that netlist with its lines in random orders converged each time, so the order of the lines alone does not decide it; the outcome turns on small differences in a badly conditioned system, whose wire resistors on the vss and vdd planes run from 2 mohm to 1e15 ohm (420 of them over 1 Mohm, 307 on vss).

Fix: `scripts/two_pass.py` (the noise bench's script, renamed and widened) runs every bench of `signoff/lna_core.toml` in two passes. The first finds the operating point of the same netlist with each net's wire resistors shorted (2,459 wire nodes into 122 nets, each port tied to its net by 1 mohm), which converges as the capacitance-only netlist does; the second runs the deck on the netlist as extracted, with every node of a net given its net's voltage as a nodeset. On the netlist of f1f9aef whose op had failed at ss_cold, the first pass took 8 s and the second converged at once; the shorted op put `x` at 0.260 V against 0.241 V as extracted, so the wires matter at DC and the nodesets only start Newton there. The two passes read gain 13.009 dB, S11 -10.337 dB and mu 1.5535 at ss_cold, equal to the one-pass figures of that run, and NF 3.2707 dB, and the same ac figures on the six reordered copies (`signoff sim signoff/lna_core.toml ac noise sparam --corner ss_cold` on the tree, and by hand on the copies).

## Corner parameters lost in the two-pass benches

`make crossings` on a32fb7c gave the same gain, S11, NF and mu to four figures at the crossings tt_iref_45 and tt_iref_55 (13.98 dB, -8.649 dB, 3.695 dB, 1.545), while the power bench, a plain deck, read 5.11 and 5.965 mW there. signoff writes a corner's parameters (vdd, iref_ua and any `--at`) both before and after a deck's lines, so that they win over the defaults of `benches/fixture.spice`; the decks that `scripts/two_pass.py` wrote carried them only at the top, and the fixture's `iref_ua=50` won. The three corners of the sign-off use iref_ua at 50 uA, so their figures were not touched. Fix: the scripts write the header's `.param` lines again after the deck's own.

## Crossings with the gain step

`make crossings` on ffe27ee, the drawing with the gain step and Lc at 7.0 nH, misses two rows where the drawing before it missed one. S11 at the fast cold crossing (ff, -40 C, 1.32 V, bcs) went from -6.42 dB to -5.50 dB, and NF at the slow hot crossing (ss, 85 C, 1.08 V, wcs) from 4.48 dB to 4.75 dB against its 4.5 dB row, with gain 11.18 dB there (`doc/crossings.md`). Lc at 7.0 nH and the dump twins on `y` moved every corner a little (NF 0.2 dB up at tt and ff_hot, `lna_step_full_nf`), and the crossings, which were already at their edges, moved past them. The bias holds M1's current fixed while the match and the gain follow gm, so the fast cold crossing has the most gm1 and the slow hot one the least headroom. Not mended here. Both crossings are listed in `signoff/pending`, and the bias shaped with temperature, which the plan gives for them, is the next step.

## CI past its 30 minutes, again

`.ci/run` on 2618805 ended with both configurations at SIGNOFF PASS, in 31 min 44 s and 144 CPU-minutes. The cuts above moved the spec stage's end from the two-tone bench to the model bench at ff_hot (started at 373 s behind the runs of the rows before it, ended at 1,102 s), with the wake at ss_cold (884 s) just under it, and the faults stage then waited 734 s on the one-shot fault's wakes at ss_cold. Fix: the one-shot fault is judged on `wake_step`, the 75 ns wake in setting 11, instead of the 150 ns wake. With the fault planted it read 69.86 / 69.83 / 59 ns at tt / ss_cold / ff_hot, the first two lower bounds (the run ends unsettled), so the row fails, in 3 min 51 s for the three corners (`signoff sim signoff/lna.toml wakestep` on a patched copy of 2618805).

The next runs on the same work took 26 min 40 s (002ec3e), 26 min 15 s (c0e3679) and 32 min 13 s (c970af5), with 138, 136 and 169 CPU-minutes. c970af5 changed no deck but for comment lines, and its unit tests alone took 480 s against 330 s, so the spread is the machine's. Not mended: the spec stage (1,166 to 1,485 s) is set by the model bench and the wake at ss_cold, and a run on a slower machine passes 30 minutes. The model bench's transistor runs, two at a time, and its compare transient are the next to shorten.

## Match at -40 C and 1.32 V, and noise at 85 C and 1.08 V

The crossings of ffe27ee paired -40 C only with 1.08 V on typical and slow transistors, and 85 C only with 1.32 V on typical ones. The missing ends, added to `design/crossings.toml`, missed three rows on the rc netlist of d388846: S11 -6.08 dB at tt, 1.32 V, -40 C, S11 -6.36 dB at ss, 1.32 V, -40 C with wcs passives, and NF 4.56 dB at tt, 1.08 V, 85 C (`signoff sim design/crossings_rc.toml ac noise sparam --corner CROSSING --samples 0 -j 1`).

M1's current follows the supply (1.435 / 1.574 / 1.680 mA at 1.08 / 1.2 / 1.32 V at tt, schematic op), but trials on the rc netlist of d388846 showed that the current was not what moved the match. Each trial edited the extracted netlist by hand and ran the ac and noise decks through `scripts/two_pass.py` at the crossing's models:

- MN1 replaced by a fixed 24 uA sink, so that every mirror leg held its tt current: S11 -6.26 dB at tt, 1.32 V, -40 C, -6.40 dB at ss, 1.32 V, -40 C, NF 4.536 dB at tt, 1.08 V, 85 C, and the gain at the slow hot crossing fell to 10.99 dB.
- RS2 shortened from 67.2 to 40 um, which lowers vb2 at every supply: S11 -7.08 and -7.10 dB at the two cold high-supply crossings and -6.75 dB at the fast cold crossing, but gain 10.71 dB at the slow hot crossing and NF 4.60 dB at tt, 1.08 V, 85 C.

vb2 came from MP2 in triode into the replica diode and RS2, so it sat about 0.1 V under vdd at every supply, and x rose from 0.300 V at 1.08 V to 0.460 V at 1.32 V (tt, schematic op). With more drain headroom M1's gain from `in` to `outd` rises, M3 returns more current, and the input resistance at 6 GHz falls. The same vb2 put M2 136 mV under Vdsat at ff, 85 C, 1.32 V with wcs passives, where the gain was 11.16 dB. At 1.08 V vb2 has to stay where it was, because a lower x costs the slow hot crossing its gain.

Fix: a PMOS clamp MCL from the vb2 leg's diode node to vss, gated by vb3, takes the leg's current once vb2 reaches about vb3 + 0.45 V, and a copy seven times wider does the same on the boost leg, gated by its vb3 copy. The clamp level falls with temperature as M2's gate-source voltage does, so y stays at 0.33 to 0.34 V at 1.32 V from -40 to 85 C at tt. At 1.08 V it still conducts a little and takes x down by 0.027 V at 27 C and 0.041 V at 85 C (tt, schematic op), which costs NF at the 1.08 V, 85 C crossings 0.01 to 0.07 dB (`doc/crossings.md` against the crossings of d388846). At tt, x now reads 0.273 / 0.308 / 0.331 V at 1.08 / 1.2 / 1.32 V (schematic op of ec9864d). On the rc netlist of ec9864d, S11 reads -7.11 dB at tt, 1.32 V, -40 C and -7.29 dB at the fast cold crossing, and the gain at ff, 85 C, 1.32 V, wcs 13.52 dB (`doc/crossings.md`), and S11 at tt -10.02 dB (`make signoff` on ec9864d). Every row of both configurations holds at the three corners there.

Still missed after the fix:

- S11 -6.74 dB at ss, 1.32 V, -40 C, wcs. The clamp tracks two thresholds and M2 one, so y sits 0.035 V higher on slow transistors. A 6 um clamp gave -6.79 dB there and took NF at ff, 85 C, 1.08 V to 4.46 dB. The 4 um clamp with 10 uA drawn from M1's replica diode (about 9 % less current in M1 at every corner) gave -7.00 dB there, but NF 4.655 dB at tt, 1.08 V, 85 C, NF 4.48 dB at ff, 85 C, 1.08 V and gain 11.02 dB at the slow hot crossing, so it was left out. Less current at cold alone would close it (about 20 % less gave -7.67 dB with the 4 um clamp), and the MOS-only share that falls toward cold is still to be built: in a deck of the IREF mirror alone at tt, a copy at a tenth of the reference's current density or less, with the reference undegenerated, reached only 0.90 of its 27 C current at -40 C, and 1.10 at 85 C, where the slow hot crossing has no gain to spare.
- NF 4.589 dB at tt, 1.08 V, 85 C (4.559 dB before the clamp). There the stack is out of headroom: RD2's drop leaves `outd` at 0.578 V, and M1 and M2 had 88 and 21 mV over Vdsat. 10 and 20 uA more into M1's replica diode gave NF 4.543 and 4.591 dB with gain 11.47 and 10.97 dB, vb2 higher or lower by RS2 gave 4.563 and 4.564 dB, and 5 uA more in M5 gave 4.533 dB with 0.19 dB less gain. F - 1 at 3.1 GHz is 1.73 there, of which M1 holds 0.69, RD2 0.29, RG 0.13 and M4 0.13 (`noise_shares` at that crossing, capacitance only, d388846). RG at half its resistance (40 um wide) gave 4.48 dB there, 3.58 dB at tt and 4.02 dB at ff_hot, with mu unchanged at ff_cold_bcs, ff_cold_low and ss_cold (trial on the rc netlist of ec9864d), but the wider resistor runs into M1's gate ring on the present floorplan (34 errors in Magic's DRC), so it needs RG placed anew. The bleed source at `y` of the plan is the other step, since it frees headroom there.
