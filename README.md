# kernradar-lna

A duty-cycled low-noise amplifier for the receive channel of an impulse-radio UWB radar, covering 3.1 to 6 GHz on IHP SG13G2 with the `sg13_lv` MOS devices only. It sleeps between radar bursts and wakes within 60 ns of its enable.

The input is a cascode common-gate stage whose transconductance is raised past the usual 20 mA/V matching limit. A 1:1 transformer (k = 0.7) drives the gate of M1 in antiphase with its source, so M1 sees about 1.7 times the input, and a common-source feedback device M3 returns in-phase current into the input to bring the input resistance back up to 50 ohm. A drain resistor RD3 on M3 extends the match across the band. The technique follows "A Low Power UWB Very Low Noise Amplifier Using An Improved Noise Reduction Technique" (Mehrjoo and Yavari), Sections II and III.

## Block diagram

```
 50 ohm + 80 fF pad                            VDD
        |                                       |
 rfin --+-- in -----------+------------+       LD2 13 nH
        |    |            |            |        | pk
   primary   M1 source    M3 source    |       RD2 330 ohm
   2.9 nH    |            |            |        |
             M1 -- x -- Lc 7.0 nH -- y -+- M2A..M2D --+-- outd --+-- CC3 --> M3 gate (RB3 to vb3), RD3 8 kohm with CD3
   secondary |gate (RG 10 ohm to g1)    |             |          +-- CC4 --> RG4 37 ohm --> M4 gate (RB4 to vb4)
   k = 0.7   |                          +- M2BD..M2DD -> VDD                 M4 source -- out -- 150 fF mixer
   vb1 ------+                          gate lines: vb2 or vss per group     M5 sink (vbn)
 iref, en, gs1, gs0 --> lna_bias: mirror, power-down switches, gain setting decoder,
                        one-shot recharge on EN and on every setting change --> vb1 vb2 vb3 vb4 vbn, gate lines
```

| Cell | Kind | Contents |
|---|---|---|
| `lna_cg` | xschem | M1 (five RF devices of 12 um / 0.13 um, four fingers each) and the gate damping resistor RG (10 ohm, rppd) |
| `lna_cascode` | xschem | cascode M2 in four groups (4.3, 5.0, 9.92 and 22.8 um / 0.13 um, 16 fingers in all) with their gate resistors, dump twins of groups b to d into vdd, the gate-line switches with 0.80 pF of line decoupling, and the load resistor RD2 (330 ohm) |
| `lna_feedback` | xschem | feedback device M3 (3.2 um / 0.4 um, about 85 uA), RD3 (8 kohm), CD3, CC3 (0.15 pF), RB3 (32 kohm) |
| `lna_follower` | xschem | follower M4 (60 um / 0.13 um, 24 fingers, 2.6 mA) with its gate resistor RG4 (37 ohm), sink M5 (30 um / 0.4 um), CC4, RB4 |
| `lna_bias` | xschem | reference mirror, replica bias with the vb2 clamp, power-down switches, gain setting decoder, setting change detector, one-shot and boosted recharge |
| `lna_core` | SPICE and layout | the five leaves; drawn by `layout/lna_core.tcl` (179.6 x 505.5 um, `doc/layout.md`) |
| `lna_coils` | SPICE | lumped coil and transformer models, Q of 10 at 5 GHz, stated DC resistance and winding capacitance |
| `lna_top` | SPICE | `lna_core`, the transformer, Lc and LD2 |

| Pin | Direction | Notes |
|---|---|---|
| `rfin` | input | 50 ohm source through an 80 fF pad, DC near 0 V |
| `out` | output | drives the mixer (150 fF), DC near 0.33 V |
| `en` | input | 1.2 V CMOS, high enables, asynchronous |
| `iref` | input | 50 uA sunk from a PMOS mirror output on vdd; the path opens in power-down |
| `gs1`, `gs0` | input | 1.2 V CMOS gain setting: 00 full, 01 -6 dB, 10 -12 dB, 11 -18 dB at 5 GHz; a change while EN is high fires the one-shot |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

![lna_core layout](doc/lna_core_layout.png)

## Results

### With the gain step and the vb2 clamp

These figures are from `make signoff` on commit ec9864d, in which `signoff run signoff/lna.toml` (core extracted with capacitance only, "c") and `signoff run signoff/lna_core.toml` (core extracted with its wire resistance, "rc") both ended SIGNOFF PASS, signoff 1.6c. `doc/datasheet.md` is generated from the same run (`make datasheet`), with the settings table and the gain of each setting. The table further down is from the sign-off before the gain step.

| Row | Limit | tt / ss_cold / ff_hot | Netlist |
|---|---|---|---|
| Gain, least over the band (dB) | at least 11 | 13.95 / 13.00 / 13.66 | rc |
| S11, greatest over the band (dB) | at most -7 | -10.02 / -10.36 / -11.95 | rc |
| NF, greatest over the band (dB) | at most 4.5 | 3.69 / 3.27 / 4.13 | rc |
| mu, least over 0.1 to 20 GHz | at least 1 | 1.545 / 1.554 / 1.547 | rc |
| Gain (dB) | at least 11 | 14.58 / 13.85 / 14.28 | c |
| S11 (dB) | at most -7 | -9.91 / -9.86 / -11.74 | c |
| NF (dB) | at most 4.5 | 3.55 / 3.12 / 3.98 | c |
| Step of setting 01 at 5 GHz (dB) | -7 to -5 | -6.34 / -6.41 / -6.37 | c |
| Step of setting 10 at 5 GHz (dB) | -13 to -11 | -12.37 / -12.47 / -12.38 | c |
| Step of setting 11 at 5 GHz (dB) | -19 to -17 | -18.41 / -18.51 / -18.40 | c |
| S11 in every setting (dB) | at most -7 | -9.20 / -9.63 / -8.96 | c |
| Wake (ns) | at most 60 | 24.0 / 32.2 / 19.6 | c |
| Wake in setting 11 (ns) | at most 60 | 22.4 / 29.8 / 18.6 | c |
| Settling after 00 to 11 and back while enabled (ns) | at most 60 | 36.0 at ss_cold | c |
| IIP3 (dBm) | at least -18 | -10.99 at tt | c |
| Supply power (mW) | at most 7 | 5.56 at tt | c |
| Power-down current (uA) | at most 2 | 0.539 at ff, 1.32 V, 85 C | c |
| Gain under mismatch, least of 20 (dB) | at least 11 | 14.23 at tt | c |
| S11 under mismatch, greatest of 20 (dB) | at most -7 | -9.64 at tt | c |
| Model gain error at 5 GHz (dB) | at most 1 | 0.066 / 0.052 / 0.139 | model against c |

The steps at 3.1 and 6 GHz are printed by the gainstep bench beside each row. Every fault of both configurations was caught in the same run. The stretch rows are missed at tt with capacitance only, nf_typ by 0.05 dB (3.55 dB against 3.5) and s11_typ by 0.09 dB (-9.91 dB against -10); on the rc netlist S11 at tt reads -10.02 dB. The small-signal benches find their operating point on the netlist with its wires shorted first and give it to the deck as nodesets (`scripts/two_pass.py`, `doc/failures.md`), because ngspice found none on the rc netlist at ss_cold on some runs.

`.ci/run` on a fresh clone of fc4ffc5 with an empty HOME and `../shared` beside it took 27 min 38 s of wall time and 103 CPU-minutes (6,142 s user and 58 s system, 8 cores), with both configurations at SIGNOFF PASS and 338 tests passed. An earlier run on c6ece04, whose circuit and drawing are the same, took 20 min 1 s and 76 CPU-minutes, so the wall time moves with the machine's load. On a machine with 2 cores 103 CPU-minutes is about 52 minutes of wall time at best, inside CI's 120 minutes.

The crossings of this drawing are in `doc/crossings.md`. Three of them miss on the rc netlist and are listed in `signoff/pending`: S11 at ss, -40 C, 1.32 V with wcs passives (-6.74 dB), NF at tt, 85 C, 1.08 V (4.59 dB) and NF at ss, 85 C, 1.08 V with wcs passives (4.76 dB). `doc/failures.md` gives the trials behind each.

### Before the gain step

Four sets of figures, all on the same circuit and drawing (commit 5b15c91 and the layout of fc35df4, which differ in no source of the runs):

- **Extracted with wire resistance (rc)**: `signoff run signoff/lna_core.toml` (signoff 1.6c) on the sources of commit fc35df4. `lna_core` is extracted by Magic from the GDS of `layout/lna_core.tcl` with `parasitics = "rc"`, finger by finger with the resistance and capacitance of its wiring, and the lumped coils outside it. These are the specification's rows on the extracted core, `gain_core`, `s11_core`, `nf_core` and `mu_core`.
- **Extracted, capacitance only (c)**: `signoff run signoff/lna.toml` on the sources of commit 5b15c91, the run that `doc/datasheet.md` was generated from before the gain step. It judges every row of the specification with the core extracted with capacitance only, because its transients cannot run on the rc netlist within the 30 minutes of CI: one wake transient at tt took 1,753 s there (`doc/failures.md`). signoff's status words read "on the schematic" because the bench's enable driver, the kit's standard cell sg13g2_buf_1, has no layout; the core itself is the extracted netlist. The mismatch rows take 20 samples at tt.
- **Schematic**: `signoff sim signoff/lna.toml ac noise sparam step iip3 wake power pd --schematic -j 4 --samples 0`, the leaf netlists from xschem with no wiring. The kit's RF card lumps about 40 ohm of gate resistance into each multi-finger RF device there, which the extracted fingers do not have, so the schematic reads worse on noise.
- **Model**: the `model` bench of the capacitance-only run fits `lna_model` to the extracted transistors at each corner and compares the two at 5 GHz (`doc/model.md`). Its gain, S11 and NF come from the model's own `.ac` and `.noise` runs in that bench (`scripts/measure.py ac` and `noise` on `model_gain.dat` and `model_noise.dat`), and its wake time from the model's own wake transient there.

| Row | Limit | Extracted, rc, tt / ss_cold / ff_hot | Extracted, c, tt / ss_cold / ff_hot | Schematic tt / ss_cold / ff_hot | Model tt / ss_cold / ff_hot | Status |
|---|---|---|---|---|---|---|
| Gain, least over 3.1 to 6 GHz (dB) | at least 12 at tt, 11 at every corner | 13.93 / 13.46 / 13.40 | 14.76 / 14.14 / 14.56 | 18.56 / 18.06 / 18.21 | 14.34 / 13.83 / 14.06 | met |
| Gain ripple over the band (dB) | aim at most 4 at tt | 3.46 / 3.84 / 3.40 | | 3.37 / 3.43 / 3.39 | 4.12 / 4.16 / 4.24 | |
| S11, greatest over the band (dB) | at most -7 | -9.24 / -10.39 / -9.07 | -9.33 / -10.08 / -9.17 | -8.51 / -8.70 / -8.73 | -9.59 / -10.32 / -9.45 | met |
| NF, greatest over the band (dB) | at most 4.5 | 3.50 / 3.08 / 3.92 | 3.37 / 2.94 / 3.77 | 3.62 / 3.15 / 4.05 | 3.37 / 2.94 / 3.77 | met |
| Stability factor mu, least over 0.1 to 20 GHz | at least 1 | 1.543 / 1.552 / 1.546 | 1.527 / 1.523 / 1.529 | 1.528 / 1.537 / 1.531 | | met |
| IIP3, 5.15 and 5.25 GHz, from -45, -40 and -35 dBm (dBm) | at least -18 at tt | | -11.91 | -16.23 | | met |
| Wake time (ns) | at most 60 | | 22.4 / 30.4 / 17.6 | 23.6 / 32.4 / 17.8 | 21.2 / 29.2 / 16.6 | met |
| Supply power, enabled (mW) | at most 7 at tt | | 5.56 | 5.55 | | met |
| Power-down current (uA) | at most 2 at ff_hot | | 0.485 | 0.487 | | met |
| Ringing above 1 GHz (dB) | at most -40 | | -110.2 / -110.4 / -110.4 | -112.2 / -112.1 / -112.7 | | met |
| Gain under mismatch, least of 20 (dB) | at least 11 | | 14.45 | | | met |
| S11 under mismatch, greatest of 20 (dB) | at most -7 | | -8.73 | | | met |
| Model against the extracted transistors, gain at 5 GHz (dB) | at most 1 | | | | 0.24 / 0.19 / 0.28 | met |
| NF at tt, stretch (dB) | at most 3.5 | 3.505 | 3.37 | 3.62 | | met (c), 0.005 dB over (rc) |
| S11 at tt, stretch (dB) | at most -10 | -9.24 | -9.33 | -8.51 | | missed |

Both configurations end SIGNOFF PASS. In `signoff/lna_core.toml` the kit's KLayout deck reads zero DRC errors, LVS matches, the four rows of the extracted core are met at every corner on the rc netlist, and both layout faults are caught: `layout_mirror` (one finger of the M1 mirror leg on the M3 leg's drain) by LVS, and `vb1_lane` (the `vb1` pin reaching CD1 through a 0.2 um metal2 lane) by `nf_core`, 4.93 dB at ff_hot. In `signoff/lna.toml` every binding row is met at every corner, including `model_gain`, and the circuit faults `transformer_sense` (the secondary wound the other way), `iref_switch` (the IREF path switch stuck closed) and `oneshot_capacitor` (the one-shot's delay capacitor left open) fail `gain_typ` (6.32 dB), `pd_current` (50.2 uA) and `wake` (69.5 ns at ss_cold, a lower bound) as they must. The NF stretch row is met with capacitance only (3.37 dB) and misses by 0.005 dB with the wire resistance, the S11 stretch row is missed, and neither gates anything.

Magic's high-resistance style, run once outside CI (`make wiring-hr`), reads gain 12.10 dB, S11 -9.03 dB and NF 4.11 dB at ff_hot, against 13.42 dB, -9.05 dB and 3.92 dB in the same flow at the typical style, so the rows hold on it too. The wiring table of `doc/layout.md` gives each RF net's resistance, capacitance and the dB that shorting its wires gives back.

On that drawing `make crossings` missed one row, S11 at ff, -40 C, 1.32 V with bcs passives (-6.42 dB). The vb2 clamp brings it to -7.29 dB on the present drawing (`doc/crossings.md`).

The linearity records of `doc/records.md` (input P1dB and the two-tone sweep) were run on commit 3fe49f1, before the present values of Lc, LD2, RD2, RG and the transformer, and have not been run again. The wideband records were. `make records-linearity` now sweeps each of the four gain settings, with the P1dB tone at 5.2 GHz, and waits for the drawn core with the gain step.

`make` prints the tt figures of every bench.

## Use

```
make            # netlists, then every bench at tt with its figures
make layout     # the core's GDS from layout/lna_core.tcl, with Magic's DRC
make test       # netlists and layout from source, pytest, then signoff run on each configuration in signoff/
make design     # design runs at tt: feedback on and off, stability to 40 GHz, noise shares
make wiring     # ac, noise and sparam at the corners on the core extracted with wire resistance, for the wiring table
make wiring-table  # the wiring table of doc/layout.md, with shorting runs, on the run of make wiring
make wiring-hr  # ac and noise at ff_hot on the core extracted in Magic's high-resistance style
make crossings  # ac, noise, sparam, wake, pd and power at the crossings, into doc/crossings.md
make model      # the Verilog-A model, compiled by OpenVAF into build/model/lna_model.osdi
make frame      # the model fitted at tt, over radar frames at 1, 10 and 50 % duty
make frame-fault  # the same on a copy of the tree with the IREF-switch fault patched in
make records-linearity  # P1dB and the two-tone sweep in every gain setting on the extracted core, into doc/records.md
make records-wideband   # gain, S11 and NF from 0.1 to 21 GHz on the extracted core, into doc/records.md
make datasheet  # doc/datasheet.md from the sign-off run and the frame run (each made when missing)
```

The project needs the `signoff` command, the project's sign-off tool, with ngspice 45, xschem, Magic and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. Open items are listed with their reasons in `signoff/pending`, which `signoff run` prints. `.ci/run` installs the Python packages into `.venv` and calls `make test`.

The IP has no clocked logic (its enable path is the transistors of `lna_bias`), so the specification's logic rows, Icarus reset test and OpenROAD flow do not apply to it.

The datasheet is `doc/datasheet.md`, and the behavioural model with its fit, accuracy and frame figures is described in `doc/model.md`. Records too long for CI are in `doc/records.md`.

The specification's limits are in `signoff/lna.limits.toml` and `signoff/lna_core.limits.toml`, equal copies of the locked files. Benches are plain ngspice decks in `benches/`, measurements are in `scripts/measure.py`, the layout and its checks are described in `doc/layout.md`, design failures with their fixes are in `doc/failures.md`, and the design review of the plan with the runs that cover each finding is in `doc/design_review.rst`.

## Design notes

All figures here are at tt. Each names its run and netlist.

The match comes from the feedback together with the gate boost. With M3 taken out of the circuit (the `feedback` design run scales its multiplier to nothing and leaves every bias as it was, schematic), the input resistance at 3.1 GHz falls from 43.0 ohm to 35.2 ohm and S11 at 3.1 GHz rises from -10.69 dB to -9.92 dB. Over the band the feedback trades the match at 6 GHz for the one below it: the greatest S11 moves from -9.92 dB without M3 to -8.51 dB with it, and the least gain from 19.06 dB to 18.56 dB. The plot is written by `design/feedback.py` in `make design`.

![S11 with and without M3](doc/s11_feedback.png)

The trade that sets the sizes is the noise at 3.1 GHz against the match at 6 GHz. More gm in M1 lowers the noise, but raises the gate boost near 6 GHz, where the gain from `in` to `outd` also lags, so the current that M3 returns stops cancelling input conductance there. The design therefore has a small M1 (five devices of 12 um at 1.58 mA), a 2.9 nH transformer, a weak saturated M3 on a long gate, and a drain load of 330 ohm with a 13 nH peaking coil. The gate resistor RG damps the resonance of the secondary's leakage inductance with M1's gate. It could come down from 32 ohm to 10 ohm once Lc went from 3 nH to 5.5 nH, because the larger Lc keeps the Miller load of M1 from pulling that resonance toward the band at the fast corner at -40 C. `doc/failures.md` records the sizing attempts that led here, and the trade at the fast cold crossing that is still open.

The kit's RF card adds about 40 ohm of gate resistance to each device whatever its finger count, so on the schematic M1 is five devices in parallel. Extraction splits every device into single fingers, which removes most of that resistance and makes the extracted core quieter than the schematic (NF at tt in the results above). The same change made the cascode and the follower show negative input resistance near 12 GHz when they were first split finger by finger, which the gate resistors RG2 and RG4 cure; RG2 at 82 ohm and RG4 at 37 ohm, with Lc, also hold the fast corner at -40 C stable (mu 1.47 at that crossing).

On the extracted core (capacitance only), the `noise_shares` design run gives F - 1 of 1.17 at 3.1 GHz, of which M1 holds 0.51, RD2 0.22 and RG 0.12, and 0.96 at 6 GHz, of which M1 holds 0.34, the cascode M2 0.10, the follower M4 0.10, RG 0.09 and RG2 0.06. The `stability` design run on the extracted core takes mu to 40 GHz, where its least value is 1.165, and the real part of the input impedance stays positive (2.9 ohm at 0.1 GHz, where the transformer shorts the input).

The extracted core differs from the schematic by its wiring and its devices. The wiring capacitance lowers the gain at 6 GHz (about 1 dB for each 10 fF on `outd`, by the estimate of design review finding 23), and the wire resistance costs a little more gain and noise again, so Lc, LD2 and the transformer, outside the core, were set on the core extracted with its wire resistance. NF gains through the gate resistance that the single fingers no longer carry.

The bias cell mirrors the 50 uA on `iref` into one replica diode for each bias node, each with a noise filter and a MIM decoupling capacitor. The replica of M1 stands under a copy of the cascode, and its source carries a scaled copy of the primary's DC resistance, so M1 keeps its current and its drain headroom at ss_cold. vb2 is set close to the supply at 1.08 V, so that M1 stays out of triode at ss_cold. Above that, a PMOS clamp (MCL, gated by vb3) takes the vb2 leg's current once vb2 reaches about vb3 + 0.45 V, so that `x` and `y` stop rising with the supply. With more headroom at `x`, the gain from `in` to `outd` and the current that M3 returns would rise with the supply, and the input resistance at 6 GHz would fall. With it, x reads 0.273 / 0.308 / 0.331 V at 1.08 / 1.2 / 1.32 V (schematic op of ec9864d). The clamp's level falls with temperature as M2's gate-source voltage does, and a copy seven times wider clamps the boost leg, so BOOST charges vb2 to the level it keeps. When EN rises, an RC one-shot asserts BOOST. For its length a second mirror 31 times wider recharges every bias node, and transmission gates short the filter resistors. A low EN discharges the one-shot's delay node at once, so the second enable after a 10 ns gap boosts as well. In power-down the IREF path opens at its source, every mirror leg is stacked off and the bias nodes of the core are pulled to ground.

The gain step steers M1's current in the cascode. M2 is four groups (a 4.3 um, b 5.0 um, c 9.92 um, d 22.8 um, 42 um in all), and groups b to d each have a dump twin of the same width from `y` to vdd. Each group's gate line is switched between vb2 and vss by an inverter whose PMOS source sits on vb2, and is decoupled by a MIM beside its devices. A setting turns a group off and its twin on, so `y` always sees 42 um of conducting device and the input match holds: 01 turns d over to its twin, 10 turns c and d, and 11 turns b, c and d, which leaves a alone on `outd`. The widths are not in the ratio of the nominal steps, because the off groups and the twins still load `y`. They were trimmed on the core extracted with capacitance only, so that each step lands within about 0.5 dB of nominal at every corner (`signoff sim signoff/lna.toml gainstep` on e2d545d, in Results and `doc/failures.md`). In power-down the decoder pulls every gate line to vss. A change of `gs1` or `gs0` while EN is high fires the one-shot, as the rising edge of EN does, because the lines that switch on bring their uncharged decoupling onto vb2 (design review finding 28). The switched groups and the twins use the kit's plain device card, since an off device on the RF card stalls ngspice's transient while its source moves. The twins cost the full setting about 0.2 dB of NF over the core without them (extracted with wire resistance, `.ci/run` on 80662f0 against the sign-off of fc35df4), which Lc at 7.0 nH does not win back (`signoff/pending`).

The two-tone test drives three copies of the amplifier at -45, -40 and -35 dBm per tone in one transient. Between neighbouring levels the fundamental grows 0.995 and 0.983 dB/dB and IM3 3.002 and 2.999 dB/dB (`iip3` bench, extracted with capacitance only). `scripts/measure.py` gives no intercept when the fundamental strays from 1 dB/dB by more than 0.2 or IM3 from 3 dB/dB by more than 0.3, or when IM3 stands less than 40 dB over the floor of the windowed spectrum.

A wake segment that ends unsettled gives its length as `t_ready_ns`, with a note that the figure is a lower bound. The extracted core sleeps with nodes held only by leakage, so the wake and power-down decks set ngspice's abstol to 0.1 nA; the wake deck also loosens trtol and holds the step at 12 ps, which moved the wake time by at most 0.2 ns against smaller steps (`doc/failures.md`). With the one-shot's delay capacitor left open (the `oneshot_capacitor` fault of the extracted run), the wake time reads 69.5 ns at tt and at ss_cold (lower bounds, the first segment ends unsettled) and 52.4 ns at ff_hot; with the IREF switch stuck closed, the power-down current reads 50.2 uA; with the secondary wound the other way, the gain at tt reads 6.32 dB and S11 -4.14 dB.

The crossings of the specification's ranges are run by `make crossings`, outside CI, and `doc/crossings.md` holds their table. A reference current of 45 or 55 uA moves the enabled supply power at tt from 5.56 mW to 5.11 and 5.97 mW (`power` bench).
