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
* one tapped spiral of 4 turns, 4 um wide, 94.5 um inside, 139 um outside: 1.54 nH, L1 + L2 + 2M
* rfin carries about 0.24 pF to vss on the die, the pad, the ESD pair, the input shunt and the
* wiring. The primary and secondary are re-centred behind it, which keeps S11 within -10 dB both
* at rfin alone and behind a 1 nH bond wire with a board capacitor.
* 0.35 nH primary, with C1 it sets the input match at the bottom of the band
L1 xp primary_loss 0.35n
R1 primary_loss xt {omega*0.35n/quality}
* 0.69 nH secondary peaks the gate voltage of M1 towards 9.5 GHz. From 0.72 nH the top of the
* band turns inductive at the fast corners, and S11 there rises by 0.5 dB.
L2 xt secondary_loss 0.69n
R2 secondary_loss g1 {omega*0.69n/quality}
* K = 0.51 balances the highest S11 of the slow and the fast corners, 0.3 gave 1.5 dB less depth
* K = 0.6 with a 2.5 nH secondary gave S11 above 0 dB near 5 GHz.
K12 L1 L2 0.51
* 20.1 fF under the metal, 0.8 fF underpass
C1_start xp 0 {coil_capacitance*10.05f}
C1_end g1 0 {coil_capacitance*10.05f}
C1_across xp g1 {coil_capacitance*0.8f}

* stage-1 feed, carries the DC of M1 so that the load resistor takes no headroom
* 16 nH, 350 ohm at 3.5 GHz beside the load; 12 nH left 1.2 dB less S11 margin
* 12 turns, 2 um wide, 115 um inside, 209 um outside: 16.0 nH, 41.8 fF under the metal
L3 vdd feed_loss 16n
R3 feed_loss d1 {omega*16n/quality}
C3_supply vdd 0 {coil_capacitance*20.9f}
C3_drain d1 0 {coil_capacitance*20.9f}
C3_across vdd d1 {coil_capacitance*0.6f}

* shunt peaking of stage 2 into 50 ohm and 100 fF
* With RL2 in series, 1.4 nH loads the bottom of the band more than the top, which takes out most
* of stage 1's roll-off. 3.5 nH left 3.6 dB from the lowest to the highest S21 at tt.
* 4 turns, 3 um wide, 85 um inside, 122 um outside: 1.40 nH, 13.3 fF under the metal
LP vdd peaking_loss 1.4n
RP peaking_loss pk {omega*1.4n/quality}
CP_supply vdd 0 {coil_capacitance*6.65f}
CP_foot pk 0 {coil_capacitance*6.65f}
CP_across vdd pk {coil_capacitance*0.5f}
.ends coils
