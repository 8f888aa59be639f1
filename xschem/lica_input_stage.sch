v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LICA stage 1: series-parallel input network, degenerated cascode with added Cgs} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=rfin}
C {iopin.sym} -400 -270 0 0 {name=p11 lab=t0}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=t1}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=t2}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=s1}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=d1}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=vb}
C {iopin.sym} -400 -90 0 0 {name=p7 lab=vc}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=enb}
C {iopin.sym} -400 -30 0 0 {name=p12 lab=eni}
C {iopin.sym} -400 0 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p10 lab=vss}

C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=113.5e-6 l=113.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=t0}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=t1}
T {tank C1, 19.3 pF, hung from t0 behind the disconnect: with L1 of 0.81 nH it resonates near 1.3 GHz, below the band, and a large C1 keeps Re(Zin) flat} 20 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2 model=cap_cmim w=90.6e-6 l=90.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=g1}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=t2}
T {C2, 12.3 pF DC block: adds little reactance in band; bottom plate on t2, away from the gate} 20 190 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C3 model=cap_cmim w=15.8e-6 l=15.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=g1}
C {lab_pin.sym} 0 430 0 0 {name=l6 lab=s1}
T {C3, 0.38 pF: Ct = Cgs1 + C3 lowers the gate Q so S11 holds over 3 to 5 GHz; each 10% off C3 trades 0.5 dB of NF for 1 dB of S11} 20 390 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 l=0.13u w=267.3u ng=99 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l7 lab=x1}
C {lab_pin.sym} -20 600 0 0 {name=l8 lab=g1}
C {lab_pin.sym} 20 630 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 20 600 0 0 {name=l10 lab=vss}
T {M1, 8.1 mA at typ: 99 fingers of M0's 2.7 um unit, 24.75 times IREF less the drop across L3; most of the 15 mW goes here for NF at 5 GHz} 40 590 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M2 l=0.13u w=267.3u ng=99 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l11 lab=d1}
C {lab_pin.sym} -20 800 0 0 {name=l12 lab=vc}
C {lab_pin.sym} 20 830 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 20 800 0 0 {name=l14 lab=vss}
T {M2 cascode, same as M1 so that M0c replicates its gate-source drop} 40 790 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RG1 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l15 lab=vb}
C {lab_pin.sym} 600 30 0 0 {name=l16 lab=g1}
T {RG1, 2.8 kohm: tau with C2 + Ct near 40 ns at slow for wake-up; 0.05 dB more NF than 4.3 kohm at slow_hot} 620 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=SG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l17 lab=g1}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 620 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l20 lab=vss}
T {g1 pull-down in power-down; small, its drain adds little to Ct} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=SX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 1580 800 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 1620 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l48 lab=vss}
T {x1 pull-down when the amplifier is off: with M1 and M2 both off x1 floats, and a strong tone in bypass walks it for hundreds of ns} 1640 790 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RQ w=2e-6 l=1.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 600 430 0 0 {name=l22 lab=vdd}
T {Rq, 236 ohm de-Q across L4: flattens stage 1 and keeps its 4 GHz gain low for P1dB; lower costs NF and S21 at the bcs passives} 620 390 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=SDI l=0.13u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l37 lab=rfin}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=gdi}
C {lab_pin.sym} 1220 30 0 0 {name=l39 lab=t0}
C {lab_pin.sym} 1220 0 0 0 {name=l40 lab=vss}
T {Input disconnect ahead of the tank, open in bypass: 2.9 ohm at slow_hot, about 0.25 dB of NF; in bypass RFIN sees its junction, not the tank and the off M1} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RDI w=0.5e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l41 lab=eni}
C {lab_pin.sym} 1200 230 0 0 {name=l42 lab=gdi}
T {RDI, 10 kohm: the gate floats at RF, so the switch's gate capacitance does not load RFIN} 1220 190 0 0 0.2 0.2 {}

T {Wire loads for the benches that stay on the schematic (P1dB, the model's cubic, the IIP3 checks); each MIM bottom plate (7.2 aF/um2 of Metal5 over substrate, as Magic extracts it) is added to its net} 600 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 570 0 0 {name=l23 lab=rfin}
C {lab_pin.sym} 600 630 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 600 0 0 {name=CW2 model=cparasitic C=123f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 700 570 0 0 {name=l25 lab=t1}
C {lab_pin.sym} 700 630 0 0 {name=l26 lab=vss}
T {t1: 30 fF of wire and C1's bottom plate} 720 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CW3 model=cparasitic C=89f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 770 0 0 {name=l27 lab=t2}
C {lab_pin.sym} 600 830 0 0 {name=l28 lab=vss}
T {t2: 30 fF of wire and C2's bottom plate} 620 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 800 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 700 770 0 0 {name=l29 lab=g1}
C {lab_pin.sym} 700 830 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 800 570 0 0 {name=l31 lab=s1}
C {lab_pin.sym} 800 630 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 800 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 800 770 0 0 {name=l33 lab=x1}
C {lab_pin.sym} 800 830 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 900 570 0 0 {name=l35 lab=d1}
C {lab_pin.sym} 900 630 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=CW8 model=cparasitic C=30f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1000 570 0 0 {name=l43 lab=t0}
C {lab_pin.sym} 1000 630 0 0 {name=l44 lab=vss}
