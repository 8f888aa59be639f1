v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LICA bias: replica-cascode mirror, switched cascode node, enable inverters, decoupling} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=en}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vb}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vc}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=enb}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}

T {Enable inverters} 0 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {2:1 so that the switch gates on enb swing in well under 1 ns} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=eni}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=eni}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}

T {Reference switch Sref, a transmission gate so that it passes vb at every corner} 0 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=SRN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=iref}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=eni}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vb}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=SRP l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 220 330 0 0 {name=l23 lab=vb}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=vdd}
T {wide PMOS, since the NMOS is nearly off with vb near 0.75 V at 1.08 V: about 43 mV at 365 uA} 240 290 0 0 0.2 0.2 {}

T {Mirror: M0 under its replica cascode M0c, diode taken at M0c's drain} 0 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M0C l=0.13u w=10.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l25 lab=vb}
C {lab_pin.sym} -20 500 0 0 {name=l26 lab=vc}
C {lab_pin.sym} 20 530 0 0 {name=l27 lab=x0}
C {lab_pin.sym} 20 500 0 0 {name=l28 lab=vss}
T {M0c, 4 units: same density as M2, so x0 sits where x1 does; M4 runs at half that density, which lifts x3 for P1dB} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M0 l=0.13u w=10.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l29 lab=x0}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=vb}
C {lab_pin.sym} 20 630 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l32 lab=vss}
T {M0, 4 fingers of 2.7 um at 365 uA, the unit of M1 (99 fingers) and M3 (40 fingers): 1.4 um2 of gate, as its threshold mismatch sets the spread of both stage currents; 2 fingers left typical power over 16 mW in a third of the mismatch samples} 40 590 0 0 0.2 0.2 {}

T {Cascode node vc, switched to VDD when enabled and to VSS in power-down} 600 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=SC l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=vc}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=vdd}
T {Sc: vc carries no DC, so it only has to charge Cvc within a few ns} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=SVC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l37 lab=vc}
C {lab_pin.sym} 580 100 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 620 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=SVB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=vb}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vss}
T {vc and vb pull-downs} 640 90 0 0 0.2 0.2 {}

T {Decoupling} 1200 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CVB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l45 lab=vb}
C {lab_pin.sym} 1200 30 0 0 {name=l46 lab=vss}
T {Cvb, 1.4 pF: filters M0's noise ahead of RG1 and RG2, small so IREF charges it in 5 ns} 1220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CVC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l47 lab=vc}
C {lab_pin.sym} 1200 230 0 0 {name=l48 lab=vss}
T {Cvc, 2.4 pF: grounds the cascode gates at RF, since a gate inductance would give negative resistance} 1220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CD1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1200 430 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=CD2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1300 430 0 0 {name=l52 lab=vss}
T {VDD: two bare 5.4 pF MIMs and three more behind Rd, 27 pF in all} 1220 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CD3 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1200 630 0 0 {name=l54 lab=nd}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=CD4 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1300 630 0 0 {name=l56 lab=nd}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CD5 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1400 630 0 0 {name=l58 lab=nd}
C {sg13g2_pr/rsil.sym} 1200 800 0 0 {name=RD w=10e-6 l=4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l59 lab=nd}
C {lab_pin.sym} 1200 830 0 0 {name=l60 lab=vss}
T {Rd, 3.7 ohm: damps the 0.5 nH supply feed against the decoupling, which otherwise made K negative near 2 GHz} 1220 790 0 0 0.2 0.2 {}

T {Wire loads for the benches that stay on the schematic (P1dB, the model's cubic, the IIP3 checks)} 600 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 570 0 0 {name=l61 lab=vb}
C {lab_pin.sym} 600 630 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 600 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 700 570 0 0 {name=l63 lab=vc}
C {lab_pin.sym} 700 630 0 0 {name=l64 lab=vss}
