* Series resistor from the package pin to the output, a noiseless 100 ohm shunt at the output, at 290 K
* The series resistor is 10 ohm in the first case and 10 ohm more in each next one.
.param board_capacitance=100f
v1 p1 0 dc 0 ac 1
r1 p1 pin 50 noisy=0
rseries pin out 10
rshunt out 0 100 noisy=0
r2 out p2 50 noisy=0
v2 p2 0 dc 0 ac 0

.temp 16.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let number = 0
foreach case wire_0ph wire_300ph wire_600ph wire_1000ph wire_1500ph application
  let number = number + 1
  let resistance = 10 * number
  alter rseries = $&resistance

  alter v1 ac=1
  alter v2 ac=0
  ac lin 61 3.5e9 9.5e9
  wrdata {$case}_port1.txt v(p1) v(p2) v(pin) v(out)
  alter v1 ac=0
  alter v2 ac=1
  ac lin 61 3.5e9 9.5e9
  wrdata {$case}_port2.txt v(p1) v(p2) v(pin) v(out)

  alter v1 ac=1
  alter v2 ac=0
  noise v(out) v1 lin 61 3.5e9 9.5e9
  setplot previous
  wrdata {$case}_noise.txt onoise_spectrum inoise_spectrum
end
.endc
.end
