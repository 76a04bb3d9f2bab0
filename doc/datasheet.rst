Perwa datasheet
===============

Perwa is an ultra-wideband low-noise amplifier for 3.5 to 9.5 GHz, delivered as a hard macro on
IHP SG13G2 for the impulse-radio ranging receiver of a microcontroller. Two common-source stages
give about 16 dB of gain at 6.5 GHz. The first stage has a multiple-feedback input network, a
tapped transformer at the gate and a shunt path of rppd and cap_cmim from the drain to the tap,
which together set the 50 ohm input. The second stage has a shunt-peaking coil and drives 50 ohm
with the 100 fF of the mixer input. A constant-gm reference with a 4-bit current DAC biases both
stages, and the part is trimmed in production from one reading of supply current. A power-down
pin turns the macro off between ranging frames, and it wakes within 1 us.

Block diagram
-------------

::

                      coils (lumped, supplied by the integrator)
              L1 ==K== L2        L3 (stage-1 feed)         LP (shunt peaking)
              |    |    |         |                         |
  rfin --C1-- [ xp   xt   g1 ]--M1--d1----Cc----g2--M2----d2--RL2--pk
                   |    |         |              |      |
                   |  rhigh-Mb1  RL1 to vdd  rhigh-Mb2  +--Co-- rfout
                   |    |         |              |
                   +----|--CF--RF-+              |
                        ib1                     ib2
                         \                      /
     vdd --- bias: beta multiplier (rppd), start-up leg, 4-bit DAC, test-mode sense legs,
                   power-down switches, fast-settle switch from ib1 to xp with its timer
                                  trim3..trim0, test, pd

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - rfin
     - in
     - RF input, 50 ohm, AC-coupled inside the core
   * - rfout
     - out
     - RF output into 50 ohm and 100 fF, AC-coupled inside the core
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - trim3..trim0
     - in
     - Static trim code, CMOS levels, 1000 (code 8) before trim
   * - test
     - in
     - Static. Low in operation, high for the trim reading
   * - pd
     - in
     - Power-down, CMOS level, high = down. Static in operation, switched by the receiver's
       sequencer. Overrides test
   * - xp, xt, g1
     - coil
     - Input transformer: primary from xp to the tap xt, secondary from xt to the gate g1
   * - d1
     - coil
     - Stage-1 drain, fed from vdd through L3
   * - pk
     - coil
     - Foot of the shunt-peaking coil LP, whose other end is vdd

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Source and load
     - 50 ohm, with 100 fF at rfout for the mixer input
   * - Band
     - 3.5 to 9.5 GHz
   * - Coils
     - As in the coil table below, Q of 10 at 6.5 GHz
   * - Trim, test and pd pins
     - Driven through up to 10 kohm, static in operation

Performance
-----------

Every figure below was printed by ``signoff run signoff/perwa.toml`` in ``bash .ci/run`` on a
clean clone, at the mid-scale code unless a row says otherwise. Each run simulates the core
extracted by Magic with the bias block as a schematic and lumped coils. signoff labels these
figures "on the schematic" because the bias block has no layout. The source column says what
was simulated, and the model rows come from the Verilog-A model fitted at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 9 9 9 9 9

   * - Figure
     - Source
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Lowest S21, 3.5 to 9.5 GHz (dB)
     - extracted
     - at least 10
     - 13.68
     - 12.36
     - 11.06
     - 14.49
     - 14.02
   * - The same with each coil's estimated self-capacitance (dB)
     - extracted
     - at least 10
     - 13.52
     - 12.19
     - 10.88
     - 14.34
     - 13.87
   * - S21 at 6.5 GHz (dB)
     - extracted
     -
     - 16.16
     - 14.82
     - 13.44
     - 16.92
     - 16.40
   * - Highest NF, 3.5 to 9.5 GHz (dB)
     - extracted
     - at most 5.5
     - 3.08
     - 3.65
     - 2.93
     - 2.53
     - 3.45
   * - Highest S11, 3.5 to 9.5 GHz (dB)
     - extracted
     - at most -6
     - -11.91
     - -11.31
     - -11.19
     - -10.51
     - -9.97
   * - Lowest Rollett K, 0.1 to 20 GHz, codes 0, 8, 15
     - extracted
     - above 1
     - 2.16
     - 2.33
     - 2.16
     - 2.03
     - 2.35
   * - Highest \|delta\|, 0.1 to 20 GHz, codes 0, 8, 15
     - extracted
     - below 1
     - 0.968
     - 0.958
     - 0.956
     - 0.976
     - 0.977
   * - Supply current after a 1 ms ramp at -40 C (mA)
     - extracted
     - at least 2
     - 9.21
     - 7.08
     - 7.08
     - 11.81
     - 10.11
   * - Supply current after a 1 ms ramp at 85 C (mA)
     - extracted
     - at least 2
     - 14.64
     - 11.55
     - 11.55
     - 18.43
     - 16.10
   * - Output 7 to 8 ns after a 40 ps pulse, share of the first peak, codes 0, 8, 15
     - extracted
     - below 0.01
     - 3.3e-6
     - 3.2e-6
     - 1.1e-5
     - 4.4e-6
     - 7.3e-6
   * - \|S21 at 6.5 GHz, model minus transistors\| (dB)
     - model
     - at most 0.5
     - 0.020
     - 0.013
     - 0.026
     - 0.026
     - 0.037
   * - IIP3 at 6 GHz, two tones (dBm)
     - model
     - stretch, at least -12
     - -5.94
     - -5.92
     - -6.19
     - -5.71
     - -7.49

The S11 stretch goal of -10 dB is met at every corner but ff_hot, at -9.97 dB. The start-up
rows run each corner's process, passives and supply at both -40 and 85 C, so ss_hot and ss_cold
give the same supply currents.

.. figure:: plots/s21_s11_nf.png

   S21, S11 and NF at the five corners, from ``signoff sim`` runs of the sp and noise benches
   on the extracted core (``make plots``).

Power
-----

The specification sets power at tt, 1.2 V and 27 C with the mid-scale code, at most 16 mW, and
CI's signoff run gives 14.29 mW there. The table below comes from ``make review-power``
(``doc/runs/power.txt``), which takes supply current from a transient after a 1 ms ramp on the
extracted core. The integrator should budget for the last row, the fast, hot, high-supply case
at code 15.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Case
     - Code
     - Current (mA)
     - Power (mW)
     - Source
   * - tt, typical passives, 1.2 V, 27 C
     - 8
     - 11.91
     - 14.29
     - extracted
   * - tt, typical passives, 1.2 V, 27 C
     - 15
     - 14.04
     - 16.85
     - extracted
   * - ff, bcs passives, 1.32 V, 85 C
     - 15
     - 21.59
     - 28.50
     - extracted

A part trimmed to code 15 is a slow or low-resistance part, so the code-15 rows are bounds and
not a typical trimmed power. The 16 mW limit applies at code 8 only.

Start-up
--------

The bias reference starts without help from the supply ramp. ``make review-startup``
(``doc/runs/startup_slow.txt``) ramps the supply from 0 V to its final value in 10 ms on the
extracted core at code 8, at -40 and 85 C, for the process, passive and supply points of the
five corners. Every case starts, and the start-up leg releases to at most 0.59 % of the
reference current. The supply current follows the supply without lag. It reaches half its final
value between 0.63 and 0.71 V of supply, 99 % of it within 1.5 % of the final supply, and stays
within 1 % of its final value from 0.1 to 0.15 ms before the end of the ramp. The time to full
bias current is therefore set by the ramp, and the bias is complete once the supply has settled.
In CI, the startup bench checks the same with a 1 ms ramp at every corner, cold and hot, and
holds the reference current within 0.0003 % of its value after a ramp ten times slower.

Trim
----

The gain of a part moves with its process and passive corner. One supply-current reading at the
tester, taken in a test mode, selects the DAC code that brings S21 at 6.5 GHz back to its typical
value of 16.16 dB.

The tester runs these steps at 1.2 V and 27 C:

1. Set trim3..trim0 to 1000 (code 8) and raise test.
2. Wait for the supply current to settle. The trim bench reads the average from 150 to 200 us
   after the end of a 100 us supply ramp.
3. Read the supply current.
4. Look the reading up in the table below.
5. Drive the code onto trim3..trim0, or store it where the microcontroller drives these pins,
   and lower test.

In test mode both stage currents are off and three sense legs conduct. Their currents follow the
NMOS corner, the PMOS corner (which moves the reference current) and rppd, weighted as the gain
error follows them, so the reading is about 3.9 mA at tt.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Reading from (mA)
     - Reading below (mA)
     - Code
   * -
     - 3.350
     - 15
   * - 3.350
     - 3.441
     - 14
   * - 3.441
     - 3.532
     - 13
   * - 3.532
     - 3.623
     - 12
   * - 3.623
     - 3.714
     - 11
   * - 3.714
     - 3.805
     - 10
   * - 3.805
     - 3.895
     - 9
   * - 3.895
     - 3.986
     - 8
   * - 3.986
     - 4.077
     - 7
   * - 4.077
     - 4.168
     - 6
   * - 4.168
     - 4.259
     - 5
   * - 4.259
     - 4.350
     - 4
   * - 4.350
     - 4.441
     - 3
   * - 4.441
     - 4.532
     - 2
   * - 4.532
     - 4.622
     - 1
   * - 4.622
     -
     - 0

The table is ``trim/table.csv``, built by ``python3 -m perwa.trim table`` from fifteen runs of
the extracted core (tt, ss, ff, sf and fs, each with typical, bcs and wcs passives) as a
least-squares line of best code against reading. One code step is worth 91 uA of reading and
about 0.19 dB of S21 at 6.5 GHz. The tester should read the current to within 10 uA. Such an
error shifts the line's code by 0.11 step, about 0.02 dB, and near a row boundary it can select
the next code, at a cost of one step. The DAC sets each stage current to Inom (24 + code)/32 in
normal operation, so one code step is about 3 % of each stage current.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Case, 1.2 V and 27 C
     - S21 error before trim (dB)
     - S21 error after trim (dB)
   * - The four process and passive corners of CI (signoff run)
     - 0.93 at most
     - 0.10 at most
   * - Ten mismatch samples at tt (signoff run)
     -
     - 0.25 at most
   * - The fifteen table points (signoff run, ``make review-trim``)
     - 0.93 at most
     - 0.17 at most
   * - Ten mismatch samples each at sf and fs (``make trim-mismatch-crossings``)
     - 0.27 at most
     - 0.27 at most

The error is \|S21 at 6.5 GHz - 16.16 dB\| on the extracted core. The specification allows
1.0 dB after trim. Mismatch is not seen by the reading, so the trim cannot correct it, and the
errors over mismatch are the spread that remains.

.. figure:: plots/trim.png

   S21 error at 6.5 GHz before and after trim, and the code against the reading, at the fifteen
   table points of the extracted core (``make plots`` from ``doc/runs/trim_points.txt`` and
   ``trim/table.csv``).

Corners beyond CI
~~~~~~~~~~~~~~~~~

``make crossings`` runs the sp and start-up benches at 41 crossings of the specification's
ranges on the extracted core (``doc/runs/crossings.txt``). One case misses. At ss_cold with
code 0, S21 is 9.26 dB. No slow part is trimmed to code 0, since the table gives the slow table
points codes 6 to 13, and the case is listed as open.

Coils
-----

The coils are not part of the macro. The integrator supplies them to the values below, each
with a Q of 10 at 6.5 GHz, connected as the pin table gives. The geometry is the one assumed
for the self-capacitance estimate, an octagonal spiral on TopMetal2 with 2.1 um spacing that
the kit's inductor generator draws. The inductance, Q and self-resonance at 6.5 GHz come from
``make review-coils`` (``doc/runs/coils.txt``) with that capacitance included.

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 14 14 24

   * - Coil
     - Value
     - Geometry assumed
     - L and Q at 6.5 GHz
     - Self-resonance
     - Sets
   * - L1, L2
     - 0.26 and 0.66 nH, K = 0.5
     - One tapped spiral, 3 turns, 4 um wide, 71 um inside
     - 1.35 nH, 14.3 in series
     - 55.3 GHz
     - The input match with C1 and the feedback, and the gate-voltage peak towards 9.5 GHz
   * - L3
     - 16 nH
     - 7 turns, 2 um wide, 150 um inside
     - 25.0 nH, 6.3
     - 10.8 GHz
     - Stage 1's DC feed, 350 ohm beside RL1 at 3.5 GHz, which holds S21 and S11 at the
       bottom of the band
   * - LP
     - 3.5 nH
     - 4 turns, 3 um wide, 101 um inside
     - 3.67 nH, 9.5
     - 29.7 GHz
     - Shunt peaking of stage 2, which holds S21 at the top of the band

L3 comes within 1.3 GHz of its self-resonance at the top of the band. The row with each coil's
estimated self-capacitance above covers it, at 10.88 dB of S21 at ss_cold. A coil with less
capacitance than the geometry assumed, or a higher Q, only helps.

Verilog-A model
---------------

``model/perwa_lna.va`` describes the amplifier as a two-port between rfin, rfout and vss for
system simulation. It carries a series R, L and C at the input that follow S11, a
transconductance with two poles and a zero, an output resistance, an input-referred white noise
voltage and a cubic term that sets IIP3. It has no supply, trim or test pins and no DC
behaviour, it is unilateral, and it follows the amplifier from 3 to 10 GHz at the mid-scale
code.

At each corner the model bench (``python3 -m perwa.model check``) simulates the extracted core
and fits a new card. Gain, zero and poles are fitted to S21 from 3 to 10 GHz without the
6.5 GHz point, and the input and output terms to S11 and S22 in the band. The noise voltage is
sized from .noise over the band. The cubic term comes from DC sweeps of each stage's gate and
drain voltage about its bias point, mixed through small-signal runs of the cascade at the
tones, their difference and their sums, as the design notes describe (Cubic term from
low-frequency sweeps). The bench then
runs the card in ngspice and compares S21 at 6.5 GHz with the transistors, and takes IIP3 from
two tones 100 MHz apart about 6 GHz at -30 dBm each.

To use the model, compile it with ``openvaf model/perwa_lna.va`` (``make model`` writes
``build/model/perwa_lna.osdi``), load it with ``osdi`` in ngspice, and give a card for the
corner:

::

   .model perwa_card perwa_lna (rin=56.39 lin=0.4453n cin=1.091p gain=0.1044
   + zero_frequency=2.147g pole_frequency=5.261g pole_quality=0.6865 rout=109.6
   + noise_density=0.4553n input_ip3=0.171)
   Nlna rfin rfout 0 perwa_card

The cards at the five corners come from ``make model-cards`` (``doc/runs/model_cards.txt``).
Each parameter must be given, since all default to zero.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - rin (ohm)
     - 56.39
     - 58.87
     - 61.73
     - 53.79
     - 50.96
   * - lin (nH)
     - 0.445
     - 0.316
     - 0.157
     - 0.551
     - 0.626
   * - cin (pF)
     - 1.091
     - 1.058
     - 1.118
     - 1.077
     - 0.911
   * - gain (mS)
     - 104.4
     - 74.0
     - 0.00783
     - 110.0
     - 103.7
   * - zero_frequency (GHz)
     - 2.147
     - 1.431
     - 0.000138
     - 2.327
     - 2.583
   * - pole_frequency (GHz)
     - 5.261
     - 4.832
     - 4.222
     - 5.463
     - 5.818
   * - pole_quality
     - 0.687
     - 0.610
     - 0.537
     - 0.747
     - 0.816
   * - rout (ohm)
     - 109.6
     - 111.6
     - 125.1
     - 110.5
     - 96.3
   * - noise_density (nV/sqrt(Hz))
     - 0.455
     - 0.529
     - 0.465
     - 0.389
     - 0.475
   * - input_ip3 (V peak at rfin)
     - 0.171
     - 0.177
     - 0.177
     - 0.171
     - 0.136

Against the transistors the model's S21 lies within 0.04 dB at 6.5 GHz and within 0.10 dB from
3.5 to 9.5 GHz at every corner. Its NF at 6.5 GHz reads 0.08 to 0.21 dB above the transistors',
since the noise voltage is sized for the band, and its highest S11 in the band lies within
0.36 dB of the transistors'. At ss_cold the gain fit puts the zero at 138 kHz with a gain of
7.8 uS, which together act as a differentiator in the band. ``make twotone`` ran two tones at
6 GHz on the extracted core and bias block at the five corners (``doc/runs/twotone.txt``). The
transistors' IIP3 lies between -7.92 and -6.00 dBm at -30 dBm a tone, and the model's lies 0.27
to 0.43 dB above it at every corner.

Views
-----

``make views`` writes a Touchstone file of the macro at each of the five corners and code 8
into ``build/views/``, from the sp bench on the extracted core. They are build products and are
not kept in the repository.

Layout
------

The core is 195.4 by 52.2 um. Each stage is one row of 29 fingers, with dummies at both ends and
between the amplifier and its mirror diode. The four MIM capacitors take most of the area.

.. figure:: plots/lna_core_layout.png

   The drawn core, whole and both stage rows (``make layout-plot``).
