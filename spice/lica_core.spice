* lica_core: both stages, bias and enable; the unit that is drawn and extracted

.subckt lica_core rfin t1 t2 s1 d1 d3 mx rfout en iref vdd vss
xinput rfin t1 t2 s1 d1 vb vc enb vdd vss lica_input_stage
xoutput d1 d3 mx rfout vb vc enb vdd vss lica_output_stage
xbias iref en vb vc enb vdd vss lica_bias
.ends lica_core
