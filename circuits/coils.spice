* Lumped coils of the LNA, each with series loss for Q = 10 at 6.5 GHz

.subckt coils xp xt g1 d1 pk vdd
.param quality=10 omega=40.84e9

* input transformer, series aiding from xp through the tap xt to the gate
* 0.26 nH primary cancels the pad and C1 reactance at the top of the band
L1 xp primary_loss 0.26n
R1 primary_loss xt {omega*0.26n/quality}
* 0.66 nH secondary peaks the gate of M1 with its Cgs near 12 GHz
L2 xt secondary_loss 0.66n
R2 secondary_loss g1 {omega*0.66n/quality}
* weak coupling, stronger K shifted the input match below the band
K12 L1 L2 0.3

* stage-1 feed, resonates with the d1 node near 4 GHz and carries the DC
L3 vdd feed_loss 12n
R3 feed_loss d1 {omega*12n/quality}

* shunt peaking of stage 2, flattens S21 towards 9.5 GHz into 50 ohm and 100 fF
LP vdd peaking_loss 3.5n
RP peaking_loss pk {omega*3.5n/quality}
.ends coils
