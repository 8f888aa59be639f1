* lica_coil: lumped on-board or on-die coil, Q of 10 at 4 GHz

.subckt lica_coil a b l=1n
* series loss fixed at 2 pi 4 GHz L / 10 at every temperature; the resistor is noisy at the die temperature
l1 a mid {l}
r1 mid b {2*3.14159265358979*4e9*l/10}
.ends lica_coil
