Perwa start-up from a supply ramp
.param vdd=1.2 ramp=1m
.include circuits/coils.spice
.include circuits/lna_core.spice
.include circuits/bias.spice
.include circuits/perwa_lna.spice

Vdd vdd 0 pwl(0 0 {ramp} {vdd} {ramp+0.2m} {vdd})
Xdut in out vdd 0 trim3 trim2 trim1 trim0 test pd xp xt g1 d1 pk perwa_lna
Xcoils xp xt g1 d1 pk vdd coils

* mid-scale code 1000, test and pd low, through 10 kohm
Rtrim3 trim3 vdd 10k
Rtrim2 trim2 0 10k
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k
Rtest test 0 10k
Rpd pd 0 10k

* 50 ohm source and load
Rport1 in 0 50
Rport2 out 0 50
Cmixer out 0 100f

.control
set num_threads=1
* 1 ms ramp
* The reference current is read as the voltage across its resistor, and the start-up leg's as the
* voltage across the copy of that resistor in its return, so only nets are probed.
save vdd#branch v(vdd) v(xdut.xbias.nres) v(xdut.xbias.start_return)
tran 1u 1.2m
meas tran idd_average avg i(vdd) from=1.15m to=1.2m
meas tran supply avg v(vdd) from=1.15m to=1.2m
meas tran reference_fast avg v(xdut.xbias.nres) from=1.15m to=1.2m
meas tran startup_return avg v(xdut.xbias.start_return) from=1.15m to=1.2m
let idd_ma = -idd_average*1000
let power_mw = idd_ma*supply
let startup_leg_pct = 100*abs(startup_return)/reference_fast
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
echo "startup_leg_pct = $&startup_leg_pct"
set reference_fast = $&reference_fast

* ten times slower ramp, reference only
alterparam ramp=10m
reset
save v(xdut.xbias.nres)
tran 10u 10.2m
meas tran reference_slow avg v(xdut.xbias.nres) from=10.15m to=10.2m
let reference_change_pct = 100*abs($reference_fast/reference_slow - 1)
echo "reference_change_pct = $&reference_change_pct"
.endc
.end
