* LICA mode decode after pin sequences, no tone
.include fixture.sp
.include ../spice/lica.spice
.include ../spice/lica_coil.spice

* From high gain: a 10 ns BYP pulse, shorter than the break-before-make delay, at 400 ns;
* bypass from 800 ns; EN falling in bypass at 1200 ns; EN rising with BYP high at 1600 ns;
* high gain again from 2000 ns. Each state is held 390 ns or more, which covers the
* amplifier's wake from bypass (under 200 ns at slow).
ven en_in 0 pwl(0 {vdd} 1200n {vdd} 1200.1n 0 1600n 0 1600.1n {vdd})
vbyp byp_in 0 pwl(0 0 400n 0 400.1n {vdd} 410n {vdd} 410.1n 0 800n 0 800.1n {vdd} 2000n {vdd} 2000.1n 0)
vport1 src1 0 0
vport2 src2 0 0

.save v(en) v(byp) v(xdut.xcore.eni) v(xdut.xcore.enb) v(xdut.xcore.ton) v(xdut.xcore.bypn)
+ v(xdut.xcore.vc) v(xdut.xcore.vb) i(vsupply) i(viref)
.tran 1n 2400n 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata sequence.txt v(en) v(byp) v(xdut.xcore.eni) v(xdut.xcore.enb) v(xdut.xcore.ton) v(xdut.xcore.bypn) v(xdut.xcore.vc) v(xdut.xcore.vb) i(vsupply) i(viref)
echo "hold 300e-9" > sequence.par
echo "states 6" >> sequence.par
.endc
.end
