Perwa HBM zaps of 2 kV at rfin, both polarities, against vss and against vdd
.param vdd=1.2

* polarity is 1 or -1. pairing 0 zaps rfin against vss, 1 against vdd.
.param polarity=1 pairing=0

* The macro is unpowered. The chip's rail clamp between vdd and vss is not the macro's, and the
* stand-in below conducts from vdd to vss above clamp_hold through clamp_resistance. It holds at
* the corner's supply, the least that keeps a clamp off in operation. The other way the ESD
* cells' well junctions carry the current.
.param clamp_resistance=1 clamp_hold={vdd}
.include circuits/coils.spice
.include circuits/perwa_lna.spice

* 0 V sources in the supply pins and at xp read the pin currents. Everything that passes C1
* leaves the macro at xp into L1.
Xdut rfin rfout vdd_pin vss_pin trim3 trim2 trim1 trim0 test pd xp_pin xt g1 d1 pk perwa_lna
Xcoils xp xt g1 d1 pk vdd coils
Vvdd_pin vdd_pin vdd 0
Vvss_pin vss_pin vss 0
Vxp_pin xp_pin xp 0

* JS-001 network, 100 pF, 1.5 kohm and 7.5 uH: 1.22 A peak into the macro, 8.6 ns from 10 to 90 %.
* The charged capacitor is an uncharged one in series with a step, so the run starts from its
* operating point at 0 V.
* The step takes 10 ps, as the network's switch closes at once. rfin's own 0.1 pF then charges
* through the coil within tens of picoseconds and drags M1's gate node through C1. Slower steps
* of 0.1 and 1 ns gave 0.14 and 0.27 V less excess at the gate.
Vzap step 0 pwl(0 0 10p {polarity*2k})
Czap step zap_c 100p
Rzap zap_c zap_l 1.5k
Lzap zap_l rfin 7.5u

* The pin paired with rfin returns to the tester's ground. The other floats behind 1 Gohm,
* which only gives the solver a DC path.
Rvss_return vss 0 {1m + pairing*1g}
Rvdd_return vdd 0 {1m + (1 - pairing)*1g}

* Rail clamp, smooth over 50 mV at its knee and zero at 0 V
.param clamp_knee=0.05
Vclamp vdd clamp_in 0
Bclamp clamp_in vss i = {clamp_knee/clamp_resistance}*(ln(1 + exp(min((v(clamp_in, vss) - clamp_hold)/clamp_knee, 40))) + max((v(clamp_in, vss) - clamp_hold)/clamp_knee - 40, 0) - ln(1 + exp(-clamp_hold/clamp_knee)))

* The chip's logic that drives trim, test and pd is unpowered too. Its outputs sit at vss,
* through the decks' 10 kohm.
Rtrim3 trim3 vss 10k
Rtrim2 trim2 vss 10k
Rtrim1 trim1 vss 10k
Rtrim0 trim0 vss 10k
Rtest test vss 10k
Rpd pd vss 10k

* the mixer input at rfout, on the chip's vss
Rload rfout vss 50
Cmixer rfout vss 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfin) v(g1) v(d1) v(vdd) v(vss) lzap#branch vxp_pin#branch vvdd_pin#branch vvss_pin#branch vclamp#branch

foreach pairing 0 1
  if $pairing = 0
    set pin = vss
  else
    set pin = vdd
  end
  foreach polarity 1 -1
    if $polarity > 0
      set sign = positive
    else
      set sign = negative
    end
    alterparam pairing = $pairing
    alterparam polarity = $polarity
    reset
    * Steps of at most 1 ns hold the current's peak near 18 ns, and the solver takes its own short
    * steps after the source's 10 ps edge. Against 0.2 ns the rows moved by less than 5 mV.
    tran 1n 500n
    let rfin = v(rfin)
    let gate = v(g1)
    let drain = v(d1)
    let supply = v(vdd)
    let ground = v(vss)
    let zap = lzap#branch
    let c1 = vxp_pin#branch
    let vdd_pin = vvdd_pin#branch
    let vss_pin = vvss_pin#branch
    let clamp = vclamp#branch
    wrdata esd_{$pin}_{$sign}.txt rfin gate drain supply ground zap c1 vdd_pin vss_pin clamp
  end
end
.endc
.end
