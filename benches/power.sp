* LICA supply power, enabled, no RF: the supply bench's first 400 ns, for the mismatch samples
.include fixture.sp
.include ../spice/lica.spice
.include ../spice/lica_coil.spice

ven en_in 0 {vdd}
vbyp byp_in 0 0
vport1 src1 0 0
vport2 src2 0 0

.tran 1n 400n
.meas tran supply_on avg i(vsupply) from=300n to=400n
.meas tran iref_on avg i(viref) from=300n to=400n
.meas tran power_mw param='-(supply_on - iref_on) * vdd * 1e3'
.end
