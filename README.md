# kernradar-lna

A duty-cycled low-noise amplifier for the receive channel of an impulse-radio UWB radar, covering 3.1 to 6 GHz on IHP SG13G2 with the `sg13_lv` MOS devices only. It sleeps between radar bursts and wakes within 60 ns of its enable.

The input is a cascode common-gate stage whose transconductance is raised past the usual 20 mA/V matching limit. A 1:1 transformer (k = 0.7) drives the gate of M1 in antiphase with its source, so M1 sees about 1.7 times the input, and a common-source feedback device M3 returns in-phase current into the input to bring the input resistance back up to 50 ohm. A drain resistor RD3 on M3 extends the match across the band. The technique follows "A Low Power UWB Very Low Noise Amplifier Using An Improved Noise Reduction Technique" (Mehrjoo and Yavari), Sections II and III.

## Block diagram

```
 50 ohm + 80 fF pad                            VDD
        |                                       |
 rfin --+-- in -----------+------------+       LD2 11 nH
        |    |            |            |        | pk
   primary   M1 source    M3 source    |       RD2 180 ohm
   3 nH      |            |            |        |
             M1 -- x -- Lc 3 nH -- y -- M2 -----+-- outd --+-- CC3 --> M3 gate (RB3 to vb3), RD3 8 kohm with CD3
   secondary |gate (RG 32 ohm to g1)   gate: RG2 82 ohm to vb2  +-- CC4 --> RG4 37 ohm --> M4 gate (RB4 to vb4)
   k = 0.7   |                                                            M4 source -- out -- 150 fF mixer
   vb1 ------+                                                            M5 sink (vbn)
 iref, en --> lna_bias: mirror, power-down switches, one-shot recharge --> vb1 vb2 vb3 vb4 vbn
```

| Cell | Kind | Contents |
|---|---|---|
| `lna_cg` | xschem | M1 (five RF devices of 12 um / 0.13 um, four fingers each) and the gate damping resistor RG (32 ohm, rppd) |
| `lna_cascode` | xschem | cascode M2 (42 um / 0.13 um, 16 fingers) with its gate resistor RG2 (82 ohm), and the load resistor RD2 (180 ohm) |
| `lna_feedback` | xschem | feedback device M3 (3.2 um / 0.4 um, about 85 uA), RD3 (8 kohm), CD3, CC3 (0.15 pF), RB3 (32 kohm) |
| `lna_follower` | xschem | follower M4 (60 um / 0.13 um, 24 fingers, 2.6 mA) with its gate resistor RG4 (37 ohm), sink M5 (30 um / 0.4 um), CC4, RB4 |
| `lna_bias` | xschem | reference mirror, replica bias, power-down switches, one-shot and boosted recharge |
| `lna_core` | SPICE and layout | the five leaves; drawn by `layout/lna_core.tcl` (265.1 x 472.0 um, `doc/layout.md`) |
| `lna_coils` | SPICE | lumped coil and transformer models, Q of 10 at 5 GHz, stated DC resistance and winding capacitance |
| `lna_top` | SPICE | `lna_core`, the transformer, Lc and LD2 |

| Pin | Direction | Notes |
|---|---|---|
| `rfin` | input | 50 ohm source through an 80 fF pad, DC near 0 V |
| `out` | output | drives the mixer (150 fF), DC near 0.33 V |
| `en` | input | 1.2 V CMOS, high enables, asynchronous |
| `iref` | input | 50 uA sunk from a PMOS mirror output on vdd; the path opens in power-down |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

![lna_core layout](doc/lna_core_layout.png)

## Results

Four sets of figures, all on the same design (the circuit and the layout of commit 4ef1fa8):

- **Extracted**: `signoff run signoff/lna.toml` (signoff 1.6c) on the sources of commit 8991c98, the run that `doc/datasheet.md` is generated from. Every bench simulates `lna_core` as Magic extracts it from the GDS of `layout/lna_core.tcl`, finger by finger with its wiring capacitance, and the lumped coils outside it. signoff's status words read "on the schematic" because the bench's enable driver, the kit's standard cell sg13g2_buf_1, has no layout; the core itself is the extracted netlist. The mismatch rows take 20 samples at tt.
- **Schematic**: `signoff sim signoff/lna.toml ac noise sparam step iip3 wake power pd --schematic -j 3`, the leaf netlists from xschem with no wiring; the wake figures come from `signoff sim signoff/lna.toml wake --schematic -j 3` on the 150 ns deck of commit 8707440. The kit's RF card lumps about 40 ohm of gate resistance into each multi-finger RF device there, which the extracted fingers do not have, so the schematic reads worse on noise.
- **Model**: the `model` bench of the extracted run fits `lna_model` to the extracted transistors at each corner and compares the two at 5 GHz (`doc/model.md`). Its gain, S11 and NF in the table come from the model's own `.ac` and `.noise` runs in that bench, and its wake time from the model's own wake transient there, measured by `scripts/measure.py ac` and `noise` on `model_gain.dat` and `model_noise.dat` in the bench's run folders.
- **Extracted with wire resistance**: `make wiring` (`design/wiring.toml`, `parasitics = "rc"`), ac, noise and sparam only. These figures miss the gain and noise rows; see below.

| Row | Limit | Extracted tt / ss_cold / ff_hot | Schematic tt / ss_cold / ff_hot | With wire resistance tt / ss_cold / ff_hot | Model tt / ss_cold / ff_hot | Status (extracted) |
|---|---|---|---|---|---|---|
| Gain, least over 3.1 to 6 GHz (dB) | at least 12 at tt, 11 at every corner | 12.97 / 12.17 / 13.06 | 17.57 / 17.26 / 17.34 | 10.00 / 8.75 / 10.24 | 12.64 / 11.90 / 12.68 | met |
| S11, greatest over the band (dB) | at most -7 | -9.90 / -10.29 / -9.55 | -8.69 / -8.86 / -8.59 | -8.35 / -8.53 / -8.14 | -9.47 / -9.92 / -9.07 | met |
| NF, greatest over the band (dB) | at most 4.5 | 3.96 / 3.52 / 4.33 | 4.31 / 3.82 / 4.72 | 6.15 / 5.83 / 6.55 | 3.96 / 3.52 / 4.33 | met |
| Stability factor mu, least over 0.1 to 20 GHz | at least 1 | 1.488 / 1.468 / 1.487 | 1.528 / 1.537 / 1.530 | 1.607 / 1.598 / 1.608 | | met |
| IIP3, 5.15 and 5.25 GHz, from -45, -40 and -35 dBm (dBm) | at least -18 at tt | -7.74 | -14.08 | | | met |
| Wake time (ns) | at most 60 | 21.0 / 28.8 / 17.2 | 22.0 / 31.0 / 17.0 | | 20.4 / 27.6 / 17.2 | met |
| Supply power, enabled (mW) | at most 7 at tt | 5.58 | 5.57 | | | met |
| Power-down current (uA) | at most 2 at ff_hot | 0.486 | 0.487 | | | met |
| Ringing above 1 GHz (dB) | at most -40 | -112.5 / -112.7 / -112.8 | -114.7 / -114.4 / -115.5 | | | met |
| Gain under mismatch, least of 20 (dB) | at least 11 | 12.58 | 17.08 | | | met |
| S11 under mismatch, greatest of 20 (dB) | at most -7 | -9.85 | -8.49 | | | met |
| Model against the extracted transistors, gain at 5 GHz (dB) | at most 1 | | | | 0.18 / 0.15 / 0.20 | met |
| NF at tt, stretch (dB) | at most 3.5 | 3.96 | 4.31 | 6.15 | | missed |
| S11 at tt, stretch (dB) | at most -10 | -9.90 | -8.69 | -8.35 | | missed |

The verdict of the extracted run is SIGNOFF PASS: the lock passed, every binding row is met at every corner, including `model_gain` (0.18 / 0.15 / 0.20 dB), and the planted faults `transformer_sense` (the secondary wound the other way), `iref_switch` (the IREF path switch stuck closed) and `oneshot_capacitor` (the one-shot's delay capacitor left open) failed `gain_typ`, `pd_current` and `wake` as they must. The two stretch rows are missed and gate nothing. `signoff run signoff/lna_core.toml` gives SIGNOFF PASS: zero DRC errors in the kit's KLayout deck, an LVS match, `gain_core` met at every corner (12.97 / 12.17 / 13.06 dB) and the layout fault `layout_mirror` caught by LVS.

Two results are not met and are listed in `signoff/pending` under keys of the project's own, which signoff leaves out of its verdict and `make signoff` prints after it:

- **Wire resistance.** The sign-off extracts capacitance only, which is signoff's default. With the wire resistance extracted too, the gain and noise rows miss by a wide margin (third column). On this netlist the wake and two-tone transients each ran over 15 minutes, which the 30 minutes of CI cannot hold, so the sign-off stays on the capacitance-only netlist and the wiring is an open item. The first drawing, with all wiring 0.3 um wide, read 2.4 dB of gain at tt with wire resistance; the present one has wide supply, signal and gate-loop wiring and TopMetal1 supply columns. What is left lies mostly in M1's gate net, in `in`, `x` and `y`, and in vb1 and vb2 (`doc/failures.md`).
- **Crossings.** `make crossings` ran the shortest benches at seven crossings of the specification's ranges on the extracted core (`doc/crossings.md`). Every row holds there except the gain (10.63 dB) and NF (4.94 dB) at ss, 85 C, 1.08 V with wcs passives, and NF at ff, 85 C, 1.08 V with bcs passives (4.52 dB).

`make` prints the tt figures of every bench.

## Use

```
make            # netlists, then every bench at tt with its figures
make layout     # the core's GDS from layout/lna_core.tcl, with Magic's DRC
make test       # netlists and layout from source, pytest, then signoff run on each configuration in signoff/
make design     # design runs at tt: feedback on and off, stability to 40 GHz, noise shares
make wiring     # ac, noise and sparam at the corners on the core extracted with wire resistance
make wiring-table  # the wiring table of doc/layout.md, with shorting runs, on the run of make wiring
make wiring-hr  # ac and noise at ff_hot on the core extracted in Magic's high-resistance style
make crossings  # ac, noise, sparam, wake, pd and power at the crossings, into doc/crossings.md
make model      # the Verilog-A model, compiled by OpenVAF into build/model/lna_model.osdi
make frame      # the model fitted at tt, over radar frames at 1, 10 and 50 % duty
make frame-fault  # the same on a copy of the tree with the IREF-switch fault patched in
make records-linearity  # P1dB and the two-tone sweep on the extracted core, into doc/records.md
make records-wideband   # gain, S11 and NF from 0.1 to 21 GHz on the extracted core, into doc/records.md
make datasheet  # doc/datasheet.md from the sign-off run and the frame run (each made when missing)
```

The project needs the `signoff` command, the project's sign-off tool, with ngspice 45, xschem, Magic and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. Open items are listed with their reasons in `signoff/pending`, which `signoff run` prints. `.ci/run` installs the Python packages into `.venv` and calls `make test`.

The IP has no clocked logic (its enable path is the transistors of `lna_bias`), so the specification's logic rows, Icarus reset test and OpenROAD flow do not apply to it.

The datasheet is `doc/datasheet.md`, and the behavioural model with its fit, accuracy and frame figures is described in `doc/model.md`. Records too long for CI are in `doc/records.md`.

The specification's limits are in `signoff/lna.limits.toml` and `signoff/lna_core.limits.toml`, equal copies of the locked files. Benches are plain ngspice decks in `benches/`, measurements are in `scripts/measure.py`, the layout and its checks are described in `doc/layout.md`, design failures with their fixes are in `doc/failures.md`, and the design review of the plan with the runs that cover each finding is in `doc/design_review.rst`.

## Design notes

All figures here are at tt. Each names its run and netlist.

The match comes from the feedback together with the gate boost. With M3 taken out of the circuit (the `feedback` design run scales its multiplier to nothing and leaves every bias as it was, schematic), the input resistance at 3.1 GHz falls from 53.0 ohm to 32.2 ohm and the least gain in band from 17.57 dB to 16.57 dB, while S11 at 3.1 GHz moves from -8.69 dB to -9.50 dB, because with the feedback the input resistance there overshoots 50 ohm. The plot is written by `design/feedback.py` in `make design`.

![S11 with and without M3](doc/s11_feedback.png)

The trade that sets the sizes is the noise at 3.1 GHz against the match at 6 GHz. More gm in M1 lowers the noise, but raises the gate boost near 6 GHz, where the gain from `in` to `outd` also lags, so the current that M3 returns stops cancelling input conductance there. The design therefore has a small M1 (five devices of 12 um at 1.58 mA), a 3 nH transformer, a weak saturated M3 on a long gate, and a mostly inductive drain load. `doc/failures.md` records the six sizing attempts that led here.

The kit's RF card adds about 40 ohm of gate resistance to each device whatever its finger count, so on the schematic M1 is five devices in parallel. Extraction splits every device into single fingers, which removes most of that resistance and makes the extracted core quieter than the schematic: NF at tt is 3.96 dB extracted and 4.31 dB on the schematic (runs above). The same change made the cascode and the follower show negative input resistance near 12 GHz when they were first split finger by finger, which the gate resistors RG2 and RG4 cure; RG2 at 82 ohm and RG4 at 37 ohm, with Lc, also hold the fast corner at -40 C stable (mu 1.47 at that crossing).

On the extracted core, the `noise_shares` design run gives F - 1 of 1.49 at 3.1 GHz, of which M1 holds 0.50, RG 0.35 and RD2 0.30, and 1.29 at 6 GHz, of which M1 holds 0.36, RG 0.28, the follower M4 0.15, the cascode M2 0.13 and the sink M5 0.09. The `stability` design run on the extracted core takes mu to 40 GHz, where its least value is 1.146, and the real part of the input impedance stays positive (3.0 ohm at 0.1 GHz, where the transformer shorts the input).

The extracted core differs from the schematic by its wiring and its devices. The wiring capacitance lowers the gain at 6 GHz (about 1 dB for each 10 fF on `outd`, by the estimate of design review finding 23), which is why Lc and LD2, outside the core, were set on the extracted core: Lc at 3 nH and LD2 at 11 nH. S11 is better extracted (-9.90 dB) than on the schematic (-8.69 dB); on this drawing the cause was not run apart. NF gains through the gate resistance that the single fingers no longer carry.

The bias cell mirrors the 50 uA on `iref` into one replica diode for each bias node, each with a noise filter and a MIM decoupling capacitor. The replica of M1 stands under a copy of the cascode, and its source carries a scaled copy of the primary's DC resistance, so M1 keeps its current and its drain headroom at ss_cold. vb2 is set close to the supply, so that M1 stays out of triode at ss_cold. When EN rises, an RC one-shot asserts BOOST. For its length a second mirror 31 times wider recharges every bias node, and transmission gates short the filter resistors. A low EN discharges the one-shot's delay node at once, so the second enable after a 10 ns gap boosts as well. In power-down the IREF path opens at its source, every mirror leg is stacked off and the bias nodes of the core are pulled to ground.

The two-tone test drives three copies of the amplifier at -45, -40 and -35 dBm per tone in one transient. Between neighbouring levels the fundamental grows 0.998 and 0.994 dB/dB and IM3 2.996 and 2.991 dB/dB (`iip3` bench, extracted). `scripts/measure.py` gives no intercept when the fundamental strays from 1 dB/dB by more than 0.2 or IM3 from 3 dB/dB by more than 0.3, or when IM3 stands less than 40 dB over the floor of the windowed spectrum.

A wake segment that ends unsettled gives its length as `t_ready_ns`, with a note that the figure is a lower bound. The extracted core sleeps with nodes held only by leakage, so the wake and power-down decks set ngspice's abstol to 0.1 nA; the wake deck also loosens trtol and holds the step at 12 ps, which moved the wake time by at most 0.2 ns against smaller steps (`doc/failures.md`). With the one-shot's delay capacitor left open (the `oneshot_capacitor` fault of the extracted run), the wake time reads 64.9 ns at tt, 69.5 ns at ss_cold (a lower bound, the first segment ends unsettled) and 49.6 ns at ff_hot; with the IREF switch stuck closed, the power-down current reads 50.2 uA; with the secondary wound the other way, the gain at tt reads 5.17 dB and S11 -4.05 dB.

The crossings of the specification's ranges are run by `make crossings`, outside CI, and `doc/crossings.md` holds their table. A reference current of 45 or 55 uA moves the enabled supply power at tt from 5.58 mW to 5.13 and 5.99 mW (`power` bench).
