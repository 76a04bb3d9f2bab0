Perwa S-parameters with a flip-chip bump and with a bond wire on vdd, codes 0, 8 and 15, and the ideal supply at code 8
.param vdd=1.2 bit3=1 bit2=0 bit1=0 bit0=0
.param pad_capacitance=32f

* The supply connection's resistance follows its inductance at 0.1 ohm a nanohenry: 0.2 ohm for the
* 2 nH bond wire and 30 mohm for the 0.3 nH bump. 1 uohm stays for the ideal supply, since ngspice
* warns of a zero resistor.
.param bond_inductance=2n
.param bond_resistance={1u + bond_inductance*0.1/1n}
.include circuits/coils.spice
.include circuits/bias.spice
.include circuits/perwa_lna.spice

* Supply through the bump or bond wire to the die's vdd. vss is the RF ground, as in the sp bench.
Vdd supply 0 {vdd}
Rbond supply wire {bond_resistance}
Lbond wire vdd {bond_inductance}
Xdut in out vdd 0 trim3 trim2 trim1 trim0 test pd xp xt g1 d1 pk perwa_lna
Xcoils xp xt g1 d1 pk vdd coils

* trim, test and pd pins through 10 kohm
Vtrim3 drive3 0 {vdd*bit3}
Vtrim2 drive2 0 {vdd*bit2}
Vtrim1 drive1 0 {vdd*bit1}
Vtrim0 drive0 0 {vdd*bit0}
Rtrim3 drive3 trim3 10k
Rtrim2 drive2 trim2 10k
Rtrim1 drive1 trim1 10k
Rtrim0 drive0 trim0 10k
Rtest test 0 10k
Rpd pd 0 10k

* The integrator's bond pad at rfin, the kit's 80 um octagon of TopMetal2: about 32 fF to the
* substrate under mould compound (datasheet, Input port)
Cpad in 0 {pad_capacitance}

* ports, 50 ohm, and the mixer input at rfout
Vport1 p1 0 dc 0 ac 1
Rport1 p1 in 50
Rport2 out p2 50
Vport2 p2 0 dc 0 ac 0
Cmixer out 0 100f

.nodeset v(xdut.xbias.pbias)=0.65 v(xdut.xbias.nbias)=0.55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(p2) v(in) v(out)

* bump and bond wire, each at codes 0, 15 and 8
foreach inductance 0.3n 2n
  alterparam bond_inductance=$inductance
  set supply = bump
  if $inductance = 2n
    set supply = wire
  end
  foreach code 0 15 8
    if $code = 0
      alterparam bit3=0
      alterparam bit2=0
      alterparam bit1=0
      alterparam bit0=0
    end
    if $code = 15
      alterparam bit3=1
      alterparam bit2=1
      alterparam bit1=1
      alterparam bit0=1
    end
    if $code = 8
      alterparam bit3=1
      alterparam bit2=0
      alterparam bit1=0
      alterparam bit0=0
    end
    reset
    alter vport1 ac=1
    alter vport2 ac=0
    ac lin 200 0.1G 20G
    wrdata sp_{$supply}_code{$code}_port1.txt v(p1) v(p2) v(in) v(out)
    alter vport1 ac=0
    alter vport2 ac=1
    ac lin 200 0.1G 20G
    wrdata sp_{$supply}_code{$code}_port2.txt v(p1) v(p2) v(in) v(out)
  end
end

* Ideal supply at code 8
alterparam bond_inductance=0
reset
alter vport1 ac=1
alter vport2 ac=0
ac lin 200 0.1G 20G
wrdata sp_ideal_code8_port1.txt v(p1) v(p2) v(in) v(out)
alter vport1 ac=0
alter vport2 ac=1
ac lin 200 0.1G 20G
wrdata sp_ideal_code8_port2.txt v(p1) v(p2) v(in) v(out)
.endc
.end
