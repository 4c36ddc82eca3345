* Reduction case: three fingers with unequal drain and source diffusion, X2 drawn the other way round
.subckt drain D S G B
X1 D G S B sg13_lv_nmos ad=1.2p pd=4.4u as=0.1p ps=1.2u w=1u l=0.5u pre_layout=0
X2 S G D B sg13_lv_nmos ad=0.1p pd=1.2u as=1.2p ps=4.4u w=1u l=0.5u pre_layout=0
X3 D G S B sg13_lv_nmos ad=1.2p pd=4.4u as=0.1p ps=1.2u w=1u l=0.5u pre_layout=0
.ends drain
