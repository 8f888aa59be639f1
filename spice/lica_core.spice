* lica_core: both stages, bias and mode decode, and the bypass; the unit that is drawn and extracted

.subckt lica_core rfin t0 t1 t2 s1 d1 d3 mx tm rfout en byp iref vdd vss
xinput rfin t0 t1 t2 s1 d1 vb vc enb eni vdd vss lica_input_stage
xoutput d1 d3 mx rfout vb vc enb eni vdd vss lica_output_stage
xbias iref en byp vb vc enb eni ton bypn vdd vss lica_bias
xbypass rfin rfout tm ton bypn vss lica_bypass
.ends lica_core
