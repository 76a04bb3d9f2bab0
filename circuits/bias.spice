* Perwa bias block with constant-gm reference, trim DAC and test mode

.subckt bias vdd vss trim3 trim2 trim1 trim0 test ib1 ib2

* Reference, leg a
xref_pmos_mirror nbias pbias vdd vdd sg13_lv_pmos w=24u l=1u ng=3 ; same finger and length as the DAC legs
xref_nmos_diode nbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 ; 0.24 V VDSAT keeps the gm law in strong inversion

* Reference, leg b
xref_pmos_diode pbias pbias vdd vdd sg13_lv_pmos w=24u l=1u ng=3 ; master of the DAC, matches leg a
xref_nmos_wide pbias nbias nres vss sg13_lv_nmos w=16u l=2u ng=4 ; K = 4, four fingers of the leg a diode
xref_resistor nres vss vss rppd w=1u l=21.85u b=0 ; 5.7 kohm sets 23.3 uA at tt

* Start-up
xstart_pullup start nbias vdd vdd sg13_lv_pmos w=0.15u l=30u ng=1 ; below 0.15 uA at every corner, weakened by nbias once running
xstart_sense start nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 ; far stronger than the pull-up, holds start near vss
xstart_inject pbias start vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; pulls pbias down from vdd while start is high

* Test mode
xtest_inv_n testb test vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic only, drives gates
xtest_inv_p testb test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the NMOS for a balanced inverter
xtest_pass_n pbias testb pdac vss sg13_lv_nmos w=1u l=0.13u ng=1 ; gate line switch, no DC current
xtest_pass_p pbias test pdac vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as the NMOS
xtest_pullup pdac testb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; turns every DAC leg off in test mode
xsense vdd test vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; 0.30 mA at tt, follows the amplifier NMOS
xsense_pmos vss testb vdd vdd sg13_lv_pmos w=1.7u l=0.13u ng=1 ; 0.36 mA at tt, follows the PMOS corner that moves the reference
* The resistor leg makes the reading follow rppd too, since the gain error follows both.
xsense_resistor vdd sense_tap vss rppd w=10u l=13.5u b=0 ; 3.2 mA at 1.2 V, about five times the two transistor legs together
xsense_switch sense_tap test vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ; a few ohm, small beside the resistor

* Trim bit 0
xbit0_inv_n trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic only
xbit0_inv_p trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the NMOS
xbit0_pass_n pdac trim0 gate0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; gate line switch, no DC current
xbit0_pass_p pdac trimb0 gate0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as the NMOS
xbit0_pullup gate0 trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds the off leg at VSG = 0

* Trim bit 1
xbit1_inv_n trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic only
xbit1_inv_p trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the NMOS
xbit1_pass_n pdac trim1 gate1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; gate line switch, no DC current
xbit1_pass_p pdac trimb1 gate1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as the NMOS
xbit1_pullup gate1 trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds the off leg at VSG = 0

* Trim bit 2
xbit2_inv_n trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic only
xbit2_inv_p trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the NMOS
xbit2_pass_n pdac trim2 gate2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; gate line switch, no DC current
xbit2_pass_p pdac trimb2 gate2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as the NMOS
xbit2_pullup gate2 trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds the off leg at VSG = 0

* Trim bit 3
xbit3_inv_n trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic only
xbit3_inv_p trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the NMOS
xbit3_pass_n pdac trim3 gate3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; gate line switch, no DC current
xbit3_pass_p pdac trimb3 gate3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same as the NMOS
xbit3_pullup gate3 trim3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds the off leg at VSG = 0

* Output ib1
* I = Inom (24 + code)/32 spans 0.75 to 1.22 Inom. The first range of 0.67 to 1.29 Inom was
* twice what the table points used, and 0.8 to 1.175 Inom left the slowest extracted point at
* code 15 with no margin for mismatch.
xib1_fixed ib1 pdac vdd vdd sg13_lv_pmos w=331.2u l=1u ng=48 ; 24 units, code-independent part of the DAC
xib1_bit0 ib1 gate0 vdd vdd sg13_lv_pmos w=13.8u l=1u ng=2 ; 1 unit of 13.5 uA for 432 uA at code 8, 6.9u finger
xib1_bit1 ib1 gate1 vdd vdd sg13_lv_pmos w=27.6u l=1u ng=4 ; 2 units
xib1_bit2 ib1 gate2 vdd vdd sg13_lv_pmos w=55.2u l=1u ng=8 ; 4 units
xib1_bit3 ib1 gate3 vdd vdd sg13_lv_pmos w=110.4u l=1u ng=16 ; 8 units

* Output ib2, the same DAC as ib1
* ib2 was 336 uA at code 8. The extracted core left 0.24 dB of S21 margin at ss, -40 C, and
* 30 % more stage-2 current gave 0.9 dB, the most S21 for the power of four variants.
xib2_fixed ib2 pdac vdd vdd sg13_lv_pmos w=331.2u l=1u ng=48 ; 24 units, code-independent part of the DAC
xib2_bit0 ib2 gate0 vdd vdd sg13_lv_pmos w=13.8u l=1u ng=2 ; 1 unit of 13.5 uA for 432 uA at code 8, 6.9u finger
xib2_bit1 ib2 gate1 vdd vdd sg13_lv_pmos w=27.6u l=1u ng=4 ; 2 units
xib2_bit2 ib2 gate2 vdd vdd sg13_lv_pmos w=55.2u l=1u ng=8 ; 4 units
xib2_bit3 ib2 gate3 vdd vdd sg13_lv_pmos w=110.4u l=1u ng=16 ; 8 units

.ends bias
