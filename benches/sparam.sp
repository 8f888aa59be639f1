* LICA S-parameters, each port driven in turn
.include fixture.sp
.include ../spice/lica.spice
.include ../spice/lica_coil.spice

ven en_in 0 {vdd}
vbyp byp_in 0 0
vport1 src1 0 dc 0 ac 1
vport2 src2 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
ac lin 400 0.1e9 20e9
wrdata sparam.txt v(src1) v(p1) v(src2) v(p2)
alter vport1 ac=0
alter vport2 ac=1
ac lin 400 0.1e9 20e9
wrdata sparam2.txt v(src1) v(p1) v(src2) v(p2)
.endc
.end
