Perwa power-up in power-down, then test mode in power-down
.param vdd=1.2
.include circuits/coils.spice
.include circuits/perwa_lna.spice

* Supply ramp of 1 ms with pd high, test raised at 1.2 ms with a 10 ns edge
Vdd vdd 0 pwl(0 0 1m {vdd} 1.4m {vdd})
Xdut in out vdd 0 trim3 trim2 trim1 trim0 test pd xp xt g1 d1 pk perwa_lna
Xcoils xp xt g1 d1 pk vdd coils
Rpd pd vdd 10k
Vtest drive_test 0 pwl(0 0 1.2m 0 1.20001m {vdd})
Rtest drive_test test 10k

* mid-scale code 1000 through 10 kohm
Rtrim3 trim3 vdd 10k
Rtrim2 trim2 0 10k
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k

* 50 ohm source and load
Rport1 in 0 50
Rport2 out 0 50
Cmixer out 0 100f

.control
set num_threads=1
save vdd#branch
tran 1u 1.4m
meas tran test_low avg i(vdd) from=1.15m to=1.2m
meas tran test_high avg i(vdd) from=1.35m to=1.4m
let ramp_current_ua = -test_low*1e6
let test_ratio = test_high/test_low
echo "ramp_current_ua = $&ramp_current_ua"
echo "test_ratio = $&test_ratio"
.endc
.end
