Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan,
and later a second time from the plan alone. Each finding below names its failing case, its
severity, the fix that the design took and the test or run that covers it. Runs named
``make review-*`` and ``make crossings`` write their results to ``doc/runs/``. A figure from
CI's signoff run comes from the extracted core with the bias block as a schematic. The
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
       load is 63 ohm in series with LP. The corner ff_hot keeps the low-headroom case as a row.
     - Every row at ff_hot and ss_hot. ``make review-headroom`` gives VDS - VDSAT of M1 and M2 at
       ss and ff, bcs and wcs, code 15 hot and code 0 cold, at 1.08 V. The least is 0.17 V, for
       M2, against the rule of 0.15 V.
   * - 2
     - The gain split did not reach 10 dB at ss_hot with 4 mA a stage and a 92 ohm load.
     - high
     - Stage 1 carries 5.5 mA and stage 2 5.2 mA at ss_hot, with a 383 ohm load on stage 1 beside
       L3 and shunt peaking on stage 2.
     - s21_band at every corner (11.06 dB at ss_cold in CI's signoff run). ``make review-stages``
       gives 15.0 dB and 12.1 dB for stage 1 and 0.5 dB and 1.8 dB for stage 2 at 3.5 and
       9.5 GHz at ss_hot, with S21 of 16.9 and 14.3 dB.
   * - 3
     - The noise budget did not close at ss_hot.
     - high
     - The larger stage-1 current of finding 2.
     - nf_band at every corner (3.65 dB at ss_hot in CI's signoff run). ``make review-stages``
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
       worst fit residual is 1.01 codes and the worst error after trim 0.17 dB.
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
     - iip3_model (-7.49 dBm at ff_hot, the lowest, in ``signoff sim`` of the model bench at
       the five corners). ``make twotone`` runs two tones at 6 GHz on the extracted core and
       bias block at the five corners, and the model lies 0.27 to 0.43 dB above the
       transistors at each.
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
       trim (0.17 dB in CI's signoff run). ``make review-trim`` records the points.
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
     - s21_band and core_s21_band on the extracted core at every corner (11.06 dB at ss_cold in
       CI's signoff runs). ``make crossings`` runs the sp bench on the extracted core at the
       crossings.
   * - 11
     - A 16 nH stage-1 feed drawn as a spiral resonates near 5 GHz, and 63 fF across it lowered
       S21 at fs, -40 C, 1.08 V, wcs from 11.58 to 10.52 dB.
     - medium
     - Each coil has a geometry that the kit's inductor generator draws: octagonal spirals on
       TopMetal2 with 2.1 um spacing. The feed is 7 turns of 2 um, 150 um inside, 15.9 nH by
       the modified Wheeler expression (Mohan et al., Simple Accurate Expressions for Planar
       Spiral Inductances, Sec. II-A). Its oxide capacitance (Yue and Wong, Physical Modeling
       of Spiral Inductors on Silicon, Sec. II) is 26.5 fF, half at each end, which puts its
       self-resonance near 10.7 GHz. The line's DC resistance of about 22 ohm is a third of the
       series loss that a Q of 10 allows at 6.5 GHz, so a wider and larger spiral, as in the
       failing case, is not needed. The feed was kept.
     - Project row s21_band_coil_capacitance: the sp bench at every corner with every coil's
       estimated capacitance, lowest S21 at least 10 dB (10.88 dB at ss_cold in CI's signoff
       run).
   * - 12
     - Mb1 and Mb2 were single fingers mirroring 24-finger stages, so one small device's
       mismatch set each stage current.
     - medium
     - Two fingers of the stage finger each, with twice the DAC current. Over the trim bench's
       ten mismatch samples at tt the worst error after trim fell from 0.51 to 0.28 dB with the
       same seeds on the schematic. Four fingers gave 0.26 dB, so two were kept. Each diode is
       drawn in its stage's row, with dummy fingers at both ends and between it and the stage.
     - trim_mismatch (0.25 dB on the extracted core in CI's signoff run) and ``make
       trim-mismatch-crossings`` (0.27 dB over ten samples each at sf and fs).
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

Planted circuit fault and the model
-----------------------------------

The second planted circuit fault connects the input transformer's secondary the other way round,
so that the mutual inductance subtracts from the two windings in place of adding to them. The
model is refitted to the faulted transistors at each corner, so it follows them and model_s21
stays met. The fault is caught by s21_band, whose lowest S21 falls to 9.85 dB at ss_cold in the
faults check of CI's signoff run. The model's own figures move as below (``make model-cards``
without the fault and ``make fault-b-model`` with it, both on the extracted core at code 8).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Model figure
     - Corner
     - Without
     - With
   * - S21 at 6.5 GHz (dB)
     - tt
     - 16.19
     - 15.12
   * - S21 at 6.5 GHz (dB)
     - ss_cold
     - 13.45
     - 12.39
   * - IIP3 at 6 GHz (dBm)
     - tt
     - -5.79
     - -4.79
   * - IIP3 at 6 GHz (dBm)
     - ff_hot
     - -9.52
     - -8.40
   * - Highest S11, 3.5 to 9.5 GHz (dB)
     - tt
     - -12.00
     - -8.08
   * - Input series inductance lin (nH)
     - tt
     - 0.613
     - 0
   * - Highest \|S21 at 6.5 GHz, model minus transistors\| (dB)
     - all five
     - 0.047
     - 0.015

With the fault the input looks capacitive across the whole band, so the fit sets the series
inductance to zero.
