* lica_core, extracted by Magic
.subckt lica_core rfin vdd vss
X0 d1 g1 vss vss sg13_lv_nmos ad=0.513p pd=3.08u as=0.513p ps=3.08u w=2.7u l=0.13u pre_layout=0
X1 vss g1 d1 vss sg13_lv_nmos ad=0.513p pd=3.08u as=0.513p ps=3.08u w=2.7u l=0.13u pre_layout=0
X2 d1 g1 vss vss sg13_lv_nmos ad=0.513p pd=3.08u as=0.513p ps=3.08u w=2.7u l=0.13u pre_layout=0
X3 d1 g1 vss vss sg13_lv_nmos ad=0.918p pd=6.08u as=0.513p ps=3.08u w=2.7u l=0.13u pre_layout=0
X4 g1 rfin vss rppd l=5u w=0.5u
C0 d1 vss 1.2f
.ends
