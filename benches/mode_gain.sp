* LICA mode change into high gain: a -40 dBm 4 GHz tone in bypass, BYP falling at 10 ns
.include fixture.sp
.include ../spice/lica.spice
.include ../spice/lica_coil.spice

* -40 dBm available is 6.3246 mV of EMF amplitude behind 50 ohm
ven en_in 0 {vdd}
vbyp byp_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vport1 src1 0 sin(0 6.3246m 4e9)
vport2 src2 0 0

.save v(byp) v(p2)

* The amplifier wakes as from EN, with a slow tail (about 45 ns at slow) while g1 charges
* through RG1, so the last two 25 ns windows of a 360 ns run agree within 0.03 dB at slow.
.tran 5p 360n 0 5p

.control
set wr_singlescale
set wr_vecnames
run
wrdata mode_gain.txt v(byp) v(p2)
echo "freq 4e9" > mode_gain.par
echo "pin_dbm -40" >> mode_gain.par
echo "settle_window 25e-9" >> mode_gain.par
.endc
.end
