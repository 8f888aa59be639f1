* LICA bypass S-parameters, each port driven in turn, and 2 Ron of the T
.include fixture.sp
.include ../spice/lica.spice
.include ../spice/lica_coil.spice

ven en_in 0 {vdd}
vbyp byp_in 0 {vdd}
vport1 src1 0 dc 0 ac 1
vport2 src2 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* 2 Ron from 10 mV of DC at RFIN, with L8's return opened for this operating point
* alone, so that the current passes both series switches; RFOUT returns it through
* the port and through L7 into L6
let l8_r = @r.xdut.xl8.r1[resistance]
alter vport1 dc=0.01
alter r.xdut.xl8.r1 = 1e12
op
let ron2 = (v(p1) - v(p2)) / (-i(vport1))
echo "ron2_ohm $&ron2" > bypass.par
alter vport1 dc=0
alter r.xdut.xl8.r1 = $&l8_r

op
ac lin 400 0.1e9 20e9
wrdata sparam.txt v(src1) v(p1) v(src2) v(p2)
alter vport1 ac=0
alter vport2 ac=1
ac lin 400 0.1e9 20e9
wrdata sparam2.txt v(src1) v(p1) v(src2) v(p2)
.endc
.end
