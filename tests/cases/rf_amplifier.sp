* Transconductance stage with feedback, neither reciprocal nor symmetric
v1 p1 0 dc 0 ac 1
r1 p1 in 50
v2 p2 0 dc 0 ac 0
r2 p2 out 50

rinput in 0 75
cinput in 0 200f
gstage out 0 in 0 40m
routput out 0 100
rfeedback in out 1k
cload out 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Port 1 driven
ac lin 200 0.1e9 20e9
wrdata sp_code8_port1.txt v(p1) v(p2) v(in) v(out)

* Port 2 driven
alter v1 acmag=0
alter v2 acmag=1
ac lin 200 0.1e9 20e9
wrdata sp_code8_port2.txt v(p1) v(p2) v(in) v(out)
.endc
.end
