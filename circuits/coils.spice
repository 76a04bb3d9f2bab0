* Lumped coils of the LNA, each with series loss for Q = 10 at 6.5 GHz

* Self-capacitance of the drawable coils below, off unless a run sets coil_capacitance=1.
* Each coil is an octagonal spiral on TopMetal2 with 2.1 um spacing, which the kit's inductor
* generator draws. L is the modified Wheeler expression (Mohan et al., Simple Accurate
* Expressions for Planar Spiral Inductances, Sec. II-A). Capacitance follows Yue and Wong,
* Physical Modeling of Spiral Inductors on Silicon, Sec. II: the oxide under the metal
* (11.2 um to the substrate, er 4.1) split half to each end, and the underpass overlap (2.8 um)
* across the coil. The substrate resistance is left out, so the oxide capacitance reaches
* ground in full, the heavier load.
.param coil_capacitance=0

.subckt coils xp xt g1 d1 pk vdd
.param quality=10 omega=40.84e9

* input transformer, series aiding from xp through the tap xt to the gate
* one tapped spiral of 3 turns, 4 um wide, 79 um inside, 111 um outside: 1.51 nH, L1 + L2 + 2M
* rfin carries about 0.24 pF to vss on the die, the pad, the ESD pair, the input shunt and the
* wiring. The primary and secondary are re-centred behind it, which keeps S11 within -10 dB both
* at rfin alone and behind a 1 nH bond wire with a board capacitor.
* 0.35 nH primary, with C1 it sets the input match at the bottom of the band
L1 xp primary_loss 0.35n
R1 primary_loss xt {omega*0.35n/quality}
* 0.68 nH secondary peaks the gate voltage of M1 towards 9.5 GHz. From 0.72 nH the top of the
* band turns inductive at the fast corners, and S11 there rises by 0.5 dB.
L2 xt secondary_loss 0.68n
R2 secondary_loss g1 {omega*0.68n/quality}
* K = 0.5 deepens S11 by 1.5 dB over 0.3, at the same S21
* K = 0.6 with a 2.5 nH secondary gave S11 above 0 dB near 5 GHz.
K12 L1 L2 0.5
* 12.3 fF under the metal, 0.6 fF underpass
C1_start xp 0 {coil_capacitance*6.15f}
C1_end g1 0 {coil_capacitance*6.15f}
C1_across xp g1 {coil_capacitance*0.6f}

* stage-1 feed, carries the DC of M1 so that the load resistor takes no headroom
* 16 nH, 350 ohm at 3.5 GHz beside the load; 12 nH left 1.2 dB less S11 margin
* 7 turns, 2 um wide, 150 um inside, 203 um outside: 15.9 nH, 26.5 fF under the metal
L3 vdd feed_loss 16n
R3 feed_loss d1 {omega*16n/quality}
C3_supply vdd 0 {coil_capacitance*13.3f}
C3_drain d1 0 {coil_capacitance*13.3f}
C3_across vdd d1 {coil_capacitance*0.4f}

* shunt peaking of stage 2 into 50 ohm and 100 fF
* 4 turns, 3 um wide, 101 um inside: 3.5 nH, 15.3 fF under the metal
LP vdd peaking_loss 3.5n
RP peaking_loss pk {omega*3.5n/quality}
CP_supply vdd 0 {coil_capacitance*7.7f}
CP_foot pk 0 {coil_capacitance*7.7f}
CP_across vdd pk {coil_capacitance*0.5f}
.ends coils
