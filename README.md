# kernradar-lna

A duty-cycled low-noise amplifier for the receive channel of an impulse-radio UWB radar, covering 3.1 to 6 GHz on IHP SG13G2 with the `sg13_lv` MOS devices only. It sleeps between radar bursts and wakes within 60 ns of its enable.

The input is a cascode common-gate stage whose transconductance is raised past the usual 20 mA/V matching limit. A 1:1 transformer (k = 0.7) drives the gate of M1 in antiphase with its source, so M1 sees about 1.7 times the input, and a common-source feedback device M3 returns in-phase current into the input to bring the input resistance back up to 50 ohm. A drain resistor RD3 on M3 extends the match across the band. The technique follows "A Low Power UWB Very Low Noise Amplifier Using An Improved Noise Reduction Technique" (Mehrjoo and Yavari), Sections II and III.

## Block diagram

```
 50 ohm + 80 fF pad                         VDD
        |                                    |
 rfin --+-- in -----------+------------+    LD2 5 nH
        |    |            |            |     | pk
   primary   M1 source    M3 source    |    RD2 200 ohm
   4.5 nH    |            |            |     |
             M1 -- x -- Lc 0.3 nH -- y -- M2 --+-- outd --+-- CC3 --> M3 gate (RB3 to vb3)
   secondary |g1 (RG 27 ohm)      gate vb2                +-- CC4 --> M4 gate (RB4 to vb4)
   vb1 ------+                                                       M4 source -- out -- 150 fF mixer
                                                                     M5 sink (vbn)
 iref, en --> lna_bias: mirror, power-down switches, one-shot recharge --> vb1 vb2 vb3 vb4 vbn
```

| Cell | Kind | Contents |
|---|---|---|
| `lna_cg` | xschem | M1 (five RF devices of 16 um / 0.13 um) and the gate damping resistor RG |
| `lna_cascode` | xschem | cascode M2 (40 um) and load resistor RD2 |
| `lna_feedback` | xschem | feedback device M3 (7.5 um / 0.2 um), RD3, CD3, CC3, RB3 |
| `lna_follower` | xschem | follower M4, sink M5, CC4, RB4 |
| `lna_bias` | xschem | reference mirror, replica bias, power-down switches, one-shot and boosted recharge |
| `lna_core` | SPICE | the five leaves and wire-load estimates (the cell that is drawn later) |
| `lna_coils` | SPICE | lumped coil and transformer models, Q of 10 at 5 GHz, stated DC resistance and winding capacitance |
| `lna_top` | SPICE | `lna_core`, the transformer, Lc and LD2 |

| Pin | Direction | Notes |
|---|---|---|
| `rfin` | input | 50 ohm source through an 80 fF pad, DC near 0 V |
| `out` | output | drives the mixer (150 fF), DC near 0.3 V |
| `en` | input | 1.2 V CMOS, high enables, asynchronous |
| `iref` | input | 50 uA sunk from a PMOS mirror output on vdd; the path opens in power-down |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

## Results

The figures below come from `signoff run signoff/lna.toml` (signoff 1.6c) on the schematic netlists of the leaf cells with the estimated wire loads of `lna_core`. No layout has been drawn yet, so every figure is schematic. The mismatch rows take 20 samples at tt. The IIP3 and wake rows come from `signoff sim signoff/lna.toml iip3` and `wake` at their corners with `--samples 0`, run after the two-tone test moved to three levels and the first wake segment to 120 ns.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Gain, least over 3.1 to 6 GHz (dB) | at least 12 at tt, 11 at every corner | 14.26 | 13.72 | 13.67 | met |
| S11, greatest over the band (dB) | at most -7 | -7.60 | -7.04 | -8.22 | met |
| NF, greatest over the band (dB) | at most 4.5 | 5.04 | 4.49 | 5.67 | missed, in `signoff/pending` |
| Stability factor mu, least over 0.1 to 20 GHz | at least 1 | 1.494 | 1.478 | 1.496 | met |
| IIP3, 5.15 and 5.25 GHz, from -45, -40 and -35 dBm (dBm) | at least -18 at tt | -14.36 | | | met |
| Wake time (ns) | at most 60 | 21.6 | 30.6 | 16.6 | met |
| Supply power, enabled (mW) | at most 7 at tt | 4.53 | | | met |
| Power-down current (uA) | at most 2 at ff_hot | | | 0.452 | met |
| Ringing above 1 GHz (dB) | at most -40 | -108.2 | -108.2 | -108.9 | met |
| Gain under mismatch, least of 20 (dB) | at least 11 | 13.94 | | | met |
| S11 under mismatch, greatest of 20 (dB) | at most -7 | -7.52 | | | met |
| Model against transistors, gain at 5 GHz (dB) | at most 1 | | | | not built, in `signoff/pending` |
| NF at tt, stretch (dB) | at most 3.5 | 5.04 | | | missed |
| S11 at tt, stretch (dB) | at most -10 | -7.60 | | | missed |

The verdict of that run is SIGNOFF OPEN: the lock passed, the planted fault `transformer_sense` failed `gain_typ` as it must, and the rows `nf` and `model_gain` are open. `make` prints the tt figures of every bench.

## Use

```
make          # netlists, then every bench at tt with its figures
make test     # netlists from source, pytest, then signoff run on each configuration in signoff/
make design   # design runs at tt: feedback on and off, stability to 40 GHz, noise shares
make crossings  # ac, noise, sparam, wake, pd and power at the crossings, into doc/crossings.md
```

The project needs the `signoff` command, the project's sign-off tool, with ngspice 45, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. Rows not yet met are listed with their reasons in `signoff/pending`, which `signoff run` prints. `.ci/run` installs the Python packages into `.venv` and calls `make test`.

The specification's limits are in `signoff/lna.limits.toml`, an equal copy of the locked file. Benches are plain ngspice decks in `benches/`, measurements are in `scripts/measure.py`, and the design review of the plan with the runs that cover each finding is in `doc/design_review.rst`.

## Design notes

The match comes from the feedback. With M3 taken out of the circuit (the `feedback` design run scales its multiplier to nothing and leaves every bias as it was), the mid-band input resistance falls from 45.6 ohm to 27.4 ohm, S11 at 3.1 GHz goes from -18.0 dB to -12.2 dB and the least gain in band from 14.3 dB to 12.3 dB (schematic, tt). Near 6 GHz both curves meet at about -7.5 dB, where the loop's phase lag has taken the feedback's benefit away. The plot is written by `design/feedback.py` in `make design`.

![S11 with and without M3](doc/s11_feedback.png)

The gain from `in` to `outd` lags more and more toward the top of the band, from the gate network of the transformer, the pole at `x` and the peaking of LD2. The current that M3 returns is then partly out of phase, so the feedback is strongest in the lower half of the band and the series gate resistor RG holds the upper half. `doc/failures.md` records how the first sizing ran into this.

The kit's RF transistor card adds a gate resistance of about 40 ohm to each device regardless of its finger count (`noise_shares` design run on a single 80 um M1, schematic, tt), so M1 is five devices in parallel. The noise shares of each device at both band edges come from the `noise_shares` design run (`make design`). On the schematic at tt, F - 1 is 2.16 at 3.1 GHz and 2.19 at 6 GHz. The largest shares at 3.1 GHz are RD2 with its loop term (0.63), M1 (0.52), RG (0.28) and the follower M4 (0.26). At 6 GHz they are M1 (0.51), the cascode M2 (0.39), RD2 (0.33) and RG (0.31).

The `stability` design run takes mu up to 40 GHz, where its least value is 1.16, and the real part of the input impedance stays positive (4.5 ohm at 0.1 GHz, where the transformer shorts the input) (schematic, tt).

The bias cell mirrors the 50 uA on `iref` into one replica diode for each bias node, each with a noise filter and a MIM decoupling capacitor. The replica of M1 stands under a copy of the cascode, and its source carries a scaled copy of the primary's DC resistance, so M1 keeps its current and its drain headroom at ss_cold. When EN rises, an RC one-shot asserts BOOST. For its length a second mirror 31 times wider recharges every bias node, and transmission gates short the filter resistors. A low EN discharges the one-shot's delay node at once, so the second enable after a 10 ns gap boosts as well. In power-down the IREF path opens at its source, every mirror leg is stacked off and the bias nodes of the core are pulled to ground.

The two-tone test drives three copies of the amplifier at -45, -40 and -35 dBm per tone in one transient. Between neighbouring levels the fundamental grows 0.997 and 0.990 dB/dB and IM3 3.000 and 2.928 dB/dB (`iip3` bench, schematic, tt). `scripts/measure.py` gives no intercept when the fundamental strays from 1 dB/dB by more than 0.2 or IM3 from 3 dB/dB by more than 0.3, so the earlier levels of -35 and -25 dBm, with an IM3 slope of 2.41, would now fail. The deck runs at reltol=1e-5 and vntol=1e-8, where IM3 at -45 dBm stands 115 dB over the floor of the windowed spectrum. At the configuration's reltol=1e-4 it stood 96 dB over it with the same IM3 levels within 0.01 dB, so for now the tighter tolerance is margin rather than need. At reltol=1e-7 the transient fails at its first step.

A wake segment that ends unsettled gives its length as `t_ready_ns`, with a note that the figure is a lower bound. With the one-shot's delay capacitor taken out of a copy of the bias netlist, the `wake` bench at ss_cold reads 88.6 ns from the first segment, and the second segment ends unsettled after 64.85 ns (schematic).

The crossings of the specification's ranges are run by `make crossings`, outside CI, and `doc/crossings.md` holds their table. On the first-cut schematic every row is met there except NF, which misses 4.5 dB at all six crossings, from 4.53 dB at ss with bcs passives to 6.44 dB at ss, 85 C and 1.08 V. S11 at ss with bcs passives is -7.02 dB, on its limit. A reference current of 45 or 55 uA moves the enabled supply current at tt from 3.77 mA to 3.47 and 4.06 mA (`power` bench).
