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
  rfin -+-C1- [ xp   xt   g1 ]--M1--d1----Cc----g2--M2----d2--RL2--pk
        |            |    |         |              |      |
     XCin to vss,    |  rhigh-Mb1  RL1 to vdd  rhigh-Mb2  +--Co-- rfout
     ESD diodes to   |    |         |              |
     vdd and vss     +----|--CF--RF-+              |
                          ib1                     ib2
                           \                      /
     vdd --- bias: beta multiplier (rppd), start-up leg, 4-bit DAC, test-mode sense legs,
                   power-down switches, fast-settle switch from ib1 to xt with its timer
                                  trim3..trim0, test, pd

Pins
----

The macro is one cell, perwa_lna, of 270.6 by 257.8 um (0.0698 mm^2). Every pin lies on the
outline as the LEF abstract, ``lef/perwa_lna.lef``, gives it, with the origin at the lower left
corner. The LEF names rfin an analog input, rfout an analog output, the coil pins analog inouts,
vdd and vss power and ground, and the logic pins signal inputs.

.. list-table::
   :header-rows: 1
   :widths: 12 10 24 12 42

   * - Pin
     - Direction
     - Side
     - Layer
     - Description
   * - rfin
     - in
     - left, y 206.0 to 217.2 um
     - TopMetal1
     - RF input from the pad, 50 ohm, AC-coupled inside the core, with ESD diodes to vdd and vss
   * - rfout
     - out
     - right, y 214.1 to 218.1 um
     - TopMetal1
     - RF output into the mixer, 50 ohm and 100 fF, AC-coupled inside the core
   * - xp, xt, g1
     - coil
     - top, x 80.8, 132.0 and 155.8 um
     - TopMetal1, g1 TopMetal2
     - Input transformer: primary from xp to the tap xt, secondary from xt to the gate g1
   * - d1
     - coil
     - top, x 185.2 um
     - TopMetal1
     - Stage-1 drain, fed from vdd through L3
   * - pk
     - coil
     - top, x 210.7 um
     - TopMetal1
     - Foot of the shunt-peaking coil LP, whose other end is vdd
   * - vdd
     - supply
     - right, y 182.6 to 185.6 um, and top, x 165.0 to 169.4 um
     - TopMetal1
     - 1.08 to 1.32 V. The two pins are joined inside, and either carries the whole current
   * - vss
     - supply
     - right, y 188.5 to 191.1 um
     - TopMetal1
     - Ground, which is also the RF ground
   * - trim3..trim0
     - in
     - left, y 143.8 to 148.9 um
     - Metal4
     - Static trim code, CMOS levels, 1000 (code 8) before trim
   * - test
     - in
     - left, y 149.4 um
     - Metal4
     - Static. Low in operation, high for the trim reading
   * - pd
     - in
     - left, y 151.0 um
     - Metal4
     - Power-down, CMOS level, high = down. Static in operation, switched by the receiver's
       sequencer. Overrides test

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Supply wiring
     - 0.3 nH (a flip-chip bump) to 2 nH and 0.2 ohm (a bond wire) in series with vdd. vss is
       the RF ground of both ports, and rfin's source returns to it with no inductance between
       them (Supply and package)
   * - Input wiring
     - Up to 0.6 nH from the package pin to rfin, or 1 nH with 100 fF at the package pin
       (Input port)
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
clean clone, at the mid-scale code unless a row says otherwise. Each run simulates the macro as
extracted, one flat netlist of the drawn top with the core, the bias block, the decoupling, the
ESD diodes and the top's wiring (``make extract``), with lumped coils and the integrator's 32 fF
bond pad at rfin. The source column says what was simulated, and the model rows come from the
Verilog-A model fitted at the same corner.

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
     - 14.18
     - 12.80
     - 11.23
     - 15.00
     - 15.03
   * - The same with each coil's estimated self-capacitance (dB)
     - extracted
     - at least 10
     - 13.90
     - 12.53
     - 10.95
     - 14.73
     - 14.77
   * - S21 at 6.5 GHz (dB)
     - extracted
     -
     - 15.95
     - 14.48
     - 12.73
     - 16.77
     - 16.79
   * - Gain ripple, highest minus lowest S21, 3.5 to 9.5 GHz (dB)
     - extracted
     - at most 2.2
     - 2.05
     - 2.09
     - 2.03
     - 1.94
     - 1.85
   * - Group delay variation, highest minus lowest, 3.5 to 9.5 GHz (ps)
     - extracted
     -
     - 20.34
     - 22.14
     - 25.94
     - 19.37
     - 15.80
   * - Highest NF, 3.5 to 9.5 GHz (dB)
     - extracted
     - at most 5.5
     - 3.14
     - 3.76
     - 3.03
     - 2.54
     - 3.46
   * - Highest S11, 3.5 to 9.5 GHz (dB)
     - extracted
     - at most -6
     - -11.05
     - -10.60
     - -10.43
     - -10.54
     - -10.42
   * - Lowest Rollett K, 0.1 to 20 GHz, codes 0, 8, 15
     - extracted
     - above 1
     - 2.38
     - 2.56
     - 2.50
     - 2.25
     - 2.50
   * - Highest \|delta\|, 0.1 to 20 GHz, codes 0, 8, 15
     - extracted
     - below 1
     - 0.949
     - 0.935
     - 0.936
     - 0.962
     - 0.961
   * - Supply current after a 1 ms ramp at -40 C (mA)
     - extracted
     - at least 2
     - 9.47
     - 7.27
     - 7.27
     - 12.15
     - 10.42
   * - Supply current after a 1 ms ramp at 85 C (mA)
     - extracted
     - at least 2
     - 15.40
     - 12.11
     - 12.11
     - 19.44
     - 17.04
   * - Output 7 to 8 ns after a 40 ps pulse, share of the first peak, codes 0, 8, 15
     - extracted
     - below 0.01
     - 3.4e-06
     - 3.3e-06
     - 7.0e-06
     - 4.9e-06
     - 3.1e-06
   * - \|S21 at 6.5 GHz, model minus transistors\| (dB)
     - model
     - at most 0.5
     - 0.028
     - 0.028
     - 0.042
     - 0.028
     - 0.023
   * - IIP3 at 6 GHz, two tones (dBm)
     - model
     - stretch, at least -12
     - -5.19
     - -5.17
     - -5.63
     - -4.87
     - -5.05

The gain ripple is held by the project row s21_ripple at the 2.2 dB that the flattened stage-2
load reached with some margin (design notes, Gain tilt across the band), and the group delay
variation is printed beside it. The ranging delay has its own section below. The stretch row for S11 (at most -10 dB) is met at every corner, with
rfin's die-side capacitance and the bond pad in place (Input port below). The start-up rows run
each corner's process, passives and supply at both -40 and 85 C, so ss_hot and ss_cold give the
same supply currents. The power-down and wake-up figures are in their own section below.

.. figure:: plots/s21_s11_nf.png

   S21, S11 and NF at the five corners, from ``signoff sim`` runs of the sp and noise benches
   on the extracted macro (``make plots``).

.. figure:: plots/gain_delay.png

   S21 and its group delay across the band at the five corners, from the same runs
   (``make plots``).

Ranging delay
-------------

The ranging receiver calibrates the delay of its front end once, so every later change of the
LNA's delay is a range error, 0.3 mm for each picosecond. The receiver sees the whole band at
once, and the delay of its pulse is that of S21 across the band, weighted by the power that each
frequency carries. Two delays are therefore measured on the sp bench at the mid-scale code. The
group delay, -d(phase of S21)/d(omega), is taken at each 100 MHz point of the bench's sweep as the
phase change between its two neighbours, and is given at 6.5 GHz. The band delay is the group
delay from 3.5 to 9.5 GHz weighted by \|S21\|^2.

``make ranging-delay`` records both on the extracted macro with the 32 fF pad at rfin, at the five
corners, over ten mismatch samples at tt and from -40 to 85 C (``doc/runs/ranging_delay.txt``).
Each mismatch sample is one run with the kit's mismatch sections at tt and its own seed, 1 to 10,
as ``signoff sim --samples 10`` draws them.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Group delay at 6.5 GHz (ps)
     - Band delay (ps)
   * - tt
     - 68.55
     - 71.56
   * - ss_hot
     - 66.85
     - 70.62
   * - ss_cold
     - 65.92
     - 70.60
   * - ff_cold
     - 70.33
     - 72.66
   * - ff_hot
     - 71.17
     - 72.76

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change of delay
     - Group delay at 6.5 GHz (ps)
     - Band delay (ps)
   * - Over the five corners, highest minus lowest
     - 5.25
     - 2.16
   * - Over ten mismatch samples at tt, highest minus lowest
     - 0.85
     - 0.45
   * - From -40 to 85 C, tt, typical passives, 1.2 V
     - +0.98
     - +0.09
   * - From -40 to 85 C, ss, wcs passives, 1.08 V
     - +0.92
     - +0.02
   * - From -40 to 85 C, ff, bcs passives, 1.32 V
     - +0.96
     - +0.14
   * - From -40 to 85 C, ff, bcs passives, 1.08 V
     - +0.97
     - +0.03

The ss point stands for both ss corners, which share their process, passives and supply. The
process and mismatch terms are fixed in each part, so the calibration removes them. The change
with temperature stays, at most 0.14 ps of band delay (0.04 mm) over the four points. The group
delay at 6.5 GHz rises seven times as much, by up to 0.98 ps, so the delay at one frequency does
not stand for the pulse's. The run holds the supply and the trim code of each point, so a change of supply
or code after calibration is not covered.

Supply and package
------------------

vss is the RF ground. Both RF ports, the mixer's 100 fF and the integrator's ground return are
referred to it. Every figure takes rfin's source returned to vss with no inductance between them.
Inductance in that return, such as down-bonds, lowers K and can take it below 1, so it is not
covered. The vdd pin may be connected by a flip-chip bump of about 0.3 nH or by a bond wire of up
to 2 nH and 0.2 ohm. L3 and LP return the stage currents to vdd, so that connection lies in the RF
path of both stages. The top therefore carries 27.7 pF of MIM decoupling between vdd and vss,
seventeen capacitors of 33 by 33 um, all behind 1.5 ohm of rppd (four 6 ohm resistors in
parallel). The bank resonates below the band with either connection, near 1.75 GHz with the bump
and near 0.68 GHz with the wire, and the resistance damps both. The bank's size is set by the
stage-2 load, whose branch through LP returns a share of the output current to vdd at the bottom
of the band (design notes, Gain tilt across the band). The kit's MIM model has no leakage path, so
the bank adds no current in power-down in simulation.

The package bench (``benches/sp_package.sp``) runs the sp bench with the bump and then the wire in
series with vdd, each with 0.1 ohm of resistance a nanohenry, and compares each figure at the
mid-scale code with the same run on an ideal supply. Each package row judges the worse of the
two connections. The table
gives CI's signoff run on the extracted macro. Without the bank (fault D in the same run), the
highest S11 changes by 5.30 to 6.71 dB and the lowest S21 by 3.47 to 3.72 dB over the five
corners, and K falls to -0.05.

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 10 10 10

   * - Figure, the worse of the bump and the wire on vdd
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Lowest S21, 3.5 to 9.5 GHz (dB)
     - at least 10
     - 14.00
     - 12.64
     - 11.08
     - 14.83
     - 14.85
   * - Highest S11, 3.5 to 9.5 GHz (dB)
     - at most -6
     - -11.41
     - -10.20
     - -10.18
     - -10.94
     - -10.77
   * - Lowest Rollett K, 0.1 to 20 GHz, codes 0, 8, 15
     - above 1
     - 2.22
     - 2.39
     - 2.36
     - 2.10
     - 2.31
   * - Highest \|delta\|, 0.1 to 20 GHz, codes 0, 8, 15
     - below 1
     - 0.949
     - 0.935
     - 0.936
     - 0.962
     - 0.961
   * - Change of the lowest S21 from an ideal supply (dB)
     - at most 0.5
     - 0.17
     - 0.17
     - 0.15
     - 0.17
     - 0.18
   * - Change of the highest S11 from an ideal supply (dB)
     - at most 0.5
     - 0.39
     - 0.40
     - 0.25
     - 0.41
     - 0.43
   * - Output 7 to 8 ns after a 40 ps pulse, share of the first peak, codes 0, 8, 15
     - below 0.01
     - 9.2e-06
     - 8.0e-06
     - 1.1e-05
     - 1.2e-05
     - 9.0e-06

ESD at rfin
-----------

rfin reaches a bond pad, so the macro protects it with the kit's ESD diode cells, diodevss_2kv
from vss to rfin and diodevdd_4kv from rfin to vdd. M1's gate node behind C1 is held within a
junction of the rails by the fast-settle switch's drain junctions at xt, which serve as the
secondary pair. The macro holds no rail clamp. A zap that enters at rfin and leaves at the other
rail passes through the chip's clamp between vdd and vss.

rfin is rated for 2 kV HBM (ANSI/ESDA/JEDEC JS-001), positive and negative, against vss and
against vdd, provided that the chip's rail clamp meets the requirement below. The rating rests on
simulation with the kit's models, not on a measurement. The HBM bench (``benches/esd_hbm.sp``)
zaps the unpowered macro through 100 pF charged to 2 kV, 1.5 kohm and 7.5 uH, which gives
1.22 A at its peak. Against vss, vdd is joined to vss through a stand-in for the chip's clamp
that holds at the supply and adds 1 ohm. Against vdd, vss floats. The figures below were printed
by CI's signoff run on the extracted macro, which holds the ESD cells. The first two rows are the
macro's own share beyond the rails and gate the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 38 12 10 10 10 10 10

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - M1's gate above vdd or below vss (V)
     - at most 1.65
     - 1.19
     - 1.12
     - 1.27
     - 1.27
     - 1.12
   * - rfin above vdd (V)
     - at most 8.6
     - 6.10
     - 6.07
     - 6.13
     - 6.13
     - 6.07
   * - rfin above vss, stated clamp (V)
     - below 11.28
     - 8.43
     - 8.30
     - 8.36
     - 8.57
     - 8.29
   * - M1's gate to vss, largest, stated clamp (V)
     -
     - 2.56
     - 2.54
     - 2.55
     - 2.44
     - 2.36
   * - M1's gate to its drain, largest, stated clamp (V)
     -
     - 3.19
     - 3.01
     - 3.15
     - 3.35
     - 2.99
   * - Secondary pair, current per um of junction edge, at most C1's current (mA/um)
     - 22.9
     - 1.04
     - 1.18
     - 1.10
     - 1.04
     - 1.00

The gate's limit is the thin oxide's rating, a gate voltage of at most 1.65 V (SG13G2 Process
Specification, Secs. 2.1 and 2.2), since the excess alone lies across M1's gate oxide whatever
the clamp does. rfin's limit keeps diodevss below the 11.28 V at which the kit's model breaks it
down, with the stated clamp at the highest supply. The secondary pair's rating is the kit's 2 kV
diode cells at their 1.33 A over the 58.08 um of junction edge that the kit's model gives them.
The design notes derive the limits (Limits of the HBM rows).

The chip's rail clamp must hold vdd no more than the following above vss while it carries the
zap's peak current. Each is a limit less the macro's own share at its worst corner.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Requirement on the clamp
     - Basis
   * - 5.15 V
     - diodevss's breakdown, 11.28 V, less rfin's 6.13 V above vdd
   * - The thin oxide's limit for one zap, less 1.27 V
     - M1's gate, 1.27 V beyond a rail, sees the clamp's voltage as well from its source when
       rfin is zapped against vss, and from its drain when rfin is zapped negative against vdd

The kit's documents give the thin oxide's rating for operation, 1.65 V, and no limit for a pulse.
Against 1.65 V the clamp would have to hold 0.35 V, which no rail clamp does at an ampere, so the
chip's ESD design must apply the pulse limit that it uses for its other thin-oxide circuits. The
sum bounds the simulation: with the stated clamp, which holds about 2.4 V, the gate reached at
most 2.56 V from vss and 3.35 V from its drain. With a second stand-in of 2 ohm the gate reached
4.31 V from its drain and rfin 9.60 V above vss, while both rows kept their figures
(``make esd-clamp``, ``doc/runs/esd_clamp.txt``). The macro before its protection, commit b39221a
in the same deck on its own extraction, let C1 charge to 2.46 to 2.55 kV and M1's gate reach 7.6 to 9.8 V beyond the
rails, with 3.0 to 3.2 times the rating in the secondary pair (``make esd-unprotected``,
``doc/runs/esd_unprotected.txt``).

Input port
----------

rfin reaches the integrator's bond pad. On the die it carries the kit's ESD pair, diodevss_2kv to
vss and diodevdd_4kv to vdd, and an input shunt, XCin, a 75 fF MIM to vss. The core is matched
to 50 ohm behind the whole die-side capacitance, about 0.24 pF. That capacitance is kept on
purpose. With a bond wire and one capacitor on the board it forms a low-pass pi section, so it
must not be tuned out on the die or on the board.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Part
     - To ground
     - How it was found
   * - Bond pad, the integrator's
     - 32 fF
     - The kit's pad cell is an 80 um octagon of TopMetal2 alone (5300 um^2), with the passivation
       opened 2.1 um inside its edge, and its model in the kit is empty. TopMetal2's underside lies
       11.23 um above the substrate in the kit's stack, in oxide of relative permittivity 4.1 under
       0.4 um of nitride. The plate alone gives 17 fF. Kirchhoff's expression for a disc of the
       same area over a plane adds the fringe and gives 28 fF, and an axisymmetric field solution
       of the same disc in the kit's stack gave 27 fF with air above the opening and 32 fF under
       mould compound (relative permittivity 4). The benches take 32 fF. A pad drawn with the
       pad cell's optional metal rings down to Metal3 would be about 50 fF.
   * - ESD pair
     - 76 fF
     - From the kit's ESD model cards. diodevss_2kv is 33 fF at 0 V, since C1 holds rfin at 0 V.
       diodevdd_4kv is 61 fF at 0 V and 43 fF when reverse biased by a 1.2 V supply (44 fF at
       1.08 V, 42.5 fF at 1.32 V). Each has a few ohm in series, so the whole capacitance is seen
       at RF.
   * - Input shunt XCin
     - 75 fF
     - The kit's MIM model, 7 by 7 um, typical. The cap corners move it by 10 percent.
   * - Wiring
     - 60 fF
     - Magic's extraction of the macro (``make extract``), 35.0 fF to vss and 24.9 fF to vdd. Most
       of it is the ESD cells' combs and rings, the rest rfin's strap and the shunt's plate. rfin
       also couples 6.4 fF to the core's xp, feedback and xt nets.

Every bench that drives rfin from the 50 ohm source places the pad as a capacitor from rfin to
vss, set by one parameter (``pad_capacitance``), so the results above include it. The Verilog-A
model stands for the macro alone, so a system simulation must place the pad beside it.

The die-side capacitance was chosen for two uses at once, rfin fed directly from 50 ohm and rfin
behind a bond wire of about 1 nH with a capacitor on the board (design notes, S11 stretch with the
input protection). ``make input-port`` records both on the extracted macro at the mid-scale code,
with the pad, at the five corners (``doc/runs/input_port.txt``). Its bench
(``benches/input_port.sp``) places port 1 at the package pin and a wire from there to the pad, an
inductance in series with 0.3 ohm per nH, the skin-effect loss of a 25 um gold wire at 6.5 GHz.
In the application case one capacitor sits from the package pin to ground. It stands for the
package pin's, the board pad's and any added capacitance together.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Between package pin and rfin, worst of the five corners
     - Lowest S21 (dB)
     - Highest S11 (dB)
     - Highest NF (dB)
   * - No wire, rfin driven directly
     - 11.23
     - -10.42
     - 3.76
   * - 0.3 nH
     - 11.47
     - -12.52
     - 3.59
   * - 0.6 nH
     - 11.44
     - -14.48
     - 3.44
   * - 1 nH
     - 10.97
     - -9.52
     - 3.39
   * - 1.5 nH
     - 9.91
     - -5.20
     - 4.46
   * - 1 nH with 100 fF at the package pin
     - 11.27
     - -11.68
     - 3.38

The band rows, S21 of at least 10 dB and S11 of at most -6 dB, hold at every corner for a wire of
up to 1 nH. At 1.5 nH S11 rises above -6 dB at ss_hot and ss_cold, and S21 falls to 9.91 dB at
ss_cold. Without a board capacitor, S11 stays at or below -10 dB up to 0.6 nH, and a wire of 1 nH
reaches -9.52 dB at ss_cold. The run sweeps these five wires only, so each limit lies between the last wire
that holds and the first that fails.

For a bond wire of about 1 nH, the package pin should carry 100 fF to ground in all. The
application then meets S11 of at most -10 dB and S21 of at least 10 dB at every corner.

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 10 10 10

   * - 1 nH and 100 fF at the package pin
     - Aim
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Lowest S21, 3.5 to 9.5 GHz (dB)
     - at least 10
     - 14.33
     - 12.93
     - 11.27
     - 15.11
     - 15.13
   * - Highest S11, 3.5 to 9.5 GHz (dB)
     - at most -10
     - -13.82
     - -14.38
     - -13.19
     - -12.16
     - -11.68
   * - Highest NF, 3.5 to 9.5 GHz (dB)
     -
     - 2.83
     - 3.38
     - 2.70
     - 2.30
     - 3.15

On the input network before the gain was flattened, S11 stayed at or below -10 dB at every corner
with 60 to 140 fF at the package pin, and 160 fF gave -9.85 dB at ff_hot (design notes, Input port
behind a bond wire). That sweep was not repeated. For another package, the
one-port views of rfin (Views below) let the integrator work out the match with the package's own
model.

Power
-----

The specification sets power at tt, 1.2 V and 27 C with the mid-scale code, at most 16 mW, and
CI's signoff run gives 14.86 mW there. The table below comes from ``make review-power``
(``doc/runs/power.txt``), which takes supply current from a transient after a 1 ms ramp on the
extracted macro. The integrator should budget for the last row, the fast, hot, high-supply case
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
     - 12.39
     - 14.86
     - extracted
   * - tt, typical passives, 1.2 V, 27 C
     - 15
     - 14.66
     - 17.60
     - extracted
   * - ff, bcs passives, 1.32 V, 85 C
     - 8
     - 19.44
     - 25.66
     - extracted
   * - ff, bcs passives, 1.32 V, 85 C
     - 15
     - 22.93
     - 30.27
     - extracted

A part trimmed to code 15 is a slow or low-resistance part, so the code-15 rows are bounds and
not a typical trimmed power. The 16 mW limit applies at code 8 only.

Start-up
--------

The bias reference starts without help from the supply ramp. ``make review-startup``
(``doc/runs/startup_slow.txt``) ramps the supply from 0 V to its final value in 10 ms on the
extracted macro at code 8, at -40 and 85 C, for the process, passive and supply points of the
five corners. Every case starts, and the start-up leg releases to at most 0.50 % of the
reference current. The supply current follows the supply without lag. It reaches half its final
value between 0.63 and 0.71 V of supply, and 99 % of it within 1.5 % of the final supply. The
time to full bias current is therefore set by the ramp, and the bias is complete once the supply
has settled. In CI, the startup bench checks the same with a 1 ms ramp at every corner, cold and
hot, in the macro's configuration and in the bias block's own, where the leg releases to at most
0.504 % of the reference current and the reference current lies within 0.0003 % of its value
after a ramp ten times slower.

Power-down
----------

pd turns the macro off between ranging frames. With pd high the reference is held in its zero
state by switches on its gate lines, the start-up leg is both cut at its pull-up and clamped at
its start node, every DAC leg is off, the test-mode sense legs are off whatever test says, and
ib1 and ib2 are pulled to vss, so that M1 and M2 are off with their gates discharged through
their feed resistors. The macro then draws only leakage, most of it in M1, M2 and the wide
NMOS of the reference.

When pd falls, the start-up leg restarts the reference, and the DAC's gate lines, the mirror
diodes and the stage gates follow. M1's gate node carries about 9 pF, CF's Miller charge
included, which its 23 kohm feed alone would settle in 1.2 to 1.5 us. A transmission gate in
the bias block therefore joins ib1 to that node, at the transformer's tap xt, while pd is high
and for a fast-settle interval after it falls. A timer ends the interval: a mirror of the
reference charges a 0.15 pF MIM, so the interval starts only once the reference runs, and a
long inverter opens the switch at its threshold. The switch and its wiring raised the highest
NF at ss_hot from 3.65 to 3.72 dB when the power-down mode was added, before the input
protection.

The table gives the figures of CI's signoff run at each corner, at -40 and at 85 C, at the
mid-scale code with test low. The supply current is the highest from 10 us to 1 ms after pd
rises. The wake-up time runs from the start of pd's falling edge until the supply current stays
within 1 % of its value just before pd rose, judged over 20 us. The fast-settle interval runs
from the same point until the switch opens.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Current, -40 C (uA)
     - Current, 85 C (uA)
     - Wake-up, -40 C (us)
     - Wake-up, 85 C (us)
     - Fast settle, -40 C (us)
     - Fast settle, 85 C (us)
   * - tt
     - 0.002
     - 0.321
     - 0.39
     - 0.39
     - 0.44
     - 0.41
   * - ss_hot
     - 0.000
     - 0.071
     - 0.68
     - 0.58
     - 0.65
     - 0.58
   * - ss_cold
     - 0.000
     - 0.071
     - 0.68
     - 0.58
     - 0.65
     - 0.58
   * - ff_cold
     - 0.009
     - 1.248
     - 0.31
     - 0.29
     - 0.32
     - 0.32
   * - ff_hot
     - 0.006
     - 1.115
     - 0.33
     - 0.38
     - 0.37
     - 0.36

The limits are 2 uA and 1 us at every corner, cold and hot. A power-up from a 1 ms supply ramp
with pd high leaves at most 1.25 uA (ff_cold at 85 C), and raising test with pd
high changes the current by at most 0.6 %, both project rows of the same run. ``make
crossings`` adds the wake-up at codes 0 and 15 at every CI corner, at ff, bcs, 85 C and 1.32 V
(the most leakage) and at ss, wcs, -40 C and 1.08 V. The slowest of those is 0.77 us and
the highest current 1.26 uA (``doc/runs/crossings.txt``).

The receiver's sequencer should drive pd as follows:

1. Keep the trim code on trim3..trim0 and test low at all times in operation. pd overrides test.
2. Raise pd after the last sample of a ranging frame. The supply current falls below 2 uA
   within 0.13 us at every corner.
3. Lower pd at least 1 us before the LNA is needed. The gain is not valid during that
   microsecond, and the supply current can overshoot its running value by up to 30 % for
   about 0.1 us (ff_cold at -40 C) while the reference settles.
4. At power-up, pd may be high while the supply ramps. The macro stays down.

.. figure:: plots/wakeup.png

   Supply current, M1's gate and the fast-settle switch's control through a wake-up at ss_cold
   and -40 C, the slowest corner (``make plots``, from ``signoff sim`` of the wakeup bench on the
   extracted macro).

Trim
----

The gain of a part moves with its process and passive corner. One supply-current reading at the
tester, taken in a test mode, selects the DAC code that brings S21 at 6.5 GHz back to its typical
value of 15.95 dB.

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
     - 3.465
     - 15
   * - 3.465
     - 3.545
     - 14
   * - 3.545
     - 3.626
     - 13
   * - 3.626
     - 3.706
     - 12
   * - 3.706
     - 3.786
     - 11
   * - 3.786
     - 3.866
     - 10
   * - 3.866
     - 3.946
     - 9
   * - 3.946
     - 4.027
     - 8
   * - 4.027
     - 4.107
     - 7
   * - 4.107
     - 4.187
     - 6
   * - 4.187
     - 4.267
     - 5
   * - 4.267
     - 4.347
     - 4
   * - 4.347
     - 4.428
     - 3
   * - 4.428
     - 4.508
     - 2
   * - 4.508
     - 4.588
     - 1
   * - 4.588
     -
     - 0

The table is ``trim/table.csv``, built by ``python3 -m perwa.trim table`` from fifteen runs of
the extracted macro (tt, ss, ff, sf and fs, each with typical, bcs and wcs
passives) as a least-squares line of best code against reading. One code step is worth 80 uA of
reading and about 0.18 dB of S21 at 6.5 GHz. The tester should read the current to within 10 uA.
Such an error shifts the line's code by 0.13 step, about 0.02 dB, and near a row boundary it can
select the next code, at a cost of one step. The DAC sets each stage current to Inom (24 +
code)/32 in normal operation, so one code step is about 3 % of each stage current.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Case, 1.2 V and 27 C
     - S21 error before trim (dB)
     - S21 error after trim (dB)
   * - The four process and passive corners of CI (signoff run)
     - 1.22 at most
     - 0.10 at most
   * - Ten mismatch samples at tt (signoff run)
     -
     - 0.27 at most
   * - The fifteen table points (signoff run, ``make review-trim``)
     - 1.22 at most
     - 0.11 at most
   * - Ten mismatch samples each at sf and fs (``make trim-mismatch-crossings``)
     - 0.38 at most
     - 0.38 at most

The error is \|S21 at 6.5 GHz - 15.95 dB\| on the extracted macro. The
specification allows 1.0 dB after trim. Mismatch is not seen by the reading, so the trim cannot
correct it, and the errors over mismatch are the spread that remains.

.. figure:: plots/trim.png

   S21 error at 6.5 GHz before and after trim, and the code against the reading, at the fifteen
   table points of the extracted macro (``make plots`` from ``doc/runs/trim_points.txt`` and
   ``trim/table.csv``).

Corners beyond CI
~~~~~~~~~~~~~~~~~

``make crossings`` runs the sp, start-up and wake-up benches at 63 crossings of the
specification's ranges on the extracted macro (``doc/runs/crossings.txt``). One case misses. At
ss_cold with code 0, S21 is 9.31 dB. No slow part is trimmed to code 0, since the table
gives the slow table points codes 6 to 14, and the case is listed as open. Against the same run
on the separate extracted blocks, the macro's S21 is 0.01 to 0.04 dB lower in every sp case and
its highest S11 moves by -0.21 to +0.10 dB, while the start-up currents, power-down currents and
wake-up times agree within the table's last digit.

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
     - 0.35 and 0.69 nH, K = 0.51
     - One tapped spiral, 4 turns, 4 um wide, 94.5 um inside
     - 1.59 nH, 14.4 in series
     - 38.9 GHz
     - The input match with C1 and the feedback, and the gate-voltage peak towards 9.5 GHz
   * - L3
     - 16 nH
     - 12 turns, 2 um wide, 115 um inside
     - 36.4 nH, 4.2
     - 8.6 GHz
     - Stage 1's DC feed, 350 ohm beside RL1 at 3.5 GHz, which holds S21 and S11 at the
       bottom of the band
   * - LP
     - 1.4 nH
     - 4 turns, 3 um wide, 85 um inside
     - 1.42 nH, 9.8
     - 50.3 GHz
     - Stage 2's load with RL2, which loads the bottom of the band more than the top and so
       flattens the gain

L3 resonates inside the band, at 8.6 GHz, and adds about 21 fF at stage 1's drain above it. Since
it carries only DC beside RL1, which sets the load, the row with each coil's estimated
self-capacitance above covers it, at 10.95 dB of S21 at ss_cold. A coil with less
capacitance than the geometry assumed, or a higher Q, only helps.

Verilog-A model
---------------

``model/perwa_lna.va`` describes the amplifier as a two-port between rfin, rfout and vss for system
simulation. It carries a series R, L and C at the input that follow S11 with the bond pad taken
off, an input-referred white noise voltage, and the gain in two sections with a cubic term
between them. It has no supply, trim or test pins and no DC behaviour, it is unilateral, and it
follows the amplifier from 3 to 10 GHz at the mid-scale code.

Each section has two poles and a zero. The first carries the voltage at rfin, with the noise
voltage vn added, to an interstage voltage v, the cubic term compresses v, and the second turns
the result u into the output current i, which flows into the output resistance:

::

   y1 + y1' / (Q1 w1) + y1'' / w1^2 = v(rfin) + vn          v = g1 (y1 + y1' / wz1)
   u = v - 4 v^3 / (3 A^2)
   y2 + y2' / (Q2 w2) + y2'' / w2^2 = u                      i = g2 (y2 + y2' / wz2)

Here g1 is stage1_gain, wz1 and w1 are 2 pi times stage1_zero_frequency and
stage1_pole_frequency, Q1 is stage1_pole_quality, and likewise for stage 2. A, interstage_ip3, is
the third-order intercept at the interstage node in peak volts. The first section's gain falls
across the band as the transistors' intercept rises, so the model's IIP3 rises with frequency as
theirs does.

At each corner the model bench (``python3 -m perwa.model check``) simulates the extracted macro
and fits a new card. The input and output terms are fitted to S11 and S22 in the band, and the
noise voltage is sized from .noise over the band. The cascade of the design notes (Cubic term from
low-frequency sweeps) gives the transistors' IIP3 at every point of the fit from 3 to 10 GHz. The
first section is fitted to an interstage response that falls as that intercept rises, equal at
6 GHz to the transistors' response at stage 2's gate, and the second section to the rest of S21.
Both fits leave out the 6.5 GHz point. A is the intercept at 6 GHz carried to the interstage node
(design notes, Model IIP3 flat with frequency). The bench then runs the card in ngspice, compares
S21 at 6.5 GHz with the transistors, and takes IIP3 from two tones 100 MHz apart about 4, 6 and
9 GHz at -30 dBm each.

To use the model, compile it with ``openvaf model/perwa_lna.va`` (``make model`` writes
``build/model/perwa_lna.osdi``), load it with ``osdi`` in ngspice, and give a card for the
corner:

::

   .model perwa_card perwa_lna (rin=53.81 lin=0 cin=1.739p stage1_gain=336.6u
   + stage1_zero_frequency=120.6k stage1_pole_frequency=3.607g stage1_pole_quality=475.3m
   + interstage_ip3=791.8m stage2_gain=23.36m stage2_zero_frequency=2.065g
   + stage2_pole_frequency=9.477g stage2_pole_quality=502.8m rout=61.55 noise_density=452.3p)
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
     - 53.81
     - 49.11
     - 47.57
     - 57.35
     - 54.89
   * - lin (nH)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - cin (pF)
     - 1.739
     - 1.301
     - 1.145
     - 2.594
     - 2.43
   * - stage1_gain (mS)
     - 0.3366
     - 0.3916
     - 0.2181
     - 0.2749
     - 2208
   * - stage1_zero_frequency (GHz)
     - 0.0001206
     - 0.0001296
     - 8.405e-05
     - 0.0001086
     - 1.2
   * - stage1_pole_frequency (GHz)
     - 3.607
     - 3.439
     - 4.278
     - 3.875
     - 4.137
   * - stage1_pole_quality
     - 0.4753
     - 0.4598
     - 0.3606
     - 0.4656
     - 0.5839
   * - interstage_ip3 (V)
     - 0.7918
     - 0.7683
     - 0.6758
     - 0.8212
     - 0.778
   * - stage2_gain (mS)
     - 23.36
     - 15.22
     - 0.001513
     - 29.46
     - 32.6
   * - stage2_zero_frequency (GHz)
     - 2.065
     - 1.387
     - 0.000103
     - 2.535
     - 3.571
   * - stage2_pole_frequency (GHz)
     - 9.477
     - 10.94
     - 7.358
     - 8.792
     - 9.593
   * - stage2_pole_quality
     - 0.5028
     - 0.406
     - 0.3584
     - 0.5583
     - 0.7209
   * - rout (ohm)
     - 61.55
     - 63.42
     - 67.2
     - 60.59
     - 57.04
   * - noise_density (nV/sqrt(Hz))
     - 0.4523
     - 0.513
     - 0.4402
     - 0.3933
     - 0.479

Against the transistors the model's S21 lies within 0.05 dB at 6.5 GHz and within 0.06 dB from
3.5 to 9.5 GHz at every corner, and its NF at 6.5 GHz within 0.05 dB. Its highest S11 in the band
is 0.6 to 3.9 dB away from the transistors', since rfin's die-side capacitance, apart from the
pad, stays inside the macro, where a series R, L and C cannot follow it. A system simulation that
needs the input match should use the Touchstone views (Views below) for S11. Where a section's fit
puts its zero far below the band, as stage 1's at four corners and stage 2's at ss_cold, the gain
and zero together act as a differentiator in the band.

``make twotone`` ran two tones about 4, 6 and 9 GHz on the extracted macro at the five corners
(``doc/runs/twotone.txt``). The transistors' IIP3 rises by 2.2 to 3.8 dB from 4 to 9 GHz, from
between -6.85 and -5.91 dBm to between -4.36 and -2.85 dBm at -30 dBm a tone. The model's lies
0.03 to 0.27 dB above it at every corner and frequency.

Views
-----

``make views`` writes a Touchstone file of the macro at each of the five corners and code 8
into ``build/views/``, from the sp bench on the extracted macro. From the same runs it writes a
one-port file of rfin's reflection at each corner, which includes the bench's 32 fF pad
(``perwa_CORNER_code8_rfin.s1p``). They are build products and are not kept in the repository.

Layout
------

The macro, perwa_lna, is 270.6 by 257.8 um. It places the core along its upper edge, with the
coil pins above it, rfin to the left and rfout to the right. The bias block is turned a quarter
clockwise below the core, and its logic ports end on the left edge. The fast-settle line from
the bias block to xt is 26 um of Metal5, left of every supply strap. The decoupling lies in two rows
along the lower edge and a column right of the bias block, with its damping resistors between
them. The straps are sized for 23 mA, the whole supply current at ff, bcs passives, 85 C,
1.32 V and code 15. A site 39 um wide left of the core, across rfin's strap, holds the input
protection, diodevdd_4kv above the strap and diodevss_2kv below it.

.. figure:: plots/perwa_lna_layout.png

   The drawn macro (``make layout-plot``).

The core is 230.6 by 70.8 um. Each stage is one row of 29 fingers, with dummies at both ends and
between the amplifier and its mirror diode. The five MIM capacitors take most of the area, C1
the largest, with the input shunt XCin at the core's left edge.

.. figure:: plots/lna_core_layout.png

   The drawn core, whole and both stage rows (``make layout-plot``).

The bias block is 105.6 by 191.0 um. The DAC's units of both outputs, the reference master and
its leg-a mirror share one array of 6.9 by 1 um fingers in four rows, common-centroid for every
device but bit 0, with dummy units at the row ends. The reference's 1:4 NMOS pair is drawn as
wide device, diode, wide device with dummy fingers, and the reference resistor lies beside its
copy in the start-up leg's return with dummy segments on either side. The logic, switches and
sense legs stand in rows below the array, each row with a tie strip along its length.

.. figure:: plots/bias_layout.png

   The drawn bias block (``make layout-plot``).
