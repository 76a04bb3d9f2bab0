Perwa trim point
.include /tmp/pytest-of-root/pytest-19/test_cli_fails_without_table0/header.spice
.include /tmp/pytest-of-root/pytest-19/test_cli_fails_without_table0/cells.spice
.param vdd=1.2 test_level=1 bit0=0 bit1=0 bit2=0 bit3=1
.include /work/main/circuits/coils.spice
.include /work/main/circuits/lna.spice
Vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd} 300u {vdd})
Xdut in out vdd 0 trim3 trim2 trim1 trim0 test lna
Vtrim0 drive0 0 {vdd*bit0}
Rtrim0 drive0 trim0 10k
Vtrim1 drive1 0 {vdd*bit1}
Rtrim1 drive1 trim1 10k
Vtrim2 drive2 0 {vdd*bit2}
Rtrim2 drive2 trim2 10k
Vtrim3 drive3 0 {vdd*bit3}
Rtrim3 drive3 trim3 10k
Vtest drive_test 0 {vdd*test_level}
Rtest drive_test test 10k
Vport1 p1 0 dc 0 ac 1
Rport1 p1 in 50
Rport2 out 0 50
Cmixer out 0 100f
.nodeset v(xdut.xbias.pbias)=0.65 v(xdut.xbias.nbias)=0.55
.control
set num_threads=1
save vdd#branch
tran 1u 300u
meas tran idd_average avg i(vdd) from=250u to=300u
let reading = -idd_average*1000
echo "reading_ma = $&reading"
alterparam test_level=0
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code0_db = $&gain"
alterparam bit0=1
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code1_db = $&gain"
alterparam bit0=0
alterparam bit1=1
alterparam bit2=0
alterparam bit3=0
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code2_db = $&gain"
alterparam bit0=1
alterparam bit1=1
alterparam bit2=0
alterparam bit3=0
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code3_db = $&gain"
alterparam bit0=0
alterparam bit1=0
alterparam bit2=1
alterparam bit3=0
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code4_db = $&gain"
alterparam bit0=1
alterparam bit1=0
alterparam bit2=1
alterparam bit3=0
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code5_db = $&gain"
alterparam bit0=0
alterparam bit1=1
alterparam bit2=1
alterparam bit3=0
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code6_db = $&gain"
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=0
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code7_db = $&gain"
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=1
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code8_db = $&gain"
alterparam bit0=1
alterparam bit1=0
alterparam bit2=0
alterparam bit3=1
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code9_db = $&gain"
alterparam bit0=0
alterparam bit1=1
alterparam bit2=0
alterparam bit3=1
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code10_db = $&gain"
alterparam bit0=1
alterparam bit1=1
alterparam bit2=0
alterparam bit3=1
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code11_db = $&gain"
alterparam bit0=0
alterparam bit1=0
alterparam bit2=1
alterparam bit3=1
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code12_db = $&gain"
alterparam bit0=1
alterparam bit1=0
alterparam bit2=1
alterparam bit3=1
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code13_db = $&gain"
alterparam bit0=0
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code14_db = $&gain"
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
reset
save v(out)
ac lin 1 6.5G 6.5G
let gain = db(2*v(out))
echo "s21_code15_db = $&gain"
.endc
.end
