* Bench fixture: supply, reference current, enable buffer and the two 50 ohm ports

* supply through 0.5 nH and 0.5 ohm
vsupply supply 0 {vdd}
lsupply supply supply_l 0.5n
rsupply supply_l vdd 0.5

* reference: ideal 355 uA mirrored 1:1 by kit PMOS from the bench's own supply
vbench bench 0 {vdd}
ireference mirror 0 355u
xmirror_in mirror mirror bench bench sg13_lv_pmos w=400u l=2u ng=80
xmirror_out iref_out mirror bench bench sg13_lv_pmos w=400u l=2u ng=80
viref iref_out iref 0

* enable and bypass through kit buffers
xenable en en_in bench 0 sg13g2_buf_1
xbypass byp byp_in bench 0 sg13g2_buf_1

* ports: EMF behind noiseless 50 ohm
rport1 src1 p1 50 noisy=0
rport2 src2 p2 50 noisy=0

xdut p1 p2 en byp iref vdd 0 lica
