Design notes
============

Each failure met while designing Perwa, with its cause and the fix taken.

Input match above 0 dB
----------------------

The first input network had K = 0.6 and a 2.5 nH secondary. S11 rose above 0 dB near 5 GHz,
so the input had a negative real part there. A weak coupling and a 0.66 nH secondary removed it. K was later
raised to 0.5 together with a 16 nH stage-1 feed, which deepened S11 by about 1.5 dB.

Noise deck stopped by a save line
---------------------------------

A ``save`` line in the noise deck made ngspice abort the noise analysis with "no data saved for
Noise analysis". The noise deck now saves nothing.

Noise plot name
---------------

ngspice numbers its noise plots after the analyses that ran before, so after two AC runs the
spectrum is ``noise2``, not ``noise1``. The noise deck runs its noise analysis first, and the
review script clears the plots between its noise runs.

Start-up figures lost after a reset
-----------------------------------

The start-up deck measured the 1 ms run, then ran the 10 ms ramp after ``reset``. The first run's
vectors were no longer in the current plot, and every figure that used them failed. Each figure of
the first run is now printed before the second run, and the one that both runs need is kept in a
variable.

Start-up leg read in the wrong device
-------------------------------------

The start-up leg's current was first read in the injection device alone, which carries only
leakage once the reference runs. The steady current flows in the pull-up, so the bench adds both.

Trim reading blind to rppd and to the PMOS corner
-------------------------------------------------

With the stage currents switched off in test mode, a reading from one NMOS sense leg followed
the NMOS corner well, but not rppd. The gain error follows rppd as much as the transistors
(about 0.55 dB for 10 % of sheet resistance). We take this to be because the constant-gm
current sets gm as the inverse of rppd, while the loads that set the gain are mostly coils and
the 50 ohm port. Thirty-seven pairs of table points tripped the
identification rule, and the worst error after trim was 0.80 dB in a run of ``python3 -m perwa.trim
table`` on that bias. A resistor leg fixed most of
them. Three pairs that differed in the PMOS corner remained, because the PMOS corner moves the
reference current. A PMOS sense leg removed them. The weights of the three legs
were fitted by least squares to the best codes of the fifteen points. After the input match was
deepened one more pair tripped by less than a tenth of an LSB, and a shorter resistor with
about 20 % more current cleared it.

Mismatch after trim
-------------------

The test-mode reading does not see mismatch, so the trim cannot correct it. In the first circuit
the trim bench's ten mismatch samples at tt gave 0.51 dB after trim in CI's signoff run, within
the 1.0 dB limit, and the mirror diodes were the first change to try (next note).

Mirror diodes of one finger
---------------------------

Mb1 and Mb2 were one finger each against 24-finger stages, so one small device's mismatch set
each stage current. Over the trim bench's ten mismatch samples at tt (``signoff sim
signoff/perwa.toml trim --samples 10``, schematic with estimated wire loads) the worst S21 error
at 6.5 GHz was 0.51 dB. With two fingers of the stage finger and twice the DAC current the same
seeds gave 0.28 dB, and four fingers gave 0.26 dB, so two fingers were kept. The two variants were
run on copies of the schematic. The extra mirror current costs about 0.5 mW at tt.

Code 0 too weak at ss and -40 C
-------------------------------

The first crossing run (``make crossings``, schematic) gave 9.56 dB of S21 at code 0 at ss_cold,
against 12.16 dB at code 8. The DAC then spanned 0.67 to 1.29 of the nominal current, while the
fifteen table points used only codes 5 to 11. A range of 0.8 to 1.175 raised code 0 there to
10.90 dB on the schematic. On the extracted core, however, the spread of the table points grew
by about 15 %, the slowest point needed code 15 with nothing to spare for mismatch, and code 0
at ss_cold read 9.72 dB again. The DAC law is now I = Inom (24 + code)/32, from 0.75 to 1.22 of
nominal with the same current at code 8, which leaves one to two codes at each end of the table.
Code 0 at ss_cold stays below 10 dB and is listed as open. No slow part is trimmed to it, since
the table gives the slow table points codes 6 to 14.

Identification rule at a finer step
-----------------------------------

A finer DAC step makes one LSB of the trim reading smaller, and the rule that two points within
one LSB must not differ by more than one best code then tripped, first for ss/bcs against
ff/typ. A least-squares fit of the three sense-leg weights to the fractional best codes left it
tripped, because the rule is judged on whole codes and the fit leaves about 0.4 codes of
residual. The legs were then chosen from grids of 27 and 36 sizes, each simulated at the
fifteen points on the extracted core. The NMOS leg is 0.75 um wide, the PMOS leg 1.7 um, and the
resistor 13.5 um long, and the closest pair lies 1.4 LSB apart. The table build prints the count
of clashes every time it runs.

S21 lost to extraction
----------------------

The first drawn core gave 10.24 dB of S21 at ss_cold against 12.29 dB on the schematic. The
extraction models each transistor finger by finger, which alone cost 1.1 dB, and the wiring cost
0.9 dB. Contacts over the middle of each finger, offset drain and source strips and short drain
plates won back 0.85 dB from an earlier draft. Of the circuit changes tried on the extraction at
ss_cold, a larger peaking coil (up to 5.5 nH) gave at most 0.04 dB and a smaller feed coil gave
up S11. Bias current helped most when spent in stage 2: 15 % more in stage 1 gave 0.32 dB,
15 % more in stage 2 gave 0.49 dB and 30 % more gave 0.91 dB. Stage 2 now runs on the same DAC
as stage 1.

Current density in RL2
----------------------

RL2 was 4 um wide and carries all of M2's DC through LP. The SG13G2 process specification
(Sec. 2.15) allows 1.2 mA/um in rppd and 0.3 mA a contact, while M2 draws up to 9.6 mA at ff, 85 C, 1.32 V
and code 15. RL2 is now 14 um wide and 3.12 um long, with the same 63 ohm. In the layout the
wider resistor first shorted g2 to d2, which LVS found, and it was moved over the drain plate.

Feedback-resistor fault hidden by the layout key
------------------------------------------------

Once the macro's configuration simulated the extracted core, the planted fault that makes RF
ten times as long in the schematic alone no longer reached any run, and it went uncaught. A real
slip of this kind would be in both views, so the patch now changes the schematic and the layout
script, and RF was redrawn upright above stage 1 so that ten times its length fits.

Core's configuration without a bias layout
------------------------------------------

Listing the bias block as a cell with no layout in the core's own configuration failed the row
core_s21_band, whose figure signoff would not take while a listed cell had no layout. The sp
deck now includes the bias netlist itself. The macro's configuration lists bias, so signoff
supplies it there, and the core's configuration does not, so the deck's own copy is used.

Model gain fitted over too wide a band
--------------------------------------

The first fit of the model's gain, two poles and a zero, took S21 from 2 to 13 GHz and left
ripple of 0.5 dB in the band at tt, 0.3 dB of it at 6.5 GHz. The amplifier falls faster than
one pole above 10 GHz, which the fit traded against the band. Fitted from 3 to 10 GHz, the
residual is 0.08 dB rms at tt and the error at 6.5 GHz 0.03 dB.

Cubic term lost in the simulator's tolerance
--------------------------------------------

The cubic part of a stage's current over the 40 mV gate sweep is a few parts in a thousand of
its linear part. The first model runs used the default tolerance and gave a stage-1 gate IP3 of
2.13 V at ss_cold, against 1.63 V with reltol at 1e-4 and at 1e-6, and the same again over an
80 mV sweep. The gate sweeps now set reltol to 1e-6 themselves. An abstol of 1e-14 as well made
the sweep take 209 s and moved the result by 12 %, so it was not kept.

Model input fit on the faulted circuit
--------------------------------------

With the transformer's secondary reversed (fault B), the input reactance is negative across the
band, and the free fit of a series R, L and C gave a negative inductance, which stopped the
bench. The fit now holds L and 1/C at zero or above and refits the other term alone when one
falls below, so the faulted circuit gets a series RC and the bench goes on to its figures.

Noise analysis in the model bench
---------------------------------

The model bench first ran .noise after its AC runs with a save list, and ngspice again refused
with "no data saved for Noise analysis". It now runs the noise analysis first, before any save
line.

Wake-up held back by the reference's gate line
----------------------------------------------

The first power-down circuit kept the reference of 27 uA and the 1 um pass gates in the DAC's
gate lines, and closed a 2 um switch across M1's gate feed for about 0.3 us. On the schematic
the supply current came back within 1 % in about 0.9 us at tt and 85 C, and in about 2 us at
ss, -40 C and 1.08 V. The stage gates were not the cause. The reference pole and the pass gates
were: the DAC's 14 pF of gate capacitance hung on the master through a transmission gate whose
devices have almost no overdrive at mid-rail at ss and -40 C, and ib1 was still 24 mV short
after 0.5 us. The reference now runs at twice the current on eight master fingers, the test
pass gate is 20 um a side, each bit's pass gate 4 um, and the fast-settle switch has an 8 um
PMOS, since its NMOS is off at ss and -40 C. The slowest corner then wakes in 0.54 us.

Start-up fault that restarted the reference
-------------------------------------------

The first planted fault for the wake-up row drove the start-up leg's cut device from pdb, so
that the leg would be cut once pd fell. It was not caught. During power-down the cut device was
on and held the node between it and the pull-up at vdd, and when pd fell that charge flowed
through the pull-up onto the start node and fired the injection device once. The slip that
leaves the leg disabled is the clamp's, so the fault now drives the clamp from pdb, which holds
the start node at vss while pd is low. It fails wake_up at nine of the ten corner and
temperature pairs on the schematic, and power_down at seven.

Power-down current read at the falling edge
-------------------------------------------

The first wake-up measurement took both edges of pd at half the drive's swing and ended the
power-down window 1 ms after the rising one. That is also the middle of the falling edge, where
the macro is already waking, so the highest current read 17 uA at tt. Each edge is now taken
where the drive leaves its level (10 % of the swing rising, 90 % falling), and the window ends
at the falling edge. The wake-up time then includes the edge itself.

With the bias block drawn, the 90 % point still lay 1 ns into the edge, where the extracted
wiring already carried the edge's charging current, and the highest current read 2.59 uA at
ff_cold and 85 C. Each edge then started at the last sample at which the drive was within 1 %
of its level, and the same run read 1.25 uA.

That holds only at the bench's own step, which places no sample inside the 10 ns edge. Run with
a 10 ns step at ff_cold and 85 C, the deck put a sample 57 ps into the falling edge, where the
drive stood at 99.4 % of its high level, and the highest current read 1.50 uA against a flat
1.25 uA over the window. An edge now starts at the last sample at which the drive is within
1e-5 of its swing of its level, and the window never runs past 1 ms after pd rises. The 10 ns
run then reads 1.25 uA, and ``tests/test_wakeup.py`` checks a waveform sampled inside both
edges.

Wake-up bench step
------------------

The wake-up deck first asked for a 10 ns step, which ngspice also takes as the largest step, so
the millisecond of power-down cost 112,000 points and a run took about two minutes. The deck now
asks for 1 us and lets the solver's error control choose the step. In the microsecond after pd
falls it takes 173 steps at tt and 85 C, from 0.08 to 54 ns, and the wake-up time there differs
from a run with a 10 ns step by less than 1 ns.

Wake-up on the drawn bias block
-------------------------------

The first extraction of the bias block woke in 1.41 us at ss, -40 C and 1.08 V, against 0.54 us
with its schematic. Three things had moved. The start node carries 70 fF of drawn wiring, which
the 0.15 by 30 um pull-up took 0.35 us to lift to the injection threshold. The timer node
carries 0.1 pF of wiring beside its 0.15 pF MIM, which doubled the fast-settle interval. And
stage1_gate ran beside settleb for the whole width of the block, 24 fF of coupling that kicked
M1's gate by 3 mV when the switch opened. The pull-up is now 15 um long, the timer's source
2 um wide, and stage1_gate no longer runs beside settleb. A 10 um pull-up woke faster still but
left the start-up leg at 0.76 % of the reference current at ff, -40 C and 1.32 V, against the
goal of 1 %, so 15 um was kept, with 0.50 % there. The slowest corner now wakes in 0.66 us.

Fast-settle switch on M1's gate
-------------------------------

The fast-settle switch first joined ib1 to g1. Its junctions added about 10 fF at the gate,
which raised the highest S11 at ff_hot from -9.97 to -9.62 dB with the bias block as a
schematic, while at xp the same capacitance deepened S11 to -10.23 dB. Once the bias block was
drawn, the switch and its wiring put 43 to 50 fF on the node, with its track between settleb and
ib1. Joined at xp, the highest NF at ss_hot rose from 3.65 to 3.80 dB and S11 at ff_hot to
-9.76 dB in a full signoff run. A 2 kohm rppd in series hid the wiring from S11 (-10.46 dB at
ff_hot), but its own noise kept NF at 3.80 dB, so it was not kept. The switch now stands first
in its rows, next to the risers, its track runs between vss and vdd, and it joins the tap xt.
``signoff sim`` of the noise and sp benches then gives 3.71 dB of NF at ss_hot and -10.06 dB of
S11 at ff_hot, against 3.74 and -10.08 dB at xp.

Cubic term from low-frequency sweeps
------------------------------------

The model's cubic term must come from short low-frequency sweeps of the cells, with small-signal
runs for the linear transfer functions. ``make twotone`` holds the model to 20 ns of two tones
of -30 dBm at 5.95 and 6.05 GHz on the extracted core and bias block, which stays outside CI as
the reference.

The first model took each stage's gate IP3 from a DC sweep of its bias pin, with the drain on
its DC load, referred the stages to rfin with their gate gains at 6 GHz and added them in power.
It was 3.61 dB optimistic at ss_cold and 1.79 dB pessimistic at ff_hot. Most of the
third-order products arise in stage 2, whose gate also carries second-order products at the
tones' difference and sum, from stage 1's output and from its own drain through Cgd. In stage
2's square-law term they give products of the same size as its cubic term. A DC sweep with the
gate held by a source sees none of them.

Two other DC sweeps were tried earlier, against the schematic bias block. With 77, 163 and
363 ohm of DC load on stage 2's drain its gate IP3 at ss_cold was 0.89, 0.55 and 0.36 V, against
about 0.59 V in the two-tone run. Its in-band load is about 40 ohm, while at DC the drain is
reached only through the 63 ohm RL2, so no sweep can load it as in band. Sweeping both stages
together, with stage 2's gate following d1 at the in-band interstage gain, gave -5.84 dBm at
ss_cold against -6.49 dBm, but -1.12 dBm at tt against -6.21 dBm. At DC the second-order
products arrive with one fixed sign, while in band they arrive shifted in phase.

The model now treats each stage as a linear part, which the small-signal runs hold, and a
nonlinear drain current, the sum of K_mn vg^m vd^n over m + n of 2 and 3 about the bias point.
K comes from a DC sweep of each stage with its bias pin and its drain forced, 41 gate points
over 80 mV by 5 drain points over 200 mV, fitted to fifth order in the gate and third in the
drain. Stage 1's drain is forced at d1, and stage 2's at pk and read at d2. Three AC runs from
0.1 to 12.1 GHz in 50 MHz steps give the response H of each gate, each drain and rfout to the
source, and the response Z of each to a unit current drawn from either drain. By the method of
nonlinear currents the products at 2 f1 - f2 then follow in three steps.

#. The first-order voltages are H at f1 and f2.
#. Each stage's second-order current, K20 vg^2 + K11 vg vd + K02 vd^2, at f1 - f2 and 2 f1 raises
   second-order voltages at both gates and drains through Z at those frequencies.
#. Each stage's third-order current at 2 f1 - f2 is the cubic terms of the first-order voltages
   plus 2 K20 vg vg2 + K11 (vg vd2 + vd vg2) + 2 K02 vd vd2, where vg2 and vd2 are the
   second-order voltages. It reaches rfout through Z at 2 f1 - f2.

The ratio of products to tones at rfout gives the intercept at the source. For two memoryless stages a and b this reduces to
b1 a3 + 2 a1 a2 b2 + b3 a1^3. Two thirds of the middle term pass through f1 - f2, so if the
interstage response changes sign at 100 MHz, that term changes sign and falls to a third. The
unit tests check both cases and a filtered cascade against a periodic simulation.

Both models were compared in ``make twotone``, whose runs of the transistors gave the same
figures both times.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Transistors (dBm)
     - Per-stage DC sweeps (dBm)
     - Cascade (dBm)
     - Cascade's S21 error (dB)
   * - tt
     - -6.21
     - -5.86
     - -5.94
     - 0.020
   * - ss_hot
     - -6.27
     - -6.93
     - -5.92
     - 0.013
   * - ss_cold
     - -6.49
     - -2.88
     - -6.19
     - 0.026
   * - ff_cold
     - -6.00
     - -3.95
     - -5.71
     - 0.026
   * - ff_hot
     - -7.92
     - -9.71
     - -7.49
     - 0.037

The cascade is kept, since it lies within 0.43 dB of the transistors at every corner where the
per-stage sweeps missed by up to 3.61 dB. It is 0.27 to 0.43 dB optimistic throughout, and the
cause of that offset has not been looked into. Both of its additions matter. Evaluated again on
the bench's own runs, the intercept at ss_cold would be 4.0 dBm without the second-order
voltages mixed again, and -5.6 dBm without the drain terms. At ff_hot the latter gives -4.2 dBm.
Fitting to fourth order in the gate moves ff_hot by 0.37 dB, while fifth and sixth order agree
within 0.01 dB. The model bench takes 14 s a corner in ``signoff sim``.
These figures were taken with the fast-settle switch joined at xp. With it at xt, on the
extracted macro, ``make twotone`` gives the cascade 0.38 to 0.58 dB above the transistors
(``doc/runs/twotone.txt``).

Model IIP3 flat with frequency
------------------------------

The first model put its cubic term at rfin, ahead of its gain, so its IIP3 at rfin was the same
at every frequency. The transistors' rose by 2.6 to 3.7 dB from 4 to 9 GHz (``make twotone`` before the gain was
flattened),
since the gain ahead of stage 2, where most products arise, falls across the band. The gain was
then split in two sections with the cubic term between them.

The first split fitted stage 1 to the response at stage 2's gate. At ff_hot that response falls
by 3.08 dB from 4 to 9 GHz, close to the cascade's 3.26 dB rise of the intercept, but at ss_cold
it falls by 4.22 dB while the intercept rises by 2.63 dB, as stage 1's own products, which fall
with frequency, weigh more there. The model then gave -8.17 and -3.93 dBm at 4 and 9 GHz
against the transistors' -7.67 and -5.06 dBm, 1.13 dB apart at 9 GHz. The bench now evaluates the
cascade at every point of the fit from 3 to 10 GHz, and fits stage 1 to an interstage response
that falls as the intercept rises, equal at 6 GHz to the response at stage 2's gate. The cascade
runs reach 20.1 GHz for the sums of the highest tones. The same runs of ss_cold then give -7.53
and -4.94 dBm, and the model lay within 0.53 dB of the transistors at all fifteen points. On the flattened circuit
it lies 0.03 to 0.27 dB above them (``doc/runs/twotone.txt``). The
bench's time stays at about 10 s a corner in ``signoff sim``, of which the two added two-tone
runs of the model take about 0.6 s each.

Bond wire in the supply loop
----------------------------

L3 and LP return both stage currents to vdd, so a bond wire on vdd lies in the RF path of both
stages. In ``signoff sim`` runs of the package bench on the extracted core and bias block, before
the top had any decoupling, 2 nH and 0.2 ohm on vdd raised the highest S11 in the band by 1.4 to
1.7 dB over the five corners against the same run on an ideal supply.

The top then carried 14.7 pF of MIM capacitance between vdd and vss, a third of it directly
across the supply and two thirds behind a 10 ohm rppd resistor, which held the bond wire's rows.
An integrator may instead connect vdd by a flip-chip bump of about 0.3 nH. The undamped third and
the bump resonate at 4.1 GHz, in the band. With 0.3 nH and 30 mohm on vdd, the package bench on
that extracted macro gave a change of the highest S11 of 0.64 dB at tt and 0.50 dB at ss_hot.

Both connections resonate with the whole bank below the band, the bump at 2.4 GHz and the wire at
0.93 GHz, so the whole bank is now damped. The resistance sets a trade. In the band the bank looks
like its resistance, and a larger one lets more of the connection into the RF path, while a smaller
one damps the resonance less. All nine capacitors behind 5 ohm, the first value worked by hand,
changed the highest S11 at ff_cold by 0.62 dB with the bump and 0.55 dB with the wire, in package
bench runs on the extracted macro with the resistor's width scaled in the netlist. S11 falls there,
and the row judges a fall as well as a rise.

We chose the split and the resistance from a three-port description of the extracted macro (rfin,
rfout and vdd, with the bank taken out of the netlist and added back as lumped values), one
ngspice run a corner in a scratch folder that is not kept in the repository. The table gives the
worst change of the highest S11 over the five corners and both connections, and the peak of the
supply impedance at the die worked from the lumped values.

.. list-table::
   :header-rows: 1
   :widths: 40 16 22 22

   * - Bank
     - S11 change (dB)
     - Peak with the bump
     - Peak with the wire
   * - 4.9 pF across, 9.8 pF behind 10 ohm (before)
     - 0.63
     - 12 ohm at 3.4 GHz
     - 35 ohm at 0.97 GHz
   * - All behind 5 ohm
     - 0.65
     - 6.4 ohm at 3.0 GHz
     - 28 ohm at 0.93 GHz
   * - All behind 2 ohm (built)
     - 0.30
     - 11 ohm at 2.4 GHz
     - 62 ohm at 0.93 GHz
   * - All behind 1.5 ohm
     - 0.26
     - 14 ohm at 2.4 GHz
     - 80 ohm at 0.93 GHz
   * - 8.2 pF across, 6.6 pF behind 1.5 ohm
     - 0.11
     - 62 ohm at 2.4 GHz
     - 270 ohm at 0.93 GHz

Capacitance straight across the supply lowers the change further but leaves a resonance of
higher Q. The bank is built as nine capacitors behind four 8 ohm rppd resistors in parallel, 2 ohm,
for a Q of about 2.4 with the bump and 5 with the wire. In ``signoff sim`` runs of the package
bench on the extracted macro, the highest S11 changes by at most 0.30 dB (tt, bump) and the
lowest S21 by at most 0.08 dB over the five corners and both connections. The ring bench's ratio
at ff_cold is 8.2e-06 with the bump and 9.0e-06 with the wire. Fault D removes the bank, and the
highest S11 then changes by 1.84 dB at ff_cold, the corner where the three-port description put
the smallest change without the bank.

Magic extracts no resistance. By hand, the Metal5 that carries the row's current to the resistors
adds up to about 0.5 ohm for the farthest capacitor, which these figures leave out. The row's
Metal5 fingers are 20 um wide for that reason.

Commands on hierarchical names
------------------------------

Once the sign-off configuration listed the macro alone, its extracted netlist became one flat
subcircuit. The trim, trim_points and model commands wrote their own decks with names such as
``xdut.xbias.nbias`` and copied the top's instance lines to force ib1 and ib2, and signoff rewrites
names only in decks, so none of them could run. The commands now use the flat names themselves, and
the model's stage sweeps place the extracted macro's body at their deck's top level with its ports
mapped, which leaves ib1 and ib2 free to be forced. The trim table built this way from the
extracted macro has every code boundary of the table built from the separate blocks.

Main job on a fresh clone
-------------------------

``make sim`` ran the sp and noise benches without building anything first, so on a fresh clone
it failed on the missing extracted macro. It now depends on ``make extract``.

S11 stretch at ff_hot
---------------------

With the core and the bias block placed in the top and extracted as one netlist, the highest S11
at ff_hot rose from -10.06 dB on the separate extracted blocks to -9.98 dB, 0.02 dB above the
stretch row's -10 dB (``make model-cards``, ``doc/runs/model_cards.txt``). The row is printed and
gates nothing, and it stands open in ``signoff/pending``. The match is not retuned yet, since the
input protection that comes next adds capacitance at rfin and moves it again.

LEF pins without directions
---------------------------

The first LEF abstract gave every pin its geometry but no direction or use, so a placement tool
would read rfin, the supplies and the logic pins alike as signal inouts. The layout script now
sets each pin's class and use before it writes the LEF. The geometry and the extracted netlist
are unchanged.

Limits of the HBM rows
----------------------

The HBM bench (``benches/esd_hbm.sp``) zaps rfin of the unpowered macro with 2 kV through the
JS-001 network, positive and negative, against vss with a stand-in for the chip's rail clamp
between vdd and vss, and against vdd with vss floating. The two rows hold the macro's own share
beyond the rails, which the stand-in cannot move.

M1's gate node sits behind C1, and only the secondary pair, the fast-settle switch's drain
junctions at xt, holds it within a junction of the rails. That excess lies across M1's gate
oxide whatever the chip's clamp holds: from gate to drain when the gate rises above vdd, since
d1 follows vdd through L3 and RL1, and from gate to source and body when it falls below vss. The
excess alone must therefore stay within the thin oxide's rating. The SG13G2 Process Specification
(Rev. 1.2) rates the thin-oxide NMOS and PMOS at a gate voltage of at most 1.65 V at 125 C
(Secs. 2.1 and 2.2), and gives the thin oxide as 2.25 nm at the least (Sec. 2.16). It gives no
rating for a pulse. The row esd_gate_excess holds the excess at 1.65 V. A rating for the
device's life is the safe side for one pulse of 150 ns, and the chip's clamp must find its own
budget in the oxide's pulse limit above it, as the datasheet states.

In a positive zap against vss, rfin sits above vdd by the drop of diodevdd_4kv, and vdd above vss
by the chip's clamp, so diodevss sees the sum. The kit's model breaks it down at 11.28 V. The
stated clamp holds at the corner's supply, at most 1.32 V, and its 1 ohm adds 1.33 V at the
nominal JS-001 peak of 1.33 A. That takes 2.65 V and leaves 8.63 V, and the row esd_rfin_excess
allows 8.6 V.

The run on the schematic gives 1.13 to 1.30 V at the gate and 6.06 to 6.12 V at rfin over the
five corners, both worst at ss_cold. With a second stand-in of 2 ohm the absolute peaks move and
both rows' figures stay the same to the printed digit (``doc/runs/esd_clamp.txt``).

The gate's figure rests on the network's first picoseconds. The network's switch closes at
once, so rfin's own 0.1 pF charges through the 7.5 uH coil within tens of picoseconds and
drags the gate node through C1. With the step of the charged capacitor taking 0.1 ns or 1 ns in
place of 10 ps, the gate's excess at tt fell from 1.22 V to 1.08 and 0.95 V. The deck keeps
10 ps, since a 5 ps step gave the same figure within 0.01 V.

The first deck fed nothing from ``{vdd}``, as the macro is unpowered, and ``signoff sim`` at
more than one corner refused it. The stand-in clamp now holds at the corner's supply, the least
holding voltage that keeps a clamp off in operation.

The bench reads the diode currents through the pins, since the extracted netlist renames
devices. On the schematic, at each zap's peak, they agree with the kit's diode models within
2 mA. In the pairing against vdd, a current that diodevss passes in breakdown returns to vdd
through the ESD cells' well junctions and reads as the vdd diode's. With diodevdd_4kv left out
(fault E) it reads 1.20 A there, and rfin's excess of 19.7 V shows what it is.

ESD diodes read as antenna diodes
---------------------------------

Magic writes the kit's diodevss_2kv and diodevdd_4kv without the Recog.esd box by which the kit's
LVS deck knows them. The first GDS added the box on 99/31, the layer of the IO library's diode
cells, which the deck reads as the antenna-diode marker, so LVS found a dantenna and a dpantenna
in the layout and neither ESD diode. The box is now drawn on Recog.esd, 99/30, over each cell's
Metal1 ring, as the kit's KLayout cells draw it, and LVS matches.

Kit ESD cells drawn off their place
-----------------------------------

The kit's diodevss_2kv.tcl stops on its last lines, after the cell is drawn, since it passes
``set`` the two words that ``[units]`` returns, and it leaves Magic suspended in the kit cell. The
top's script runs that generator once inside ``catch`` and undoes the state. Magic then places a
kit cell by the lower left corner of its bounding box, which the PAD comb sets 2.08 and 2.3 um
outside the ring, so the first placement put both cells that far from the wiring drawn for them.
The script now offsets the placement by those widths.

Own extraction of the macro
---------------------------

With the ESD diodes in the top's schematic, ``signoff extract`` refuses the macro, since Magic
cannot extract them. ``make extract`` now runs Magic's flat extraction through ``signoff
extract`` on ``layout/magic.toml``, whose schematic is the top's without the diodes, so that every
other net keeps its schematic name, and ``layout/extract.py`` adds the diodes on the nets that the
kit's KLayout deck gives them. Both sign-off configurations name the result as the macro's
``extracted`` netlist. Magic finds 46.2 fF more wiring at rfin than on the macro without the
protection, 20.7 fF to vss and 25.6 fF to vdd. Of that, 36.5 fF is the kit cells' own combs and
rings (Magic on each cell alone), and the other 9.7 fF is rfin's TopMetal1 and via stacks over
the combs and the vdd riser's crossing of rfin's strap. On the own netlist at tt (``signoff sim signoff/perwa.toml sp --corner tt``) the highest
S11 in band is -9.31 dB against -10.98 dB in the last CI record, and the lowest S21 13.92 dB.

S11 stretch with the input protection
-------------------------------------

The kit's ESD pair at rfin adds about 76 fF to vss (diodevss_2kv 33 fF at 0 V, diodevdd_4kv 43 fF
reverse biased at 1.2 V), its cells and rfin's strap add about 46 fF of wiring, and the benches
now place the integrator's bond pad, 32 fF, at rfin as well (datasheet, Input port). With the
earlier coils and the 36 um C1 the highest S11 on the own extraction rose to -8.45 dB at ff_hot,
at 3.5 GHz, where C1 left the input about 30 ohm capacitive. We kept that capacitance, since it is
the die-side arm of the bond wire's low-pass network, and re-centred the core behind it.

A second aim shaped the choice. A wire-bonded part puts about 1 nH in series with rfin, and the
die-side capacitance, the wire and one capacitor on the board then form a pi section. With an
ideal 50 ohm core that section needs about 200 fF at each end, while at rfin alone every femtofarad
beyond about 150 fF costs match at 9.5 GHz.

The attempts below were swept with scratch scripts outside the project. Each copied the sp and
noise decks that ``signoff sim signoff/perwa.toml sp`` and ``noise`` wrote at the five corners on
the own extraction, changed the coils, C1's size in the copied netlist, or the pad's parameter,
and ran them. The 1 nH figures were worked from the same runs' S-parameters with a lossless wire
and the best single board capacitor in steps of 20 fF.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Case
     - S11 at rfin alone
     - S11 with 1 nH
     - Lowest S21
     - Highest NF
   * - Earlier coils and C1, pad and protection
     - -8.45
     - not swept
     - 11.03
     - 3.87
   * - Attempt 1, transformer alone (L1 0.58, L2 0.5 nH)
     - -9.73
     - -6.39
     - 10.77
     - 3.84
   * - Attempt 2, C1 of 54 um (L1 0.26, L2 0.66 nH)
     - -10.90
     - -7.06
     - 11.03
     - 3.70
   * - Attempt 3, C1 of 60 um, 100 fF more at rfin (L1 0.3, L2 0.75 nH)
     - -10.45
     - -10.95
     - 11.02
     - 3.79

S11 is the highest from 3.5 to 9.5 GHz over the five corners, S21 the lowest, both in dB, and NF
the highest in dB. The first row is CI's signoff run on the own extraction.

#. Attempt 1 swept L1, L2 and K over more than 200 combinations. A larger primary cancels more of
   C1's reactance at 3.5 GHz but turns the top of the band inductive, which a shorter secondary
   holds back at some cost in S21. The best setting missed -10 dB at ff_hot and ss_cold on the own
   extraction, although a scratch netlist with the ESD cells typed in, and without their 46 fF of
   wiring, had given -10.38 dB.
#. Attempt 2 enlarged C1 over 42 to 60 um with the coils swept again. From 48 um on the match at
   rfin alone met -10 dB with margin, but with the best single board capacitor no setting that did
   so reached better than -8.2 dB behind 1 nH (C1 of 60 um, L1 0.2 and L2 0.55 nH). Behind about
   140 fF the core is too capacitive at the bottom of the band and too inductive at the top for
   the wire.
#. Attempt 3 added shunt capacitance at rfin, as the pad's parameter in the decks, over 40 to
   120 fF with C1 of 36 to 60 um. Near 100 fF with C1 of 60 um both uses met -10 dB with about
   0.5 dB to spare. It was kept. C1 became a 60 um MIM (5.4 pF), and an input shunt, XCin, was
   drawn at the core's left edge. The core grew by 35.2 um in width and 18.6 um in height, and the
   macro from 235.4 by 203.2 to 270.6 by 221.8 um.

On the drawn and extracted core the shunt of 8 um (97 fF) gave more capacitance than the sweep had
taken, since its strap and C1's larger plate add wiring. The best coils then left rfin alone at
-9.86 dB with -11.9 dB behind 1 nH. A sweep of the pad's parameter showed that about 20 fF less
balanced the two, so the shunt was drawn at 7 um (75 fF), with C1's place kept. The coils were
swept once more on that extraction. L1 of 0.35 nH and L2 of 0.7 nH with K of 0.5 gave the best
match at rfin alone, -10.42 dB, but 0.72 nH there gave -9.86 dB, as the top of the band turns
inductive at the fast corners. L2 was set to 0.68 nH, which gives -10.31 dB at rfin alone and
-10.68 dB behind 1 nH with 100 fF on the board, with 10.89 dB of S21 at ss_cold, and holds -10 dB
at rfin alone for 0.02 nH either way on either winding. The input port's own run, a later step,
records the wire sweep.

CI over ten minutes
-------------------

With the protection, the HBM deck and the larger core, CI on a clean clone took 700 s on this
machine (``bash .ci/run``), and the ring bench took more than half of the macro's simulation time.
Three changes brought it down. The HBM deck limits its steps to 1 ns in place of 0.2 ns, which
moved its rows by less than 5 mV. The trim deck changes the trim and test drives with ``alter`` in
place of ``alterparam`` and a reset, which re-read the whole netlist for each of the sixteen codes,
and gives the same figures in 40 percent of the time. The ring bench integrates by the
trapezoidal rule at steps of 2 ps in place of the configuration's gear at 1 ps. Gear damps a
20 GHz mode to two thirds over the 7 ns before the late window at 1 ps steps, and to a twentieth
at 2 ps, while the trapezoidal rule keeps its amplitude, so the check became stricter as well as
faster. The decay ratios rose from about 4e-6 to about 1e-5 at the same limit of 0.01, as the
trapezoidal rule no longer damps the solver's own residue. make test also runs the
configurations, pytest and the rule script side by side once the shared build is done.

Input port behind a bond wire
-----------------------------

The input-port bench (``benches/input_port.sp``) runs on the extracted macro at the mid-scale code
with port 1 at the package pin, a bond wire of 0.3 ohm per nH to the pad, and one capacitor from
the package pin to ground for the 1 nH application. Its case of no wire gives the same figures as
the sp and noise benches at every corner, to the second decimal (README, Results). The board
capacitor was chosen from the bench run at the five corners with ``--at board_capacitance`` from 60
to 160 fF in steps of 20 fF. The table gives the worst of the five corners with 1 nH of wire.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Board capacitor (fF)
     - Highest S11 (dB)
     - Lowest S21 (dB)
     - Highest NF (dB)
   * - 60
     - -10.29
     - 10.74
     - 3.39
   * - 80
     - -10.55
     - 10.79
     - 3.41
   * - 100
     - -10.65
     - 10.84
     - 3.43
   * - 120
     - -10.53
     - 10.87
     - 3.46
   * - 140
     - -10.23
     - 10.89
     - 3.48
   * - 160
     - -9.85
     - 10.89
     - 3.51

The worst S11 lies at ff_hot for every value, and 100 fF gives the lowest, so the bench takes
100 fF. A larger capacitor helps the slow corners, where S11 at ss_cold falls from -11.11 to
-13.52 dB over the sweep, while both fast corners are best at 100 fF.

Without a board capacitor, 1 nH misses -10 dB at four corners, by up to 0.93 dB at ff_hot, and
1.5 nH misses the -6 dB row at every corner and 10 dB of S21 at ss_cold (9.45 dB). The bench
tries no board network for a wire that long.

Three ngspice habits shaped the deck. A ``save`` line of the port nodes made ngspice refuse the
noise analysis, since nothing was saved for it, so the deck saves everything. The control
language's ``if`` cannot compare strings, so the application, the sixth case, is found by a
count. A resistor of 0 ohm is set to 1e-12 ohm, which moved the voltage of a 50 ohm divider by
0.05 percent in a test deck, so the wire of 0 nH keeps 1 uohm.

Mismatch samples without a diode section
----------------------------------------

The ranging-delay record first refused every mismatch sample. It asked each sample's deck for the
kit's mismatch section in every model library, but the kit's diode library has none, so the
samples run with the diodes' typical section beside the mismatch sections of the transistors,
resistors, capacitors and bipolars. The record now asks for the transistors' mismatch section in
each sample and for no mismatch section in the runs without samples, and names the sections that
the samples ran with.

Gain tilt across the band
-------------------------

After the input protection the gain fell from 17.3 dB near 4 GHz to 13.7 dB at 9.5 GHz at tt,
3.0 to 4.0 dB from the lowest to the highest S21 over the corners, and 10.89 dB at ss_cold. A
probe of the node voltages at tt put the tilt in stage 1. Its drain carries RL1's 383 ohm beside
about 0.3 pF of M1's drain, CF and the interstage, and its voltage gain fell from 14.3 dB at
3.5 GHz to 7.8 dB at 9.5 GHz, while the gate network rose by 0.6 dB and stage 2 by 0.6 dB.

Three ways were tried on copies of signoff's run folders of the extracted macro at code 8, with the
devices' values changed in the copied netlist (scratch sweeps outside the project, five corners
each).

#. A feed coil that resonates with stage 1's drain in the band, L3 from 1.3 to 4 nH with RL1
   from 383 down to 110 ohm. An inductive drain turns the feedback's input admittance around, so
   S11 rose to between -3 and +1 dB and K fell below 1 at 1.3 nH. The input network would have
   to be designed again, and this was not taken further.
#. Stronger feedback. RF of 400 ohm flattened the gain by 0.7 dB at ss_cold, and RF of 420 ohm
   with a 2 nH peaking coil and a 33 ohm RL2 reached 2.53 dB, but NF rose from 3.80 to 3.95 dB
   at ss_hot.
#. A stage-2 load that loads the bottom of the band. LP and RL2 in series stand beside the 50 ohm
   port, so a smaller coil and resistor take more of the output current at 3.5 GHz than at
   9.5 GHz. LP of 1.4 nH with RL2 of 20 ohm gave 2.09 dB of ripple and 11.23 dB at ss_cold. RL2's
   own noise cost 0.03 dB of NF at ss_hot, which RF raised from 470 to 500 ohm won back, and the
   secondary at 0.69 nH with K = 0.51 balanced the highest S11 of the slow and the fast corners
   (-10.43 dB at ss_cold and ff_hot, against -10.31 dB before).

The third was taken. It then missed package_s11_change, as the supply connection moved the highest
S11 by 0.75 dB at ss_hot and 0.59 dB at ff_cold. With LP's supply end on an ideal supply in a
copy, the change fell to 0.18 dB, so the path is the larger signal current of the stage-2 branch
through the bank's 2 to 4 ohm, which reaches stage 1's drain through RL1 and L3. An RC filter on
RL1's supply end alone did not help (0.48 to 0.66 dB), and neither did a lower damping resistance
with the same capacitance (0.72 dB with 1 ohm). Capacitance did. Moderate shapes on the old bank,
LP from 1.8 to 2.6 nH with RL2 from 27 to 42 ohm, kept the change within 0.45 dB only where the
ripple stayed near 2.8 dB or above. The bank was therefore doubled to seventeen units, 27.7 pF,
behind 1.5 ohm, in a second row along the lower edge, which grew the macro by 36 um in height. The
supply connection then moves the highest S11 by at most 0.43 dB at ff_hot (package bench of the
flattened macro at the five corners).

Coil geometries at half their inductance
----------------------------------------

The geometries stated for the coils gave about half of their modelled inductance by the modified
Wheeler expression that they cite (Mohan et al., Simple Accurate Expressions for Planar Spiral
Inductances, Sec. II-A). The feed's 7 turns of 2 um, 150 um inside, give 7.8 nH and not 15.9 nH,
the tapped transformer's 3 turns 0.74 nH and not 1.51 nH, and the peaking coil's 4 turns 1.71 nH
and not 3.5 nH. Each stated value is 2.05 times the expression's, as if the sum of the inner and
outer diameters had stood for their mean. The current sheet expression of the same paper agrees
with the modified Wheeler figures within 2 percent.

The geometries were found again for the modelled values, with the same line widths and 2.1 um
spacing. The transformer is 4 turns, 94.5 um inside, the feed 12 turns, 115 um inside, and the
peaking coil 4 turns, 85 um inside. The oxide capacitance grows with them, to 20.1, 41.8 and 13.3 fF.
The feed now resonates at 8.6 GHz in place of 10.8 GHz (``make review-coils``), inside the band.
Above its resonance it adds about 21 fF at stage 1's drain, beside RL1, and the coil capacitance
row still holds, since the feed carries only DC and RL1 sets the load.
