v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LICA gain-step bypass: T of NMOS switches from RFIN to RFOUT} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=rfin}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=rfout}
C {iopin.sym} -400 -240 0 0 {name=p6 lab=tm}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=ton}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=bypn}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=vss}

T {Series switches} 0 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=ST1 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=rfin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gt1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tm}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ST1 and ST2, 200 um each: 4.3 ohm at slow_hot, so 2 Ron stays under 10 ohm; channels at 0 V DC through the ports} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=ST2 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=tm}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=gt2}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=rfout}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}

C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RT1 w=0.5e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=ton}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=gt1}
T {RT1 and RT2, 10 kohm: each gate floats at RF and follows its channel, so Vgs holds under a strong tone; tau near 3 ns} 620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RT2 w=0.5e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l11 lab=ton}
C {lab_pin.sym} 600 230 0 0 {name=l12 lab=gt2}

T {Shunt switch, on in high gain} 0 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=SH l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=tm}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=gsh}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
T {SH, 50 um: 17 ohm at slow_hot against the off series switches' 0.4 kohm at 4 GHz, so the T leaks nothing around the gain} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RH w=0.5e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l17 lab=bypn}
C {lab_pin.sym} 600 430 0 0 {name=l18 lab=gsh}
T {RH, 10 kohm, from BYP's complement} 620 390 0 0 0.2 0.2 {}

T {Wire load for the benches that stay on the schematic} 600 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 570 0 0 {name=l19 lab=tm}
C {lab_pin.sym} 600 630 0 0 {name=l20 lab=vss}
