* Reduction case: X2 and X3 have short drain perimeters, in the model's clamp, which merge apart from X1
.subckt drain D S G B
X1 D G S B sg13_lv_nmos ad=0.38p pd=2.76u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X2 D G S B sg13_lv_nmos ad=0.02p pd=0 as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X3 S G D B sg13_lv_nmos ad=0.19p pd=1.38u as=0.04p ps=0.6u w=1u l=0.5u pre_layout=0
.ends drain
