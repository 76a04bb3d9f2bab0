* Perwa LNA macro, top level

* test high selects the trim reading: both stage currents off, the sense legs on
.subckt lna rfin rfout vdd vss trim3 trim2 trim1 trim0 test pd
Xcore rfin rfout vdd vss ib1 ib2 xp xt g1 d1 pk lna_core
Xbias vdd vss trim3 trim2 trim1 trim0 test pd ib1 ib2 g1 bias
Xcoils xp xt g1 d1 pk vdd coils
.ends lna
