* Perwa LNA hard macro, the drawn top cell; the coils are the integrator's and sit outside

* test high selects the trim reading: both stage currents off, the sense legs on
* pd high powers the macro down and overrides test
.subckt perwa_lna rfin rfout vdd vss trim3 trim2 trim1 trim0 test pd xp xt g1 d1 pk
Xcore rfin rfout vdd vss ib1 ib2 xp xt g1 d1 pk lna_core
* The fast-settle switch reaches M1's gate through the transformer's tap xt. Its 43 fF of drawn
* switch and wiring cost least there: at g1 they raise S11, at xp they cost more NF.
Xbias vdd vss trim3 trim2 trim1 trim0 test pd ib1 ib2 xt bias

* Input protection, the primary pair at rfin
* The secondary pair is the fast-settle switch's drain junctions at xt, in the bias block.
* the kit's 2 kV cell, 35 um^2 and about 33 fF at 0 V; breaks down at 11.28 V
Xesd_vss vdd rfin vss diodevss_2kv
* the 4 kV cell's 4.1 ohm keeps rfin below diodevss's breakdown at the zap's 1.33 A, where the
* 2 kV cell's 8.3 ohm drops about 11.9 V; 70 um^2, about 43 fF reverse biased by the supply
Xesd_vdd vdd rfin vss diodevdd_4kv

* Supply decoupling
* L3 and LP return the stage currents to vdd, so the supply connection sits in the RF path. With a
* 2 nH bond wire and no decoupling S11 rose by 1.4 to 1.7 dB. MIM does not leak in power-down as
* thin-oxide MOS would. The whole bank sits behind 1.5 ohm: it resonates below the band with a 0.3 nH
* bump (1.75 GHz, Q about 2.2) and with a 2 nH bond wire (0.68 GHz, Q about 5). Capacitance straight
* across the supply resonated with the bump in the band, and 5 ohm left the bank too resistive in
* the band, which moved the highest S11 by 0.62 dB at ff_cold.
* The flattened stage-2 load returns more signal current through LP to vdd. Nine units behind 2 ohm
* then let the supply connection move the highest S11 by 0.75 dB at ss_hot.
* 27.7 pF in seventeen 1.63 pF units, so that the bank is 1.6 to 2.2 ohm across the band
XCdecouple1 vdd damping cap_cmim w=33u l=33u
XCdecouple2 vdd damping cap_cmim w=33u l=33u
XCdecouple3 vdd damping cap_cmim w=33u l=33u
XCdecouple4 vdd damping cap_cmim w=33u l=33u
XCdecouple5 vdd damping cap_cmim w=33u l=33u
XCdecouple6 vdd damping cap_cmim w=33u l=33u
XCdecouple7 vdd damping cap_cmim w=33u l=33u
XCdecouple8 vdd damping cap_cmim w=33u l=33u
XCdecouple9 vdd damping cap_cmim w=33u l=33u
XCdecouple10 vdd damping cap_cmim w=33u l=33u
XCdecouple11 vdd damping cap_cmim w=33u l=33u
XCdecouple12 vdd damping cap_cmim w=33u l=33u
XCdecouple13 vdd damping cap_cmim w=33u l=33u
XCdecouple14 vdd damping cap_cmim w=33u l=33u
XCdecouple15 vdd damping cap_cmim w=33u l=33u
XCdecouple16 vdd damping cap_cmim w=33u l=33u
XCdecouple17 vdd damping cap_cmim w=33u l=33u
* 1.5 ohm from four 6 ohm resistors, each 33 um wide so that it spans a capacitor's edge
XRdamping1 damping vss vss rppd w=33u l=0.5u b=0
XRdamping2 damping vss vss rppd w=33u l=0.5u b=0
XRdamping3 damping vss vss rppd w=33u l=0.5u b=0
XRdamping4 damping vss vss rppd w=33u l=0.5u b=0
.ends perwa_lna
