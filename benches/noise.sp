* LICA noise figure, referred to a 290 K source
.include fixture.sp
.include ../spice/lica.spice
.include ../spice/lica_coil.spice

ven en_in 0 {vdd}
vbyp byp_in 0 0
vport1 src1 0 dc 0 ac 1
vport2 src2 0 dc 0

.control
set wr_singlescale
set wr_vecnames
noise v(p2) vport1 lin 41 3e9 5e9
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
