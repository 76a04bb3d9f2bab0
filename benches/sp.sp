Perwa S-parameters, codes 0, 8 and 15
.param vdd=1.2 bit3=1 bit2=0 bit1=0 bit0=0
.param pad_capacitance=32f
.include circuits/coils.spice
.include circuits/bias.spice
.include circuits/perwa_lna.spice

Vdd vdd 0 {vdd}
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
save v(p1) v(p2) v(in) v(out) vdd#branch

* codes 0, 15 and 8, mid scale last so that idd_ma is its own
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
  wrdata sp_code{$code}_port1.txt v(p1) v(p2) v(in) v(out)
  alter vport1 ac=0
  alter vport2 ac=1
  ac lin 200 0.1G 20G
  wrdata sp_code{$code}_port2.txt v(p1) v(p2) v(in) v(out)
end

op
let idd_ma = -i(vdd)*1000
echo "idd_ma = $&idd_ma"
.endc
.end
