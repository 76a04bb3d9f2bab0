Perwa input port behind a bond wire, S-parameters and noise at mid scale, port 1 at the package pin
.param vdd=1.2
.param pad_capacitance=32f
.param board_capacitance=100f
.include circuits/coils.spice
.include circuits/perwa_lna.spice

Vdd vdd 0 {vdd}
Xdut in out vdd 0 trim3 trim2 trim1 trim0 test pd xp xt g1 d1 pk perwa_lna
Xcoils xp xt g1 d1 pk vdd coils

* mid-scale code 1000, test and pd low, through 10 kohm
Rtrim3 trim3 vdd 10k
Rtrim2 trim2 0 10k
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k
Rtest test 0 10k
Rpd pd 0 10k

* The integrator's bond pad at rfin, the kit's 80 um octagon of TopMetal2: about 32 fF to the
* substrate under mould compound (datasheet, Input port)
Cpad in 0 {pad_capacitance}

* Bond wire from the package pin to the pad. The control block sets its inductance and loss for
* each case. A 25 um gold wire has a skin depth of about 1 um at 6.5 GHz, which gives about
* 0.3 ohm per mm, and such a wire has about 1 nH per mm, so the loss is 0.3 ohm per nH.
Lwire pin wire 1n
Rwire wire in 0.3

* One capacitor at the package pin, which stands for the package pin's, the board pad's and any
* added capacitance together. 100 fF gave the best worst-corner S11 behind 1 nH of those from 60 to
* 160 fF (design notes, Input port behind a bond wire).
Cboard pin 0 {board_capacitance}

* Ports, 50 ohm, and the mixer input at rfout. Both terminations are noiseless, and perwa.port
* adds the source's noise at 290 K.
Vport1 p1 0 dc 0 ac 1
Rport1 p1 pin 50 noisy=0
Rport2 out p2 50 noisy=0
Vport2 p2 0 dc 0 ac 0
Cmixer out 0 100f

.nodeset v(xdut.xbias.pbias)=0.65 v(xdut.xbias.nbias)=0.55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let board = @cboard[capacitance]

* five wires alone, then the application, 1 nH with the board capacitor
let number = 0
foreach picohenry 0 300 600 1000 1500 1000
  let number = number + 1
  if number = 6
    set case = application
    alter cboard = $&board
  else
    set case = wire_{$picohenry}ph
    alter cboard = 0
  end
  let inductance = $picohenry * 1e-12

  * ngspice sets a zero resistor to 1e-12 ohm, which spoils the solution, so the wire of 0 nH
  * keeps 1 uohm.
  let resistance = 0.3 * inductance / 1e-9
  if resistance < 1e-6
    let resistance = 1e-6
  end
  alter lwire = $&inductance
  alter rwire = $&resistance

  alter vport1 ac=1
  alter vport2 ac=0
  ac lin 61 3.5G 9.5G
  wrdata {$case}_port1.txt v(p1) v(p2) v(pin) v(out)
  alter vport1 ac=0
  alter vport2 ac=1
  ac lin 61 3.5G 9.5G
  wrdata {$case}_port2.txt v(p1) v(p2) v(pin) v(out)

  * The noise command leaves its integrated plot current, and the spectrum is the plot before it.
  alter vport1 ac=1
  alter vport2 ac=0
  noise v(out) vport1 lin 61 3.5G 9.5G
  setplot previous
  wrdata {$case}_noise.txt onoise_spectrum inoise_spectrum
end
.endc
.end
