* Lumped coils of the LNA, each with series loss for Q = 10 at 6.5 GHz

.subckt coils xp xt g1 d1 pk vdd
.param quality=10 omega=40.84e9

* input transformer, series aiding from xp through the tap xt to the gate
* 0.26 nH primary, with C1 it sets the input match at the top of the band
L1 xp primary_loss 0.26n
R1 primary_loss xt {omega*0.26n/quality}
* 0.66 nH secondary peaks the gate voltage of M1 towards 9.5 GHz
L2 xt secondary_loss 0.66n
R2 secondary_loss g1 {omega*0.66n/quality}
* K = 0.5 deepens S11 by 1.5 dB over 0.3, at the same S21
* K = 0.6 with a 2.5 nH secondary gave S11 above 0 dB near 5 GHz.
K12 L1 L2 0.5

* stage-1 feed, carries the DC of M1 so that the load resistor takes no headroom
* 16 nH, 350 ohm at 3.5 GHz beside the load; 12 nH left 1.2 dB less S11 margin
L3 vdd feed_loss 16n
R3 feed_loss d1 {omega*16n/quality}

* shunt peaking of stage 2 into 50 ohm and 100 fF
LP vdd peaking_loss 3.5n
RP peaking_loss pk {omega*3.5n/quality}
.ends coils
