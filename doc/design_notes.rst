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

The test-mode reading does not see mismatch, so the trim cannot correct it. In the trim bench's
ten mismatch samples at tt the error after trim reaches 0.51 dB in CI's signoff run. This meets the 1.0 dB limit.
The mirror diodes Mb1 and Mb2 are one finger at the amplifier length, and larger diodes are the
first change to try in the corner work.
