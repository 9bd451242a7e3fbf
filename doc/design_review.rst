Design review of the architecture
=================================

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below was worked through a concrete
failing case. The table gives the fix that the design carries and the bench,
run or test that covers it. Benches are in ``benches/`` and run by
``signoff run signoff/lna.toml``; design runs are in ``design/`` and run by
``make design``. Figures in the failing cases are hand calculations on the
plan, and figures of the fixes name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The secondary's leakage inductance resonates with the gate capacitance
       of M1 near 10 GHz. Above it the gate swings in phase with the source,
       the input conductance turns negative and mu falls below 1.
     - serious
     - Series gate resistor RG (27 ohm) in ``lna_cg``, and M1 as five
       parallel devices so the kit's per-device gate resistance does not
       dominate the noise. No RC snubber: it cost 0.47 of F - 1 at 6 GHz
       (``noise_shares`` design run, schematic, tt).
     - ``sparam`` bench (mu from 0.1 to 20 GHz at every corner),
       ``stability`` design run (mu and the least input resistance to
       40 GHz), ``step`` bench
   * - 2
     - The load noise returns through the feedback loop, so the RD2 share of
       F - 1 is several times the open-loop figure and NF misses 4.5 dB.
     - serious
     - Each share is measured by device at both band edges. The first cut
       still misses the row (see ``signoff/pending``); the bleed source at
       ``y`` is the next step.
     - ``noise`` bench at every corner, ``noise_shares`` design run
   * - 3
     - With RD3 of several kilo-ohms and 0.4 mA, M3 would need gm/Id near 40,
       doubling the capacitance at ``outd`` and dropping IIP3 to -24 dBm.
     - serious
     - M3 is 7.5 um / 0.2 um at 0.40 mA (gm/Id near 10), biased from the same
       reference as M1, with RD3 of 2 kohm and CD3 of 18 fF.
     - ``ac`` bench (S11) at every corner and in 20 mismatch samples,
       ``iip3`` bench
   * - 4
     - An .sp analysis loads ``out`` with 50 ohm at DC too, so the follower's
       bias moves and gain reads about 6 dB low.
     - serious
     - Gain and S11 come from an .ac run with 150 fF alone on ``out``. The
       ``sparam`` bench has a DC block on port 2 and keeps the 150 fF.
     - ``ac`` and ``sparam`` benches; ``tests/test_measure.py`` holds S11
       and mu against known networks
   * - 5
     - A 10 ns sleep leaves the one-shot's delayed enable high, so BOOST does
       not fire and the bias recharges slowly.
     - serious
     - The one-shot's delay node is discharged within 2 ns whenever EN is
       low.
     - ``wake`` bench: second enable after a 10 ns gap, t_ready_ns is the
       worse of the two
   * - 6
     - With its path open, an ideal bench current source drives ``iref`` to
       gmin-limited volts, or a PMOS return makes the power-down current
       negative.
     - serious
     - Every bench feeds ``iref`` from a PMOS mirror output on vdd
       (``benches/fixture.spice``); ``pd`` prints the positive current drawn
       from vdd.
     - ``pd`` bench, ``wake`` bench
   * - 7
     - A missing power-down switch on the follower's sink raises the
       leakage by only 40 nA, so that planted fault would not be caught.
     - serious
     - The planted fault is the IREF path switch stuck closed, which moves
       the power-down current by tens of microamps.
     - ``[[fault]]`` on ``pd_current``, listed in ``signoff/pending`` until
       the power-down row is met
   * - 8
     - The wake budget left out the mirror restart and the swing of the
       follower's coupling capacitor, which alone took about 19 ns.
     - serious
     - Each AC coupling is at most 5 ns (CC3 0.6 pF with 8 kohm, CC4 0.5 pF
       with 10 kohm). BOOST recharges the bias nodes.
     - ``wake`` bench at every corner
   * - 9
     - The primary's DC resistance lifts ``in`` by about 9 mV, so M1 and M3
       run low if their replicas sit at 0 V.
     - moderate
     - The coil models state their DC resistance (4.7 ohm on each winding),
       and the replicas of M1 and M3 carry a scaled copy in their sources.
     - ``power`` bench, ``ac`` bench, ``tests/test_circuit.py`` (stated DC
       resistance)
   * - 10
     - At ss_cold the follower's gate bias leaves about 0.1 V for its sink,
       and the loss into 150 fF is near 3.1 dB.
     - moderate
     - ``out`` sits at 0.15 to 0.45 V and vb4 at most vdd - 0.2 V.
     - ``power`` bench (prints the DC level of ``out`` at every corner)
   * - 11
     - Run in series, the benches take 25 to 30 minutes.
     - moderate
     - signoff runs benches side by side. The wake transient is 150 ns and
       saves only ``out`` and ``en``; the three IIP3 levels share one run.
     - CI duration
   * - 12
     - A stable circuit can fail the ringing row, because the AC couplings
       turn the input pulse into a slow tail of about -30 dB.
     - moderate
     - ``ringing_db`` counts only the output's content above 1 GHz, and the
       wake envelope is the 5 GHz component taken cycle by cycle.
     - ``step`` and ``wake`` benches; ``tests/test_measure.py`` has a
       5 ns tail and a sustained 5 GHz ring

Second round: layout, faults and measurements
---------------------------------------------

The plan's crossings, layout and model sections were reviewed before the
corner work, by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Once ``lna_core`` has a layout every bench simulates the extracted
       netlist, so a fault patched into ``lna_bias.sch`` alone changes
       nothing that is simulated, or breaks LVS.
     - serious
     - The two bias faults patch the schematic and the layout script with
       the same slip, and their ``build`` remakes the netlists and the GDS.
       The layout fault is a ``[[fault]]`` of ``signoff/lna_core.toml``,
       where LVS runs.
     - the ``iref_switch``, ``oneshot_capacitor`` and ``layout_mirror``
       faults of ``signoff run``
   * - 14
     - Without BOOST the first wake segment at ss_cold ends unsettled, and
       the measurement raised an error instead of giving a figure.
     - serious
     - A segment that ends unsettled gives its length as ``t_ready_ns``
       with a note that it is a lower bound. The first segment lasts
       70 ns, and the deck 150 ns, to hold CI within its 30 minutes.
     - ``wake`` and ``wakestep`` benches, ``oneshot_capacitor`` fault,
       ``tests/test_measure.py`` (an envelope that never settles)
   * - 15
     - The wake energy was missing from the model. During BOOST the supply
       draws a few mA over its enabled current for about 14 ns, so a model
       that only switches between the enabled and power-down currents reads
       the frame power low, and at 1 % of a 1 us frame the listening window
       (10 ns) is shorter than the wake time.
     - serious
     - The model's supply current carries a rectangular pulse from two ddt
       states of ``en``, with its charge and length fitted to the charge
       that the transistors draw past the gain fraction during the wake.
       The frame raises EN one wake time before each listening window and
       counts that time.
     - ``model`` bench (fitted charge printed as a note),
       ``tests/test_model_fit.py`` (a known pulse), ``make frame``
   * - 16
     - With white input noise alone the two band edges give one equation,
       and an exact solve can need a negative density.
     - serious
     - Non-negative least squares over the whole band, with white,
       f-squared and low-pass shaped sources at the input (the shaped ones
       through noiseless ddt branches). The worst NF error is printed as
       ``nf_error_db`` beside the gain error.
     - ``model`` bench, ``tests/test_model_fit.py`` (known densities
       recovered, a factor under 1 refused)
   * - 19
     - A comparison on a shared source would hide an input error of the
       model.
     - moderate
     - The comparison deck gives the model and the transistors each its
       own 50 ohm source resistor and 80 fF pad, so each gain includes its
       own match, and the gain target of the fit is taken from the source
       through the model's own input.
     - ``model`` bench (``compare`` deck)
   * - 
     - ngspice has no periodic noise analysis, and its devices are silent in
       transient, so the noise of the duty-cycled amplifier over a frame
       can't be simulated.
     - moderate
     - The frame noise is an estimate from the model's ``.noise`` (worst
       over the band), with the excess over 1 scaled by the gain fraction
       in the listening window, and says so.
     - ``make frame``
   * - 17
     - Extraction removes most of the RF card's gate resistance, which is
       lumped at about 40 ohm into each multi-finger device, and adds gate
       capacitance. The gate resonance moves down and S11 at 6 GHz loses
       margin.
     - serious
     - RG is chosen on finger-by-finger devices. The same effect made the
       cascode and the follower unstable near 12 GHz (see the third
       round), so M2 and M4 have series gate resistors too.
     - ``sparam`` and ``ac`` benches on the extracted core, ``stability``
       and ``noise_shares`` design runs on the extracted core
   * - 18
     - At -45 dBm the IM3 product sits near the simulator's numerical floor,
       and at -25 dBm the fundamental already compresses, so the two
       intercepts disagree.
     - moderate
     - Three levels (-45, -40 and -35 dBm). The measurement checks that the
       fundamental grows 1 dB/dB within 0.2 and IM3 3 dB/dB within 0.3, and
       that IM3 stands 40 dB over the floor, and fails otherwise.
     - ``iip3`` bench, ``tests/test_measure.py`` (a known cubic and the
       failing slopes)
   * - 
     - The match at 6 GHz against the noise at 3.1 GHz. More gm in M1 lowers
       the noise but raises the gate boost near 6 GHz, where the gain to
       ``outd`` also lags, so M3 stops cancelling conductance there.
     - serious
     - A smaller M1, a 3 nH transformer, a weak saturated M3 and a mostly
       inductive drain load. The five sizing attempts are in
       ``doc/failures.md``.
     - ``ac`` and ``noise`` benches at every corner, crossings
   * - 
     - M1 and M2 headroom at ss_cold: M1 had 87 mV over Vdsat in the first
       cut and 34 mV in the first trial with more current.
     - serious
     - vb2 is set close to the supply and M2 has spare headroom, so M1
       keeps about 90 mV over Vdsat at ss_cold.
     - operating points of the ``power`` bench at ss_cold, crossings at
       1.08 V

Third round: the closed sizes and the new gate resistors
--------------------------------------------------------

The sizes that close noise and match, and the two gate resistors they added
(RG2 on the cascode, RG4 on the follower), were reviewed by one reviewer who
saw only the specification and the changed part of the plan, by reading and
hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The noise figure at ss, 85 C and 1.08 V reads 4.81 dB in the trial on
       finger-by-finger devices, over the 4.5 dB row, and the plan neither
       mends nor lists it.
     - serious
     - Not mended. Temperature and the slow devices at a fixed bias current
       take gm1 down together, and more M1 current costs stability at the
       fast cold corner. The case is listed in ``signoff/pending`` with its
       figure.
     - ``make crossings`` (``doc/crossings.md``)
   * - 21
     - RG2 and RG4 were rsil, whose value falls by about a third at -40 C with
       bcs passives, back to where the cascode was unstable. The fast corner
       at -40 C was not run.
     - serious
     - The three gate resistors are rppd, whose value hardly moves with
       temperature. The crossing ff, -40 C, 1.32 V, bcs was added; on the
       extracted core it oscillated near 11.5 GHz until RG2 went to 82 ohm
       and RG4 to 37 ohm, with Lc at 2 nH.
     - ``sparam`` at the ``ff_cold_bcs`` crossing
   * - 22
     - The margins depend on how extraction writes the RF devices (finger by
       finger, with or without the RF card), not only on the drawing.
     - serious
     - signoff simulates the extracted RF devices finger by finger with
       ``rfmode=1``, as the trial assumed. Every binding row is judged on
       that netlist.
     - ``signoff run signoff/lna.toml``
   * - 23
     - The gain at 6 GHz falls about 1 dB for each 10 fF on ``outd``, and the
       margin covered only about 23 fF of layout capacitance.
     - moderate
     - On the first drawing ``outd`` carried 37 fF, 19 fF of it to ``y``
       between the strips of M2, and ``out`` 54 fF. Lc and LD2, which lie
       outside the core, were set again on the extracted core, last for the
       wide wiring of the present drawing (Lc 3 nH, LD2 11 nH).
     - ``ac`` bench on the extracted core
   * - 24
     - The PMOS source of the vb2 replica leg is out of saturation, so M1's
       headroom at ss_cold follows the on-chip supply one for one.
     - minor
     - Kept from the first cut. M1 keeps about 90 mV over Vdsat at
       ss_cold. A run at a supply under 1.08 V was not made.
     - ``power`` bench operating point at ss_cold, crossings at 1.08 V
   * - 25
     - The stretch rows are missed, though the change was called closed for
       noise and match.
     - minor
     - Both are printed as missed in the results.
     - ``signoff run``, ``README.md``
   * - 26
     - The coupling time constants ignore the gate capacitance and the
       resistor corners. At wcs and -40 C they reach about 11 and 8 ns.
     - minor
     - No row fails. The wake time at ss_cold is measured, not budgeted.
     - ``wake`` bench at every corner

Fourth round: the RF drawing and the gain step
----------------------------------------------

The rewritten layout plan (two regions, straps, wiring budgets, sign-off with
wire resistance) and the plan of the gain step were reviewed by one reviewer
who saw only the specification, the plan and the built design, by hand and by
short trial runs on copies of the extracted core. Findings 28 and 31 belong to
the gain step and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - NF at ff_hot read 4.33 dB with capacitance only. Allowances of 0.2 dB
       for the wiring and 0.1 dB for the gain step would take it past 4.5 dB,
       and signoff's rc netlist uses typical sheet resistances at every
       corner, while the kit's high-resistance style is 17 to 32 % higher.
     - serious
     - The drawing is judged on the rc netlist against the locked rows, with
       NF at ff_hot aimed at 4.45 dB or less. It reads 3.92 dB
       (``signoff run signoff/lna_core.toml``). The wiring's share was run
       once on Magic's high-resistance style at ff_hot (``make wiring-hr``,
       figures in ``doc/layout.md``).
     - ``nf_core`` in ``signoff/lna_core.toml`` (rc), ``make wiring-hr``
   * - 28
     - A change of setting while enabled drags vb2 down, because the gate
       lines that switch on bring their uncharged decoupling onto it, and
       vb2 recovers only through its filter (28 ns at ss_cold). A trial
       from full to the lowest setting left vb2 150 mV low after 60 ns.
     - serious
     - The setting change detector in ``lna_bias`` fires the one-shot on
       every edge of ``gs1`` or ``gs0`` while EN is high, as on EN's rising
       edge, so the boosted mirror and the shorted filters recharge vb2.
       The gate lines' decoupling is 0.80 pF in all. At ss_cold the gain
       settles within 1 dB in 35.2 ns after 00 to 11 and 36.0 ns back
       (``signoff sim signoff/lna.toml gainchange`` on e2d545d, extracted
       with capacitance only), and the wake in setting 11 takes 22.4 /
       29.8 / 18.6 ns at tt / ss_cold / ff_hot (``.ci/run`` on f94ac73).
     - ``setting_change`` (``gainchange`` bench, 00 to 11 and back while
       enabled, at ss_cold) and ``wake_step`` (``wakestep`` bench, wake in
       setting 11, at every corner) in ``signoff run signoff/lna.toml``
   * - 29
     - The capacitance budgets of the wiring table were below what the
       devices' own strips give (M2 13.5 fF from ``outd`` to ``y``, M4 and
       M5 23.5 fF on ``out``, M1 19.4 fF from ``in`` to ``x``).
     - moderate
     - Each capacitance in the wiring table is taken beyond the same
       generated device extracted alone. The device-alone figures are
       reproduced within 0.05 fF.
     - the wiring table in ``doc/layout.md`` (``make wiring-table``)
   * - 30
     - Resistance "from the pin to every device terminal" takes in each
       finger's contacts, so one finger alone breaks a 1 ohm budget, and the
       costly nets (vb2 with M2's gate, the supplies) had no row.
     - moderate
     - Each row is the net's effective resistance with every finger of a
       device in parallel, by a DC solve on the rc netlist, beside the dB
       that shorting the net's wires gives back. Rows were added for vb2
       with RG2, g3, g4 and vdd. Most rows stay over their ohm budget
       (M3's single finger, the supply pins at the bottom edge), but all
       the table's nets shorted at once give back only about 0.6 dB of gain
       and 0.2 dB of NF.
     - the wiring table in ``doc/layout.md``
   * - 31
     - Equal units do not give equal steps: the off groups and the dump
       twins still load ``y``, so the lowest setting read 1.18 dB short of
       -18 dB at 5 GHz in a trial.
     - moderate
     - The group widths are trimmed (a 4.3 um, b 5.0 um, c 9.92 um, d
       22.8 um, each twin as its group) to centre each step between
       ss_cold and ff_hot; the steps at 3.1 and 6 GHz are printed beside
       the rows, and the model is fitted in each setting. The steps read
       -6.12 / -12.14 / -18.16 dB at tt, -6.41 / -12.47 / -18.51 dB at
       ss_cold and -5.72 / -11.69 / -17.67 dB at ff_hot
       (``signoff sim signoff/lna.toml gainstep`` on e2d545d, extracted
       with capacitance only).
     - ``step_6db``, ``step_12db``, ``step_18db``, ``s11_settings`` and
       ``mu_settings`` (``gainstep`` and ``gainstep_sp`` benches, every
       corner) in ``signoff run signoff/lna.toml``, the ``model`` bench
   * - –
     - vb2 followed vdd: S11 -6.08 dB at tt, 1.32 V, -40 C; NF 4.56 dB at
       tt, 1.08 V, 85 C (rc).
     - moderate
     - PMOS clamp on both vb2 legs, gated by vb3. Two crossings stay open
       (``signoff/pending``).
     - ``make crossings``
