# Closing the crossings: trial runs

The extracted core of the drawing with channel tracks missed two crossings of the specification's ranges. At ss_hot_low (ss, 85 C, 1.08 V, wcs passives) the least gain was 10.63 dB and NF 4.944 dB, and at ff_hot_low (ff, 85 C, 1.08 V, bcs passives) NF was 4.516 dB. In both the gain is least at 6 GHz and the noise is worst at 3.1 GHz. The runs below look for changes that meet every crossing by 0.2 dB (gain at least 11.2 dB, NF at most 4.3 dB) while the corners keep gain of at least 12.5 dB, S11 of at most -9 dB and NF of at most 4.0 dB at tt, NF of at most 4.45 dB at ff_hot, S11 of at most -7 dB and mu of at least 1.05 everywhere, at most 7 mW at tt and the headroom rules of the budget table at ss_cold. The gain ripple over the band at tt (7 dB then) should come down to at most 4 dB.

All of them are trial runs on edited copies of the capacitance-only decks of the drawing with channel tracks, before the RF region was drawn. The design took the two changes below (trial A5), with the primary of the transformer at 2.9 nH, and the runs on the netlist with wire resistance that set those values are described in `doc/failures.md`.

## Recommended changes

Two changes close both crossings with every corner held, on top of the shorter RF wiring of the strap drawing:

1. Lc from 3 to 5.5 nH, LD2 from 11 to 13 nH and RD2 from 180 to 330 ohm.
2. RG from 32 to 10 ohm (rppd, for example 33 um wide and 1 um long). It is stable only with the larger Lc (see the stability map below).

M1's width and current stay as they are. Together with the wiring cut to a third this is trial A5. The table gives gain / S11 / NF / mu (dB, dB, dB and plain) at every corner and crossing, as the benches print them: the least gain and the greatest S11 over 3.1 to 6 GHz, the greatest NF, and the least mu over 0.1 to 20 GHz.

| Corner | As drawn | Wiring to a third | A5 | A5 with RG at 32 ohm | A5 on the present wiring | A2 |
|---|---|---|---|---|---|---|
| tt | 12.97 / -9.90 / 3.96 / 1.49 | 14.17 / -9.43 / 3.98 / 1.52 | 15.13 / -10.17 / 3.32 / 1.52 | 14.89 / -9.92 / 3.82 / 1.52 | 14.57 / -9.94 / 3.32 / 1.49 | 14.78 / -10.27 / 3.32 / 1.52 |
| ss_cold | 12.17 / -10.29 / 3.52 / 1.47 | 13.40 / -9.78 / 3.53 / 1.53 | 14.68 / -10.93 / 2.89 / 1.53 | 14.34 / -10.81 / 3.36 / 1.53 | 13.98 / -10.93 / 2.89 / 1.47 | 14.35 / -10.95 / 2.88 / 1.53 |
| ff_hot | 13.06 / -9.55 / 4.33 / 1.49 | 14.26 / -9.14 / 4.36 / 1.53 | 14.84 / -10.00 / 3.71 / 1.53 | 14.65 / -9.73 / 4.20 / 1.53 | 14.35 / -9.66 / 3.71 / 1.49 | 14.48 / -10.11 / 3.72 / 1.53 |
| ss_hot_low | 10.63 / -9.91 / 4.94 / 1.40 | 11.97 / -9.55 / 4.94 / 1.49 | 12.96 / -11.51 / 4.23 / 1.49 | 12.65 / -10.94 / 4.74 / 1.49 | 12.13 / -11.78 / 4.26 / 1.40 | 12.65 / -11.63 / 4.24 / 1.49 |
| ff_hot_low | 11.71 / -9.60 / 4.52 / 1.45 | 12.95 / -9.21 / 4.53 / 1.55 | 13.57 / -11.80 / 3.92 / 1.56 | 13.34 / -11.21 / 4.39 / 1.56 | 12.97 / -12.16 / 3.93 / 1.45 | 13.24 / -11.87 / 3.93 / 1.55 |
| ff_cold_bcs | 14.28 / -8.43 / 3.08 / 1.47 | 15.41 / -8.53 / 3.11 / 1.47 | 16.50 / -7.36 / 2.53 / 1.47 | 16.27 / -7.27 / 2.97 / 1.47 | 16.06 / -7.04 / 2.52 / 1.47 | 16.13 / -7.60 / 2.53 / 1.47 |
| ss_cold_bcs | 12.09 / -9.69 / 3.41 / 1.47 | 13.35 / -9.22 / 3.43 / 1.53 | 14.61 / -11.05 / 2.86 / 1.53 | 14.32 / -11.02 / 3.27 / 1.53 | 13.88 / -11.11 / 2.86 / 1.47 | 14.30 / -11.05 / 2.87 / 1.53 |
| ff_hot_wcs | 13.13 / -10.11 / 4.46 / 1.50 | 14.27 / -9.68 / 4.48 / 1.53 | 13.22 / -10.26 / 3.84 / 1.53 | 13.03 / -9.99 / 4.40 / 1.53 | 12.88 / -9.81 / 3.86 / 1.51 | 12.81 / -10.39 / 3.83 / 1.53 |
| tt_iref_45 | 12.59 / -9.92 / 4.07 / 1.47 | 13.85 / -9.47 / 4.09 / 1.55 | 14.98 / -10.83 / 3.42 / 1.55 | 14.72 / -10.62 / 3.90 / 1.55 | 14.34 / -10.64 / 3.42 / 1.47 | 14.64 / -10.93 / 3.42 / 1.55 |
| tt_iref_55 | 13.23 / -9.85 / 3.88 / 1.50 | 14.40 / -9.37 / 3.90 / 1.50 | 15.07 / -9.70 / 3.24 / 1.50 | 14.84 / -9.43 / 3.75 / 1.50 | 14.58 / -9.44 / 3.24 / 1.50 | 14.71 / -9.79 / 3.24 / 1.50 |

A2 is the same idea with Lc 5 nH, LD2 12.5 nH and RG 8 ohm. It keeps 0.24 dB more S11 at ff_cold_bcs but sits closer to the stability edge in Lc (below).

A5 meets every target. The least margins are NF at ss_hot_low (4.23 dB against 4.3) and S11 at ff_cold_bcs (-7.36 dB against -7). On the present wiring the same values still meet the crossings (12.13 dB and 4.26 dB at ss_hot_low), so the wiring cut itself is worth 0.6 to 0.8 dB of gain and almost nothing in noise. The strap drawing is still worth having for the S11 at ff_cold_bcs, which is only -7.04 dB on the present wiring.

What moves the noise is RG. In the `noise_shares` run at 3.1 GHz, F - 1 at tt falls from 1.49 to 1.15 (M1 0.51, RD2 0.23, RG 0.11) and at ss_hot_low from 2.12 to 1.65 (M1 0.72, RD2 0.33, RG 0.14). At 6 GHz it is 0.88 at tt and 1.33 at ss_hot_low. Change 1 alone leaves NF at ss_hot_low at 4.74 dB, but it flattens the gain (ripple 4.0 dB at tt), buys about 0.7 dB of gain at 6 GHz and moves the unstable mode out of reach, which is what lets RG come down.

## What the changes cost

| Figure | As drawn | A5 | Limit or rule |
|---|---|---|---|
| Supply power at tt (mW) | 5.576 | 5.555 | at most 7 |
| Gain ripple at tt (dB) | 6.99 | 3.88 | at most 4 |
| Drop on RD2 at ss_cold (V) | 0.255 | 0.461 | at most 0.55 |
| M1 Vds - Vdsat at ss_cold (V) | 0.089 | 0.078 | at least 0.05 |
| M2 Vds - Vdsat at ss_cold (V) | 0.344 | 0.138 | at least 0.05 |
| M3 Vds - Vdsat at ss_cold (V) | 0.282 | 0.282 | at least 0.1 |
| M5 Vds at ss_cold (V) | 0.235 | 0.235 | at least 0.15 |
| MP1 Vds - Vdsat at ss_cold (V) | 0.088 | 0.088 | saturated |
| vb4 below vdd at ss_cold (V) | 0.097 | 0.097 | at least 0.2 |
| mu to 40 GHz, 1000 points, ff_hot / ff_cold_bcs | 1.146 / 1.164 | 1.183 / 1.205 | |
| Least input resistance to 40 GHz, ff_cold_bcs (ohm) | 3.01 | 3.02 | positive |
| S11 at ff_cold_bcs (dB) | -8.43 | -7.36 | at most -7 |
| IIP3 at tt (dBm) | -7.74 | -12.15 | at least -18 |
| Wake time at tt / ss_cold (ns) | 21.0 / 28.8 | 22.2 / 30.6 | at most 60 |
| Ringing at tt / ff_cold_bcs (dB) | -112.4 / -112.6 | -110.4 / -110.7 | at most -40 |

The costs are the match at the fast cold crossing, 4.4 dB of IIP3 through the higher gain at `outd`, about 0.2 V of headroom on RD2 and M2, and a larger Lc coil. Stability now rests on Lc as well as on RG. At ff_cold_bcs, with the A5 values, mu falls below 1 between Lc 4.25 and 4.0 nH (-0.34 at 4.0 nH, a dip near 9.1 GHz), so Lc may fall by 23 % and no more than 27 %. A2 may fall by 10 % and no more than 15 % (stable at 4.5 nH, 0.34 at 4.25 nH). With RG at 10 ohm the gate wiring's own resistance (1 ohm in the wiring budget) is a tenth of RG, so the rc netlist must be checked before RG is fixed. The vb4 row is missed on the drawn core already and is not changed by these values (MP4 has 65 mV across it against a Vdsat of 131 mV at ss_cold, so it is in triode).

## Stability map

The dip that limits RG sits at 9 to 10 GHz at ff_cold_bcs, where |S11| comes within 0.01 to 0.03 of 1. It moves down in frequency and then vanishes as Lc grows. The table gives mu at ff_cold_bcs (200 points, 0.1 to 20 GHz) with the wiring cut to a third, for M1 at 20 / 24 fingers. The value 1.47 is the low-frequency floor, where the transformer shorts the input.

| Lc (nH) | RG 8 ohm | RG 12 ohm | RG 16 ohm | RG 20 ohm | RG 24 ohm | RG 28 ohm |
|---|---|---|---|---|---|---|
| 3 | -2.16 / -2.27 | -1.95 / -2.07 | -1.64 / -1.79 | -1.08 / -1.35 | 0.34 / -0.50 | 1.47 / 1.47 |
| 3.5 | -1.87 / -2.02 | -1.37 / -1.63 | -0.34 / -0.97 | 1.47 / 0.43 | 1.47 / 1.47 | 1.47 / 1.47 |
| 4 | -0.91 / -1.37 | 1.47 / -0.26 | 1.47 / 1.47 | 1.47 / 1.47 | 1.47 / 1.47 | 1.47 / 1.47 |
| 4.5 | 1.47 / 0.89 | 1.47 / 1.47 | 1.47 / 1.47 | 1.47 / 1.47 | 1.47 / 1.47 | 1.47 / 1.47 |
| 5 | 1.47 / 1.47 | 1.47 / 1.47 | 1.47 / 1.47 | 1.47 / 1.47 | 1.47 / 1.47 | 1.47 / 1.47 |

Near the edge mu drops from 1.47 to below 0.5 within one step, so this map gives where the edge lies and not how far a design sits from it. The 40 GHz runs at 1000 points found no narrower dip for A5 at ff_hot and ff_cold_bcs. Raising RG2 holds the mode too (RG 16 ohm with RG2 250 ohm at Lc 3 nH, trial 83), but it costs gain at 6 GHz and reaches only 4.58 dB at ss_hot_low.

## Other findings

- Lowering LD2 flattens the gain, but it raises NF at 3.1 GHz quickly (trials 2 to 4, ss_hot_low 5.27 dB at 9 nH). The ripple comes down instead through RD2 and Lc.
- More M1 fingers at the same density lower the noise (24 fingers take ss_hot_low from 4.94 to 4.60 dB) and leave mu alone at RG 32 ohm, but they move the edge of the stability map up in Lc. They also raise the input conductance at 6 GHz, and S11 at tt goes to -8.3 dB at 24 fingers and -6.7 dB at 28. M3's current, RD3, CD3 and CC3 barely move S11 at 6 GHz (trials 25 to 38), as the feedback lags there.
- More current in M1 at the same width (MP1 wider) lowers the noise as well, but mu at ff_cold_bcs falls to -0.68 at 1.25 times the current (20 fingers) and to 1.29 at 1.1 times with 24 fingers.
- At Lc 3 nH RG can come down only to about 26 ohm (24 ohm gives mu 0.34 at ff_cold_bcs, trials 12 to 14), and only to 28 ohm with M1 at 24 fingers.
- A transformer coupling of 0.8 in place of 0.7 gives NF 4.38 dB at ss_hot_low with S11 -9.1 dB at tt (trial 44, M1 at 24 fingers, stability not run). It is outside the present architecture.

## Trials

Every figure comes from a deck that signoff assembled, run directly with ngspice on an edited copy. The decks were made with

```
signoff sim signoff/lna.toml ac noise sparam power --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/base_main
signoff sim design/crossings.toml ac noise sparam power --corner ss_hot_low,ff_hot_low,ff_cold_bcs --samples 0 -j 3 --out build/base_cross
signoff sim design/crossings.toml ac noise sparam power --corner ss_cold_bcs,ff_hot_wcs,tt_iref_45,tt_iref_55 --samples 0 -j 3 --out build/base_cross2
signoff sim signoff/lna.toml step --corner tt --samples 0 --out build/base_step
signoff sim signoff/lna.toml iip3 wake --corner tt,ss_cold --samples 0 -j 2 --out build/base_tran
```

For each trial, `run.sp` and `cells.spice` of a run folder (`build/base_*/spec/BENCH/CORNER/`) were copied and edited, and `ngspice -b run.sp` ran in the copy's folder with the kit's `.spiceinit` and `set num_threads=1`. The figures were taken with `.venv/bin/python scripts/measure.py ac ac.dat`, `noise noise.dat --rs 50` and `sparam sparam.dat`, or `step`, `iip3` and `wake` as in `signoff/lna.toml`. The step run at ff_cold_bcs and the wake run at ss_cold put that corner's header in front of the tt deck. The copies of the unchanged core reproduce the figures of `signoff sim` exactly, except the ringing, which sits at the numerical floor and moved by 0.11 dB. The edits were these:

- Wiring: every capacitor of `cells.spice` on `outd`, `out`, `x`, `y` or `in` is scaled so that the part beyond the device strips' own share becomes a third (a half or all of it where stated). The strips keep 13.5 fF from `outd` to `y`, 19.4 fF from `in` to `x` and 23.5 fF on `out`, split between `out`-vdd and `out`-vss as the extraction splits it.
- Lc, LD2 and the transformer: the `xlc`, `xld2` and `xinput` lines of `lna_top` in `run.sp`, with rdc and cw scaled with the inductance as in the present coils (Lc 0.6 ohm and 2 fF a nH, LD2 1.04 ohm and 1.82 fF a nH, the transformer 1.03 ohm and 4 fF a nH).
- RG, RD2, RG2 and RD3: the rppd's width scaled inversely. An operating point of a lone rppd, 1 um long, gave 31.99, 99.78 and 79.87 ohm at widths scaled for 32, 100 and 80 ohm, and RD2 at the width for 330 ohm gave 328.4 ohm.
- M1 fingers: inner fingers (3 um) copied or dropped, with the `in`-`x` strip capacitance in proportion. The replica ratio stays, so the current follows the width.
- MP1, MP3, MR1 with MC1, MR3 with M3: the finger widths and junction areas scaled. CD3 and CC3: the MIM's sides scaled.
- Headroom: an operating point of the power deck at ss_cold, printing PSP's vds and vdss of one finger of each device. Noise shares: the control block of `design/noise_shares.sp` on the noise deck, read by `design/noise_shares.py`. The 40 GHz check: the sparam deck with `sp lin 1000 0.1e9 40e9`.

Each row gives tt gain / ripple / S11 / NF, ss_hot_low gain / NF, NF at ff_hot_low and ff_hot, and mu / S11 at ff_cold_bcs, in dB. A blank was not run. A row's change is relative to the row it names.

| # | Change | tt | ss_hot_low | ff_hot_low NF | ff_hot NF | ff_cold_bcs mu / S11 |
|---|---|---|---|---|---|---|
| 0 | none (the extracted core as drawn) | 12.97 / 7.0 / -9.9 / 3.96 | 10.63 / 4.94 | 4.52 | 4.33 | 1.47 / -8.4 |
| 1 | wiring to a third | 14.17 / 6.9 / -9.4 / 3.98 | 11.97 / 4.94 | 4.53 | 4.36 | 1.47 / -8.5 |
| 2 | 1 with LD2 9 nH | 15.22 / 4.4 / -9.5 / 4.25 | 12.86 / 5.27 | 4.87 | 4.66 |  |
| 3 | 1 with LD2 7 nH | 13.49 / 4.3 / -9.7 / 4.59 | 12.07 / 5.65 | 5.31 | 5.06 |  |
| 4 | 1 with LD2 5 nH | 11.56 / 4.2 / -9.9 / 4.98 | 10.31 / 6.09 | 5.83 | 5.53 |  |
| 5 | 1 with LD2 13 nH | 13.26 / 9.2 / -9.5 / 3.78 | 11.14 / 4.69 | 4.28 |  |  |
| 6 | 1 with LD2 15 nH | 12.51 / 11.2 / -10.1 / 3.62 | 10.43 / 4.62 | 4.13 |  |  |
| 7 | 1 with Lc 2 nH | 13.40 / 7.4 / -9.6 / 4.01 | 11.25 / 4.98 | 4.57 | 4.39 |  |
| 8 | 1 with Lc 1.5 nH | 13.05 / 7.6 / -9.8 / 4.03 | 10.90 / 5.00 | 4.58 | 4.41 |  |
| 9 | 1 with Lc 4 nH | 15.01 / 6.4 / -9.2 / 3.95 | 12.75 / 4.91 | 4.50 |  |  |
| 10 | 1 with RD2 240 ohm | 13.86 / 5.3 / -10.5 / 4.01 | 11.66 / 4.97 | 4.59 |  |  |
| 11 | 1 with RD2 300 ohm | 13.43 / 4.4 / -11.1 / 4.01 | 11.27 / 4.98 | 4.62 |  |  |
| 12 | 1 with RG 24 ohm | 14.25 / 6.9 / -9.6 / 3.81 | 12.07 / 4.77 | 4.37 |  | 0.33 |
| 13 | 1 with RG 16 ohm | 14.34 / 6.9 / -9.8 / 3.64 | 12.17 / 4.59 | 4.21 |  | -1.64 |
| 14 | 1 with RG 10 ohm | 14.40 / 6.9 / -9.9 / 3.50 | 12.24 / 4.45 | 4.08 |  | -2.06 |
| 15 | 1 with MP1 1.25 times wider (M1 at 1.25 times the current, same width) | 14.69 / 6.9 / -9.2 / 3.78 | 12.46 / 4.74 | 4.32 | 4.15 | -0.68 |
| 16 | 1 with MP1 1.5 times wider | 14.98 / 6.8 / -8.6 / 3.65 | 12.67 / 4.62 | 4.19 | 4.00 | -1.64 |
| 17 | 1 with M1 at 24 fingers (same density, 1.2 times the current) | 14.98 / 6.9 / -8.3 / 3.70 | 12.77 / 4.60 | 4.21 | 4.05 | 1.47 |
| 18 | 1 with M1 at 28 fingers | 15.57 / 6.8 / -6.7 / 3.50 | 13.32 / 4.36 | 3.98 | 3.83 | 1.47 |
| 19 | 18 with the replica MR1 and MC1 1.4 times wider (same current, lower density) | 14.48 / 7.0 / -8.7 / 3.86 | 12.20 / 4.77 | 4.36 | 4.18 | 1.47 |
| 20 | 1 with M1 at 16 fingers and MP1 1.25 times wider (same current, higher density) | 13.69 / 6.9 / -9.1 / 4.16 | 11.45 / 5.19 | 4.75 | 4.55 | 0.45 |
| 21 | 17 with RD2 240 ohm | 14.57 / 5.2 / -8.4 / 3.73 | 12.38 / 4.64 | 4.27 | 4.10 | 1.47 |
| 22 | 17 with RD2 300 ohm | 13.82 / 4.3 / -8.6 / 3.74 | 11.81 / 4.65 | 4.32 | 4.13 | 1.47 |
| 23 | 18 with RD2 240 ohm | 14.96 / 5.1 / -6.8 / 3.53 | 12.80 / 4.40 | 4.05 | 3.88 | 1.47 |
| 24 | 18 with RD2 300 ohm | 13.51 / 4.2 / -7.2 / 3.57 | 11.83 / 4.48 | 4.14 | 3.96 | 1.47 |
| 25 | 17 with MP3 1.5 times wider (M3 current up) | 14.89 / 7.1 / -8.3 / 3.70 | 12.69 / 4.61 | 4.21 | 4.06 | 1.47 |
| 26 | 17 with MP3 twice as wide | 14.99 / 6.9 / -8.3 / 3.69 | 12.71 / 4.60 | 4.21 | 4.05 | 1.47 |
| 27 | 18 with MP3 1.5 times wider | 15.47 / 7.0 / -6.6 / 3.51 | 13.23 / 4.37 | 3.99 | 3.84 | 1.47 |
| 28 | 18 with MP3 twice as wide | 15.58 / 6.9 / -6.9 / 3.49 | 13.26 / 4.36 | 3.98 | 3.83 | 1.47 |
| 29 | 17 with RD3 4 kohm | 14.93 / 7.0 / -8.3 / 3.71 |  |  |  |  |
| 30 | 17 with RD3 16 kohm | 15.13 / 6.4 / -8.7 / 3.68 |  |  |  |  |
| 31 | 17 with CD3 doubled | 14.96 / 7.0 / -8.3 / 3.70 |  |  |  |  |
| 32 | 17 with CD3 halved | 15.00 / 6.8 / -8.3 / 3.69 |  |  |  |  |
| 33 | 17 with CC3 doubled | 14.80 / 7.0 / -8.3 / 3.70 |  |  |  |  |
| 34 | 17 with M3 and its replica MR3 twice as wide | 14.47 / 7.4 / -8.2 / 3.72 |  |  |  |  |
| 35 | 17 with M3 and MR3 half as wide | 15.35 / 6.4 / -8.4 / 3.68 |  |  |  |  |
| 36 | 17 with MP3 at 0.6 of its width | 15.14 / 6.5 / -8.5 / 3.68 |  |  |  |  |
| 37 | 17 with MP3 twice as wide and RD3 4 kohm | 14.68 / 7.6 / -8.0 / 3.73 |  |  |  |  |
| 38 | 17 with MP3 three times as wide and RD3 2.7 kohm | 14.48 / 8.0 / -7.8 / 3.76 |  |  |  |  |
| 39 | 17 with Lc 2 nH | 14.07 / 7.4 / -8.7 / 3.73 |  |  |  |  |
| 40 | 17 with LD2 9 nH | 15.99 / 4.4 / -8.6 / 3.94 |  |  |  |  |
| 41 | 17 with the transformer at 2.5 nH | 14.77 / 6.9 / -8.0 / 4.00 | - / 4.95 |  |  |  |
| 42 | 17 with the transformer at 3.5 nH | 15.20 / 6.8 / -7.6 / 3.50 | - / 4.37 |  |  |  |
| 43 | 17 with k = 0.6 | 15.18 / 6.6 / -7.6 / 3.92 | - / 4.85 |  |  |  |
| 44 | 17 with k = 0.8 | 14.78 / 7.2 / -9.1 / 3.50 | - / 4.38 |  |  |  |
| 45 | 17 with Lc 4 nH | 15.97 / 6.3 / -7.9 / 3.66 | 13.66 / 4.56 | 4.17 |  | 1.47 |
| 46 | 17 with LD2 13 nH | 14.11 / 9.1 / -8.2 / 3.51 | 11.97 / 4.37 | 3.98 |  | 1.47 |
| 47 | 17 with MP1 1.1 times wider | 15.18 / 6.8 / -7.9 / 3.62 | 12.95 / 4.52 | 4.13 |  | 1.29 |
| 48 | 17 with RG 28 ohm | 15.04 / 6.9 / -8.3 / 3.61 | 12.84 / 4.51 | 4.12 |  | 1.47 |
| 49 | 1 with Lc 4 nH, RG 16 ohm | 15.17 / 6.4 / -9.5 / 3.61 | 12.95 / 4.55 | 4.17 | 3.98 | 1.47 |
| 50 | 49 with LD2 13 nH | 14.27 / 8.6 / -9.6 / 3.39 | 12.12 / 4.29 | 3.91 | 3.74 | 1.47 |
| 51 | 1 with Lc 5 nH, RG 16 ohm | 16.09 / 5.8 / -9.3 / 3.57 | 13.79 / 4.51 | 4.14 | 3.95 | 1.47 |
| 52 | 1 with Lc 5 nH, RG 10 ohm | 16.16 / 5.8 / -9.4 / 3.43 | 13.88 / 4.37 | 4.01 | 3.81 | 1.47 |
| 53 | 49 with M1 at 24 fingers | 16.20 / 6.2 / -7.8 / 3.29 | 13.95 / 4.17 | 3.81 | 3.64 | 1.47 |
| 54 | 1 with Lc 5 nH, RG 12 ohm, RD2 240 ohm | 15.84 / 4.1 / -10.2 / 3.51 | 13.54 / 4.45 | 4.11 | 3.90 | 1.47 |
| 55 | 54 with RD2 300 ohm | 15.42 / 3.1 / -10.4 / 3.51 | 13.16 / 4.45 | 4.14 | 3.92 | 1.47 |
| 56 | 54 with LD2 12 nH | 15.46 / 5.1 / -10.1 / 3.42 | 13.21 / 4.34 | 3.99 | 3.80 | 1.47 |
| 57 | 55 with LD2 12 nH | 15.13 / 3.9 / -10.3 / 3.44 | 12.91 / 4.37 | 4.04 | 3.83 | 1.47 |
| 58 | 54 with Lc 6 nH | 16.84 / 3.5 / -10.0 / 3.48 | 14.42 / 4.41 | 4.07 | 3.87 | 1.47 |
| 59 | 54 with M1 at 22 fingers | 16.44 / 3.9 / -8.7 / 3.33 | 14.11 / 4.24 | 3.91 | 3.71 | 1.47 |
| 60 | 55 with LD2 13 nH | 14.81 / 4.7 / -10.2 / 3.37 | 12.64 / 4.28 | 3.95 | 3.75 | 1.47 |
| 61 | 57 with Lc 4.5 nH, M1 at 22 fingers | 15.09 / 4.1 / -9.0 / 3.29 | 12.95 / 4.18 | 3.87 | 3.67 | 1.47 |
| 62 | 57 with RG 8 ohm (A) | 15.17 / 3.9 / -10.2 / 3.34 | 12.97 / 4.27 | 3.95 | 3.74 | 1.47 / -7.5 |
| 63 | 62 with LD2 13 nH | 14.86 / 4.7 / -10.2 / 3.27 | 12.70 / 4.18 | 3.85 | 3.65 | 1.47 |
| 64 | 60 with Lc 5.5 nH | 15.33 / 4.4 / -10.1 / 3.35 | 13.09 / 4.26 | 3.93 | 3.74 | 1.47 |
| 65 | 62 with M1 at 22 fingers | 15.68 / 3.7 / -8.8 / 3.17 | 13.49 / 4.06 | 3.76 | 3.55 | 1.47 |
| 66 | 65 with Lc 4.5 nH | 15.14 / 4.1 / -8.9 / 3.19 | 13.02 / 4.08 | 3.78 | 3.57 | 1.47 |
| 67 | 1 with Lc 4.5 nH, LD2 13 nH, RG 12 ohm, RD2 300 ohm, M1 at 21 fingers | 14.57 / 5.0 / -9.6 / 3.30 | 12.46 / 4.20 | 3.87 | 3.67 | 1.47 |
| 68 | 1 with Lc 5 nH, LD2 12.5 nH, RG 10 ohm, RD2 300 ohm, M1 at 21 fingers (B) | 15.26 / 4.2 / -9.5 / 3.27 | 13.08 / 4.17 | 3.85 | 3.65 | 1.47 |
| 69 | 1 with Lc 5.5 nH, LD2 12 nH, RG 10 ohm, RD2 300 ohm | 15.66 / 3.6 / -10.1 / 3.38 | 13.39 / 4.30 | 3.98 | 3.77 | 1.47 |
| 70 | 62 with Lc 4.5 nH | 14.68 / 4.3 / -10.3 / 3.36 | 12.53 / 4.28 | 3.96 |  | 1.47 / -7.8 |
| 71 | 62 with Lc 4.25 nH | 14.45 / 4.4 / -10.4 / 3.36 | 12.31 / 4.29 | 3.97 |  | 0.49 / -7.9 |
| 72 | 62 with RG 12 ohm | 15.13 / 3.9 / -10.3 / 3.44 | 12.91 / 4.37 | 4.04 |  | 1.47 / -7.6 |
| 73 | 72 with Lc 4.25 nH | 14.40 / 4.5 / -10.5 / 3.46 | 12.26 / 4.39 | 4.06 |  | 1.47 / -7.9 |
| 74 | 62 with RD2 330 ohm | 14.92 / 3.5 / -10.3 / 3.35 | 12.77 / 4.28 | 3.97 |  | 1.47 / -7.6 |
| 75 | 62 with the wiring at half, not a third | 14.98 / 3.9 / -10.2 / 3.34 | 12.73 / 4.27 | 3.95 |  | 1.47 / -7.5 |
| 76 | 62 on the present wiring | 14.46 / 3.7 / -10.0 / 3.34 | 12.05 / 4.29 | 3.95 |  | 1.47 / -7.3 |
| 77 | 62 with LD2 12.5 nH, RD2 330 ohm (A2) | 14.78 / 3.9 / -10.3 / 3.32 | 12.65 / 4.24 | 3.93 | 3.72 | 1.47 / -7.6 |
| 78 | 77 with Lc 5.5 nH | 15.29 / 3.5 / -10.2 / 3.30 | 13.11 / 4.22 | 3.91 |  | 1.47 / -7.4 |
| 79 | 62 with LD2 13 nH, RD2 360 ohm | 14.29 / 3.9 / -10.4 / 3.30 | 12.30 / 4.22 | 3.92 |  | 1.47 / -7.7 |
| 80 | 1 with Lc 5.5 nH, LD2 13 nH, RD2 330 ohm, RG 10 ohm (A5) | 15.13 / 3.9 / -10.2 / 3.32 | 12.96 / 4.23 | 3.92 | 3.71 | 1.47 / -7.4 |
| 81 | 80 with RG 32 ohm | 14.89 / 4.0 / -9.9 / 3.82 | 12.65 / 4.74 | 4.39 | 4.20 | 1.47 / -7.3 |
| 82 | 80 on the present wiring | 14.57 / 3.5 / -9.9 / 3.32 | 12.13 / 4.26 | 3.93 | 3.71 | 1.47 / -7.0 |
| 83 | 1 with RG 16 ohm, RG2 250 ohm | 13.89 / 7.4 / -9.5 / 3.66 | 11.66 / 4.63 | 4.23 | 4.04 | 1.47 / -8.5 |
| 84 | 1 with RG 12 ohm, RG2 400 ohm | 13.47 / 7.7 / -9.4 / 3.60 | 11.20 / 4.58 | 4.17 | 3.97 | 1.47 / -8.6 |

The stability map above adds 60 runs of the sparam deck at ff_cold_bcs. Further sparam runs at ff_cold_bcs found mu 1.47 for RG of 26 to 30 ohm at Lc 3 nH, 1.47 for MP1 1.05 and 1.1 times wider, 1.60 at 9.3 GHz for M1 at 24 fingers with RG 28 ohm and 0.30 with RG 26 ohm, and for RG / RG2 / Lc of 24 / 82 / 2, 24 / 150 / 3, 24 / 250 / 3, 20 / 250 / 2, 20 / 150 / 3, 16 / 150 / 3, 16 / 250 / 3, 16 / 150 / 4, 12 / 250 / 4, 20 / 82 / 4 and 16 / 82 / 4 (ohm, ohm, nH) mu of -1.76, 1.47, 1.47, 0.34, 1.47, -0.51, 1.47, 1.47, 1.47, 1.47 and 1.47. The 40 GHz deck at 1000 points gave mu of 1.207 and 1.183 at ff_cold_bcs and ff_hot (least at 40 GHz, no dip) for trials 52 and 49 as well. The noise shares of trial 17 at ss_hot_low and 3.1 GHz give F - 1 of 1.88, with M1 at 0.50 against 0.73 in trial 1, RG 0.45 and RD2 0.37.

## Not run

None of these values was run on the netlist with wire resistance (`make wiring`), on the high-resistance extraction, with mismatch samples, or through the power-down, model and crossing benches other than those named above. The wiring cut is a scaling of today's extracted capacitance, not an extraction of a drawing, and the x and y capacitance of the real straps sets where the Lc edge of the stability map falls. Lc at 5.5 nH and LD2 at 13 nH keep the Q of 10 of the present coil model, and the coils' area was not estimated.
