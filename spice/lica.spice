* lica: the macro as it is instantiated, core and the seven coils

.subckt lica rfin rfout en iref vdd vss
xcore rfin t1 t2 s1 d1 d3 mx rfout en iref vdd vss lica_core

* input network: tank L1 in parallel with C1, then L2 ahead of C2
xl1 rfin t1 lica_coil l=0.5n
xl2 t1 t2 lica_coil l=2.64n

* source degeneration
xl3 s1 vss lica_coil l=0.81n

* stage loads
xl4 d1 vdd lica_coil l=3.3n
xl5 d3 vdd lica_coil l=3.2n

* output match: shunt L6 after C5, series L7 into C6
xl6 mx vss lica_coil l=7.6n
xl7 mx rfout lica_coil l=0.12n
.ends lica
