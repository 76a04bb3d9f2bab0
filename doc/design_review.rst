Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan,
later a second time from the plan alone, and again before the power-down mode and the drawn bias
block were designed. Each finding below names its failing case, its
severity, the fix that the design took and the test or run that covers it. Runs named
``make review-*`` and ``make crossings`` write their results to ``doc/runs/``. A figure from
CI's signoff run comes from the extracted macro, the drawn top with the core and the bias
block in it, as one flat netlist. The
``make review-stages`` and ``make review-headroom`` runs use the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Stage headroom was sized at the corner with the most margin. With the constant-gm law the
       load drop is largest at 85 C, 1.08 V, code 15 and bcs rppd, where M1 would leave
       saturation.
     - high
     - M1's DC is fed through the coil L3, so its load resistor takes no headroom, and stage 2's
       load is 20 ohm in series with LP. The corner ff_hot keeps the low-headroom case as a row.
     - Every row at ff_hot and ss_hot. ``make review-headroom`` gives VDS - VDSAT of M1 and M2 at
       ss and ff, bcs and wcs, code 15 hot and code 0 cold, at 1.08 V. The least is 0.30 V, for
       M1, against the rule of 0.15 V.
   * - 2
     - The gain split did not reach 10 dB at ss_hot with 4 mA a stage and a 92 ohm load.
     - high
     - Stage 1 carries 5.5 mA and stage 2 5.2 mA at ss_hot, with a 383 ohm load on stage 1 beside
       L3 and shunt peaking on stage 2.
     - s21_band at every corner (11.23 dB at ss_cold in CI's signoff run). ``make review-stages``
       gives 15.0 dB and 12.1 dB for stage 1 and 0.5 dB and 1.8 dB for stage 2 at 3.5 and
       9.5 GHz at ss_hot, with S21 of 16.9 and 14.3 dB.
   * - 3
     - The noise budget did not close at ss_hot.
     - high
     - The larger stage-1 current of finding 2.
     - nf_band at every corner (3.76 dB at ss_hot in CI's signoff run). ``make review-stages``
       gives the NF at the stage-1 output and at rfout. Stage 2 adds 6 % of the added noise at
       3.5 GHz and 17 % at 9.5 GHz.
   * - 4
     - The trim reading follows rppd while the gain error follows the transistors, and the
       table was judged on its own three points.
     - high
     - The table is a least-squares line of best code against reading over fifteen points. A
       reading from an NMOS sense leg alone tripped the identification rule on 37 pairs, since it
       could not see rppd, so the test-mode reading gained legs that follow the PMOS and rppd
       (see the second review, case 1).
     - trim and trim_mismatch. ``make review-trim`` gives reading, best code and the error before
       and after trim at the fifteen points of the extracted core. No pair trips the rule, the
       worst fit residual is 0.84 codes and the worst error after trim 0.23 dB.
   * - 5
     - A bias leg stacked a PMOS VSG, an NMOS VGS and a switch, 1.30 V against 1.08 V.
     - high
     - The DAC legs are switched in their PMOS gate lines, so a DAC output is the mirror diode's
       VGS and one PMOS VDSAT. Each beta-multiplier branch is one PMOS VSG, one NMOS VDSAT and
       I R.
     - startup at ss_cold. ``make review-headroom`` gives VDS - VDSAT of both reference branches
       and both fixed DAC legs at codes 0 and 15, cold and hot, at 1.08 V. The least is 0.06 V,
       in the ib2 leg, which stays in saturation.
   * - 6
     - The start-up row could not see a half start or a start-up leg that never releases.
     - medium
     - The startup bench prints the start-up leg's current and the reference current against a
       ramp ten times slower.
     - Project rows startup_leg (at most 1 % of the reference) and startup_reference (within 2 %),
       at every corner, cold and hot.
   * - 7
     - The NF bench counted the output termination's noise.
     - low
     - Both terminations are noiseless, and perwa.rf adds the source's noise at 290 K.
     - ``tests/test_rf.py``: a 6 dB resistive pad at 290 K reads 6.02 dB.
   * - 8
     - A low-frequency sweep from rfin to rfout misses the in-band circuit, so the cubic term
       would be wrong.
     - low
     - The model takes its cubic term from DC sweeps of each stage's gate and drain, mixed
       through the same corner's small-signal runs at the tones, their difference and their
       sums (design notes, Cubic term from low-frequency sweeps).
     - iip3_model (-7.35 dBm at ff_hot, the lowest, in CI's signoff run). ``make twotone`` runs two
       tones about 4, 6 and 9 GHz on the extracted macro at the five corners, and the model lies
       0.08 to 0.53 dB above the transistors at each.
   * - 9
     - The worst power case and the corner with the most current were wrong.
     - low
     - The power row is judged at the mid-scale code at tt.
     - power (14.3 mW at tt in CI's signoff run). ``make review-power`` gives the power at
       code 15 and at the hot, fast, high-supply case, which the datasheet tabulates.

Second review
-------------

The second review worked two cases through the plan by reading alone. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The mid-code supply current follows rppd and the constant-gm law, not the transistors that
       set the gain error, and no sense leg fits in the 16 mW budget. The trim row alone tests
       the corners where the two spreads move together.
     - high
     - A static test pin turns both stage currents off and three sense legs on, so the reading
       is the sense legs' alone: an NMOS of the amplifier length, a PMOS (its corner moves the
       reference current) and an rppd resistor. Their weights were fitted to the fifteen points.
     - Project row trim_points: the committed table at all fifteen points, at most 1.0 dB after
       trim (0.10 dB in CI's signoff run). ``make review-trim`` records the points.
   * - 2
     - K and \|delta\| can pass while the amplifier has a growing internal mode, which the AC runs
       and the slow start-up transient do not show.
     - high
     - No change to the circuit was needed.
     - Project row ringing: at every corner and codes 0, 8 and 15 a 40 ps pulse is applied at
       rfin with 50 ohm terminations, and the output peak 7 to 8 ns later must be below 1 % of
       the first peak. The largest share in CI's signoff run is 1.1e-5, at ss_cold.

Review of the first circuit
---------------------------

The first circuit was reviewed by reading its netlists and rerunning its benches on a clean
clone. Its findings are numbered on from the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The S21 margin was thin before extraction, 11.51 dB at ss_cold on the schematic with
       15 fF estimated wire loads. The drawn core adds its wiring and the plates of four large
       MIM blocks.
     - high
     - The core is drawn and every row of the macro is judged on its extraction. The first
       drawn core gave 10.24 dB at ss_cold. Runs of the sp bench there on the schematic, on the
       extraction without its wiring capacitors and on the whole extraction put 1.1 dB of the
       2.0 dB lost on the extraction's finger-by-finger devices and 0.9 dB on the wiring.
       Stage 2 now takes the same bias current as stage 1, 30 % more than before, which gave
       0.9 dB for about 1.2 mW at tt.
     - s21_band and core_s21_band on the extracted core at every corner (11.23 dB at ss_cold in CI's
       signoff run of the macro). ``make crossings`` runs the sp bench on the extracted macro at
       the crossings.
   * - 11
     - A 16 nH stage-1 feed drawn as a spiral resonates near 5 GHz, and 63 fF across it lowered
       S21 at fs, -40 C, 1.08 V, wcs from 11.58 to 10.52 dB.
     - medium
     - Each coil has a geometry that the kit's inductor generator draws: octagonal spirals on
       TopMetal2 with 2.1 um spacing. The feed is 12 turns of 2 um, 115 um inside, 16.0 nH by
       the modified Wheeler expression (Mohan et al., Simple Accurate Expressions for Planar
       Spiral Inductances, Sec. II-A). Its oxide capacitance (Yue and Wong, Physical Modeling
       of Spiral Inductors on Silicon, Sec. II) is 41.8 fF, half at each end, which puts its
       self-resonance near 8.6 GHz. Above it the feed adds about 21 fF at stage 1's drain beside
       RL1, which sets the load, so a feed without resonance in the band is not needed. The
       geometries first stated gave twice the expression's inductance (design notes, Coil
       geometries at half their inductance).
     - Project row s21_band_coil_capacitance: the sp bench at every corner with every coil's
       estimated capacitance, lowest S21 at least 10 dB (10.95 dB at ss_cold in CI's signoff
       run).
   * - 12
     - Mb1 and Mb2 were single fingers mirroring 24-finger stages, so one small device's
       mismatch set each stage current.
     - medium
     - Two fingers of the stage finger each, with twice the DAC current. Over the trim bench's
       ten mismatch samples at tt the worst error after trim fell from 0.51 to 0.28 dB with the
       same seeds on the schematic. Four fingers gave 0.26 dB, so two were kept. Each diode is
       drawn in its stage's row, with dummy fingers at both ends and between it and the stage.
     - trim_mismatch (0.27 dB on the extracted macro in CI's signoff run) and ``make
       trim-mismatch-crossings`` (0.38 dB over ten samples each at sf and fs).
   * - 13
     - With PDK_ROOT unset the trim and review scripts fell back to a fixed kit path.
     - low
     - The kit headers fail with a clear message when PDK_ROOT is unset or holds no kit.
     - ``tests/test_spice.py``.
   * - 14
     - The opening comment of the core's netlist explained its ports by reference to the plan.
     - low
     - The comment now describes the coil terminals themselves.
     - ``tests/test_circuits.py`` looks for references to planning documents in the circuits'
       comments.

Review of the power-down mode and the drawn bias
------------------------------------------------

The power-down and drawn-bias parts of the plan were reviewed by reading the plan, the locked
rows, the circuits as they stood and the kit's model cards. The review numbered its five
findings 14 to 18. They are numbered on here from the project's own list, so that they do not
clash with the rows above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - M1's gate node carries about 9 pF with CF's Miller charge, so its 23 kohm feed alone
       settles in 1.2 to 1.5 us, over the 1 us of wake_up, before the reference's own pole of
       about 120 ns.
     - high
     - A transmission gate (8 um PMOS, 4 um NMOS) joins ib1 to M1's gate node, at the transformer's
       tap xt, during power-down and for a fast-settle interval after pd falls. A timer ends the
       interval: a PMOS mirror of the reference charges a 0.15 pF MIM, so the interval starts only
       once the reference runs, and a long inverter opens the switch at its threshold. The reference
       pole was cut as well, by twice the reference current and wider pass gates in the DAC's gate
       lines (design notes, Wake-up held back by the reference's gate line).
     - wake_up at every corner, cold and hot (0.66 us at ss, -40 C, the longest in CI's signoff
       run). The wakeup bench prints the fast-settle interval at every corner (0.32 to 0.64 us).
       nf_band holds with the switch at xt (3.72 dB at ss_hot, against 3.65 dB before).
   * - 16
     - With the start-up leg disabled, the current after pd falls stays at leakage, which a
       settling window judged against its own end would pass.
     - high
     - wake_up is judged against the current just before pd rose. A current that has not
       returned by the end of the 20 us window reads 20 us.
     - wake_up, and fault C, which drives the start-up leg's clamp from pdb in the schematic and the
       layout so that the leg is disabled once pd falls. It is caught by wake_up in the faults check
       of CI's signoff run at all ten corner and temperature pairs, with 1.68 us at the least.
       ``tests/test_wakeup.py`` checks a macro that never returns and one that returns to another
       current.
   * - 17
     - The startup bench read three devices by name, which the extracted bias block renames,
       so bias_startup could not run once the bias block was drawn.
     - high
     - The benches probe nets only. The reference current is the voltage across its resistor,
       and the start-up leg returns through a copy of that resistor, whose voltage over the
       reference's is the leg's share of the reference current at every corner. The start-up
       goals startup_leg and startup_reference moved into the bias block's configuration.
     - bias_startup, startup_leg and startup_reference in ``signoff run signoff/bias.toml`` on
       the extracted bias block (0.50 % of the reference at most, ff_cold at -40 C).
   * - 18
     - A clamp on the start node alone carries the pull-up's current in power-down, and a cut
       alone leaves the start node floating until leakage turns the injection device on.
     - medium
     - Both: a 0.5 um PMOS cuts the pull-up's supply and a 0.5 um NMOS clamps the start node,
       each driven by pd.
     - power_down at every corner, cold and hot (1.25 uA at ff_cold and 85 C in CI's signoff
       run), and the project row power_down_ramp, a power-up from a 1 ms ramp with pd high
       (1.25 uA).
   * - 19
     - The reference master had three 8 um fingers and the DAC units 6.9 um fingers, so they
       could not share one interdigitated array without a change of size.
     - medium
     - Both reference branches have eight 6.9 um fingers and carry twice the former current,
       which the wake-up also needed, with the reference rppd at 2 by 19.8 um. ib1 is 432.3 uA
       at tt against 432.9 uA before. The trim table was rebuilt on both extracted blocks, and
       the worst error after trim at the fifteen points is 0.23 dB. The headroom run gives the
       resistor branch 0.126 V of margin, against 0.146 V before.
     - lvs of the bias block in its own configuration, power (14.86 mW at tt in CI's signoff
       run), trim and trim_points, and ``make review-headroom``.

Review of the macro top
-----------------------

The macro-top and input-protection parts of the plan were reviewed by reading the plan, the
specification, the circuits and benches as built, the kit's diode and ESD model cards and the
sign-off command's manual. The review numbered its five findings 19 to 23, and they are numbered
20 to 24 here. Findings 21 to 23 concern the input protection, which is built after the top.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A package bench with 2 nH and 0.2 ohm in series with both vdd and vss would put the two
       wires in parallel in the input's return, about 1 nH. Even a perfect 50 ohm input would
       then read about -5.8 dB of S11, and the output current in the same wire would feed back
       into the input loop, so that the S21 and K rows failed on a sound design and the
       decoupling fault proved nothing.
     - high
     - The package bench puts the supply connection in the vdd loop only, a 0.3 nH bump and a
       2 nH, 0.2 ohm bond wire in turn. vss is the RF ground, and both ports and the 100 fF sit
       on vss. Each change of the lowest S21 and the highest S11 from the same run with an ideal
       supply is bounded at 0.5 dB. The top's decoupling bank holds the changes below that
       (design notes, Bond wire in the supply loop).
     - The package rows at every corner: S21, S11, K, \|delta\|, both changes and the ringing
       with either connection (in CI's signoff run the changes are at most 0.18 dB of S21 and
       0.43 dB of S11, K is 2.10 or more and the ringing share 1.2e-5 or less). Fault D removes
       the bank from the top's schematic and its layout script and is caught by
       package_s11_change (5.30 to 6.71 dB over the five corners in the faults check of CI's
       signoff run).
   * - 24
     - The trim, trim_points and model commands wrote their own decks with hierarchical names,
       and the model's stage sweeps copied the top's instance lines to force ib1 and ib2. With
       perwa_lna listed alone, its extracted netlist is one flat subcircuit and signoff rewrites
       names only in decks, so model_s21, trim, trim_mismatch and trim_points could not run.
     - high
     - The commands list perwa_lna and use its flat names. The stage sweeps place the extracted
       macro's body at their deck's top level with its ports mapped, so that ib1 and ib2 are
       forced without becoming pins. The trim table was rebuilt from the extracted macro, and
       every code boundary is unchanged.
     - model_s21, trim, trim_mismatch and trim_points on the extracted macro at every corner in
       CI's signoff run (model_s21 0.042 dB, trim 0.10 dB, trim_mismatch 0.29 dB and trim_points
       0.23 dB at the most). ``tests/test_spice.py`` checks the placed body's port
       mapping, its inner nets and the failures on a missing or garbled macro.

The three findings on the input protection were met when the protection was built in the site
that the top reserves beside rfin.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The IO library's diode cells hide their capacitance behind a series resistance of 2.5 to
       3.1 kohm, so .ac and .noise would see about 3 fF of the 110 fF that silicon puts on rfin.
     - medium
     - The primary pair is the kit's diodevss_2kv and diodevdd_4kv, whose models put about
       8 and 4 ohm in series with the junction, so their capacitance is seen in full.
     - s11_band and nf_band on the extracted macro with both diodes in it, at every corner in
       CI's signoff run.
   * - 22
     - Magic draws the kit's ESD diodes but does not extract them, so a fault that rebuilt only
       the GDS would meet a stale netlist or none.
     - high
     - perwa_lna takes the project's own extracted netlist in both configurations. ``make
       extract`` writes it from the GDS: Magic's flat extraction with the diodes added on the nets
       that the kit's KLayout deck finds (``layout/extract.py``). Every layout fault builds with
       a ``make redraw-*`` target that runs it.
     - lvs and pex of perwa_lna in its own configuration. Faults A, C, D and E each caught in the
       faults check. ``tests/test_extract.py`` checks the merge on typed-in netlists and its
       failure on missing or garbled ones.
   * - 23
     - A 2 kV HBM zap at rfin couples through C1 and would lift M1's gate node about 5.6 V past
       vdd, beyond the gate oxide's rating.
     - high
     - The primary pair at rfin takes the zap, and the fast-settle switch's drain junctions at xt
       hold the gate node within a junction of the rails (finding 25). The rating and its basis
       are in the datasheet.
     - esd_gate_excess and esd_rfin_excess at every corner. On the unprotected macro rfin reaches
       about 2.5 kV and the gate 7.6 to 9.8 V beyond the rails (``make esd-unprotected``).

Review of the input protection
------------------------------

The input-protection part of the plan was reviewed by hand calculation against the circuits, the
kit's ESD models and the sign-off manual, without simulation. The review numbered its five
findings 24 to 28, and they are numbered 25 to 29 here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The fast-settle switch's drains already sit on xt, so xt has junctions to vss and vdd. An
       added secondary pair would move the gate's peak by about 0.1 V, and a fault that removed
       it would escape unless a limit were tuned to it.
     - medium
     - The switch's drain junctions are named as the secondary pair in the bias block. The HBM
       bench bounds their current per um of drain edge by C1's current, and no pair is added.
       The planted fault leaves out the primary diode to vdd.
     - The HBM bench's secondary-pair figures, 5 % of the stated rating at tt on the extracted
       macro (secondary_rating_share).
       Fault E, caught by esd_rfin_excess.
   * - 26
     - A gate-oxide row on V(g1) - V(vss) would grade the bench's stand-in for the chip's rail
       clamp, not the macro.
     - high
     - The rows hold the macro's own excess beyond the rails, V(g1) - V(vdd) and V(vss) - V(g1),
       and rfin's excess over vdd. Both pin pairings and both polarities are zapped in one deck.
       The absolute g1 to vss and g1 to d1 peaks are printed for the datasheet.
     - esd_gate_excess and esd_rfin_excess. ``make esd-clamp`` runs a second stand-in of
       2 ohm, which moves the absolute peaks and leaves both rows' figures unchanged
       (``doc/runs/esd_clamp.txt``).
   * - 27
     - A current-source zap into the unprotected macro needs about 1e5 V. diodevdd_2kv's
       8.27 ohm drops about 11.9 V at 1.31 A, above diodevss's 11.28 V breakdown, so diodevss
       would avalanche and a peak-current printout would show that as conduction.
     - high
     - The bench drives rfin from the JS-001 network. Diode currents are printed signed. The
       vdd diode is the kit's diodevdd_4kv, whose 4.1 ohm keeps rfin about 6.1 V above vdd, and
       esd_rfin_excess holds it within 8.6 V, which leaves diodevss below its breakdown with the
       stated clamp (design notes, Limits of the HBM rows).
     - esd_rfin_excess at every corner. Fault E takes rfin about 19.7 V above vdd. The run on the
       unprotected macro completes (``doc/runs/esd_unprotected.txt``).
   * - 28
     - A match that tunes the capacitance at rfin out leaves no die-side arm for the low-pass
       pi of a bond wire and a board capacitor. With an ideal 50 ohm die, 1 nH and the best board
       capacitor give only -7.6 dB at 9.5 GHz.
     - high
     - rfin presents the core matched to 50 ohm behind a stated die-side capacitance of about
       0.24 pF, with an input shunt of 75 fF and a larger C1, chosen so that rfin alone and a 1 nH
       wire with 100 fF at the package pin both hold -10 dB (datasheet, Input port).
     - ``make input-port`` at 0, 0.3, 0.6, 1 and 1.5 nH and the 1 nH application at every corner
       (``doc/runs/input_port.txt``), -11.68 dB at worst in the application. s11_band_stretch at
       rfin alone in CI.
   * - 29
     - A fault's build redrew all three blocks, and the step adds a KLayout device extraction,
       the HBM runs and more package runs to a CI run of 6 min 21 s.
     - medium
     - A fault's build redraws only the patched block and the top and runs one extraction of the
       top (``make redraw-lna_core``, ``redraw-bias``, ``redraw-perwa_lna``, 9 to 14 s each).
       All four zaps run in one HBM deck, with steps of at most 1 ns, which took the deck from
       74 to 27 s at ss_cold and moved its rows by less than 5 mV.
     - .ci/run prints its wall time, 377 s on a clean clone with the ring bench by the
       trapezoidal rule and the configurations side by side (design notes, CI over ten minutes).

Planted circuit fault and the model
-----------------------------------

The second planted circuit fault connects the input transformer's secondary the other way round,
so that the mutual inductance subtracts from the two windings in place of adding to them. The
model is refitted to the faulted transistors at each corner, so it follows them and model_s21
stays met. The fault is caught by s21_band, whose lowest S21 falls to 8.35 dB at ss_cold in the
faults check of CI's signoff run. The model's own figures move as below (``make model-cards``
without the fault and ``make fault-b-model`` with it, both on the extracted macro at code 8).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Model figure
     - Corner
     - Without
     - With
   * - S21 at 6.5 GHz (dB)
     - tt
     - 15.97
     - 14.16
   * - S21 at 6.5 GHz (dB)
     - ss_cold
     - 12.78
     - 10.91
   * - IIP3 at 6 GHz (dBm)
     - tt
     - -5.19
     - -3.93
   * - IIP3 at 6 GHz (dBm)
     - ff_hot
     - -5.05
     - -3.56
   * - Highest S11, 3.5 to 9.5 GHz (dB)
     - tt
     - -11.63
     - -5.05
   * - Highest \|S21 at 6.5 GHz, model minus transistors\| (dB)
     - all five
     - 0.042
     - 0.014

Behind rfin's die-side capacitance the input looks capacitive across the whole band with and
without the fault, so the fit sets the input's series inductance to zero or nearly so in both.
