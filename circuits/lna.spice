* Perwa LNA macro, top level

* test high selects the trim reading: both stage currents off, the sense legs on
* pd high powers the macro down and overrides test
.subckt lna rfin rfout vdd vss trim3 trim2 trim1 trim0 test pd
Xcore rfin rfout vdd vss ib1 ib2 xp xt g1 d1 pk lna_core
* The fast-settle switch reaches M1's gate through the transformer's tap xt. Its 43 fF of drawn
* switch and wiring cost least there: at g1 they raise S11, at xp they cost more NF.
Xbias vdd vss trim3 trim2 trim1 trim0 test pd ib1 ib2 xt bias
Xcoils xp xt g1 d1 pk vdd coils
.ends lna
