Perwa noise figure at mid scale
.param vdd=1.2
.param pad_capacitance=32f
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

* Both terminations are noiseless. perwa.rf adds the source's noise at 290 K.
Vport1 p1 0 dc 0 ac 1
Rport1 p1 in 50 noisy=0
Rport2 out 0 50 noisy=0
Cmixer out 0 100f

.nodeset v(xdut.xbias.pbias)=0.65 v(xdut.xbias.nbias)=0.55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* noise first, so that its spectrum is the plot noise1
noise v(out) vport1 lin 61 3.5G 9.5G
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum

op
let idd_ma = -i(vdd)*1000
echo "idd_ma = $&idd_ma"
.endc
.end
