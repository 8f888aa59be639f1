v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LICA stage 2: common-source cascode into the two-section match, no buffer} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=d1}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=d3}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=mx}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=rfout}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vb}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vc}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=enb}
C {iopin.sym} -400 -90 0 0 {name=p10 lab=eni}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -30 0 0 {name=p9 lab=vss}

C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=16.1e-6 l=16.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=g3}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=d1}
T {Cc, 0.39 pF coupling: with Cgs3 it passes d1 to g3 3.5 dB down, so M3 sees less swing at 4 GHz (P1dB)} 20 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=108u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l3 lab=x3}
C {lab_pin.sym} -20 200 0 0 {name=l4 lab=g3}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l6 lab=vss}
T {M3, 3.8 mA at typ: 40 fingers of M0's 2.7 um unit, so 10 times IREF; the rest of 16 mW after M1} 40 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M4 l=0.13u w=216u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l7 lab=d3}
C {lab_pin.sym} -20 400 0 0 {name=l8 lab=vc}
C {lab_pin.sym} 20 430 0 0 {name=l9 lab=x3}
C {lab_pin.sym} 20 400 0 0 {name=l10 lab=vss}
T {M4 cascode, twice M3's fingers: its lower Vgs lifts x3, the headroom that limits P1dB at slow} 40 390 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RG2 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=vb}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=g3}
T {RG2, 4.3 kohm: well above the 50 ohm level of d1, settles with Cc in a few ns} 620 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=SG3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l13 lab=g3}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 620 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l16 lab=vss}
T {g3 pull-down in power-down} 640 190 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RQ2 w=2e-6 l=3.84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l17 lab=d3}
C {lab_pin.sym} 600 430 0 0 {name=l18 lab=vdd}
T {Rq2, 531 ohm: sets the output resistance that the match transforms; lower raises K and B1 at the cost of stage-2 gain} 620 390 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C5 model=cap_cmim w=21.98e-6 l=21.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=m5}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=d3}
T {C5, 0.73 pF series with shunt L6 of 6.23 nH, through the output disconnect: first, high-pass section of the match and the DC block} 1220 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C6 model=cap_cmim w=11.94e-6 l=11.94e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l21 lab=rfout}
C {lab_pin.sym} 1200 230 0 0 {name=l22 lab=vss}
T {C6, 0.21 pF shunt at RFOUT after L7, beside the T's junction: second, low-pass section; the match is set for P1dB and S21, which leaves S22 near -1.4 dB at worst} 1220 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=SDO l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l35 lab=m5}
C {lab_pin.sym} 1180 400 0 0 {name=l36 lab=gdo}
C {lab_pin.sym} 1220 430 0 0 {name=l37 lab=mx}
C {lab_pin.sym} 1220 400 0 0 {name=l38 lab=vss}
T {Output disconnect between C5 and mx, open in bypass; mx sits at 0 V through L6, d3 at VDD could not take it} 1240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RDO w=0.5e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l39 lab=eni}
C {lab_pin.sym} 1200 630 0 0 {name=l40 lab=gdo}
T {RDO, 10 kohm} 1220 590 0 0 0.2 0.2 {}

T {Wire loads for the benches that stay on the schematic (P1dB, the model's cubic, the IIP3 checks); each MIM bottom plate (7.2 aF/um2 of Metal5 over substrate, as Magic extracts it) is added to its net} 600 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW1 model=cparasitic C=22f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 570 0 0 {name=l23 lab=d1}
C {lab_pin.sym} 600 630 0 0 {name=l24 lab=vss}
T {d1: 20 fF of wire and Cc's bottom plate} 620 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 600 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 700 570 0 0 {name=l25 lab=g3}
C {lab_pin.sym} 700 630 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 800 570 0 0 {name=l27 lab=x3}
C {lab_pin.sym} 800 630 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=CW4 model=cparasitic C=23f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 900 570 0 0 {name=l29 lab=d3}
C {lab_pin.sym} 900 630 0 0 {name=l30 lab=vss}
T {d3: 20 fF of wire and C5's bottom plate} 920 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=CW5 model=cparasitic C=25f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1000 570 0 0 {name=l31 lab=mx}
C {lab_pin.sym} 1000 630 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 600 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1100 570 0 0 {name=l33 lab=rfout}
C {lab_pin.sym} 1100 630 0 0 {name=l34 lab=vss}
