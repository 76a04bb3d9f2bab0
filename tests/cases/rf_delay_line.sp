* Matched 150 ps line behind a 10 ohm series resistor, a pure delay with a reflection at port 1
v1 p1 0 dc 0 ac 1
r1 p1 in 50
v2 p2 0 dc 0 ac 0
r2 p2 out 50

rseries in line 10
tline line 0 out 0 z0=50 td=150p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Port 1 driven
ac lin 200 0.1e9 20e9
wrdata sp_code0_port1.txt v(p1) v(p2) v(in) v(out)
wrdata sp_code8_port1.txt v(p1) v(p2) v(in) v(out)
wrdata sp_code15_port1.txt v(p1) v(p2) v(in) v(out)

* Port 2 driven
alter v1 acmag=0
alter v2 acmag=1
ac lin 200 0.1e9 20e9
wrdata sp_code0_port2.txt v(p1) v(p2) v(in) v(out)
wrdata sp_code8_port2.txt v(p1) v(p2) v(in) v(out)
wrdata sp_code15_port2.txt v(p1) v(p2) v(in) v(out)
.endc
.end
