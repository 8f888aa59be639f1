v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LICA bias: replica-cascode mirror, switched cascode node, mode decode, decoupling} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=en}
C {iopin.sym} -400 -240 0 0 {name=p8 lab=byp}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=vb}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vc}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=enb}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=eni}
C {iopin.sym} -400 -90 0 0 {name=p10 lab=ton}
C {iopin.sym} -400 -60 0 0 {name=p11 lab=bypn}
C {iopin.sym} -400 -30 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p7 lab=vss}

T {Mode decode} -2400 -80 0 0 0.25 0.25 {}
T {Break before make for a fast BYP edge: the RC-delayed copies of BYP and of its complement each hold one path off for about 17 ns after the other is switched off; a slow rising BYP at the slow corner closes the T before the amplifier is cut; gates and RCs only, so no state is kept} -2400 -60 0 0 0.2 0.2 {}
T {enb = not (EN and not BYP): any low input switches the amplifier off at once} -1780 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 0 0 0 {name=MP1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2380 -30 0 0 {name=l104 lab=enb}
C {lab_pin.sym} -2420 0 0 0 {name=l105 lab=en}
C {lab_pin.sym} -2380 30 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} -2380 0 0 0 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 0 0 0 {name=MP1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2180 -30 0 0 {name=l108 lab=enb}
C {lab_pin.sym} -2220 0 0 0 {name=l109 lab=bypn}
C {lab_pin.sym} -2180 30 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} -2180 0 0 0 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 0 0 0 {name=MP1C l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1980 -30 0 0 {name=l112 lab=enb}
C {lab_pin.sym} -2020 0 0 0 {name=l113 lab=bypnd}
C {lab_pin.sym} -1980 30 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} -1980 0 0 0 {name=l115 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2400 100 0 0 {name=MN1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2380 70 0 0 {name=l116 lab=enb}
C {lab_pin.sym} -2420 100 0 0 {name=l117 lab=en}
C {lab_pin.sym} -2380 130 0 0 {name=l118 lab=n1a}
C {lab_pin.sym} -2380 100 0 0 {name=l119 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 100 0 0 {name=MN1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2180 70 0 0 {name=l120 lab=n1a}
C {lab_pin.sym} -2220 100 0 0 {name=l121 lab=bypn}
C {lab_pin.sym} -2180 130 0 0 {name=l122 lab=n1b}
C {lab_pin.sym} -2180 100 0 0 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 100 0 0 {name=MN1C l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1980 70 0 0 {name=l124 lab=n1b}
C {lab_pin.sym} -2020 100 0 0 {name=l125 lab=bypnd}
C {lab_pin.sym} -1980 130 0 0 {name=l126 lab=vss}
C {lab_pin.sym} -1980 100 0 0 {name=l127 lab=vss}
T {2:1 so that the switch gates on enb swing in well under 1 ns} -2360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 300 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2380 270 0 0 {name=l128 lab=eni}
C {lab_pin.sym} -2420 300 0 0 {name=l129 lab=enb}
C {lab_pin.sym} -2380 330 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} -2380 300 0 0 {name=l131 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2400 400 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2380 370 0 0 {name=l132 lab=eni}
C {lab_pin.sym} -2420 400 0 0 {name=l133 lab=enb}
C {lab_pin.sym} -2380 430 0 0 {name=l134 lab=vss}
C {lab_pin.sym} -2380 400 0 0 {name=l135 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 300 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2180 270 0 0 {name=l136 lab=bypn}
C {lab_pin.sym} -2220 300 0 0 {name=l137 lab=byp}
C {lab_pin.sym} -2180 330 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} -2180 300 0 0 {name=l139 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 400 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2180 370 0 0 {name=l140 lab=bypn}
C {lab_pin.sym} -2220 400 0 0 {name=l141 lab=byp}
C {lab_pin.sym} -2180 430 0 0 {name=l142 lab=vss}
C {lab_pin.sym} -2180 400 0 0 {name=l143 lab=vss}
T {tonb = not (EN and BYP), ton its complement: the T closes only once the delayed BYP is high too} -1780 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 500 0 0 {name=MP4A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2380 470 0 0 {name=l144 lab=tonb}
C {lab_pin.sym} -2420 500 0 0 {name=l145 lab=en}
C {lab_pin.sym} -2380 530 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} -2380 500 0 0 {name=l147 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 500 0 0 {name=MP4B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2180 470 0 0 {name=l148 lab=tonb}
C {lab_pin.sym} -2220 500 0 0 {name=l149 lab=byp}
C {lab_pin.sym} -2180 530 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} -2180 500 0 0 {name=l151 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 500 0 0 {name=MP4C l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1980 470 0 0 {name=l152 lab=tonb}
C {lab_pin.sym} -2020 500 0 0 {name=l153 lab=bypd}
C {lab_pin.sym} -1980 530 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} -1980 500 0 0 {name=l155 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2400 600 0 0 {name=MN4A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2380 570 0 0 {name=l156 lab=tonb}
C {lab_pin.sym} -2420 600 0 0 {name=l157 lab=en}
C {lab_pin.sym} -2380 630 0 0 {name=l158 lab=n4a}
C {lab_pin.sym} -2380 600 0 0 {name=l159 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 600 0 0 {name=MN4B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2180 570 0 0 {name=l160 lab=n4a}
C {lab_pin.sym} -2220 600 0 0 {name=l161 lab=byp}
C {lab_pin.sym} -2180 630 0 0 {name=l162 lab=n4b}
C {lab_pin.sym} -2180 600 0 0 {name=l163 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 600 0 0 {name=MN4C l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1980 570 0 0 {name=l164 lab=n4b}
C {lab_pin.sym} -2020 600 0 0 {name=l165 lab=bypd}
C {lab_pin.sym} -1980 630 0 0 {name=l166 lab=vss}
C {lab_pin.sym} -1980 600 0 0 {name=l167 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 800 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2380 770 0 0 {name=l168 lab=ton}
C {lab_pin.sym} -2420 800 0 0 {name=l169 lab=tonb}
C {lab_pin.sym} -2380 830 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} -2380 800 0 0 {name=l171 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2400 900 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2380 870 0 0 {name=l172 lab=ton}
C {lab_pin.sym} -2420 900 0 0 {name=l173 lab=tonb}
C {lab_pin.sym} -2380 930 0 0 {name=l174 lab=vss}
C {lab_pin.sym} -2380 900 0 0 {name=l175 lab=vss}
T {Delays, 25 kohm and 1 pF: the amplifier's cascode node and the disconnects fall within about 10 ns, the T's gates in 5 ns} -2400 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2400 1100 0 0 {name=RDA w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2400 1070 0 0 {name=l174 lab=bypn}
C {lab_pin.sym} -2400 1130 0 0 {name=l175 lab=bypnd}
C {sg13g2_pr/cap_cmim.sym} -2200 1100 0 0 {name=CDA model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -2200 1070 0 0 {name=l176 lab=bypnd}
C {lab_pin.sym} -2200 1130 0 0 {name=l177 lab=vss}
C {sg13g2_pr/rppd.sym} -2000 1100 0 0 {name=RDB w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -2000 1070 0 0 {name=l178 lab=byp}
C {lab_pin.sym} -2000 1130 0 0 {name=l179 lab=bypd}
C {sg13g2_pr/cap_cmim.sym} -1800 1100 0 0 {name=CDB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1800 1070 0 0 {name=l180 lab=bypd}
C {lab_pin.sym} -1800 1130 0 0 {name=l181 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 1100 0 0 {name=MDA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1580 1070 0 0 {name=l190 lab=bypd}
C {lab_pin.sym} -1620 1100 0 0 {name=l191 lab=vss}
C {lab_pin.sym} -1580 1130 0 0 {name=l192 lab=vss}
C {lab_pin.sym} -1580 1100 0 0 {name=l193 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 1100 0 0 {name=MDA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 1070 0 0 {name=l194 lab=bypnd}
C {lab_pin.sym} -1420 1100 0 0 {name=l195 lab=vss}
C {lab_pin.sym} -1380 1130 0 0 {name=l196 lab=vss}
C {lab_pin.sym} -1380 1100 0 0 {name=l197 lab=vss}
T {MDA1 and MDA2, off NMOS whose drains protect bypd and bypnd from antenna charge: those nets reach their gates only through RDA and RDB, with the delay MIMs' plates on them. The kit's dantenna stalls ngspice's time step when the nets switch.} -1600 1180 0 0 0.2 0.2 {}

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
T {wide PMOS, since the NMOS is nearly off with vb near 0.75 V at 1.08 V: about 42 mV at 355 uA} 240 290 0 0 0.2 0.2 {}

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
T {M0, 4 fingers of 2.7 um at 355 uA, the unit of M1 (99 fingers) and M3 (40 fingers): 1.4 um2 of gate, as its threshold mismatch sets the spread of both stage currents; 2 fingers left typical power over 16 mW in a third of the mismatch samples} 40 590 0 0 0.2 0.2 {}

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
