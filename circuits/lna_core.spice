* Two-stage LNA core, drawn; coils and bias are outside

* xp, xt and g1 take the tapped input transformer, d1 the stage-1 feed coil, pk the foot of the
* peaking coil. The stage-1 load resistor sits across d1 and vdd beside the feed coil.
.subckt lna_core rfin rfout vdd vss ib1 ib2 xp xt g1 d1 pk

* input DC block, 5.4 pF: 8 ohm at 3.5 GHz. Behind the die-side capacitance at rfin, 1.9 pF
* left the input too capacitive at the bottom of the band.
XC1 rfin xp cap_cmim w=60u l=60u
* about 76 fF, the die-side arm of the input's low-pass network with the bond wire and one board
* capacitor, beside the pad and the ESD pair. 8 um put the match at rfin alone above -10 dB.
XCin rfin vss cap_cmim w=7u l=7u

* stage 1
* 24 fingers of 5 um: 5.6 mA and gm of 43 mS at tt, set for gain with 16 mW
XM1 d1 g1 vss vss sg13_lv_nmos w=120u l=0.13u ng=24
* two fingers of M1, which halved the S21 spread over mismatch against one; four gained nothing more
XMb1 ib1 ib1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
* 23 kohm gate feed, 460 times the source resistance, so its noise is negligible
XRg1 ib1 g1 vss rhigh w=0.5u l=7u b=0
* 500 ohm feedback sets the 50 ohm input together with the transformer. With the flattened
* stage-2 load 470 ohm gave 0.07 dB more NF, and S11 rose to -10.27 dB at ff_hot.
XRF d1 feedback vss rppd w=2u l=3.6u b=0
* 1.9 pF, 24 ohm at 3.5 GHz against 500 ohm
XCF feedback xt cap_cmim w=36u l=36u
* 383 ohm load, carries almost no DC because L3 feeds the drain
XRL1 vdd d1 vss rppd w=2u l=2.691u b=0

* interstage DC block, 1.0 pF against Cgs of M2
XCc d1 g2 cap_cmim w=26u l=26u

* stage 2
* 24 fingers of 4 um: 5.5 mA at tt, drives 50 ohm and 100 fF
XM2 d2 g2 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
* two fingers of M2, as for Mb1
XMb2 ib2 ib2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
* same 23 kohm gate feed as stage 1
XRg2 ib2 g2 vss rhigh w=0.5u l=7u b=0
* about 20 ohm in series with LP, a branch that loads the bottom of the band more than the top
* and so flattens the gain. 63 ohm left 1.6 dB more ripple.
* 14 um wide for the 10.9 mA of M2 at ff, 85 C, 1.32 V, code 15, within 1.2 mA/um and 0.3 mA a contact
XRL2 d2 pk vss rppd w=14u l=0.8u b=0

* output DC block, 3 pF: 15 ohm at 3.5 GHz
XCo d2 rfout cap_cmim w=45u l=45u

.ends lna_core
