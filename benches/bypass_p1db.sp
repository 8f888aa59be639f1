* LICA bypass input compression: a 4 GHz tone stepped from -16 to +14 dBm, EN and BYP high
.include fixture.sp
.include ../spice/lica.spice
.include ../spice/lica_coil.spice

ven en_in 0 {vdd}
vbyp byp_in 0 {vdd}
vport1 src1 0 sin(0 1m 4e9)
vport2 src2 0 0

.save v(src1) v(p2)

* An available power of P dBm is an EMF of sqrt(8 * 50 ohm * P) in amplitude.
* The first three steps set the small-signal loss, 17 dB or more under P1dB (+7.6 dBm at
* fast on the schematic). Each step starts from the operating point, and the T's gates
* follow the tone through RT1 and RT2, so the last two 5 ns windows of a 20 ns record
* agree within 0.015 dB at +14 dBm.
.control
set wr_singlescale
set wr_vecnames
let step = 0
echo "freq 4e9" > bypass_p1db.par
echo "periods 20" >> bypass_p1db.par
echo "small_signal 3" >> bypass_p1db.par
foreach pin -16 -13 -10 -2 0 2 4 6 8 10 12 14
  let emf = sqrt(0.4 * 10^($pin / 10))
  alter @vport1[sin] = [ 0 $&emf 4e9 ]
  tran 4p 20n 0 4p
  set table = bypass_p1db_{$&step}.txt
  wrdata $table v(src1) v(p2)
  echo "pin_$&step $pin" >> bypass_p1db.par
  let step = step + 1
end
echo "steps $&step" >> bypass_p1db.par
.endc
.end
