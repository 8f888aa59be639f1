* LICA supply current, enabled, powered down and in bypass, no RF
.include fixture.sp
.include ../spice/lica.spice
.include ../spice/lica_coil.spice

* high gain, then power-down from 400 ns, then bypass: BYP rises at 1400 ns and
* EN at 1420 ns, so the decode also starts bypass with BYP already high
ven en_in 0 pwl(0 {vdd} 400n {vdd} 400.1n 0 1420n 0 1420.1n {vdd})
vbyp byp_in 0 pwl(0 0 1400n 0 1400.1n {vdd})
vport1 src1 0 0
vport2 src2 0 0

.tran 1n 1900n
.meas tran supply_on avg i(vsupply) from=300n to=400n
.meas tran iref_on avg i(viref) from=300n to=400n
.meas tran m1_on avg i(l.xdut.xl3.l1) from=300n to=400n
.meas tran m3_on avg i(l.xdut.xl5.l1) from=300n to=400n
.meas tran iref_pin_v avg v(iref) from=300n to=400n
.meas tran sref_mv avg par('(v(iref) - v(xdut.xcore.vb)) * 1e3') from=300n to=400n
.meas tran supply_off avg i(vsupply) from=1300n to=1400n
.meas tran iref_off avg i(viref) from=1300n to=1400n
.meas tran supply_bypass avg i(vsupply) from=1800n to=1900n
.meas tran iref_bypass avg i(viref) from=1800n to=1900n
.meas tran power_mw param='-(supply_on - iref_on) * vdd * 1e3'
.meas tran pdown_ua param='-(supply_off - iref_off) * 1e6'
.meas tran bypass_ua param='-(supply_bypass - iref_bypass) * 1e6'
.meas tran iref_ua param='iref_on * 1e6'
.meas tran ratio_m1 param='m1_on / iref_on'
.meas tran ratio_m3 param='-m3_on / iref_on'
.end
