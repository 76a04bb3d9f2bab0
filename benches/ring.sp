Perwa impulse ringing, codes 0, 8 and 15
.param vdd=1.2 bit3=1 bit2=0 bit1=0 bit0=0
.param pad_capacitance=32f

* Supply connection, ideal unless a run sets its inductance. Its resistance follows the inductance
* at 0.1 ohm a nanohenry as in the package bench, and keeps 1 uohm, since ngspice warns of a zero
* resistor.
.param bond_inductance=0
.param bond_resistance={1u + bond_inductance*0.1/1n}
.include circuits/coils.spice
.include circuits/perwa_lna.spice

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

* 10 mV, 40 ps pulse with 10 ps edges through 50 ohm, 50 ohm and 100 fF load
Vpulse p1 0 pulse(0 10m 0.2n 10p 10p 40p 1)
Rport1 p1 in 50
Rport2 out 0 50
Cmixer out 0 100f

.nodeset v(xdut.xbias.pbias)=0.65 v(xdut.xbias.nbias)=0.55

.control
set num_threads=1
* Trapezoidal integration keeps a mode's amplitude, where the configuration's gear at 1 ps steps
* damped a 20 GHz mode to two thirds over 7 ns. Steps of 2 ps give 25 points a 20 GHz period.
option method=trap
set worst = 0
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
  save v(out)
  tran 2p 8n 0 2p

  * Peak response in the first ns against the last ns. A mode that grows or rings on keeps the late peak up.
  meas tran early_high max v(out) from=0.2n to=1.2n
  meas tran early_low min v(out) from=0.2n to=1.2n
  meas tran late_high max v(out) from=7n to=8n
  meas tran late_low min v(out) from=7n to=8n
  let ratio = max(abs(late_high), abs(late_low))/max(abs(early_high), abs(early_low))
  echo "decay_ratio_code{$code} = $&ratio"
  if ratio > $worst
    set worst = $&ratio
  end
end
echo "decay_ratio = $worst"
.endc
.end
