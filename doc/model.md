# Behavioural model

`model/lna_model.va` is a Verilog-A model of `lna_top` for system simulation of the receive chain. It has the pins of `lna_top` (`rfin out en iref gs1 gs0 vdd vss`), compiles with OpenVAF (`make model` writes `build/model/lna_model.osdi`), and runs in ngspice in place of the transistors at a few hundred times their speed. Its parameters are fitted to the extracted transistors at one corner by `model/bench.py`, which the `model` bench of the sign-off runs at tt, ss_cold and ff_hot.

## Using it

Load the compiled model and give it a fitted parameter card. The `model` bench writes the card of each corner into its run folder as `lna_model.card` (for example `build/signoff/lna/spec/model/tt/lna_model.card`), and `model/decks/model_ac.sp` shows a complete testbench.

```spice
.include lna_model.card
nmodel rfin out en iref gs1 gs0 vdd 0 lna_fitted
.control
pre_osdi lna_model.osdi
.endc
```

The `iref` pin wants the chip's 50 uA reference from a PMOS mirror on vdd, as in `benches/fixture.spice`, and `en`, `gs1` and `gs0` CMOS levels. The supply current of the model flows from `vdd` to `vss`, and the reference current into `iref`, so the power of the IP is counted as in the `power` bench.

## What it models

| Part | Equations | Fitted from |
|---|---|---|
| Input | a series lead (`rs_in`, `ls_in`), then the primary (`l_in` with `rl_in`), the input capacitance (`c_in` with `rc_in`) and a conductance `g_in` in parallel | Zin of the transistors' `.ac` run in each gain setting, 3.1 to 6 GHz, pad taken off |
| Gain | a transconductance `gm` through two poles (`fp`, `q`) and two zeros (`fz`, `fz2`) into `rout`, scaled by the gain fraction | the gain from the available source voltage to `out` in each gain setting, over the model's own input divider, with the 150 fF load taken off through `rout` |
| Output | `rout` and the DC level `vout_dc` | output impedance from a probe current at `out`, DC level from an enabled transient |
| Noise | white, f-squared and low-pass noise voltages in series with the sensed input, and the same three currents into `rfin` | F from the transistors' `.noise` at 290 K in each gain setting, by non-negative least squares over the band |
| Gain setting | `gs1` and `gs0` through smooth thresholds at `vgs_th`, which pick the input, gain and noise parameters of one setting | the three rows above, once for each setting |
| Enable | `en` through a smooth threshold, two lags (`tau_wake`, `tau_settle`) and a smooth threshold on the result, which scales the gain and the supply current; `tau_sleep` going down | the 5 GHz envelope of the transistors' wake from a long sleep, fitted on its shape and on the time to come within 1 dB |
| Supply | `idd_pd` asleep, `idd_on` awake, and a rectangular boost pulse (`iboost` for `t_boost`) after each rising edge | transients of the transistors enabled (80 to 100 ns) and asleep (1.5 to 2 us), and the charge drawn during the wake beyond the gain fraction |
| Reference | a conductance at `iref`, `gref_on` awake and `gref_pd` asleep | the same transients |

Each lag is a unit capacitance with a conductance that switches smoothly with the direction of the edge. The model uses `ddt` and plain expressions only, because OpenVAF compiles `cross`, `timer`, `transition` and `absdelay` into code that is wrong.

We write every internal node against `vss`. ngspice 45 places an OSDI noise source on an internal node written with one node (`I(n) <+ white_noise(...)`) on the wrong node in `.noise`, which first gave the model a flat NF of 15.6 dB (`doc/failures.md`).

## Accuracy

The `model` bench runs the model and the extracted transistors in one transient (`model/decks/compare.sp`), each from its own 50 ohm source resistor and 80 fF pad with a -40 dBm tone at 5 GHz, and prints the difference of the two gains as `gain_error_db`. It also prints the worst difference of NF over the band as `nf_error_db`, and S11, NF and gain at 3.1, 5 and 6 GHz from the model's own `.ac` and `.noise` runs as notes.

Figures of the `model` bench in `signoff run signoff/lna.toml` on the sources of commit 5b15c91, core extracted with capacitance only:

| Corner | Gain error at 5 GHz (dB) | Worst NF error (dB) | Worst gain error of the fit in band (dB) | Worst Zin error of the fit | Delay left out (ps) |
|---|---|---|---|---|---|
| tt | 0.24 | 0.0017 | 0.42 | 2.4 % | 65 |
| ss_cold | 0.19 | 0.0012 | 0.31 | 2.0 % | 67 |
| ff_hot | 0.28 | 0.0053 | 0.50 | 2.9 % | 62 |

S11, NF and gain at 3.1, 5 and 6 GHz of both are tabled in `doc/datasheet.md`. The worst S11 of the model in band is 0.24 to 0.28 dB under the transistors' (at 6 GHz), and its least gain 0.3 to 0.5 dB under theirs (at 6 GHz). The bench also runs the model's own wake from a long sleep. It comes within 1 dB of its final gain after 21.2 / 29.2 / 16.6 ns at tt / ss_cold / ff_hot, against 22.4 / 30.2 / 17.8 ns for the transistors in the same bench, which starts them from the operating point with EN low and has one edge.

The fitted two-pole response followed the transistors' gain within about 0.5 dB over the band once a pure delay of about 65 ps was taken out. With Lc at 5.5 nH and LD2 at 13 nH the response has more phase than two poles and a zero carry, so the fit moved that excess into the delay, and the damping of its poles sat at the bound of the fit. The model leaves the delay out (continuous-time Verilog-A has no delay line that OpenVAF compiles correctly), so its output leads the transistors'. The input network follows Zin within about 3 %.

With the gain step and Lc at 7.0 nH the gain dips in mid-band and rises towards 6 GHz, and two poles over one zero followed it only within 1.02 dB at ff_hot, past the fit's 1.0 dB limit, so the bench refused its own fit there (`doc/failures.md`). The numerator is now second-order, 1 + s / (2 pi fz) + s^2 / ((2 pi)^2 fz2 |fz2|), with each term's sign carried by its frequency. The model needs no node for it: its pole network already holds s^2 times the pole voltage as wp^2 (sense - pole - pole_rate / q). Refitted to the runs of `.ci/run` on f1f9aef, the worst gain error of the fit in band over the four settings fell from 0.66 to 0.80 dB at tt and 0.77 to 1.02 dB at ff_hot to 0.19 to 0.33 dB at tt, ss_cold and ff_hot, and the delay left out from 77 to 87 ps to 6 to 34 ps (by hand, on the bench's data files).

Figures of the `model` bench on the tree of commit a32fb7c with the second-order numerator, core extracted with capacitance only (`signoff sim signoff/lna.toml model --corner ff_hot,tt`); ss_cold was not run with it:

| Corner | Gain error at 5 GHz (dB) | Worst NF error (dB) | Steps at 5 GHz, model / transistors (dB) | Delay left out (ps) | Wake, model / transistors (ns) |
|---|---|---|---|---|---|
| tt | 0.086 | 0.015 | -6.13 / -6.12, -12.16 / -12.14, -18.18 / -18.16 | 22 | 23.6 / 23.4 |
| ff_hot | 0.116 | 0.025 | -5.74 / -5.72, -11.71 / -11.69, -17.69 / -17.66 | 11 | 19.8 / 18.8 |

The worst NF error over the steps is larger than in the full setting: 0.35 dB at tt and 0.51 dB at ff_hot in setting 10.

The model is linear and valid from 3.1 to 6 GHz only. For compression, intermodulation and the response out of band, use the transistors (`doc/records.md`).

## Gain setting

The model reads `gs1` and `gs0` through tanh thresholds at half the supply (`vgs_th`) and turns them into four weights, one for each setting, of which exactly one is 1 at CMOS levels. Every element of the input network, the gain path and the input noise takes the weighted sum of its four fitted values, so a setting changes the model's Zin, gain and NF together. The full setting's parameters keep their plain names (`gm`, `c_in`, `sv`), and those of the steps carry the suffixes `_step1`, `_step2` and `_step3`. A card without the step parameters gives the full setting in all four. The steps are fitted from their own runs and not from the nominal -6, -12 and -18 dB, because the group widths of the cascode are still being trimmed.

| `gs1` `gs0` | Setting | Fitted in the setting | Shared with the full setting |
|---|---|---|---|
| 0 0 | full | input network, gain, noise | |
| 0 1, 1 0, 1 1 | `step1`, `step2`, `step3` | input network (`rs_in` to `g_in`), gain (`gm`, `fp`, `q`, `fz`, `fz2`), noise (`f_low`, `sv` to `si_low`) | `rout`, `vout_dc`, enable, supply and reference |

The follower sets `rout` and `vout_dc`, and the steering keeps M1's current, so the output resistance moves by less than 2 % over the settings (57.3 to 58.8 ohm at tt, on the netlists of the run below) and the supply current not at all. The wake is fitted in the full setting only.

The transistor decks switch the setting with `alterparam` and `reset`, so the `.ac` and `.noise` runs of all four settings sit in one deck each. The bench refuses a run in which the 5 GHz gain does not fall by at least 1 dB from one setting to the next, because a setting that did not take would otherwise be fitted as a step. It prints `gain_error_step_db`, the worst 5 GHz gain error over the four settings. The full setting's error is the transient's, as in `gain_error_db`, and the steps' come from the `.ac` runs of the model and the transistors, each behind its own source and pad. A transient of the transistors costs about 50 s of CPU for each setting, while the `.ac` runs cost about 1 s. The model itself behaves alike in both: `compare.sp` with the transistors taken out, in the lowest setting and on the card of the tt run below, reads 3.016 dB at 5 GHz, and the model's `.ac` 3.017 dB.

Figures of the `model` bench on the sources of commit c1f41fd, from `signoff sim` with `--schematic` and the reference netlists of `lna_cascode` and `lna_bias` with the gain step in place of the leaves not yet drawn. They are from the schematic until the drawn core exists.

| Corner | Setting | Step at 5 GHz, model / transistors (dB) | Gain error at 5 GHz (dB) | Worst NF error (dB) |
|---|---|---|---|---|
| tt | full | | 0.22 (transient) | 0.003 |
| tt | step1 | -5.39 / -5.29 | 0.08 | 0.08 |
| tt | step2 | -10.84 / -10.73 | 0.08 | 0.25 |
| tt | step3 | -16.65 / -16.55 | 0.09 | 0.25 |
| ff_hot | full | | 0.25 (transient) | 0.004 |
| ff_hot | step1 | -4.77 / -4.67 | 0.09 | 0.18 |
| ff_hot | step2 | -10.08 / -9.97 | 0.09 | 0.22 |
| ff_hot | step3 | -15.73 / -15.64 | 0.10 | 0.22 |

`gain_error_step_db` is therefore the full setting's transient error, 0.22 dB at tt and 0.25 dB at ff_hot. In the steps the input fit is looser (at tt up to 6.2 % against 4.2 % in full, where the fit refuses 8 %), and the noise fit follows F - 1 within about 6 %, which gives the 0.2 to 0.25 dB of NF above. The transistors' NF in band is 6.0 to 9.9 dB in step1 and 13.4 to 18.2 dB in step3 at tt, so that error is small against it. There was no ss_cold figure on the reference netlists, where the transistors' enabled transients took steps of about 40 fs at ss_cold. It came from the dump devices on the RF card (`rfmode=1`), which are off in the full setting. The drawn core has groups b to d and their twins on the plain card, and the `model` bench of the sign-off runs at tt, ss_cold and ff_hot on it. Its figures on the drawn core, with Lc at 7.0 nH, are not yet written here.

## Radar frames

`make frame` fits the model at tt to the extracted transistors and runs it over two frames of 1 us (`model/decks/frame.sp`), at duty cycles of 1, 10 and 50 %. A frame of 1 us is a pulse repetition of 1 MHz, which gives an IR-UWB radar 150 m of unambiguous range. EN rises one wake time before each listening window and falls at its end, so at 1 % the amplifier is enabled for 32 ns for a 10 ns window. The average power is taken over the second frame, with the reference current included. The wake energy is the energy drawn in the wake time above the sleep floor.

Figures of `make frame` on the sources of commit 5b15c91, model fitted at tt on the core extracted with capacitance only (wake time 22.4 ns, enabled 5.56 mW, asleep 10 nW, settled NF 3.37 dB):

| Duty cycle | Window (ns) | EN high (ns) | Average power (uW) | Wake energy (pJ) | NF over the window (dB, estimate) |
|---|---|---|---|---|---|
| 1 % | 10 | 32.4 | 167.3 | 106.7 | 3.49 |
| 10 % | 100 | 122.4 | 667.4 | 106.2 | 3.39 |
| 50 % | 500 | 522.4 | 2890.3 | 106.2 | 3.38 |

Devices are silent in transient, so the frame noise is an estimate: the model's worst NF over the band from `.noise`, with its excess over 1 divided by the gain fraction of the enable state and averaged over the listening window.

## IREF fault

`make frame-fault` copies the tree, applies `tests/faults/iref_switch.patch` (the IREF path switch stuck closed, in the schematic and the layout), builds it, and runs the frame there. The stuck switch keeps the reference current flowing in power-down, which the fit takes into `gref_pd`, so the frame power rises.

Figures of `make frame` and `make frame-fault` on the sources of commit 5b15c91, model fitted at tt on the core extracted with capacitance only:

| | Asleep (uW) | 1 % (uW) | 10 % (uW) | 50 % (uW) |
|---|---|---|---|---|
| As drawn | 0.010 | 167.3 | 667.4 | 2890.3 |
| IREF switch stuck closed | 58.650 | 223.2 | 718.0 | 2917.5 |

The stuck switch raises the frame power at 1 % by 55.9 uW, about a third, and the sleep floor from 10 nW to 58.7 uW.
