* lica: the macro as it is instantiated, core and the seven coils

.subckt lica rfin rfout en iref vdd vss
xcore rfin t1 t2 s1 d1 d3 mx rfout en iref vdd vss lica_core

* input network: tank L1 in parallel with C1, then L2 ahead of C2
xl1 rfin t1 lica_coil l=0.5n
xl2 t1 t2 lica_coil l=2.5n

* source degeneration
xl3 s1 vss lica_coil l=0.8n

* stage loads
xl4 d1 vdd lica_coil l=4.1n
xl5 d3 vdd lica_coil l=3.1n

* output match: shunt L6 after C5, series L7 into C6
xl6 mx vss lica_coil l=7.7n
xl7 mx rfout lica_coil l=0.2n
.ends lica
