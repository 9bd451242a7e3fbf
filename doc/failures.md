# Design failures

Short notes on what went wrong while the amplifier was designed, why, and what was done about it. Figures are from schematic runs at tt, each named in its note, unless a note says otherwise. Runs on earlier sizings can't be repeated on the present circuit.

## Feedback turned against the match above 5 GHz

The first sizing used a wide M1 (about 160 um) and let the feedback carry most of the match. The gain from `in` to `outd` lagged by 90 to 125 degrees at 5 to 6 GHz (the gate network of the transformer, the pole at `x` and the LD2 peaking each added to it), so the current that M3 returned was no longer in phase and added input conductance instead of removing it. S11 was -6 dB at 6 GHz and NF near 7 dB (`ac` and `noise` benches on that sizing).

Fix: M1 came down to 80 um, Lc to 0.3 nH and LD2 to 5 nH so that the lag stays small in the lower half of the band, and M3 drives the extender RD3 with CD3 across it. The feedback now takes the mid-band input resistance from 27.4 ohm to 45.6 ohm (the `feedback` design run).

## Gate resistance of the kit's RF transistor

With `rfmode=1` the kit's card adds about 40 ohm of gate resistance to each device, whatever its finger count. A single 80 um M1 then gave 0.47 of F - 1 in gate-resistance noise alone (`noise_shares` design run).

Fix: M1 is five devices in parallel (`m=5`), which brings that part down to about 8 ohm (40 ohm over five devices, by calculation).

## Replica noise on the sink's gate

A 1:16 replica diode driving `vbn` with nothing else on the node put 16 times its own noise current into `out`, and the follower sink alone took a third of the output noise (`noise_shares` design run).

Fix: every bias node that reaches a gate directly carries an RC filter and decoupling.

## RC snubber on the gate

An RC snubber from `g1` to `vb1` damped the gate resonance well but cost 0.47 of F - 1 at 6 GHz, more than the series resistor (`noise_shares` design run).

Fix: the snubber was removed. The series gate resistor RG (27 ohm) and the device's own gate resistance keep mu above 1.1 to 40 GHz (1.16 in the `stability` design run).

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

The first cut gives NF of 5.04 dB at tt and 5.67 dB at ff_hot against the 4.5 dB row (`signoff run signoff/lna.toml`, schematic). In the `noise_shares` design run the largest shares of F - 1 at 3.1 GHz are RD2 with its loop term (0.63), M1 (0.52), the follower's M4 and M5 (0.39) and RG (0.28), and at 6 GHz M2 adds 0.39. Lowering RG to 15 ohm gave 4.8 dB but S11 of -6.5 dB, and raising RD2 to 300 ohm lost gain at 6 GHz (`noise` and `ac` benches at tt with an ideal bias stand-in used only for these trials). The row stays in `signoff/pending` until the corner work takes it up.
