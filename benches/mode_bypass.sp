* LICA mode change into bypass: a -40 dBm 4 GHz tone in high gain, BYP rising at 10 ns
.include fixture.sp
.include ../spice/lica.spice
.include ../spice/lica_coil.spice

* -40 dBm available is 6.3246 mV of EMF amplitude behind 50 ohm
ven en_in 0 {vdd}
vbyp byp_in 0 pwl(0 0 10n 0 10.1n {vdd})
vport1 src1 0 sin(0 6.3246m 4e9)
vport2 src2 0 0

.save v(byp) v(p2)

* The T closes about 20 ns after the edge (30 ns at slow), then the output creeps up by
* 0.1 dB for 100 ns, so the last two 10 ns windows of a 100 ns run agree within 0.01 dB.
.tran 5p 100n 0 5p

.control
set wr_singlescale
set wr_vecnames
run
wrdata mode_bypass.txt v(byp) v(p2)
echo "freq 4e9" > mode_bypass.par
echo "pin_dbm -40" >> mode_bypass.par
echo "settle_window 10e-9" >> mode_bypass.par
.endc
.end
