* Reduction case: X1 and X6 merge, every other finger differs from them in one thing
.subckt apart D S G G2 B B2
X1 D G S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X2 D G S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.51u pre_layout=0
X3 D G S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1.01u l=0.5u pre_layout=0
X4 D G2 S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X5 D G S B2 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X6 S G D B sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1000n l=500n pre_layout=0
X7 D G S B sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X8 D G B S sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
.ends apart
