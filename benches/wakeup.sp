Perwa power-down and wake-up
.param vdd=1.2
.include circuits/coils.spice
.include circuits/perwa_lna.spice

* Supply up in 20 us, pd high from 100 us to 1.1 ms with 10 ns edges, then 21 us of wake-up
Vdd vdd 0 pwl(0 0 20u {vdd})
Xdut in out vdd 0 trim3 trim2 trim1 trim0 test pd xp xt g1 d1 pk perwa_lna
Xcoils xp xt g1 d1 pk vdd coils
Vpd drive_pd 0 pwl(0 0 100u 0 100.01u {vdd} 1.1m {vdd} 1.10001m 0)
Rpd drive_pd pd 10k

* mid-scale code 1000 and test low, through 10 kohm
Rtrim3 trim3 vdd 10k
Rtrim2 trim2 0 10k
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k
Rtest test 0 10k

* 50 ohm source and load
Rport1 in 0 50
Rport2 out 0 50
Cmixer out 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd#branch v(drive_pd) v(xdut.xbias.settle) v(g1)
tran 1u 1.121m
let current = -i(vdd)
let drive = v(drive_pd)
let settle = v(xdut.xbias.settle)
let gate = v(g1)
wrdata wakeup.txt current drive settle gate
.endc
.end
