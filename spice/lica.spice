* lica: the macro as it is instantiated, core and the eight coils

.subckt lica rfin rfout en byp iref vdd vss
xcore rfin t0 t1 t2 s1 d1 d3 mx tm rfout en byp iref vdd vss lica_core

* input network
* L1 with C1 resonates near 1.3 GHz, so its in-band reactance stays small
xl1 t0 t1 lica_coil l=0.857n
* L2 with L3 tunes Ct and C2 to about 4 GHz
xl2 t1 t2 lica_coil l=2.751n

* source degeneration, Re(Zin) = gm L3 / Ct slightly above 50 ohm at typical
* The extraction has no inductance, so l is the whole source inductance. The
* core's route to s1 holds about 20 pH of it (14 um of 5 um Metal5, and a third
* of the 50 um source bus, by the straight-strip formula), so the coil is 0.471 nH.
xl3 s1 vss lica_coil l=0.491n

* stage loads, tuned with the drain and next-gate capacitance
xl4 d1 vdd lica_coil l=3.253n
* L1 to L7 re-tuned with the bypass switches drawn: the off T and the on input
* disconnect load RFIN, and the output disconnect sits in the match. Tuned again with
* Rq and Rq2 over the passives' bcs corner, whose 10% lower poly resistance cost 1 dB
* of S21 at ss, 1.08 V and 85 C, with K held above 1.5 at the wcs crossings
xl5 d3 vdd lica_coil l=3.614n

* output match: shunt L6 after C5, then a short series L7 into C6
xl6 mx vss lica_coil l=5.105n
xl7 mx rfout lica_coil l=0.397n

* bypass: shunt L8 at the T's middle resonates the switches' capacitance near 4 GHz;
* the shunt switch shorts it in high gain
xl8 tm vss lica_coil l=2.547n
.ends lica
