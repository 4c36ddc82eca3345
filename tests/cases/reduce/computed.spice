* Reduction case: X2 and X3 leave their diffusion to the model (as = 0), X1 gives it
.subckt drain D S G B
X1 D G S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X2 D G S B sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u pre_layout=0
X3 S G D B sg13_lv_nmos ad=0.4p pd=2u as=0 ps=0 w=1u l=0.5u pre_layout=0
.ends drain
