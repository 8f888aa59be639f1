* stress_core, extracted by Magic
.subckt stress_core in out vdd vss
X0 xstage_mid in vss vss sg13_lv_nmos ad=0.513p pd=3.08u as=0.918p ps=6.08u w=2.7u l=0.13u pre_layout=0
X1 vss in xstage_mid vss sg13_lv_nmos ad=0.513p pd=3.08u as=0.918p ps=6.08u w=2.7u l=0.13u pre_layout=0
X2 out bias xstage_mid vss sg13_lv_nmos ad=0.513p pd=3.08u as=0.513p ps=3.08u w=2.7u l=0.13u pre_layout=0
X3 out bias xstage_mid vss sg13_lv_nmos ad=0.513p pd=3.08u as=0.513p ps=3.08u w=2.7u l=0.13u pre_layout=0
X4 vdd out out vdd sg13_hv_pmos ad=0.68p pd=4.68u
+ as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=0.918p pd=6.08u as=0 ps=0 w=2.7u l=0.13u pre_layout=0
X6 bias in vss rppd l=5u w=0.5u
C0 out vss 1.2f
.ends
