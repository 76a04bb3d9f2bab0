* Matched 6 dB T pad, noise at 290 K with noiseless terminations
v1 p1 0 dc 0 ac 1
rsource p1 in 50 noisy=0
rload out 0 50 noisy=0

rinput in middle {50/3}
rshunt middle 0 {200/3}
routput middle out {50/3}

.temp 16.85
.noise v(out) v1 lin 61 3.5e9 9.5e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
