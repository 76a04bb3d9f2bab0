* Perwa LNA macro, top level

* test high selects the trim reading: both stage currents off, the sense legs on
* pd high powers the macro down and overrides test
.subckt lna rfin rfout vdd vss trim3 trim2 trim1 trim0 test pd
Xcore rfin rfout vdd vss ib1 ib2 xp xt g1 d1 pk lna_core
* The fast-settle switch reaches M1's gate through the transformer at xp, where its few fF of
* junction deepen S11 where at g1 they raised it by 0.35 dB at ff_hot.
Xbias vdd vss trim3 trim2 trim1 trim0 test pd ib1 ib2 xp bias
Xcoils xp xt g1 d1 pk vdd coils
.ends lna
