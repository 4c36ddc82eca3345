* Finger check case: the same pair as Magic writes it, one line per finger
.subckt pair D1 D2 G1 G2 S B
X0 B B B B sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X1 D1 G1 S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X2 S G1 D1 B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X3 D2 G2 S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X4 S G2 D2 B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X5 D2 G2 S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X6 S G2 D2 B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X7 D1 G1 S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X8 S G1 D1 B sg13_lv_nmos ad=0.19p pd=1.38u
+ as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X9 B B B B sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
Cw0 B D1 1.1978e-16
Cw1 G1 G2 7.53e-18
.ends pair
