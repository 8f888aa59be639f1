* LICA wake-up: a -40 dBm 4 GHz tone, enable rising at 20 ns
.include fixture.sp
.include ../spice/lica.spice
.include ../spice/lica_coil.spice

* -40 dBm available is 6.3246 mV of EMF amplitude behind 50 ohm
ven en_in 0 pwl(0 0 20n 0 20.1n {vdd})
vbyp byp_in 0 0
vport1 src1 0 sin(0 6.3246m 4e9)
vport2 src2 0 0

.save v(en) v(p2)

* g1 settles through RG1 with a slow tail. A run to 360 ns with 25 ns windows reads
* the wake-up within 1 ns and the gain within 0.03 dB of a run to 600 ns with 50 ns
* windows at every corner (extracted core, 2026-12-25), at 60% of its CPU time. Steps
* of 7 and 10 ps read the tone 0.09 and 0.15 dB lower than 5 ps and save no CPU time.
.tran 5p 360n 0 5p

.control
set wr_singlescale
set wr_vecnames
run
wrdata wakeup.txt v(en) v(p2)
echo "freq 4e9" > wakeup.par
echo "pin_dbm -40" >> wakeup.par
echo "settle_window 25e-9" >> wakeup.par
.endc
.end
